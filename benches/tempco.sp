* ullchopref box temperature coefficient: settled chopped transients from 0 to 100 C

.include "$ROOT/design/ullchopref.spice"
.include "$ROOT/benches/settled_pins.inc"
.model chopref_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chopref_cosim.vvp"] delay=0.5n

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
cdecouple vdd 0 100p
.ic v(xtop.xa.vg)=0.95

.control
save v(vref)
let temps = vector(5)*25
let vrefs = vector(5)
let index = 0
while index < 5
  set celsius = $&temps[$&index]
  option temp=$celsius
  tran 20n 300u 0 100n
  meas tran vref_now avg v(vref) from=200u to=300u
  let vrefs[index] = vref_now
  destroy all
  let index = index + 1
end
let vref_0c_mv = 1e3*vrefs[0]
let vref_100c_mv = 1e3*vrefs[4]
let spread = vecmax(vrefs) - vecmin(vrefs)
let tc_ppm = 1e6*spread/(mean(vrefs)*100)
print vref_0c_mv vref_100c_mv tc_ppm
.endc
.end
