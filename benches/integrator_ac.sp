* integrator loop gain through Ci, loaded by the core mirrors at their operating point

vdd vdd 0 {vdd}
vss vss 0 0

* 1 uA bias current with an output resistance
ibias vdd ib 1u
rbias vdd ib 100meg

* Gm5 outputs: current sources of 30 Meg at their common mode VR5, which tracks VG, with the
* demodulator and wire capacitance
vcm cm 0 0.9
rgmp inp cm 30meg
rgmn inn cm 30meg
cgmp inp 0 0.5p
cgmn inn 0 0.5p

* The loop closes inside the block, so there is no series point for a probe. We drive INP with a
* test current instead, and the loop gain is T = H/(1 - H) with H = v(inn)/v(inp), which holds for
* any differential amplifier with a common-mode gain well below its differential gain.
* A series probe at the MNB gate, in a copy of the netlist, read about 1 degree more margin.
itest 0 inp dc 0 ac 1

* direction check: 1 nA into INP and 1 nA out of INN from 10 us on
ipush 0 inp dc 0 pwl(0 0 10u 0 11u 1n)
ipull inn 0 dc 0 pwl(0 0 10u 0 11u 1n)

* DC servo in place of the chopped loop: it settles VG where the taps are equal. The 1e6 s
* filter keeps it out of the AC response.
etap terr 0 tapb tapa 1
rservo terr tfilt 1
cservo tfilt 0 1e6
gservop 0 inp tfilt 0 100n
gservon inn 0 tfilt 0 100n

xdut inp inn vg ib vdd vss integrator
xcore vdd vss vg tapa tapb vref isense bgr_core
xstart vdd vss vg isense startup
.nodeset v(vg)=0.9

.control
set num_threads=1
op
let vg_first = v(vg)
alter vcm dc = vg_first
op
let vg_v = v(vg)
let tap_error_uv = 1e6*(v(tapa) - v(tapb))
print vg_v tap_error_uv

* Net current into INP must raise VG at 2 nA/Ci, 0.1 mV/us with 20 pF.
tran 1u 110u
meas tran vg_start find v(vg) at=30u
meas tran vg_end find v(vg) at=110u
let slope_mv_per_us = (vg_end - vg_start)/80e-3
print slope_mv_per_us
set slope = "$&slope_mv_per_us"

ac dec 40 1 100meg
let h = v(inn)/v(inp)
let loop = h/(1 - h)
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)

* The R Ci high-pass gives a rising crossing near 1 Hz, so take the last falling one.
meas ac ugf_hz when loop_mag=1 fall=last
meas ac phase_ugf find loop_deg at=ugf_hz
let ugf_khz = ugf_hz/1e3
let pm_deg = 180 + phase_ugf
print ugf_khz

* A phase margin means nothing for an integrator of the wrong sign.
if $slope > 0
  print pm_deg
else
  echo "error: VG falls while current flows into INP"
end
.endc
.end
