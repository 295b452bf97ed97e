chopref_ctrl under d_cosim with a fake comparator

.param vdd=1.8 vcore=1.2

* Supply, clock and reset
vcore vcore 0 {vcore}
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 4.999u 10u)
rclk clk_src clk 1k
cclk clk 0 20f
vrst rst_src 0 pwl(0 0 22.5u 0 22.501u {vcore})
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

* Logic under test
.model to_logic adc_bridge(in_low={0.3*vcore} in_high={0.7*vcore} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vcore} out_undef={0.5*vcore} t_rise=1n t_fall=1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chopref_cosim.vvp"] delay=1n

ain [cal_in4 cal_in3 cal_in2 cal_in1 cal_in0 cal_ovr cmp rst_n clk]
+ [d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ovr d_cmp d_rst d_clk] to_logic
adut [d_cal4 d_cal3 d_cal2 d_cal1 d_cal0 d_ovr d_cmp d_rst d_clk]
+ [d_w4 d_w3 d_w2 d_w1 d_w0 d_hold d_float d_eq d_inj d_pol d_cmp_en d_ready d_cal_err] ctrl
aout [d_w4 d_w3 d_w2 d_w1 d_w0 d_hold d_float d_eq d_inj d_pol d_cmp_en d_ready d_cal_err]
+ [o_w4 o_w3 o_w2 o_w1 o_w0 o_hold o_float o_eq o_inj o_pol o_cmp_en o_ready o_cal_err] to_analog

* Output drive 2 kOhm into a 20 fF input load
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

* Fake comparator
* f0 lies above fchop for words below 19.5. A comparator offset worth 2.2 words moves the
* threshold up in the first pass and down in the second, so the passes give 21 and 17 and the mean is 19.
bword wordval 0 v = (v(w4) > {0.5*vcore} ? 16 : 0) + (v(w3) > {0.5*vcore} ? 8 : 0)
+ + (v(w2) > {0.5*vcore} ? 4 : 0) + (v(w1) > {0.5*vcore} ? 2 : 0) + (v(w0) > {0.5*vcore} ? 1 : 0)
rwordval wordval 0 1meg
bdecide decide 0 v = (v(pol) > {0.5*vcore})
+ ? (v(wordval) < 17.3 ? 0 : {vcore}) : (v(wordval) < 21.7 ? {vcore} : 0)
rdecide decide 0 1meg
vcmpck cmpck_src 0 pulse(0 {vcore} 217n 1n 1n 2u 10u)
rcmpck cmpck_src cmpck 1k
ccmpck cmpck 0 20f
acmpin [decide cmpck cmp_en] [d_decide d_cmpck d_fire_en] to_logic
afire [d_cmpck d_fire_en] d_fire and_gate
.model and_gate d_and(rise_delay=1n fall_delay=1n)
alatch d_decide d_fire null null d_q d_qb latch_model
.model latch_model d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)
acmpout [d_q] [o_cmp] to_analog
rcmp o_cmp cmp 2k
ccmp cmp 0 20f

.control
set num_threads=1
tran 20n 1.25m
meas tran core_level find v(vcore) at=1u
let half = core_level / 2
meas tran word_at_end find v(wordval) at=1.24m
meas tran ready_time when v(ready)=$&half rise=1
meas tran err_at_end find v(cal_err) at=1.24m
let word_result = floor(word_at_end + 0.5)
let ready_result = floor(ready_time / 10u)
let err_result = floor(err_at_end / core_level + 0.5)
echo word_final = $&word_result
echo ready_cycle = $&ready_result
echo cal_err = $&err_result
.endc

.end
