v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {iopin.sym} -400 80 0 0 {name=p3 lab=P}
C {iopin.sym} -400 120 0 0 {name=p4 lab=N}
C {ipin.sym} -400 160 0 0 {name=p5 lab=SAP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SAPB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=SBN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=SBNB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=SAN}
C {ipin.sym} -400 360 0 0 {name=p10 lab=SANB}
C {ipin.sym} -400 400 0 0 {name=p11 lab=SBP}
C {ipin.sym} -400 440 0 0 {name=p12 lab=SBPB}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
T {A to P} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNAP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SAP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=P}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {NMOS carries the 0.23 V taps} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPAP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=SAPB}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=A}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=P}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {PMOS helps near 0.9 V} 300 40 0 0 0.15 0.15 {}
T {B to N} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l9 lab=SBN}
C {lab_pin.sym} 20 190 0 0 {name=l10 lab=B}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=N}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=VSS}
T {NMOS carries the 0.23 V taps} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MPBN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l13 lab=SBNB}
C {lab_pin.sym} 280 250 0 0 {name=l14 lab=B}
C {lab_pin.sym} 280 190 0 0 {name=l15 lab=N}
C {lab_pin.sym} 280 220 0 0 {name=l16 lab=VDD}
T {PMOS helps near 0.9 V} 300 260 0 0 0.15 0.15 {}
T {A to N} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MNAN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l17 lab=SAN}
C {lab_pin.sym} 20 410 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=N}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=VSS}
T {NMOS carries the 0.23 V taps} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MPAN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l21 lab=SANB}
C {lab_pin.sym} 280 470 0 0 {name=l22 lab=A}
C {lab_pin.sym} 280 410 0 0 {name=l23 lab=N}
C {lab_pin.sym} 280 440 0 0 {name=l24 lab=VDD}
T {PMOS helps near 0.9 V} 300 480 0 0 0.15 0.15 {}
T {B to P} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MNBP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l25 lab=SBP}
C {lab_pin.sym} 20 630 0 0 {name=l26 lab=B}
C {lab_pin.sym} 20 690 0 0 {name=l27 lab=P}
C {lab_pin.sym} 20 660 0 0 {name=l28 lab=VSS}
T {NMOS carries the 0.23 V taps} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MPBP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 0 {name=l29 lab=SBPB}
C {lab_pin.sym} 280 690 0 0 {name=l30 lab=B}
C {lab_pin.sym} 280 630 0 0 {name=l31 lab=P}
C {lab_pin.sym} 280 660 0 0 {name=l32 lab=VDD}
T {PMOS helps near 0.9 V} 300 700 0 0 0.15 0.15 {}
C {capa.sym} 520 660 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 520 630 0 0 {name=l33 lab=P}
C {lab_pin.sym} 520 690 0 0 {name=l34 lab=VSS}
C {capa.sym} 780 660 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 780 630 0 0 {name=l35 lab=N}
C {lab_pin.sym} 780 690 0 0 {name=l36 lab=VSS}
