* FSA common-mode and DC servo loop gains, worst phase margin

* Each loop is measured by Blackman's impedance ratio. A port current is injected at a node of the
* loop, once with the loop closed and once with its control node pinned through rk* to its own
* operating-point voltage, so the loop is killed in .ac and the bias stays put. With the port shorted
* each loop is broken, so the return ratio is T = Zkilled/Zclosed - 1.

vdd vdd 0 {vdd}
vss vss 0 0

* bias block output: 1 uA from a PMOS-like source
iib vdd ib 1u
rib vdd ib 100meg

* taps through the chopper and core impedance, RUN with the mid word
vtap tap 0 0.29
rsp tap inp 75k
rsn tap inn 75k
vjp injp 0 0
vjn injn 0 {vdd}
vw4 w4 0 {vdd}
vw3 w3 0 0
vw2 w2 0 0
vw1 w1 0 0
vw0 w0 0 0

* demodulator switches into the integrator, whose inputs are a differential virtual ground
* with a high common-mode impedance: CM holds INP and Ci holds INN, 20 pF each to AC ground
rlp outp dint 1.5k
rln outn dint 1.5k
cint dint 0 40p
rint dint cmint 100meg
vint cmint 0 0.9

xdut inp inn outp outn v1p v1n w4 w3 w2 w1 w0 injp injn ib vdd vss fsa_core

* port currents: common mode on V1, V2 and the Gm5 outputs, differential on V2 for the servo
ia1 0 v1p dc 0 ac 0
ia2 0 v1n dc 0 ac 0
ib1 0 xdut.v2p dc 0 ac 0
ib2 0 xdut.v2n dc 0 ac 0
ic1 0 outp dc 0 ac 0
ic2 0 outn dc 0 ac 0
id1 0 xdut.v2p dc 0 ac 0
id2 xdut.v2n 0 dc 0 ac 0

* loop killers, open until altered
rk1 xdut.cm1 k1 1e15
vk1 k1 0 0
rk2 xdut.cm2 k2 1e15
vk2 k2 0 0
rk3 xdut.cm5 k3 1e15
vk3 k3 0 0
rk4 xdut.v3 k4 1e15
vk4 k4 0 0

.control
set num_threads=1
op
let hold = v(xdut.cm1)
set cm1_op = $&hold
let hold = v(xdut.cm2)
set cm2_op = $&hold
let hold = v(xdut.cm5)
set cm5_op = $&hold
let hold = v(xdut.v3)
set v3_op = $&hold
let v1_cm = (v(v1p) + v(v1n))/2
let v2_cm = (v(xdut.v2p) + v(xdut.v2n))/2
let out_cm = (v(outp) + v(outn))/2
print v1_cm v2_cm out_cm

* V1 common mode: port V1P+V1N, killed at CM1
alter @ia1[acmag] = 0.5
alter @ia2[acmag] = 0.5
ac dec 40 1 100meg
let z = (v(v1p) + v(v1n))/2
alter vk1 dc = $cm1_op
alter rk1 1e-3
ac dec 40 1 100meg
let t = ((v(v1p) + v(v1n))/2)/ac1.z - 1
alter rk1 1e15
alter @ia1[acmag] = 0
alter @ia2[acmag] = 0

* V2 common mode: port V2P+V2N, killed at CM2
alter @ib1[acmag] = 0.5
alter @ib2[acmag] = 0.5
ac dec 40 1 100meg
let z = (v(xdut.v2p) + v(xdut.v2n))/2
alter vk2 dc = $cm2_op
alter rk2 1e-3
ac dec 40 1 100meg
let t = ((v(xdut.v2p) + v(xdut.v2n))/2)/ac3.z - 1
alter rk2 1e15
alter @ib1[acmag] = 0
alter @ib2[acmag] = 0

* Gm5 output common mode: port OUTP+OUTN, killed at CM5
alter @ic1[acmag] = 0.5
alter @ic2[acmag] = 0.5
ac dec 40 1 100meg
let z = (v(outp) + v(outn))/2
alter vk3 dc = $cm5_op
alter rk3 1e-3
ac dec 40 1 100meg
let t = ((v(outp) + v(outn))/2)/ac5.z - 1
alter rk3 1e15
alter @ic1[acmag] = 0
alter @ic2[acmag] = 0

* DC servo: port V2P-V2N, killed at V3
alter @id1[acmag] = 0.5
alter @id2[acmag] = 0.5
ac dec 40 1 100meg
let z = v(xdut.v2p) - v(xdut.v2n)
alter vk4 dc = $v3_op
alter rk4 1e-3
ac dec 40 1 100meg
let t = (v(xdut.v2p) - v(xdut.v2n))/ac7.z - 1

* every sweep is the same, so the loops meet in the last plot
let t_v1 = ac2.t
let t_v2 = ac4.t
let t_out = ac6.t
let t_servo = t

* unity-gain crossing and phase margin of each loop
let failed = 0
let pm_deg = 1000
foreach loop v1 v2 out servo
  let t = t_{$loop}
  let t_mag = mag(t)
  let t_phase = 180/pi*cph(t)
  if real(t[0]) < 1
    echo "error: loop $loop has no gain above 1 at the lowest frequency"
    let failed = 1
  end
  let ugf = -1
  meas ac ugf when t_mag=1 fall=1
  if ugf < 0
    echo "error: loop $loop never crosses unity gain"
    let failed = 1
  else
    meas ac phase_at find t_phase at=ugf
    let pm_loop = 180 + phase_at
    let ugf_khz = ugf/1e3
    echo "pm_{$loop}_deg = $&pm_loop"
    echo "ugf_{$loop}_khz = $&ugf_khz"
    if pm_loop < pm_deg
      let pm_deg = pm_loop
    end
  end
end

if failed = 0
  print pm_deg
end
.endc
.end
