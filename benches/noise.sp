* ullchopref VREF noise from 0.1 to 10 Hz, estimated from .noise without chopper folding
*
* The chopper moves the amplifier's own low-frequency noise up to the chop frequency, so this estimate
* closes the core loop at DC with a noiseless, clamped bench amplifier on the taps. It counts the core,
* its start-up sense and the VREF load, and leaves out the amplifier's white noise folded down by chopping.

xcore vdd 0 vg tapa tapb vref isense bgr_core
xstart vdd 0 vg isense startup
cload vref 0 1p

vsupply vdd 0 {vdd} ac 1

* The amplifier's output rests on its lower clamp with the taps balanced, so the state with the
* mirrors off (taps balanced near zero, VG high) is no solution. A mid-range rest value was a
* solution at slow_cold, where 0.95 V leaves the mirrors off.
bloop vg 0 v = max(0.2, min(1.6, 0.2 - 1e6*(v(tapa) - v(tapb))))

* Newton start from the settled typical core; it converges from there at every corner
.nodeset v(vg)=0.925 v(xcore.a)=0.557 v(xcore.b)=0.557 v(tapa)=0.2787 v(tapb)=0.2787 v(vref)=0.6
+ v(xcore.e2)=0.502 v(isense)=0.7

.control
option sparse
op
let vg_op_v = v(vg)
let vref_op_mv = 1e3*v(vref)
let tap_error_uv = 1e6*(v(tapa) - v(tapb))
print vg_op_v vref_op_mv tap_error_uv
noise v(vref) vsupply dec 20 0.1 10
setplot noise2
let vref_uvrms = 1e6*onoise_total
print vref_uvrms
.endc
.end
