* pins of ullchopref for the settled-loop benches
* The logic is held in reset with CAL_OVR high, so the loop chops with CAL_IN = 10000 and nothing else moves.

vcore_src vcore_in 0 {vcore}
rcore vcore_in vcore 1
vclk clk_src 0 pulse(0 {vcore} 0 5n 5n 4.995u 10u)
rclk clk_src clk 1k
vlow low_src 0 0
vhigh high_src 0 {vcore}
rrst low_src rst_n 1k
rovr high_src cal_ovr 1k
rcal4 high_src cal_in4 1k
rcal3 low_src cal_in3 1k
rcal2 low_src cal_in2 1k
rcal1 low_src cal_in1 1k
rcal0 low_src cal_in0 1k

* the ADC reference buffers
cload vref 0 1p

xtop vdd vcore 0 vref clk rst_n cal_ovr cal_in4 cal_in3 cal_in2 cal_in1 cal_in0
+ cal_out4 cal_out3 cal_out2 cal_out1 cal_out0 ready cal_err ullchopref
