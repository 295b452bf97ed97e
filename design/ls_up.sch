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
T {input inverter on VCORE} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=AB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VCORE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {PMOS body at VDD, so wide} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=AB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {cross-coupled shifter} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 190 0 0 {name=l10 lab=XB}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=VSS}
T {pull-down wins with 1.08 V drive} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l13 lab=AB}
C {lab_pin.sym} 280 190 0 0 {name=l14 lab=X}
C {lab_pin.sym} 280 250 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 220 0 0 {name=l16 lab=VSS}
T {pull-down wins with 1.08 V drive} 300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l17 lab=X}
C {lab_pin.sym} 540 250 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 540 190 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 540 220 0 0 {name=l20 lab=VDD}
T {weak load} 560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 800 250 0 0 {name=l22 lab=X}
C {lab_pin.sym} 800 190 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 800 220 0 0 {name=l24 lab=VDD}
T {weak load} 820 260 0 0 0.15 0.15 {}
T {output buffer} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M7p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 20 470 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 20 410 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l28 lab=VDD}
T {Y follows A} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 440 0 0 {name=M7n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l29 lab=XB}
C {lab_pin.sym} 280 410 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 280 470 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 280 440 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=M8p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l33 lab=X}
C {lab_pin.sym} 540 470 0 0 {name=l34 lab=XD}
C {lab_pin.sym} 540 410 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 540 440 0 0 {name=l36 lab=VDD}
T {balances the load on X} 560 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=M8n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 0 {name=l37 lab=X}
C {lab_pin.sym} 800 410 0 0 {name=l38 lab=XD}
C {lab_pin.sym} 800 470 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 800 440 0 0 {name=l40 lab=VSS}
C {capa.sym} 1040 440 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l41 lab=X}
C {lab_pin.sym} 1040 470 0 0 {name=l42 lab=VSS}
C {capa.sym} 1300 440 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l43 lab=XB}
C {lab_pin.sym} 1300 470 0 0 {name=l44 lab=VSS}
