v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {opin.sym} -400 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {clock} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {drives tail and four resets} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MI1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {StrongARM, PMOS input} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MT l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 20 250 0 0 {name=l10 lab=T}
C {lab_pin.sym} 20 190 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=VDD}
T {tail switch} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 280 250 0 0 {name=l14 lab=X1}
C {lab_pin.sym} 280 190 0 0 {name=l15 lab=T}
C {lab_pin.sym} 280 220 0 0 {name=l16 lab=VDD}
T {16 um2 for sigma(Vos) below 2 mV} 300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 540 250 0 0 {name=l18 lab=X2}
C {lab_pin.sym} 540 190 0 0 {name=l19 lab=T}
C {lab_pin.sym} 540 220 0 0 {name=l20 lab=VDD}
T {16 um2 for sigma(Vos) below 2 mV} 560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 800 250 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 800 190 0 0 {name=l23 lab=X1}
C {lab_pin.sym} 800 220 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 1060 250 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 1060 190 0 0 {name=l27 lab=X2}
C {lab_pin.sym} 1060 220 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1320 190 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 1320 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1320 220 0 0 {name=l32 lab=VSS}
T {latch pull-down} 1340 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 20 410 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=VSS}
T {latch pull-down} 40 480 0 0 0.15 0.15 {}
T {reset to VSS while CK is low} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l37 lab=CKB}
C {lab_pin.sym} 20 630 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 20 690 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 0 {name=l41 lab=CKB}
C {lab_pin.sym} 280 630 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 280 690 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 280 660 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=MR3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 660 0 0 {name=l45 lab=CKB}
C {lab_pin.sym} 540 630 0 0 {name=l46 lab=X1}
C {lab_pin.sym} 540 690 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 540 660 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=MR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 0 {name=l49 lab=CKB}
C {lab_pin.sym} 800 630 0 0 {name=l50 lab=X2}
C {lab_pin.sym} 800 690 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 800 660 0 0 {name=l52 lab=VSS}
T {SR latch, holds Q between decisions} 0 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MQpa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 20 910 0 0 {name=l54 lab=MQ_x}
C {lab_pin.sym} 20 850 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 880 0 0 {name=l56 lab=VDD}
T {OUTN rises when INP is above INN} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=MQpb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 880 0 0 {name=l57 lab=QB}
C {lab_pin.sym} 280 910 0 0 {name=l58 lab=Q}
C {lab_pin.sym} 280 850 0 0 {name=l59 lab=MQ_x}
C {lab_pin.sym} 280 880 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=MQna l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 880 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 540 850 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 540 910 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 540 880 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 880 0 0 {name=MQnb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 880 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 800 850 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 800 910 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 800 880 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 880 0 0 {name=MQBpa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 880 0 0 {name=l69 lab=OUTN}
C {lab_pin.sym} 1060 910 0 0 {name=l70 lab=MQB_x}
C {lab_pin.sym} 1060 850 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1060 880 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MQBpb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 1320 910 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 1320 850 0 0 {name=l75 lab=MQB_x}
C {lab_pin.sym} 1320 880 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MQBna l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l77 lab=OUTN}
C {lab_pin.sym} 20 1070 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MQBnb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1100 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 280 1070 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 280 1130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 280 1100 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MDp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1100 0 0 {name=l85 lab=QB}
C {lab_pin.sym} 540 1130 0 0 {name=l86 lab=QD}
C {lab_pin.sym} 540 1070 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 540 1100 0 0 {name=l88 lab=VDD}
T {matches the load on Q} 560 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1100 0 0 {name=MDn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1100 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 800 1070 0 0 {name=l90 lab=QD}
C {lab_pin.sym} 800 1130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 800 1100 0 0 {name=l92 lab=VSS}
T {wire estimates} 0 1230 0 0 0.3 0.3 {}
C {capa.sym} 0 1320 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l93 lab=T}
C {lab_pin.sym} 0 1350 0 0 {name=l94 lab=VSS}
C {capa.sym} 260 1320 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 260 1290 0 0 {name=l95 lab=X1}
C {lab_pin.sym} 260 1350 0 0 {name=l96 lab=VSS}
C {capa.sym} 520 1320 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 520 1290 0 0 {name=l97 lab=X2}
C {lab_pin.sym} 520 1350 0 0 {name=l98 lab=VSS}
C {capa.sym} 780 1320 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 780 1290 0 0 {name=l99 lab=OUTP}
C {lab_pin.sym} 780 1350 0 0 {name=l100 lab=VSS}
C {capa.sym} 1040 1320 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 1040 1290 0 0 {name=l101 lab=OUTN}
C {lab_pin.sym} 1040 1350 0 0 {name=l102 lab=VSS}
