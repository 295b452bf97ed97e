* ullchopref mismatch: settled loop, word 10000 held, 40 chop periods

.include "$ROOT/design/ullchopref.spice"
.include "$ROOT/benches/settled_pins.inc"
.model chopref_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chopref_cosim.vvp"] delay=0.5n

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
cdecouple vdd 0 100p

* Typical settled mirror gate, as a start only: each sample settles its own mismatch from here.
.ic v(xtop.xa.vg)=0.95

.control
save v(vref) v(xtop.xa.xfsa.v2p) v(xtop.xa.xfsa.v2n)
tran 20n 400u 0 100n
meas tran vref_avg avg v(vref) from=300u to=400u
meas tran vref_early avg v(vref) from=200u to=300u
meas tran v2_avg avg v(xtop.xa.xfsa.v2p)-v(xtop.xa.xfsa.v2n) from=300u to=400u
let vref_mv = 1e3*vref_avg
let drift_mv = 1e3*(vref_avg-vref_early)
let v2_dc_mv = 1e3*v2_avg
print vref_mv drift_mv v2_dc_mv
.endc
.end
