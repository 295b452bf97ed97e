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

* one decision at 105 ns, 5 ns edges
vck ck_src 0 pulse(0 {vdd} 100n 5n 5n 245n 500n)
rck ck_src ck 1k

ren en vdd 1k
xdut inp inn ck en q vdd vss comparator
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
  tran 0.5n 400n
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
