* ullchopref start-up from the supply ramp without the logic, word 10000, chopping, 30 us
.include "$ROOT/design/ullchopref.spice"
.option reltol=1e-3 klu method=gear

* supplies: VCORE is up first, VDD ramps in 10 us from a discharged circuit
.ic v(vcore)={vcore}
vcore vcore_in 0 {vcore}
rcore vcore_in vcore 1
vsupply vdd_in 0 pwl(0 0 10u {vdd})
rsupply vdd_in vdd 1
cdecouple vdd 0 100p

* clock through the core-rail driver, modes of RUN0 and the mid word from core-rail gates
vclk clk_src 0 pulse(0 {vcore} 0 5n 5n 4.995u 10u)
rclk clk_src clk 1k
vhigh high 0 {vcore}
vlow low 0 0
rw4 high lw4 2k
rw3 low lw3 2k
rw2 low lw2 2k
rw1 low lw1 2k
rw0 low lw0 2k
rhold low lhold 2k
rfloat low lfloat 2k
req low leq 2k
rinj low linj 2k
rpol low lpol 2k
rcmpen low lcmpen 2k
ccmp cmp 0 10f

* the ADC reference buffers
cload vref 0 1p

xa vdd vcore 0 vref clk cmp lw4 lw3 lw2 lw1 lw0 lhold lfloat leq linj lpol lcmpen ullchopref_analog

.control
set num_threads=1
save v(vref) v(xa.vg) i(vsupply)
tran 20n 30u 0 15n uic
meas tran vref_end find v(vref) at=30u
meas tran vg_end find v(xa.vg) at=30u
meas tran idd_end avg i(vsupply) from=25u to=30u
let vref_mv = 1000*vref_end
let vg_mv = 1000*vg_end
let idd_ua = -1e6*idd_end
print vref_mv vg_mv idd_ua
rusage all
.endc
.end
