* clockgen, comparator and shifters through 20 calibration periods, V1 near its zero crossing at td
.option reltol=1e-3 klu method=gear

* supplies, VDD ramping in 10 us
vsupply vdd_in 0 pwl(0 0 10u {vdd})
rsupply vdd_in vdd 1
cdecouple vdd 0 100p
vcore vcore 0 {vcore}
vss vss 0 0
xbias vdd vss ibfsa ibint ibclk bias
rbfsa ibfsa vss 100k
rbint ibint vss 100k

* clock and the CAL modes from core-rail gates, raised at 25 us
vclk clk_src 0 pulse(0 {vcore} 0 5n 5n 4.995u 10u)
rclk clk_src clk 1k
vcal cal_src 0 pwl(0 0 25u 0 25.005u {vcore})
vlow low 0 0
xlshold cal_src hold vcore vdd vss ls_up
xlsfloat cal_src float vcore vdd vss ls_up
xlseq low eq vcore vdd vss ls_up
xlsinj cal_src inj vcore vdd vss ls_up
xlspol low pol vcore vdd vss ls_up
xlscmpen cal_src cmpen vcore vdd vss ls_up
xlsclk clk ck vcore vdd vss ls_up

xclk ck hold float eq inj pol cmpen iap iapb ibn ibnb ian ianb ibp ibpb
+ oap oapb obn obnb oan oanb obp obpb injp injn cmpck trk ibclk vdd vss clockgen
cw1 iap 0 10f
cw2 iapb 0 10f
cw3 ibn 0 10f
cw4 ibnb 0 10f
cw5 ian 0 10f
cw6 ianb 0 10f
cw7 ibp 0 10f
cw8 ibpb 0 10f
cw9 oap 0 10f
cw10 oapb 0 10f
cw11 obn 0 10f
cw12 obnb 0 10f
cw13 oan 0 10f
cw14 oanb 0 10f
cw15 obp 0 10f
cw16 obpb 0 10f
cinjp injp 0 50f
cinjn injn 0 50f

* V1 as the FSA output during CAL: 150 mV peak crossing zero at 220 ns
vv1p v1p_src 0 sin(0.39 0.15 100k 220n)
vv1n v1n_src 0 sin(0.39 -0.15 100k 220n)
rv1p v1p_src v1p 100k
rv1n v1n_src v1n 100k
cv1p v1p 0 0.24p
cv1n v1n 0 0.24p
xcmp v1p v1n cmpck float trk q vdd vss comparator
xlscmp q cmp vcore vdd vss ls_down
ccmp cmp 0 10f

.control
set num_threads=1
save v(cmp) v(trk)
tran 20n 200u 0 15n uic
let periods = 1e5*time[length(time) - 1]
print periods
rusage all
.endc
.end
