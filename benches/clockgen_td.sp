* clockgen comparator delay against the period, and phase non-overlap

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vss vss 0 0

* 100 kHz core clock through ls_up, rising at 1, 11 and 21 us
vclk clk_src 0 pulse(0 {vcore} 1u 5n 5n 4.995u 10u)
rclk clk_src clk 1k
xup clk ck vcore vdd vss ls_up

* modes: running, square wave on, comparator enabled
rhold hold vss 1k
rfloat float vss 1k
req eq vss 1k
rinj inj vdd 1k
rpol pol vss 1k
rcmpen cmpen vdd 1k

* bias cell stand-in, 1 uA at 1.8 V, following VDD and the rppd corner
xrbias vdd ib vss rppd w=1u l=1670u b=0 m=1

xdut ck hold float eq inj pol cmpen iap iapb ibn ibnb ian ianb ibp ibpb
+ oap oapb obn obnb oan oanb obp obpb injp injn cmpck ib vdd vss clockgen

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
xout gm5p gm5n intp intn oap oapb obn obnb oan oanb obp obpb vdd vss chopper
rintp intp gm5_src 10meg
rintn intn gm5_src 10meg
cintp intp 0 1p
cintn intn 0 1p

* comparator on the V1 nodes, injection capacitors on INJP and INJN
vv1 v1_src 0 0.5
rv1p v1_src v1p 100k
rv1n v1_src v1n 100k
cv1p v1p 0 0.24p
cv1n v1n 0 0.24p
xcmp v1p v1n cmpck q vdd vss comparator
cinjp injp 0 50f
cinjn injn 0 50f

.control
set num_threads=1
save ck cmpck iap ibn ian ibp oap obn oan obp vdd
tran 0.5n 22u 0 1n

let n = length(time)
let ind = vector(n - 1)
let th = v(vdd)[0]/2
let ok = 1

* first crossing after t0 of each listed signal, rising on sign 1 and falling on sign -1
let t0 = 10.5u
let sign = 1
let s = v(ck)
let above = sign*s gt sign*th
let edge = above[1,n-1] * (1 - above[0,n-2]) * (time[1,n-1] ge t0)
let k = vecmin(ind + (1 - edge)*1e12)
if k > n
  let ok = 0
  let k = 0
end
let period_start = time[k] + (th - s[k])*(time[k+1] - time[k])/(s[k+1] - s[k])

let t0 = 20.5u
let above = sign*s gt sign*th
let edge = above[1,n-1] * (1 - above[0,n-2]) * (time[1,n-1] ge t0)
let k = vecmin(ind + (1 - edge)*1e12)
if k > n
  let ok = 0
  let k = 0
end
let period_end = time[k] + (th - s[k])*(time[k+1] - time[k])/(s[k+1] - s[k])

let s = v(cmpck)
let t0 = period_end
let above = sign*s gt sign*th
let edge = above[1,n-1] * (1 - above[0,n-2]) * (time[1,n-1] ge t0)
let k = vecmin(ind + (1 - edge)*1e12)
if k > n
  let ok = 0
  let k = 0
end
let fire = time[k] + (th - s[k])*(time[k+1] - time[k])/(s[k+1] - s[k])

* non-overlap after the falling edge at 16 us and the rising edge at 21 us
let nonoverlap = 1
foreach bank i o
  foreach step 1 2
    if $step = 1
      let t0 = 15.9u
      set opening = ( ap bn )
      set closing = ( an bp )
    else
      let t0 = 20.9u
      set opening = ( an bp )
      set closing = ( ap bn )
    end
    let latest_open = 0
    let earliest_close = 1
    let sign = -1
    foreach signal $opening
      let s = v($bank$signal)
      let above = sign*s gt sign*th
      let edge = above[1,n-1] * (1 - above[0,n-2]) * (time[1,n-1] ge t0)
      let k = vecmin(ind + (1 - edge)*1e12)
      if k > n
        let ok = 0
        let k = 0
      end
      let tx = time[k] + (th - s[k])*(time[k+1] - time[k])/(s[k+1] - s[k])
      let latest_open = (latest_open + tx + abs(latest_open - tx))/2
    end
    let sign = 1
    foreach signal $closing
      let s = v($bank$signal)
      let above = sign*s gt sign*th
      let edge = above[1,n-1] * (1 - above[0,n-2]) * (time[1,n-1] ge t0)
      let k = vecmin(ind + (1 - edge)*1e12)
      if k > n
        let ok = 0
        let k = 0
      end
      let tx = time[k] + (th - s[k])*(time[k+1] - time[k])/(s[k+1] - s[k])
      let earliest_close = (earliest_close + tx - abs(earliest_close - tx))/2
    end
    let gap = earliest_close - latest_open
    let nonoverlap = (nonoverlap + gap - abs(nonoverlap - gap))/2
  end
end

if ok > 0
  let td_ns = 1e9*(fire - period_end)
  let td_ratio = (fire - period_end)/(period_end - period_start)
  let nonoverlap_ns = 1e9*nonoverlap
  print td_ratio td_ns nonoverlap_ns
else
  echo "error: a clock edge is missing"
end
.endc
.end
