chopref_ctrl under d_cosim with a scripted comparator

.param vdd=1.8 vcore=1.2

* Supply, clock and reset
* Reset is asserted a second time at 1250 us, so the same run calibrates twice.
vcore vcore 0 {vcore}
vclk clk_src 0 pulse(0 {vcore} 0 2n 2n 4.998u 10u)
rclk clk_src clk 1k
cclk clk 0 20f
vrst rst_src 0 pwl(0 0 22.5u 0 22.502u {vcore} 1250u {vcore} 1250.002u 0 1272.5u 0 1272.502u {vcore})
rrst rst_src rst_n 1k
crst rst_n 0 20f

* Calibration override off, cal_in = 00000
vlow low_src 0 0
rovr low_src cal_ovr 1k
covr cal_ovr 0 20f
rcal4 low_src cal_in4 1k
ccal4 cal_in4 0 20f
rcal3 low_src cal_in3 1k
ccal3 cal_in3 0 20f
rcal2 low_src cal_in2 1k
ccal2 cal_in2 0 20f
rcal1 low_src cal_in1 1k
ccal1 cal_in1 0 20f
rcal0 low_src cal_in0 1k
ccal0 cal_in0 0 20f

* Scripted comparator
* Q changes 217 ns after the clock edge of each decision cycle and holds. First calibration:
* pass 1 decides 1 0 1 0 1 (word 21), pass 2 decides 0 1 1 1 0 (word 17), mean 19.
* Second calibration, cycles counted from 1250 us: pass 1 decides 1 1 1 1 1 and rails at 31,
* pass 2 decides 0 1 1 1 1 (word 16), so the word is 24 and cal_err rises.
vcmp cmp_src 0 pwl(0 0
+ 440.217u 0 440.222u {vcore}   480.217u {vcore} 480.222u 0
+ 520.217u 0 520.222u {vcore}   560.217u {vcore} 560.222u 0
+ 600.217u 0 600.222u {vcore}   640.217u {vcore} 640.222u 0
+ 680.217u 0 680.222u {vcore}   800.217u {vcore} 800.222u 0
+ 1690.217u 0 1690.222u {vcore} 1890.217u {vcore} 1890.222u 0
+ 1930.217u 0 1930.222u {vcore})
rcmp cmp_src cmp 1k
ccmp cmp 0 20f

* Logic
* Bridge delays are those of sg13g2 cells at 1.2 V: 0.1 ns through an input buffer, 0.3 ns clock to Q,
* 0.1 ns output edges, and 2 kOhm of flip-flop output resistance ahead of the next input.
.model to_logic adc_bridge(in_low={0.3*vcore} in_high={0.7*vcore} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vcore} out_undef={0.5*vcore} t_rise=100p t_fall=100p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chopref_cosim.vvp"] delay=300p

ain [cal_in4 cal_in3 cal_in2 cal_in1 cal_in0 cal_ovr cmp rst_n clk]
+ [d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ovr d_cmp d_rst d_clk] to_logic
actrl [d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ovr d_cmp d_rst d_clk]
+ [d_w4 d_w3 d_w2 d_w1 d_w0 d_hold d_float d_eq d_inj d_pol d_cmp_en d_ready d_cal_err] ctrl
aout [d_w4 d_w3 d_w2 d_w1 d_w0 d_hold d_float d_eq d_inj d_pol d_cmp_en d_ready d_cal_err]
+ [o_w4 o_w3 o_w2 o_w1 o_w0 o_hold o_float o_eq o_inj o_pol o_cmp_en o_ready o_cal_err] to_analog

* Output resistance and level-shifter input load
rw4 o_w4 w4 2k
cw4 w4 0 20f
rw3 o_w3 w3 2k
cw3 w3 0 20f
rw2 o_w2 w2 2k
cw2 w2 0 20f
rw1 o_w1 w1 2k
cw1 w1 0 20f
rw0 o_w0 w0 2k
cw0 w0 0 20f
rhold o_hold hold 2k
chold hold 0 20f
rfloat o_float float 2k
cfloat float 0 20f
req o_eq eq 2k
ceq eq 0 20f
rinj o_inj inj 2k
cinj inj 0 20f
rpol o_pol pol 2k
cpol pol 0 20f
rcmpen o_cmp_en cmp_en 2k
ccmpen cmp_en 0 20f
rready o_ready ready 2k
cready ready 0 20f
rcalerr o_cal_err cal_err 2k
ccalerr cal_err 0 20f

* Word as a number for the measures
bword wordval 0 v = (v(w4) > {0.5*vcore} ? 16 : 0) + (v(w3) > {0.5*vcore} ? 8 : 0)
+ + (v(w2) > {0.5*vcore} ? 4 : 0) + (v(w1) > {0.5*vcore} ? 2 : 0) + (v(w0) > {0.5*vcore} ? 1 : 0)
rwordval wordval 0 1meg
.csparam vhalf={0.5*vcore}
.csparam vhigh={vcore}

.control
set num_threads=1
save clk rst_n cmp wordval hold float eq inj pol cmp_en ready cal_err
tran 20n 2.5m

* Outputs after reset and before the first clock edge
* An unknown output would sit at out_undef, half of vcore.
meas tran hold_reset find v(hold) at=1u
meas tran word_reset find v(wordval) at=1u
let unknown_outputs = abs(hold_reset) gt 0.1 or abs(word_reset - 16) gt 0.1
echo unknown_outputs = $&unknown_outputs

* First calibration
meas tran hold_rise when v(hold)=$&vhalf rise=1
meas tran hold_fall when v(hold)=$&vhalf fall=1
meas tran eq_fall when v(eq)=$&vhalf fall=1
meas tran float_rise when v(float)=$&vhalf rise=1
meas tran pol_rise when v(pol)=$&vhalf rise=1
meas tran cmp_en_rise when v(cmp_en)=$&vhalf rise=1
meas tran ready_rise when v(ready)=$&vhalf rise=1
meas tran word_first find v(wordval) at=1240u
meas tran err_first find v(cal_err) at=1240u
let cycle = 10u
let hold_start_cycle = floor(hold_rise / cycle + 0.5)
let eq_end_cycle = floor(eq_fall / cycle + 0.5)
let float_start_cycle = floor(float_rise / cycle + 0.5)
let cmp_en_first_cycle = floor(cmp_en_rise / cycle + 0.5)
let pol_start_cycle = floor(pol_rise / cycle + 0.5)
let hold_end_cycle = floor(hold_fall / cycle + 0.5)
let ready_cycle = floor(ready_rise / cycle + 0.5)
let cal_err_first = floor(err_first / vhigh + 0.5)
echo hold_start_cycle = $&hold_start_cycle
echo eq_end_cycle = $&eq_end_cycle
echo float_start_cycle = $&float_start_cycle
echo cmp_en_first_cycle = $&cmp_en_first_cycle
echo pol_start_cycle = $&pol_start_cycle
echo hold_end_cycle = $&hold_end_cycle
echo ready_cycle = $&ready_cycle
echo cal_err_first = $&cal_err_first

* Second reset and calibration
meas tran word_rearmed find v(wordval) at=1260u
meas tran err_rearmed find v(cal_err) at=1260u
meas tran word_second find v(wordval) at=2490u
meas tran err_second find v(cal_err) at=2490u
let cal_err_rearmed = floor(err_rearmed / vhigh + 0.5)
let cal_err_second = floor(err_second / vhigh + 0.5)
echo cal_err_rearmed = $&cal_err_rearmed
echo cal_err_second = $&cal_err_second
.endc

.end
