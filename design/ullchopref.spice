* ullchopref top level
*
* ullchopref_analog holds every analog block and the level shifters; ullchopref adds the control
* logic. The logic is the d_cosim model chopref_logic, which the bench defines with the path of the
* compiled build/cosim/chopref_cosim.vvp, because an included netlist can't know the project's root.

.subckt ullchopref_analog VDD VCORE VSS VREF CLK CMP LW4 LW3 LW2 LW1 LW0 LHOLD LFLOAT LEQ LINJ LPOL
+ LCMPEN

* reference core and its start-up
xcore VDD VSS VG TAPA TAPB VREF ISENSE bgr_core
xstart VDD VSS VG ISENSE startup
xbias VDD VSS IBFSA IBINT IBCLK bias

* chopped error amplifier
xchin TAPA TAPB INP INN IAP IAPB IBN IBNB IAN IANB IBP IBPB VDD VSS chopper
xfsa INP INN OUTP OUTN V1P V1N W4 W3 W2 W1 W0 INJP INJN IBFSA VDD VSS fsa_core
xchout OUTP OUTN DEMP DEMN OAP OAPB OBN OBNB OAN OANB OBP OBPB VDD VSS chopper_out
xint DEMN DEMP VG IBINT VDD VSS integrator

* phase detector for the calibration
xcmp V1P V1N CMPCK FLOAT TRK CMPQ VDD VSS comparator
xlscmp CMPQ CMP VCORE VDD VSS ls_down

* clocks and modes
xlsclk CLK CK VCORE VDD VSS ls_up
xclk CK HOLD FLOAT EQ INJ POL CMPEN IAP IAPB IBN IBNB IAN IANB IBP IBPB
+ OAP OAPB OBN OBNB OAN OANB OBP OBPB INJP INJN CMPCK TRK IBCLK VDD VSS clockgen
xlsw4 LW4 W4 VCORE VDD VSS ls_up
xlsw3 LW3 W3 VCORE VDD VSS ls_up
xlsw2 LW2 W2 VCORE VDD VSS ls_up
xlsw1 LW1 W1 VCORE VDD VSS ls_up
xlsw0 LW0 W0 VCORE VDD VSS ls_up
xlshold LHOLD HOLD VCORE VDD VSS ls_up
xlsfloat LFLOAT FLOAT VCORE VDD VSS ls_up
xlseq LEQ EQ VCORE VDD VSS ls_up
xlsinj LINJ INJ VCORE VDD VSS ls_up
xlspol LPOL POL VCORE VDD VSS ls_up
xlscmpen LCMPEN CMPEN VCORE VDD VSS ls_up

* level-shifter input wires
cw4 LW4 VSS 10f
cw3 LW3 VSS 10f
cw2 LW2 VSS 10f
cw1 LW1 VSS 10f
cw0 LW0 VSS 10f
chold LHOLD VSS 10f
cfloat LFLOAT VSS 10f
ceq LEQ VSS 10f
cinj LINJ VSS 10f
cpol LPOL VSS 10f
ccmpen LCMPEN VSS 10f
.ends ullchopref_analog

.subckt ullchopref VDD VCORE VSS VREF CLK RST_N CAL_OVR CAL_IN4 CAL_IN3 CAL_IN2 CAL_IN1 CAL_IN0
+ CAL_OUT4 CAL_OUT3 CAL_OUT2 CAL_OUT1 CAL_OUT0 READY CAL_ERR

xa VDD VCORE VSS VREF CLK CMP LW4 LW3 LW2 LW1 LW0 LHOLD LFLOAT LEQ LINJ LPOL LCMPEN ullchopref_analog

* control logic on VCORE
* The input bridges switch at 30 and 70% of VCORE; the wrapper keeps the last clean level in between.
aload [CAL_IN4 CAL_IN3 CAL_IN2 CAL_IN1 CAL_IN0 CAL_OVR CMP RST_N CLK]
+ [dcal4 dcal3 dcal2 dcal1 dcal0 dovr dcmp drst dclk] chopref_in
alogic [dcal4 dcal3 dcal2 dcal1 dcal0 dovr dcmp drst dclk]
+ [dw4 dw3 dw2 dw1 dw0 dhold dfloat deq dinj dpol dcmpen dready dcalerr] chopref_logic
adrive [dw4 dw3 dw2 dw1 dw0 dhold dfloat deq dinj dpol dcmpen dready dcalerr]
+ [ow4 ow3 ow2 ow1 ow0 ohold ofloat oeq oinj opol ocmpen oready ocalerr] chopref_out

* Each output leaves a core-rail gate with about 2 k of drive and a wire.
rw4 ow4 LW4 2k
rw3 ow3 LW3 2k
rw2 ow2 LW2 2k
rw1 ow1 LW1 2k
rw0 ow0 LW0 2k
rhold ohold LHOLD 2k
rfloat ofloat LFLOAT 2k
req oeq LEQ 2k
rinj oinj LINJ 2k
rpol opol LPOL 2k
rcmpen ocmpen LCMPEN 2k
rready oready READY 2k
rcalerr ocalerr CAL_ERR 2k
rout4 LW4 CAL_OUT4 2k
rout3 LW3 CAL_OUT3 2k
rout2 LW2 CAL_OUT2 2k
rout1 LW1 CAL_OUT1 2k
rout0 LW0 CAL_OUT0 2k

.model chopref_in adc_bridge(in_low={0.3*vcore} in_high={0.7*vcore} rise_delay=0.2n fall_delay=0.2n)
.model chopref_out dac_bridge(out_low=0 out_high={vcore} out_undef={0.5*vcore} t_rise=0.3n t_fall=0.3n
+ input_load=1e-15)
.ends ullchopref
