# Matched 5-bit cap_cmim banks of the FSA resonator, one P/N pair a cell

namespace eval cap_bank {
    # geometry in nm on the 5 nm grid; cap sizes in um as in the netlist
    variable unit 2.73
    variable plate 3930
    variable pitch 4240
    variable track_first 250
    variable track_last 3680
    variable bus_start 1600
    variable bus_pitch 800
    variable pin_pitch 2000

    # Gap between the core and the dummy ring rows. It holds the islands where the top plate
    # runs drop to Metal4, and keeps their TopMetal1 1.64 um from the ring's.
    variable gap 2050

    # Core map, top row first. Pk and Nk are units of bit k of the P and N bank, -- a dummy.
    # Bits 1 to 4 come in pairs rotated about the centre; P0 and N0 sit diagonally next to it.
    # Each column holds at most two runs of one top plate net, each touching an end of the
    # column, and a core dummy only at an end, because the dummy ring blocks TopMetal1.
    variable core_map {
        {P3 -- N1 N4 P4 P1 N4 N3}
        {P4 N3 P2 N4 P4 P4 N2 N3}
        {P4 N2 P2 N4 P3 P4 N3 N4}
        {P3 N4 P4 N4 N0 P4 N4 P3}
        {P3 N4 P4 P0 N4 P4 N4 P3}
        {N4 N3 P4 P3 N4 P2 N2 P4}
        {N3 N2 P4 P4 N4 P2 N3 P4}
        {N3 N4 P1 P4 N4 N1 -- P3}
    }
}

proc cap_bank::um {v} { format %.3fum [expr {$v / 1000.0}] }

proc cap_bank::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Magic's via5 (TopVia1) box is 620 nm: the 420 nm cut and its Metal5 enclosure
proc cap_bank::via {layer x y {size 200}} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one generated cell for each size, copied with getcell
proc cap_bank::cap {name size x y} {
    variable generated
    box [um $x] [um $y] [um $x] [um $y]
    if {![info exists generated($size)]} {
        magic::gencell sg13g2::cap_cmim $name w $size l $size
        select cell $name
        set generated($size) [lindex [lindex [what -list] 2] 0 1]
        select clear
        return
    }
    set instance [getcell $generated($size)]
    select cell $instance
    identify $name
    select clear
}

# fsa_bank fsa_bank1 V1P V1N BV1P BV1N 4.6 draws cell fsa_bank1 (lower-left at 0,0), returns {net pin_x_nm ...}
proc fsa_bank {cell net_p net_n bits_p bits_n fixed} {
    set plate $cap_bank::plate
    set pitch $cap_bank::pitch
    set gap $cap_bank::gap
    array unset cap_bank::generated

    # load ignores the cell it is given while anything is selected
    set caller [cellname list self]
    select clear
    load $cell

    # net order
    set nets {}
    for {set k 4} {$k >= 0} {incr k -1} { lappend nets $bits_p$k }
    lappend nets $net_p VSS $net_n
    for {set k 0} {$k <= 4} {incr k} { lappend nets $bits_n$k }
    # bus lines bottom up by bit, N and P side by side, so both banks cross as many lines
    set bus_order {}
    for {set k 0} {$k <= 4} {incr k} { lappend bus_order $bits_n$k $bits_p$k }
    lappend bus_order $net_n VSS $net_p
    set top_net(P) $net_p
    set top_net(N) $net_n

    # floor plan
    set fixed_plate [expr {$fixed > 0 ? int(round($fixed * 1000)) + 1200 : 0}]
    set array_x [expr {$fixed > 0 ? $fixed_plate + 600 : 0}]
    set array_y [expr {$cap_bank::bus_start + ([llength $nets] - 1) * $cap_bank::bus_pitch + 600}]
    set array_w [expr {9 * $pitch + $plate}]
    for {set j 0} {$j < 10} {incr j} { set colx($j) [expr {$array_x + $j * $pitch}] }
    for {set r 0} {$r < 8} {incr r} { set rowy($r) [expr {$array_y + $plate + $gap + $r * $pitch}] }
    set ring_top [expr {$rowy(7) + $plate + $gap}]
    set array_top [expr {$ring_top + $plate}]
    set core_bottom $rowy(0)
    set core_top [expr {$rowy(7) + $plate}]
    set x1 $array_x
    set x2 [expr {$array_x + $array_w}]

    # core map, bottom row 0
    set map_rows [llength $cap_bank::core_map]
    for {set r 0} {$r < 8} {incr r} {
        set line [lindex $cap_bank::core_map [expr {$map_rows - 1 - $r}]]
        for {set c 0} {$c < 8} {incr c} {
            set token [lindex $line $c]
            switch -glob -- $token {
                P? {
                    set role($c,$r) P
                    set bit($c,$r) [string index $token 1]
                    set net($c,$r) $bits_p$bit($c,$r)
                }
                N? {
                    set role($c,$r) N
                    set bit($c,$r) [string index $token 1]
                    set net($c,$r) $bits_n$bit($c,$r)
                }
                default { set role($c,$r) D }
            }
        }
    }

    # dummy ring
    set ring_rows [list $array_y]
    for {set r 0} {$r < 8} {incr r} { lappend ring_rows $rowy($r) }
    lappend ring_rows $ring_top
    set i 0
    foreach y $ring_rows {
        foreach j {0 9} { cap_bank::cap dummy_$i $cap_bank::unit $colx($j) $y; incr i }
    }
    for {set j 1} {$j < 9} {incr j} {
        foreach y [list $array_y $ring_top] { cap_bank::cap dummy_$i $cap_bank::unit $colx($j) $y; incr i }
    }

    # core units
    for {set r 0} {$r < 8} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            set x $colx([expr {$c + 1}])
            if {$role($c,$r) eq "D"} {
                cap_bank::cap dummy_$i $cap_bank::unit $x $rowy($r)
                incr i
            } else {
                cap_bank::cap unit_${c}_$r $cap_bank::unit $x $rowy($r)
            }
        }
    }

    # fixed caps
    set fixed_y [expr {($array_y + $array_top) / 2 - $fixed_plate / 2}]
    set fixed_x(P) 0
    set fixed_x(N) [expr {$fixed > 0 ? $x2 + 600 : $x2}]
    if {$fixed > 0} {
        cap_bank::cap fixed_p $fixed $fixed_x(P) $fixed_y
        cap_bank::cap fixed_n $fixed $fixed_x(N) $fixed_y
    }

    # ring plates on VSS
    cap_bank::rect m5 $x1 $array_y $x2 [expr {$array_y + $plate}]
    cap_bank::rect m5 $x1 $ring_top $x2 $array_top
    cap_bank::rect m5 $x1 $array_y [expr {$x1 + $plate}] $array_top
    cap_bank::rect m5 [expr {$x2 - $plate}] $array_y $x2 $array_top
    cap_bank::rect m6 [expr {$x1 + 800}] [expr {$array_y + 800}] [expr {$x2 - 800}] [expr {$array_y + $plate - 800}]
    cap_bank::rect m6 [expr {$x1 + 800}] [expr {$ring_top + 800}] [expr {$x2 - 800}] [expr {$array_top - 800}]
    cap_bank::rect m6 [expr {$x1 + 800}] [expr {$array_y + 800}] [expr {$x1 + $plate - 800}] [expr {$array_top - 800}]
    cap_bank::rect m6 [expr {$x2 - $plate + 800}] [expr {$array_y + 800}] [expr {$x2 - 800}] [expr {$array_top - 800}]
    for {set j 0} {$j < 9} {incr j} {
        set x [expr {$colx($j) + $plate + ($pitch - $plate) / 2}]
        cap_bank::via via5 $x [expr {$array_y + $plate / 2}] 620
        cap_bank::via via5 $x [expr {$ring_top + $plate / 2}] 620
    }
    foreach x [list [expr {$x1 + $plate / 2}] [expr {$x2 - $plate / 2}]] {
        cap_bank::via via5 $x [expr {$core_bottom - $gap / 2}] 620
        cap_bank::via via5 $x [expr {$core_top + $gap / 2}] 620
    }
    if {$fixed > 0} {
        cap_bank::rect m5 $fixed_plate $fixed_y $x1 [expr {$fixed_y + $fixed_plate}]
        cap_bank::rect m5 $x2 $fixed_y $fixed_x(N) [expr {$fixed_y + $fixed_plate}]
    }

    # Metal4 tracks, listed as {net x top}
    set tracks {}
    foreach x [list [expr {$x1 + $plate / 2}] [expr {$x2 - $plate / 2}]] {
        cap_bank::via via4 $x [expr {$array_y + 250}]
        lappend tracks [list VSS $x [expr {$array_y + 250}]]
    }

    # fixed cap top plates
    if {$fixed > 0} {
        foreach side {P N} sign {1 -1} {
            set cx [expr {$fixed_x($side) + $fixed_plate / 2}]
            set island_y [expr {$fixed_y - 550}]
            cap_bank::rect m6 [expr {$cx - 1045}] [expr {$fixed_y - 1180}] [expr {$cx + 1045}] [expr {$fixed_y + 1000}]
            cap_bank::rect m5 [expr {$cx - 1045}] [expr {$fixed_y - 860}] [expr {$cx + 1045}] [expr {$fixed_y - 240}]
            cap_bank::via via5 $cx $island_y 620
            set x [expr {$cx + $sign * 700}]
            cap_bank::via via4 $x $island_y
            lappend tracks [list $top_net($side) $x $island_y]
        }
    }

    # core columns
    for {set c 0} {$c < 8} {incr c} {
        set left $colx([expr {$c + 1}])
        set right [expr {$left + $plate}]
        set mid [expr {$left + $plate / 2}]

        # runs of one top plate net
        set runs {}
        set start 0
        for {set r 1} {$r <= 8} {incr r} {
            if {$r == 8 || $role($c,$r) ne $role($c,$start)} {
                lappend runs [list $role($c,$start) $start [expr {$r - 1}]]
                set start $r
            }
        }

        # Track order across the column: bottom drop, its side's bits rising, the other side's
        # bits falling, top drop. A bit line then runs beside the other bank only once.
        set order {}
        set top_drop {}
        foreach run $runs {
            lassign $run side first last
            if {$side eq "D"} continue
            if {$first == 0} {
                lappend order drop_$side
            } elseif {$last == 7} {
                set top_drop drop_$side
            } else {
                error "fsa_bank: top plate run in column $c reaches neither end"
            }
        }
        set near {}
        set far {}
        for {set r 0} {$r < 8} {incr r} {
            if {$role($c,$r) eq "D"} continue
            set entry [list $bit($c,$r) $net($c,$r)]
            if {"drop_$role($c,$r)" eq [lindex $order 0]} {
                if {$entry ni $near} { lappend near $entry }
            } elseif {$entry ni $far} {
                lappend far $entry
            }
        }
        foreach entry [concat [lsort -integer -index 0 $near] [lsort -integer -decreasing -index 0 $far]] {
            lappend order [lindex $entry 1]
        }
        if {$top_drop ne ""} { lappend order $top_drop }
        set count [llength $order]
        set step [expr {$count > 1 ? ($cap_bank::track_last - $cap_bank::track_first) / ($count - 1) : 0}]
        set i 0
        foreach name $order {
            set offset [expr {5 * ($i * $step / 5)}]
            set trackx($name) [expr {$left + $cap_bank::track_first + $offset}]
            incr i
        }

        # top plates
        foreach run $runs {
            lassign $run side first last
            if {$side eq "D"} {
                if {$first == 0} {
                    cap_bank::rect m5 $left [expr {$array_y + $plate}] $right $core_bottom
                    cap_bank::rect m6 [expr {$left + 800}] [expr {$array_y + $plate - 800}] [expr {$right - 800}] [expr {$core_bottom + 800}]
                } elseif {$last == 7} {
                    cap_bank::rect m5 $left $core_top $right $ring_top
                    cap_bank::rect m6 [expr {$left + 800}] [expr {$core_top - 800}] [expr {$right - 800}] [expr {$ring_top + 800}]
                } else {
                    error "fsa_bank: dummy inside column $c"
                }
                continue
            }
            set y1 [expr {$rowy($first) + 800}]
            set y2 [expr {$rowy($last) + $plate - 800}]
            if {$first == 0} {
                set y1 [expr {$core_bottom - 1180}]
                set island_y [expr {$core_bottom - 550}]
            } else {
                set y2 [expr {$core_top + 1180}]
                set island_y [expr {$core_top + 550}]
            }
            cap_bank::rect m6 [expr {$left + 800}] $y1 [expr {$right - 800}] $y2
            cap_bank::rect m5 $left [expr {$island_y - 310}] $right [expr {$island_y + 310}]
            cap_bank::via via5 $mid $island_y 620
            cap_bank::via via4 $trackx(drop_$side) $island_y
            lappend tracks [list $top_net($side) $trackx(drop_$side) $island_y]
        }

        # Bottom plates, through Via4 in the plate's lower margin. Magic's full DRC still knows
        # MIM.i (Via4 within 0.81 um of a MIM), which the current rules and the KLayout deck dropped.
        for {set r 0} {$r < 8} {incr r} {
            if {$role($c,$r) eq "D"} continue
            set x $trackx($net($c,$r))
            set y [expr {$rowy($r) + 250}]
            cap_bank::via via4 $x $y
            lappend tracks [list $net($c,$r) $x $y]
        }
        array unset trackx
    }

    # bus and pins
    set centre [expr {($fixed_x(N) + $fixed_plate) / 2}]
    set first_pin [expr {$centre - ([llength $nets] - 1) * $cap_bank::pin_pitch / 2}]
    set i 0
    foreach n $nets {
        set bus_y [expr {$cap_bank::bus_start + [lsearch $bus_order $n] * $cap_bank::bus_pitch}]
        set pin_x [expr {$first_pin + $i * $cap_bank::pin_pitch}]
        set lo $pin_x
        set hi $pin_x
        foreach track $tracks {
            lassign $track name x y
            if {$name ne $n} continue
            if {![info exists reach($x)] || $y > $reach($x)} { set reach($x) $y }
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
        }
        foreach x [array names reach] {
            cap_bank::rect m4 [expr {$x - 100}] [expr {$bus_y - 150}] [expr {$x + 100}] [expr {$reach($x) + 150}]
            cap_bank::via via3 $x $bus_y
        }
        array unset reach
        cap_bank::rect m3 [expr {$lo - 150}] [expr {$bus_y - 100}] [expr {$hi + 150}] [expr {$bus_y + 100}]

        cap_bank::rect m4 [expr {$pin_x - 150}] 0 [expr {$pin_x + 150}] 1000
        cap_bank::via via3 $pin_x 700
        cap_bank::rect m3 [expr {$pin_x - 150}] 550 [expr {$pin_x + 150}] 1150
        cap_bank::via via2 $pin_x 1000
        cap_bank::rect m2 [expr {$pin_x - 100}] 850 [expr {$pin_x + 100}] [expr {$bus_y + 150}]
        cap_bank::via via2 $pin_x $bus_y
        box [cap_bank::um [expr {$pin_x - 150}]] [cap_bank::um 0] [cap_bank::um [expr {$pin_x + 150}]] [cap_bank::um 1000]
        label $n c m4
        set pins($n) $pin_x
        incr i
    }

    select clear
    if {$caller ne "(UNNAMED)"} { load $caller }
    set result {}
    foreach n $nets { lappend result $n $pins($n) }
    return $result
}
