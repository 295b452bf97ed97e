* clockgen comparator delay against the period, and phase non-overlap

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vss vss 0 0

* 100 kHz core clock through ls_up, rising at 1, 11, 21, 31 and 41 us
vclk clk_src 0 pulse(0 {vcore} 1u 1n 1n 4.999u 10u)
rclk clk_src clk 2k
xup clk ck vcore vdd vss ls_up

* modes: running until FLOAT rises just after the edge at 21 us, as the logic raises it at the
* start of the calibration
rhold hold vss 1k
vfloat float_src 0 pwl(0 0 21.002u 0 21.004u {vdd})
rfloat float_src float 1k
req eq vss 1k
rinj inj vdd 1k
rpol pol vss 1k
rcmpen cmpen vdd 1k

* bias cell stand-in, about 1 uA at 1.8 V on the rppd corner
xrbias vdd ib vss rppd w=1u l=3500u b=0 m=1

xdut ck hold float eq inj pol cmpen iap iapb ibn ibnb ian ianb ibp ibpb
+ oap oapb obn obnb oan oanb obp obpb injp injn cmpck trk ib vdd vss clockgen

* input chopper on the taps, Gm1 gates as the load
vtapa tapa_src 0 0.27
vtapb tapb_src 0 0.27
rtapa tapa_src tapa 50k
rtapb tapb_src tapb 50k
xin tapa tapb gatep gaten iap iapb ibn ibnb ian ianb ibp ibpb vdd vss chopper
cgatep gatep 0 4p
cgaten gaten 0 4p

* output chopper from the Gm5 outputs into the integrator inputs
vgm5 gm5_src 0 0.7
rgm5p gm5_src gm5p 1meg
rgm5n gm5_src gm5n 1meg
xout gm5p gm5n intp intn oap oapb obn obnb oan oanb obp obpb vdd vss chopper_out
rintp intp gm5_src 10meg
rintn intn gm5_src 10meg
cintp intp 0 1p
cintn intn 0 1p

* comparator on the V1 nodes, injection capacitors on INJP and INJN
vv1 v1_src 0 0.45
rv1p v1_src v1p 100k
rv1n v1_src v1n 100k
cv1p v1p 0 0.24p
cv1n v1n 0 0.24p
xcmp v1p v1n cmpck float trk q vdd vss comparator
cinjp injp 0 50f
cinjn injn 0 50f

.control
set num_threads=1
save ck cmpck trk injp iap iapb ibn ibnb ian ianb ibp ibpb oap oapb obn obnb oan oanb obp obpb vdd
* The latches and the floating ramp capacitors defeat the operating point, so the run starts
* from zero with uic and the first period serves as settling.
tran 1n 41.6u 0 2n uic
let th = v(vdd)[0]/2
set bar = b

* A switch is open once its NMOS gate has fallen and its PMOS gate has risen through VDD/2,
* and closed from the first of the two opposite crossings.
let nonoverlap = 1
foreach bank i o
  foreach edge 1 2
    if $edge = 1
      let start = 15.9u
      set opening = ( ap bn )
      set closing = ( an bp )
    else
      let start = 10.9u
      set opening = ( an bp )
      set closing = ( ap bn )
    end
    let latest_open = 0
    let earliest_close = 1
    foreach switch $opening
      meas tran t_n when v($bank$switch)=$&th fall=1 td=$&start
      meas tran t_p when v($bank$switch$bar)=$&th rise=1 td=$&start
      let latest_open = (latest_open + t_n + abs(latest_open - t_n))/2
      let latest_open = (latest_open + t_p + abs(latest_open - t_p))/2
    end
    foreach switch $closing
      meas tran t_n when v($bank$switch)=$&th rise=1 td=$&start
      meas tran t_p when v($bank$switch$bar)=$&th fall=1 td=$&start
      let earliest_close = (earliest_close + t_n - abs(earliest_close - t_n))/2
      let earliest_close = (earliest_close + t_p - abs(earliest_close - t_p))/2
    end
    let gap = earliest_close - latest_open
    let nonoverlap = (nonoverlap + gap - abs(nonoverlap - gap))/2
  end
end

let nonoverlap_ns = 1e9*nonoverlap

* The ramp and its comparator start with FLOAT, and the first decision cycle after it follows
* the first full low half.
meas tran start_1 when v(ck)=$&th rise=1 td=20.5u
meas tran start_2 when v(ck)=$&th rise=1 td=30.5u
meas tran start_3 when v(ck)=$&th rise=1 td=40.5u
meas tran hold_2 when v(trk)=$&th fall=1 td=30.5u
meas tran hold_3 when v(trk)=$&th fall=1 td=40.5u
meas tran inject_2 when v(injp)=$&th rise=1 td=30.5u
meas tran inject_3 when v(injp)=$&th rise=1 td=40.5u
meas tran fall_2 when v(ck)=$&th fall=1 td=30.5u
meas tran decide_2 when v(cmpck)=$&th rise=1 td=30.5u

* td runs from the edge of the injected square wave to the opening of the track-and-hold. CMPCK
* must rise only after the falling edge.
let td_first_ratio = (hold_2 - inject_2)/(start_2 - start_1)
let td_ratio = (hold_3 - inject_3)/(start_3 - start_2)
let td_ns = 1e9*(hold_3 - inject_3)
let injection_delay_ns = 1e9*(inject_3 - start_3)
let cmpck_after_fall_ns = 1e9*(decide_2 - fall_2)
print td_ratio td_first_ratio td_ns injection_delay_ns nonoverlap_ns cmpck_after_fall_ns
.endc
.end
