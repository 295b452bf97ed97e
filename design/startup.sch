v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulls VG low until the sensed core current passes the release threshold, and pulls it up above about twice the final current} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VG}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ISENSE}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MS4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l1 lab=ISENSE}
C {lab_pin.sym} 220 170 0 0 {name=l2 lab=ISENSE}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {diode for the 0.5 uA sense copy} 240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MS3 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l5 lab=ISENSE}
C {lab_pin.sym} 420 170 0 0 {name=l6 lab=S}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=VSS}
T {4 x the sense, 2 uA at the final current} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RS w=0.5e-6 l=1790e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 400 30 0 0 {name=l11 lab=S}
T {0.93 M, rppd like the core resistors, so the threshold tracks the core current over the resistor corners.
MS3 pulls S below MS1's threshold above (VDD - 0.5 V)/RS, 60 to 80% of the final current from 1.62 to 1.98 V} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=S}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {overrides the integrator output while the core is off} 640 -20 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=S}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
T {wire estimate} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MS5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l19 lab=ISENSE}
C {lab_pin.sym} 420 370 0 0 {name=l20 lab=Z}
C {lab_pin.sym} 420 430 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l22 lab=VSS}
T {1 x the sense, 0.5 uA at the final current} 440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RC w=0.5e-6 l=1540e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 600 430 0 0 {name=l24 lab=Z}
T {0.8 M: 0.4 V at the final current, so MC stays off until the current rises by half} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l25 lab=Z}
C {lab_pin.sym} 820 370 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l27 lab=VG}
C {lab_pin.sym} 820 400 0 0 {name=l28 lab=VDD}
T {over-current clamp, 1u/2u: over 0.1 uA at twice the final current at tt, and under 1% of the integrator's 0.5 uA at the settled state of fast_hot, where the 0.37 V VSG nears threshold} 840 380 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l29 lab=Z}
C {lab_pin.sym} 1000 430 0 0 {name=l30 lab=VSS}
T {wire estimate} 1020 390 0 0 0.2 0.2 {}
