# fsa_core layout: rows of kit devices, M2 stubs to M3 channel tracks, M4 trunks

set here [file dirname [file normalize [info script]]]
source [file join $here fsa_bank.tcl]
set topcell fsa_core

# geometry in nm on the 5 nm grid
proc um {v} { format %.3f [expr {$v / 1000.0}] }
proc snap {v} { expr {int(round($v / 5.0)) * 5} }
proc nm {v} { snap [expr {$v * 1000.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}] }

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# kit device terminals, read once from each generated cell
set childterms [dict create]

proc child_terms {child names} {
    if {[dict exists $::childterms $child]} { return [dict get $::childterms $child] }
    load $child
    select top cell
    set bb [box values]
    set found [list [lindex $bb 0] [lindex $bb 1]]
    foreach name $names {
        # single-finger cells label D, G and S; multi-finger ones D0, G0 and S1
        box 9999 9999 9999 9999
        findlabel $name
        if {[lindex [box values] 0] == 9999} { findlabel [string index $name 0] }
        if {[lindex [box values] 0] == 9999} { error "$child has no label $name" }
        lappend found {*}[lrange [box values] 0 1]
    }
    select clear
    load $::topcell
    dict set ::childterms $child $found
    return $found
}

proc place {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name {*}$args
    set bb [lmap v [box values] {nm $v}]
    select cell $name
    set child [lindex [lindex [what -list] 2] 0 1]
    select clear
    return [list $child {*}$bb]
}

# MOS with lower-left at x y; w is the total width as in the schematic
proc mos {name type x y w l nf d g s} {
    set finger [expr {double($w) / $nf}]
    lassign [place $name $type $x $y w $finger l $l nf $nf viasrc 0 viadrn 0 viagate 0 botc 0] child x1 y1 x2 y2
    lassign [lmap v [child_terms $child {D0 S1 G0}] {nm $v}] cx cy dx dy sx sy gx gy
    set ox [expr {$x1 - $cx}]
    set oy [expr {$y1 - $cy}]
    set pitch [expr {$sx - $dx}]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend ::terms [list [expr {$i % 2 ? $s : $d}] [expr {$ox + $dx + $i * $pitch}] [expr {$oy + $dy}] sd]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend ::terms [list $g [expr {$ox + $gx + $i * $pitch}] [expr {$oy + $gy}] gate]
    }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# one row of devices over a tap strip, then its channel; a spec {@ x} moves on to x nm
proc row {kind specs {gap 1000}} {
    set ::terms {}
    set y0 $::y
    set dy [expr {$y0 + 1400}]
    set x 0
    set top $dy
    foreach spec $specs {
        lassign $spec name w l nf d g s
        if {$name eq "@"} {
            set x [expr {max($x, $w)}]
            continue
        }
        set type [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        lassign [mos $name $type $x $dy $w $l $nf $d $g $s] width height
        set x [expr {$x + $width + $gap}]
        set top [expr {max($top, $dy + $height)}]
    }
    set right [expr {$x - $gap + 800}]

    # tap strip, its terminal at the right end
    if {$kind eq "n"} {
        lassign {hvpsd hvpsc VSS} diff cont net
    } else {
        lassign {hvnsd hvnsc VDD} diff cont net
        rect nwell -1000 [expr {$y0 - 1000}] [expr {$right + 1000}] [expr {$top + 1000}]
    }
    rect $diff 0 $y0 $right [expr {$y0 + 800}]
    rect $cont 150 [expr {$y0 + 250}] [expr {$right - 150}] [expr {$y0 + 550}]
    rect m1 0 [expr {$y0 + 200}] $right [expr {$y0 + 600}]
    lappend ::terms [list $net [expr {$right - 300}] [expr {$y0 + 400}] tap]

    channel [expr {$top + 300}] $right
}

# Resonator and input nets, the gates of the output catch and the outputs: a blank track beside
# each in a channel and a free column beside each trunk. The catch gates hold tiny currents on 128 um
# devices, and 6 fF from V1N to QXA gave the outputs 90 nS of current in quadrature with V1. The
# demodulator swaps OUTP and OUTN every half period, so neither may couple to the other or to a
# bias line.
set quiet {V1P V1N V2P V2N INP INN INJP INJN QXA QXB QYA QYB QZA QZB OUTP OUTN}

# neighbouring gates of one net at one height share an M1 bar and one stub; every device between
# two gates has a gate of its own in the order, so a bar never crosses another device
proc gate_bars {} {
    set gates [lsort -integer -index 1 [lmap t $::terms {
        expr {[lindex $t 3] eq "gate" ? $t : [continue]}
    }]]
    set kept [lmap t $::terms { expr {[lindex $t 3] eq "gate" ? [continue] : $t} }]
    set run {}
    foreach t [concat $gates {{}}] {
        lassign $t net x y
        lassign [lindex $run 0] rnet rx ry
        if {$run ne {} && ($net ne $rnet || $y != $ry)} {
            set first [lindex $run 0 1]
            set last [lindex $run end 1]
            rect m1 [expr {$first - 215}] [expr {$ry - 105}] [expr {$last + 215}] [expr {$ry + 105}]
            lappend kept [lindex $run [expr {[llength $run] / 2}]]
            set run {}
        }
        if {$t ne {}} { lappend run $t }
    }
    set ::terms $kept
}

# channel above a row: one M3 track a net, quiet nets nearest the row with a blank track beside
# each, then a supply track where the row has one, which shields them from the tracks above, and an
# M2 stub up from each terminal
proc channel {y0 right} {
    gate_bars
    set nets [lsort -unique [lmap t $::terms {lindex $t 0}]]
    set others [lmap n $nets {expr {$n in $::quiet ? [continue] : $n}}]
    set nets [concat [lmap n $nets {expr {$n in $::quiet ? $n : [continue]}}] \
        [lmap n $others {expr {$n in {VDD VSS} ? $n : [continue]}}] \
        [lmap n $others {expr {$n in {VDD VSS} ? [continue] : $n}}]]
    set tracks [dict create]
    set k 0
    set blank 1
    foreach net $nets {
        set alone [expr {$net in $::quiet}]
        if {$alone && !$blank} { incr k }
        dict set tracks $net [expr {$y0 + 400 + $k * 500}]
        incr k
        set blank 0
        if {$alone} {
            incr k
            set blank 1
        }
    }
    set span [dict create]
    foreach t $::terms {
        lassign $t net x y kind
        set ty [dict get $tracks $net]
        if {$kind eq "gate"} { rect m1 [expr {$x - 215}] [expr {$y - 105}] [expr {$x + 215}] [expr {$y + 105}] }
        if {$kind ne "m2"} { via via1 $x $y }
        rect m2 [expr {$x - 100}] [expr {$y - 150}] [expr {$x + 100}] [expr {$ty + 150}]
        via via2 $x $ty
        dict lappend span $net $x
    }
    dict for {net ty} $tracks {
        lappend ::tracks [list $net $ty [dict get $span $net]]
    }
    set ::right [expr {max($::right, $right)}]
    set ::y [expr {$y0 + 400 + $k * 500 + 1300}]
}

# free column slots on a 1 um grid; each slot keeps the y spans taken in it
proc slot_free {slot lo hi} {
    if {![dict exists $::slots $slot]} { return 1 }
    foreach span [dict get $::slots $slot] {
        lassign $span a b
        if {$a < $hi + 1000 && $lo < $b + 1000} { return 0 }
    }
    return 1
}

proc slot_take {slot lo hi} { dict lappend ::slots $slot [list $lo $hi] }

# trunks: an M4 line a net over the rows, near the middle of what it joins, tied to its tracks by
# via3; VDD and VSS get wide lines right of the rows
proc trunks {ports} {
    set bynet [dict create]
    foreach t $::tracks { dict lappend bynet [lindex $t 0] $t }
    set k 0
    set blank 1
    set pinned {}
    foreach {net x ytop} $::pinlist {
        lappend pinned $net
        if {![dict exists $bynet $net]} { dict set bynet $net {} }
        set alone [expr {$net in $::quiet}]
        if {$alone && !$blank} { incr k }
        set yk [expr {$::y + 400 + $k * 500}]
        lappend ::pinlines $yk
        dict lappend ::pinys $net $yk
        dict lappend ::pinxs $net $x
        incr k
        set blank 0
        if {$alone} {
            incr k
            set blank 1
        }
        # a pin's stub holds its column from its line up to the macro
        set centre [expr {int(floor(($x - 500) / 1000.0))}]
        foreach slot [list $centre [expr {$centre + 1}]] { slot_take $slot $yk $ytop }
    }
    set ::pintop [expr {$::y + 400 + $k * 500}]

    # spans and wanted places
    set wanted {}
    dict for {net list} $bynet {
        set xs [concat {*}[lmap t $list {lindex $t 2}]]
        if {[dict exists $::pinxs $net]} { lappend xs {*}[dict get $::pinxs $net] }
        if {[llength $list] == 1 && $net ni $ports && $net ni $pinned} {
            lassign [lindex $list 0] n ty
            set a [tcl::mathfunc::min {*}$xs]
            set b [tcl::mathfunc::max {*}$xs]
            rect m3 [expr {$a - 150}] [expr {$ty - 100}] [expr {max($b + 150, $a + 700)}] [expr {$ty + 100}]
            label $net FreeSans 0.1 0 0 0 c m3
            continue
        }
        set ys [lmap t $list {lindex $t 1}]
        if {[dict exists $::pinys $net]} { lappend ys {*}[dict get $::pinys $net] }
        if {$net in $ports} { lappend ys $::pintop }
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [expr {max([tcl::mathfunc::max {*}$ys], $lo + 800)}]
        dict set ::trunky $net [list $lo $hi]
        set xs [lsort -integer $xs]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set order [expr {$net in $::quiet ? 0 : 1}]
        if {$net ni {VDD VSS}} { lappend wanted [list $net $order [expr {$lo - $hi}] $middle $lo $hi] }
    }

    # supplies right of the rows
    set x [expr {$::right + 3000}]
    foreach net {VSS VDD} {
        dict set ::trunkx $net [expr {$x + 1000}]
        dict set ::trunkw $net 2000
        incr x 3500
    }
    set limit [expr {int(floor(($::right + 2000) / 1000.0))}]

    # quiet nets first, then the longest; each takes the free slot nearest its middle
    foreach item [lsort -index 1 -integer [lsort -index 2 -integer $wanted]] {
        lassign $item net order length middle lo hi
        set home [expr {int(floor(($middle - 500) / 1000.0))}]
        for {set step 0} {1} {incr step} {
            if {$step > 1000} { error "no free column for $net" }
            set slot [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$slot > $limit || $slot < -20} continue
            set near [expr {$order == 0 ? [list [expr {$slot - 1}] $slot [expr {$slot + 1}]] : [list $slot]}]
            set free 1
            foreach s $near {
                if {![slot_free $s $lo $hi]} { set free 0 }
            }
            if {$free} break
        }
        foreach s $near { slot_take $s $lo $hi }
        dict set ::trunkx $net [expr {$slot * 1000 + 500}]
        dict set ::trunkw $net 200
    }

    # tracks out to their trunks
    dict for {net list} $bynet {
        if {![dict exists $::trunkx $net]} continue
        set tx [dict get $::trunkx $net]
        foreach t $list {
            lassign $t n ty xs
            set a [tcl::mathfunc::min $tx {*}$xs]
            set b [tcl::mathfunc::max $tx [expr {$a + 500}] {*}$xs]
            rect m3 [expr {$a - 150}] [expr {$ty - 100}] [expr {$b + 150}] [expr {$ty + 100}]
            label $net FreeSans 0.1 0 0 0 c m3
            via via3 $tx $ty
        }
    }
}

# macro pins: M4 stubs down from a macro's lower edge to the pin channel, M3 across to the trunk
proc macro_pins {} {
    foreach {net x ytop} $::pinlist yk $::pinlines {
        rect m4 [expr {$x - 150}] [expr {$yk - 150}] [expr {$x + 150}] $ytop
        via via3 $x $yk
        set tx [dict get $::trunkx $net]
        rect m3 [expr {min($x, $tx) - 150}] [expr {$yk - 100}] [expr {max($x, $tx) + 150}] [expr {$yk + 100}]
        via via3 $tx $yk
    }
}

proc draw_trunks {ports} {
    dict for {net x} $::trunkx {
        lassign [dict get $::trunky $net] lo hi
        set half [expr {[dict get $::trunkw $net] / 2}]
        rect m4 [expr {$x - $half}] [expr {$lo - 150}] [expr {$x + $half}] [expr {$hi + 150}]
        if {$net in $ports} {
            pin $net m4 [expr {$x - $half}] [expr {$hi - 250}] [expr {$x + $half}] [expr {$hi + 150}]
        }
        if {$net in $::quiet} {
            foreach side {-1000 1000} { shield [expr {$x + $side}] $lo $hi }
        }
    }
}

# A quiet trunk runs between two M4 shields in its free columns. Beside a 300 um trunk of OUTP
# 2 um away, V1P coupled 9 fF into the output. A shield is tied by via3 to every supply track that
# it crosses, VSS where it crosses any, else VDD.
proc shield {x lo hi} {
    foreach net {VSS VDD} {
        set crossings {}
        set tx [dict get $::trunkx $net]
        foreach t $::tracks {
            lassign $t n ty xs
            if {$n ne $net || $ty < $lo || $ty > $hi} continue
            if {$x >= [tcl::mathfunc::min $tx {*}$xs] && $x <= [tcl::mathfunc::max $tx {*}$xs]} { lappend crossings $ty }
        }
        if {$crossings ne {}} break
    }
    if {$crossings eq {}} return
    rect m4 [expr {$x - 100}] [expr {$lo - 150}] [expr {$x + 100}] [expr {$hi + 150}]
    foreach ty $crossings { via via3 $x $ty }
}

# Krummenacher pair: each series stack beside its input device, mirrored about the pair
proc krummenacher {stage w nf in1 in2 out1 out2 tail {chain_w {}}} {
    if {$chain_w eq {}} { set chain_w $w }
    set specs [list [list MPG${stage}TA $tail 8 1 SG${stage}A BP VDD]]
    set node SG${stage}A
    for {set i 0} {$i < 12} {incr i} {
        set next [expr {$i == 11 ? "SG${stage}B" : "RG${stage}1N[expr {$i + 1}]"}]
        lappend specs [list MPG${stage}R1S$i $chain_w 1 $nf $node $in1 $next]
        set node $next
    }
    lappend specs [list MPG${stage}A $w 1 $nf $out1 $in1 SG${stage}A] [list MPG${stage}B $w 1 $nf $out2 $in2 SG${stage}B]
    set stack {}
    set node SG${stage}A
    for {set i 0} {$i < 12} {incr i} {
        set next [expr {$i == 11 ? "SG${stage}B" : "RG${stage}2N[expr {$i + 1}]"}]
        lappend stack [list MPG${stage}R2S$i $chain_w 1 $nf $node $in2 $next]
        set node $next
    }
    lappend specs {*}[lreverse $stack] [list MPG${stage}TB $tail 8 1 SG${stage}B BP VDD]
    return $specs
}

# rppd chain in straight segments over the pin channel, joined alternately at top and bottom in M2;
# its two ends leave sideways and drop to the pin channel like a capacitor's pins
proc resistor_chain {name x y segments length a b} {
    set pitch 2000
    for {set i 0} {$i < $segments} {incr i} {
        lassign [place $name$i rppd [expr {$x + 1500 + $i * $pitch}] $y w 0.5 l $length bar 0 guard 0] child x1 y1 x2 y2
        lassign [lmap v [child_terms $child {R1 R2}] {nm $v}] cx cy tx ty bx by
        lappend top [list [expr {$x1 - $cx + $tx}] [expr {$y1 - $cy + $ty}]]
        lappend bottom [list [expr {$x1 - $cx + $bx}] [expr {$y1 - $cy + $by}]]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set ends [expr {$i % 2 ? $bottom : $top}]
        lassign [lindex $ends $i] xa ya
        lassign [lindex $ends [expr {$i + 1}]] xb yb
        rect m2 [expr {$xa - 150}] [expr {$ya - 150}] [expr {$xb + 150}] [expr {$ya + 150}]
    }
    if {$segments % 2} { error "$name: the chain must end at the bottom" }
    foreach {index net side} [list 0 $a -1 end $b 1] {
        lassign [lindex $bottom $index] xe ye
        set xp [expr {$xe + $side * 1200}]
        rect m2 [expr {min($xe, $xp) - 150}] [expr {$ye - 150}] [expr {max($xe, $xp) + 150}] [expr {$ye + 150}]
        via via2 $xp $ye
        rect m3 [expr {$xp - 150}] [expr {$ye - 250}] [expr {$xp + 150}] [expr {$ye + 250}]
        via via3 $xp $ye
        lappend ::pinlist $net $xp [expr {$ye + 150}]
    }
    return [expr {$segments * $pitch + 2000}]
}

# MIM with lower-left at x y; pins: bottom plate by via4 at a corner, top plate by a TopMetal1 tab below
proc mim {name x y w plus minus} {
    lassign [place $name cap_cmim $x $y w $w l $w wmin 1.14 lmin 1.14 wmax 80 lmax 80] child x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    rect m6 [expr {$xc - 820}] [expr {$y1 - 3000}] [expr {$xc + 820}] [expr {($y1 + $y2) / 2}]
    rect m5 [expr {$xc - 500}] [expr {$y1 - 2700}] [expr {$xc + 500}] [expr {$y1 - 1700}]
    rect via5 [expr {$xc - 310}] [expr {$y1 - 2510}] [expr {$xc + 310}] [expr {$y1 - 1890}]
    via via4 $xc [expr {$y1 - 2200}]
    via via4 [expr {$x1 + 300}] [expr {$y1 + 300}]
    lappend ::pinlist $plus $xc [expr {$y1 - 2050}] $minus [expr {$x1 + 300}] [expr {$y1 + 450}]
    return [expr {$x2 - $x1}]
}

# Gm1 and its neutralization dummies in one common-centroid block. Each row is mirror-symmetric and
# holds four units of each input device and two of each dummy; shorted units close the row ends.
set gm1_units {
    A {12 6 2 F1N INP T1}
    B {12 6 2 F1P INN T1}
    a {12 6 2 F1P INP F1P}
    b {12 6 2 F1N INN F1N}
    x {12 6 2 VDD VDD VDD}
}
set gm1_rows {
    {x a A B A B b b B A B A a x}
    {x b A B A B a a B A B A b x}
    {x A b B A a B B a A B b A x}
}

# bank arrays, drawn first so that their switches can be placed under their pins
set banks {}
set x 0
foreach {cell plus minus fixed} {fsa_bank1 V1P V1N 0 fsa_bank2 V2P V2N 6} {
    set pins [fsa_bank $cell $plus $minus B$plus B$minus $fixed]
    select clear
    load $cell
    select top cell
    set width [nm [lindex [box values] 2]]
    select clear
    lappend banks $cell $x $pins
    set x [expr {$x + $width + 3000}]
}
set banks_right $x

load $topcell
box 0 0 0 0
set y 0
set right 0
set tracks {}
set pinlist {}
set trunkx [dict create]
set trunky [dict create]
set trunkw [dict create]
set pinys [dict create]
set pinxs [dict create]
set pinlines {}
set slots [dict create]

# Gm1 block, then its tail
set unit 0
foreach pattern $gm1_rows {
    set specs {}
    foreach key $pattern {
        lappend specs [list MP1$key$unit {*}[dict get $gm1_units $key]]
        incr unit
    }
    row p $specs
}
for {set r 0} {$r < 4} {incr r} {
    row p [list [list MPT1U[expr {2 * $r}] 112 8 14 T1 BP VDD] [list MPT1U[expr {2 * $r + 1}] 112 8 14 T1 BP VDD]]
}

# bias and the V2 folds
row n {
    {MNIB 8 8 1 IB IB VSS} {MNBP 8 8 1 BP IB VSS} {MNVCP 8 8 1 VCP IB VSS} {MNVR5 2 8 1 VR5 IB VSS}
    {MNNF 12 4 1 NF NF VSS} {MNFRS 12 4 1 FR NF VSS} {MNFR 2.5 0.5 1 VDD VCN FR} {MNVCN 1 7 1 VCN VCN VSS}
    {MNBK 1 4 1 BP BK VSS} {MNBKS 2 1 1 BK NF VSS}
    {MNCM1 1.35 1.5 1 CM1 CM1 VSS} {MNCM2 1 4 1 CM2 CM2 VSS} {MNSD 1 4 1 SD SD VSS} {MNSM 1 4 1 V3 SD VSS}
    {MNF2P 3 4 1 F2P NF VSS} {MNT2P 2 4 1 F2P CM2 VSS} {MNC2P 1.25 0.5 1 V2P VCN F2P}
    {MNC2N 1.25 0.5 1 V2N VCN F2N} {MNT2N 2 4 1 F2N CM2 VSS} {MNF2N 3 4 1 F2N NF VSS}
}

# V1 folds
row n {
    {MNF1P 180 4 15 F1P NF VSS} {MNT1P 6 1.5 1 F1P CM1 VSS} {MNC1P 5 0.5 1 V1P VCN F1P}
    {MNC1N 5 0.5 1 V1N VCN F1N} {MNT1N 6 1.5 1 F1N CM1 VSS} {MNF1N 180 4 15 F1N NF VSS}
}

# PMOS bias and cascodes
row p {
    {MPBP 32 8 4 BP BP VDD} {MPNF 32 8 4 NF BP VDD} {MPVCN 16 8 2 VCN BP VDD} {MPVCM 16 8 2 VCM BP VDD}
    {MPS1P 36 8 4 X1P BP VDD} {MPS1N 36 8 4 X1N BP VDD}
}

# V2 cascodes, clamps and the common-mode loops
row p {
    {MPBKU 0.5 40 1 BK VSS VDD} {MPVCP 1 4 1 VCP VCP VDD} {MPVR5 2 6 1 VR5 VR5 VDD}
    {MPC1P 4 0.5 1 V1P VCP X1P} {MPC1N 4 0.5 1 V1N VCP X1N} {MPC2P 1 0.5 1 V2P VCP X2P} {MPC2N 1 0.5 1 V2N VCP X2N}
    {MPS2P 8 8 1 X2P BP VDD} {MPS2N 8 8 1 X2N BP VDD}
    {MPCL1P 4 1 1 VSS VCM V1P} {MPCL1N 4 1 1 VSS VCM V1N}
    {MPTC1P 8 8 1 TC1P BP VDD} {MPC1PS 1 4 1 VSS V1P TC1P} {MPC1PR 1 4 1 CM1 VCM TC1P}
    {MPC1NR 1 4 1 CM1 VCM TC1N} {MPC1NS 1 4 1 VSS V1N TC1N} {MPTC1N 8 8 1 TC1N BP VDD}
    {MPTC2P 2 8 1 TC2P BP VDD} {MPC2PS 0.5 4 1 VSS V2P TC2P} {MPC2PR 0.5 4 1 CM2 VCM TC2P}
    {MPC2NR 0.5 4 1 CM2 VCM TC2N} {MPC2NS 0.5 4 1 VSS V2N TC2N} {MPTC2N 2 8 1 TC2N BP VDD}
}

# Gm4, then the gyrator's Gm2 and Gm3
row p [krummenacher 4 1 2 V1P V1N F1P F1N 6.5]
row p [krummenacher 2 0.5 1 V1P V1N F2N F2P 3.25]
row p [krummenacher 3 0.5 1 V2P V2N F1P F1N 3.25]

# DC servo
row p {
    {MPSATA 0.5 16 1 SSAA BP VDD} {MPSAR1 0.5 16 1 SSAA V2P SSAB} {MPSAA 1 4 1 SD V2P SSAA}
    {MPSAB 1 4 1 V3 V2N SSAB} {MPSAR2 0.5 16 1 SSAA V2N SSAB} {MPSATB 0.5 16 1 SSAB BP VDD}
    {MPS6TA 8 8 1 SS6A BP VDD} {MPS6R1 0.5 16 1 SS6A V3 SS6B} {MPS6A 2 2 1 F1P V3 SS6A}
    {MPS6B 2 2 1 F1N VCM SS6B} {MPS6R2 0.5 16 1 SS6A VCM SS6B} {MPS6TB 8 8 1 SS6B BP VDD}
}

# Gm5 output stage, next to the Gm5 load and catch rows, so that OUTP and OUTN run short: the
# demodulator swaps them every half period, and their wiring capacitance with them. The 24 um
# common-mode pairs are folded in two, so no N+ lies 20 um from the tap (LU.b).
row n {
    {MND5A 9 2 18 D5A D5A VSS} {MNO5A 1 2 2 OUTP D5A VSS} {MNO5B 1 2 2 OUTN D5B VSS} {MND5B 9 2 18 D5B D5B VSS}
    {MNB5A 2 32 1 OUTP IB VSS} {MNB5B 2 32 1 OUTN IB VSS}
    {MNTO5A 0.5 24 1 TO5A IB VSS} {MNO5AS 24 1 2 VDD OUTP TO5A} {MNO5AR 24 1 2 CM5 VR5 TO5A}
    {MNO5BR 24 1 2 CM5 VR5 TO5B} {MNO5BS 24 1 2 VDD OUTN TO5B} {MNTO5B 0.5 24 1 TO5B IB VSS}
}

# output catch and the V1 replica
row n {
    {MNQKA 2 16 1 QYA IB VSS} {MNQDA 1 1 1 QYA QYA VSS} {MNQMA 1 1 1 QXA QYA VSS}
    {MNQMB 1 1 1 QXB QYB VSS} {MNQDB 1 1 1 QYB QYB VSS} {MNQKB 2 16 1 QYB IB VSS}
    {MNQLA 2 13 1 QZA IB VSS} {MNQEA 1 1 1 QZA QZA VSS} {MNQOA 128 1 8 OUTP QZA VSS}
    {MNQOB 128 1 8 OUTN QZB VSS} {MNQEB 1 1 1 QZB QZB VSS} {MNQLB 2 13 1 QZB IB VSS}
    {MNKSA 1.1 8 1 KA IB VSS} {MNKDA 1 1 1 KA KA VSS} {MNKOA 0.5 1 1 OUTP KA VSS} {MNKXA 1 1 1 PKA KA VSS}
    {MNKXB 1 1 1 PKB KB VSS} {MNKOB 0.5 1 1 OUTN KB VSS} {MNKDB 1 1 1 KB KB VSS} {MNKSB 1.1 8 1 KB IB VSS}
}

# Gm5 input pair and its output load
row p [concat [krummenacher 5 1.5 1 V1P V1N D5A D5B 6.5 0.5] {
    {MPO5A 44 2 4 OUTP CM5 VDD} {MPCM5 12 2 1 CM5 CM5 VDD} {MPO5B 44 2 4 OUTN CM5 VDD}
}]

# V1 replica, then the output catch in a channel of its own
row p {
    {MPKTA 2 8 1 SKA BP VDD} {MPKR1 0.5 12 1 SKA V1P SKB} {MPKA 1 4 1 KA V1P SKA}
    {MPKB 1 4 1 KB V1N SKB} {MPKR2 0.5 12 1 SKA V1N SKB} {MPKTB 2 8 1 SKB BP VDD}
    {MPKDA 2 1 1 PKA PKA VDD} {MPKOA 1 1 1 OUTN PKA VDD} {MPKOB 1 1 1 OUTP PKB VDD} {MPKDB 2 1 1 PKB PKB VDD}
}
row p {
    {MPQTA 8 8 1 QTA BP VDD} {MPQRA 16 1 1 VSS VR5 QTA} {MPQSA 4 1 1 QYA OUTP QTA}
    {MPQDA 1 1 1 QXA QXA VDD} {MPQGA 1 8 1 QXA BP VDD} {MPQA 128 1 8 OUTP QXA VDD}
    {MPQUA 8 8 1 QUA BP VDD} {MPQVA 4 1 1 QZA VR5 QUA} {MPQWA 16 1 1 VSS OUTP QUA}
    {MPQWB 16 1 1 VSS OUTN QUB} {MPQVB 4 1 1 QZB VR5 QUB} {MPQUB 8 8 1 QUB BP VDD}
    {MPQB 128 1 8 OUTN QXB VDD} {MPQGB 1 8 1 QXB BP VDD} {MPQDB 1 1 1 QXB QXB VDD}
    {MPQSB 4 1 1 QYB OUTN QTB} {MPQRB 16 1 1 VSS VR5 QTB} {MPQTB 8 8 1 QTB BP VDD}
}

# bank switches under their bit-line pins, which keeps the bit lines short: a bit line's
# capacitance stays in series with its units when the switch is off
set specs {}
foreach {cell x0 pins} $banks {
    foreach {net px} $pins {
        if {![regexp {^BV([12])([PN])([0-4])$} $net -> bank side bit]} continue
        lappend specs [list @ [expr {$x0 + $px - 600}]]
        lappend specs [list MSV$bank$side$bit [expr {0.5 * (1 << $bit)}] 0.45 1 $net W$bit VSS]
    }
}
row n $specs 600

# bank arrays, capacitors and the VCM resistor over the pin channel
set macro_y [expr {$y + 400 + 64 * 500 + 3500}]
foreach {cell x0 pins} $banks {
    box [um $x0] [um $macro_y] [um $x0] [um $macro_y]
    getcell $cell
    select clear
    foreach {net px} $pins { lappend pinlist $net [expr {$x0 + $px}] [expr {$macro_y + 1000}] }
}
set x $banks_right
foreach {name w plus minus} {
    CINJP 2.26 INJP INP  CINJPX 2.0 INJN INP  CINJNX 2.0 INJP INN  CINJN 2.26 INJN INN  CVCM 3.6 VCM VSS
} {
    set x [expr {$x + [mim $name $x $macro_y $w $plus $minus] + 2000}]
}
set x [expr {$x + [mim CSA $x $macro_y 73 V3 VSS] + 3000}]
resistor_chain RVCM $x $macro_y 12 50 VCM FR

set ports {INP INN OUTP OUTN V1P V1N W4 W3 W2 W1 W0 INJP INJN IB VDD VSS}
trunks $ports
macro_pins
draw_trunks $ports
load $topcell
gds write $topcell.gds
quit -noprompt
