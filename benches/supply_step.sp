* ullchopref supply step: settled loop, 50 mV step toward 1.8 V at 200 us

.include "$ROOT/design/ullchopref.spice"
.include "$ROOT/benches/settled_pins.inc"
.model chopref_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chopref_cosim.vvp"] delay=0.5n

.param vstep = {vdd < 1.8 ? vdd + 0.05 : vdd - 0.05}
vsupply vdd_in 0 pwl(0 {vdd} 200u {vdd} 201u {vstep})
rsupply vdd_in vdd 1
cdecouple vdd 0 100p
.ic v(xtop.xa.vg)=0.95

.control
save v(vdd) v(xtop.xa.vg) v(vref)
tran 20n 700u 0 100n
let vsg = v(vdd) - v(xtop.xa.vg)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata supply_step.txt vsg v(vref)
.endc
.end
