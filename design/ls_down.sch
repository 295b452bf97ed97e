v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VCORE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {inverter pair on VCORE} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=AB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VCORE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {off while A at VDD} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=AB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=VCORE}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {PMOS body at VDD, so wide} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=AB}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {capa.sym} 1040 0 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=AB}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=VSS}
