* comparator input offset by bisection at the 0.45 V common mode of V1

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
vss vss 0 0

* inputs through the FSA node impedance
vp inp_src 0 dc 0.45
vn inn_src 0 dc 0.45
rp inp_src inp 100k
rn inn_src inn 100k
cp inp 0 0.24p
cn inn 0 0.24p

* the track-and-hold opens at 80 ns and the decision starts at 105 ns, 5 ns edges
vtrk trk_src 0 pwl(0 {vdd} 80n {vdd} 85n 0)
rtrk trk_src trk 1k
vck ck_src 0 pulse(0 {vdd} 100n 5n 5n 2.9u 6u)
rck ck_src ck 1k

ren en vdd 1k
xdut inp inn ck en trk q vdd vss comparator
xload q qcore vcore vdd vss ls_down

.control
set num_threads=1
let vcm = 0.45
let low = -20m
let high = 20m

* sixteen halvings of 40 mV leave 0.6 uV
repeat 16
  let mid = (low + high)/2
  let vpos = vcm + mid/2
  let vneg = vcm - mid/2
  alter vp dc = $&vpos
  alter vn dc = $&vneg
  tran 0.5n 3u
  let half = v(vdd)[0]/2
  if v(q)[length(v(q)) - 1] > half
    let high = mid
  else
    let low = mid
  end
  destroy all
end

let vos_mv = 1000*(low + high)/2
print vos_mv
if abs(vos_mv) > 19.9
  echo "error: offset outside the search range"
end
.endc
.end
