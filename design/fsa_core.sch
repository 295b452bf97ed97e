v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=V1P}
C {iopin.sym} -400 200 0 0 {name=p6 lab=V1N}
C {iopin.sym} -400 240 0 0 {name=p7 lab=W4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=W3}
C {iopin.sym} -400 320 0 0 {name=p9 lab=W2}
C {iopin.sym} -400 360 0 0 {name=p10 lab=W1}
C {iopin.sym} -400 400 0 0 {name=p11 lab=W0}
C {iopin.sym} -400 440 0 0 {name=p12 lab=INJP}
C {iopin.sym} -400 480 0 0 {name=p13 lab=INJN}
C {iopin.sym} -400 520 0 0 {name=p14 lab=IB}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VDD}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNIB l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {1 uA in, unit 5/2 per 0.5 uA} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MNBP l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=BP}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPBP l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=BP}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=BP}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {PMOS unit 8/4 per 0.5 uA} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MPVCN l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=BP}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNVCN l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {cascode gate, folds near 0.2 V} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MNVCP l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MPVCP l=12u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
T {top cascode gate} 1600 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MPVCM l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=BP}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=VCM}
C {lab_pin.sym} 1840 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MNVCM l=2u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 2100 -30 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} 2100 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2100 0 0 0 {name=l36 lab=VSS}
T {V1 V2 common mode target, weak inversion} 2120 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 0 0 0 {name=MPVR5 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 0 0 0 {name=l37 lab=BP}
C {lab_pin.sym} 2360 30 0 0 {name=l38 lab=VR5}
C {lab_pin.sym} 2360 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 2360 0 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MNVR5 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l41 lab=VR5}
C {lab_pin.sym} 2620 -30 0 0 {name=l42 lab=VR5}
C {lab_pin.sym} 2620 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2620 0 0 0 {name=l44 lab=VSS}
T {Gm5 output common mode target} 2640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 0 0 0 {name=MPT1 l=4u w=448u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 0 0 0 {name=l45 lab=BP}
C {lab_pin.sym} 2880 30 0 0 {name=l46 lab=T1}
C {lab_pin.sym} 2880 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2880 0 0 0 {name=l48 lab=VDD}
T {Gm1 tail 28 uA} 2900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MP1A l=5u w=210u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l49 lab=INP}
C {lab_pin.sym} 20 250 0 0 {name=l50 lab=F1N}
C {lab_pin.sym} 20 190 0 0 {name=l51 lab=T1}
C {lab_pin.sym} 20 220 0 0 {name=l52 lab=VDD}
T {Gm1, IC 8 at 14 uA} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MP1B l=5u w=210u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l53 lab=INN}
C {lab_pin.sym} 280 250 0 0 {name=l54 lab=F1P}
C {lab_pin.sym} 280 190 0 0 {name=l55 lab=T1}
C {lab_pin.sym} 280 220 0 0 {name=l56 lab=VDD}
T {Gm1, drains crossed} 300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MNF1P l=2u w=145u ng=29 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l57 lab=IB}
C {lab_pin.sym} 540 190 0 0 {name=l58 lab=F1P}
C {lab_pin.sym} 540 250 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 540 220 0 0 {name=l60 lab=VSS}
T {fold sink} 560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=MNT1P l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l61 lab=CM1}
C {lab_pin.sym} 800 190 0 0 {name=l62 lab=F1P}
C {lab_pin.sym} 800 250 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 800 220 0 0 {name=l64 lab=VSS}
T {CMFB trim} 820 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MNC1P l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l65 lab=VCN}
C {lab_pin.sym} 1060 190 0 0 {name=l66 lab=V1P}
C {lab_pin.sym} 1060 250 0 0 {name=l67 lab=F1P}
C {lab_pin.sym} 1060 220 0 0 {name=l68 lab=VSS}
T {cascode} 1080 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MPC1P l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} 1320 250 0 0 {name=l70 lab=V1P}
C {lab_pin.sym} 1320 190 0 0 {name=l71 lab=X1P}
C {lab_pin.sym} 1320 220 0 0 {name=l72 lab=VDD}
T {top cascode} 1340 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=MPS1P l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 220 0 0 {name=l73 lab=BP}
C {lab_pin.sym} 1580 250 0 0 {name=l74 lab=X1P}
C {lab_pin.sym} 1580 190 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1580 220 0 0 {name=l76 lab=VDD}
T {top source} 1600 260 0 0 0.15 0.15 {}
C {capa.sym} 1820 220 0 0 {name=CWF1P value=2f m=1}
C {lab_pin.sym} 1820 190 0 0 {name=l77 lab=F1P}
C {lab_pin.sym} 1820 250 0 0 {name=l78 lab=VSS}
T {wire estimate} 1860 260 0 0 0.15 0.15 {}
C {capa.sym} 2080 220 0 0 {name=CWV1P value=2f m=1}
C {lab_pin.sym} 2080 190 0 0 {name=l79 lab=V1P}
C {lab_pin.sym} 2080 250 0 0 {name=l80 lab=VSS}
T {wire estimate} 2120 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 220 0 0 {name=MNF1N l=2u w=145u ng=29 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 220 0 0 {name=l81 lab=IB}
C {lab_pin.sym} 2360 190 0 0 {name=l82 lab=F1N}
C {lab_pin.sym} 2360 250 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2360 220 0 0 {name=l84 lab=VSS}
T {fold sink} 2380 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 220 0 0 {name=MNT1N l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 220 0 0 {name=l85 lab=CM1}
C {lab_pin.sym} 2620 190 0 0 {name=l86 lab=F1N}
C {lab_pin.sym} 2620 250 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2620 220 0 0 {name=l88 lab=VSS}
T {CMFB trim} 2640 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 220 0 0 {name=MNC1N l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 220 0 0 {name=l89 lab=VCN}
C {lab_pin.sym} 2880 190 0 0 {name=l90 lab=V1N}
C {lab_pin.sym} 2880 250 0 0 {name=l91 lab=F1N}
C {lab_pin.sym} 2880 220 0 0 {name=l92 lab=VSS}
T {cascode} 2900 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MPC1N l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l93 lab=VCP}
C {lab_pin.sym} 20 470 0 0 {name=l94 lab=V1N}
C {lab_pin.sym} 20 410 0 0 {name=l95 lab=X1N}
C {lab_pin.sym} 20 440 0 0 {name=l96 lab=VDD}
T {top cascode} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MPS1N l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l97 lab=BP}
C {lab_pin.sym} 280 470 0 0 {name=l98 lab=X1N}
C {lab_pin.sym} 280 410 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 280 440 0 0 {name=l100 lab=VDD}
T {top source} 300 480 0 0 0.15 0.15 {}
C {capa.sym} 520 440 0 0 {name=CWF1N value=2f m=1}
C {lab_pin.sym} 520 410 0 0 {name=l101 lab=F1N}
C {lab_pin.sym} 520 470 0 0 {name=l102 lab=VSS}
T {wire estimate} 560 480 0 0 0.15 0.15 {}
C {capa.sym} 780 440 0 0 {name=CWV1N value=2f m=1}
C {lab_pin.sym} 780 410 0 0 {name=l103 lab=V1N}
C {lab_pin.sym} 780 470 0 0 {name=l104 lab=VSS}
T {wire estimate} 820 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MPTD1a l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 0 {name=l105 lab=BP}
C {lab_pin.sym} 1060 470 0 0 {name=l106 lab=TD1a}
C {lab_pin.sym} 1060 410 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1060 440 0 0 {name=l108 lab=VDD}
T {CMFB tail} 1080 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=MPD1as l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l109 lab=V1P}
C {lab_pin.sym} 1320 470 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1320 410 0 0 {name=l111 lab=TD1a}
C {lab_pin.sym} 1320 440 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 440 0 0 {name=MPD1ar l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 440 0 0 {name=l113 lab=VCM}
C {lab_pin.sym} 1580 470 0 0 {name=l114 lab=CM1}
C {lab_pin.sym} 1580 410 0 0 {name=l115 lab=TD1a}
C {lab_pin.sym} 1580 440 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 440 0 0 {name=MPTD1b l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 440 0 0 {name=l117 lab=BP}
C {lab_pin.sym} 1840 470 0 0 {name=l118 lab=TD1b}
C {lab_pin.sym} 1840 410 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1840 440 0 0 {name=l120 lab=VDD}
T {CMFB tail} 1860 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 440 0 0 {name=MPD1bs l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 440 0 0 {name=l121 lab=V1N}
C {lab_pin.sym} 2100 470 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2100 410 0 0 {name=l123 lab=TD1b}
C {lab_pin.sym} 2100 440 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 440 0 0 {name=MPD1br l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 440 0 0 {name=l125 lab=VCM}
C {lab_pin.sym} 2360 470 0 0 {name=l126 lab=CM1}
C {lab_pin.sym} 2360 410 0 0 {name=l127 lab=TD1b}
C {lab_pin.sym} 2360 440 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 440 0 0 {name=MNCM1 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 440 0 0 {name=l129 lab=CM1}
C {lab_pin.sym} 2620 410 0 0 {name=l130 lab=CM1}
C {lab_pin.sym} 2620 470 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2620 440 0 0 {name=l132 lab=VSS}
T {CMFB diode 0.5 uA} 2640 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 440 0 0 {name=MPG4TA l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 440 0 0 {name=l133 lab=BP}
C {lab_pin.sym} 2880 470 0 0 {name=l134 lab=SG4A}
C {lab_pin.sym} 2880 410 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 2880 440 0 0 {name=l136 lab=VDD}
T {tail} 2900 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MPG4A l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l137 lab=V1P}
C {lab_pin.sym} 20 690 0 0 {name=l138 lab=F1P}
C {lab_pin.sym} 20 630 0 0 {name=l139 lab=SG4A}
C {lab_pin.sym} 20 660 0 0 {name=l140 lab=VDD}
T {Gm4, resistor across V1} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MPG4TB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 0 {name=l141 lab=BP}
C {lab_pin.sym} 280 690 0 0 {name=l142 lab=SG4B}
C {lab_pin.sym} 280 630 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 280 660 0 0 {name=l144 lab=VDD}
T {tail} 300 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MPG4B l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 660 0 0 {name=l145 lab=V1N}
C {lab_pin.sym} 540 690 0 0 {name=l146 lab=F1N}
C {lab_pin.sym} 540 630 0 0 {name=l147 lab=SG4B}
C {lab_pin.sym} 540 660 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MPG4R1 l=18u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 0 {name=l149 lab=V1P}
C {lab_pin.sym} 800 690 0 0 {name=l150 lab=SG4A}
C {lab_pin.sym} 800 630 0 0 {name=l151 lab=SG4B}
C {lab_pin.sym} 800 660 0 0 {name=l152 lab=VDD}
T {triode, sets gm} 820 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MPG4R2 l=18u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 660 0 0 {name=l153 lab=V1N}
C {lab_pin.sym} 1060 690 0 0 {name=l154 lab=SG4A}
C {lab_pin.sym} 1060 630 0 0 {name=l155 lab=SG4B}
C {lab_pin.sym} 1060 660 0 0 {name=l156 lab=VDD}
T {triode, sets gm} 1080 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MPG3TA l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 660 0 0 {name=l157 lab=BP}
C {lab_pin.sym} 1320 690 0 0 {name=l158 lab=SG3A}
C {lab_pin.sym} 1320 630 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1320 660 0 0 {name=l160 lab=VDD}
T {tail} 1340 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 660 0 0 {name=MPG3A l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 660 0 0 {name=l161 lab=V2P}
C {lab_pin.sym} 1580 690 0 0 {name=l162 lab=F1P}
C {lab_pin.sym} 1580 630 0 0 {name=l163 lab=SG3A}
C {lab_pin.sym} 1580 660 0 0 {name=l164 lab=VDD}
T {Gm3, V2 to V1 inverting} 1600 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 660 0 0 {name=MPG3TB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 660 0 0 {name=l165 lab=BP}
C {lab_pin.sym} 1840 690 0 0 {name=l166 lab=SG3B}
C {lab_pin.sym} 1840 630 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 1840 660 0 0 {name=l168 lab=VDD}
T {tail} 1860 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 660 0 0 {name=MPG3B l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 660 0 0 {name=l169 lab=V2N}
C {lab_pin.sym} 2100 690 0 0 {name=l170 lab=F1N}
C {lab_pin.sym} 2100 630 0 0 {name=l171 lab=SG3B}
C {lab_pin.sym} 2100 660 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 660 0 0 {name=MPG3R1 l=37u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 660 0 0 {name=l173 lab=V2P}
C {lab_pin.sym} 2360 690 0 0 {name=l174 lab=SG3A}
C {lab_pin.sym} 2360 630 0 0 {name=l175 lab=SG3B}
C {lab_pin.sym} 2360 660 0 0 {name=l176 lab=VDD}
T {triode, sets gm} 2380 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 660 0 0 {name=MPG3R2 l=37u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 660 0 0 {name=l177 lab=V2N}
C {lab_pin.sym} 2620 690 0 0 {name=l178 lab=SG3A}
C {lab_pin.sym} 2620 630 0 0 {name=l179 lab=SG3B}
C {lab_pin.sym} 2620 660 0 0 {name=l180 lab=VDD}
T {triode, sets gm} 2640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 660 0 0 {name=MNF2P l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 660 0 0 {name=l181 lab=IB}
C {lab_pin.sym} 2880 630 0 0 {name=l182 lab=F2P}
C {lab_pin.sym} 2880 690 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2880 660 0 0 {name=l184 lab=VSS}
T {fold sink} 2900 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MNT2P l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l185 lab=CM2}
C {lab_pin.sym} 20 850 0 0 {name=l186 lab=F2P}
C {lab_pin.sym} 20 910 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l188 lab=VSS}
T {CMFB trim} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=MNC2P l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 880 0 0 {name=l189 lab=VCN}
C {lab_pin.sym} 280 850 0 0 {name=l190 lab=V2P}
C {lab_pin.sym} 280 910 0 0 {name=l191 lab=F2P}
C {lab_pin.sym} 280 880 0 0 {name=l192 lab=VSS}
T {cascode} 300 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=MPC2P l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 880 0 0 {name=l193 lab=VCP}
C {lab_pin.sym} 540 910 0 0 {name=l194 lab=V2P}
C {lab_pin.sym} 540 850 0 0 {name=l195 lab=X2P}
C {lab_pin.sym} 540 880 0 0 {name=l196 lab=VDD}
T {top cascode} 560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 880 0 0 {name=MPS2P l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 880 0 0 {name=l197 lab=BP}
C {lab_pin.sym} 800 910 0 0 {name=l198 lab=X2P}
C {lab_pin.sym} 800 850 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 800 880 0 0 {name=l200 lab=VDD}
T {top source} 820 920 0 0 0.15 0.15 {}
C {capa.sym} 1040 880 0 0 {name=CWF2P value=2f m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l201 lab=F2P}
C {lab_pin.sym} 1040 910 0 0 {name=l202 lab=VSS}
T {wire estimate} 1080 920 0 0 0.15 0.15 {}
C {capa.sym} 1300 880 0 0 {name=CWV2P value=2f m=1}
C {lab_pin.sym} 1300 850 0 0 {name=l203 lab=V2P}
C {lab_pin.sym} 1300 910 0 0 {name=l204 lab=VSS}
T {wire estimate} 1340 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 880 0 0 {name=MNF2N l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 880 0 0 {name=l205 lab=IB}
C {lab_pin.sym} 1580 850 0 0 {name=l206 lab=F2N}
C {lab_pin.sym} 1580 910 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1580 880 0 0 {name=l208 lab=VSS}
T {fold sink} 1600 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 880 0 0 {name=MNT2N l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 880 0 0 {name=l209 lab=CM2}
C {lab_pin.sym} 1840 850 0 0 {name=l210 lab=F2N}
C {lab_pin.sym} 1840 910 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1840 880 0 0 {name=l212 lab=VSS}
T {CMFB trim} 1860 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 880 0 0 {name=MNC2N l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 880 0 0 {name=l213 lab=VCN}
C {lab_pin.sym} 2100 850 0 0 {name=l214 lab=V2N}
C {lab_pin.sym} 2100 910 0 0 {name=l215 lab=F2N}
C {lab_pin.sym} 2100 880 0 0 {name=l216 lab=VSS}
T {cascode} 2120 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 880 0 0 {name=MPC2N l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 880 0 0 {name=l217 lab=VCP}
C {lab_pin.sym} 2360 910 0 0 {name=l218 lab=V2N}
C {lab_pin.sym} 2360 850 0 0 {name=l219 lab=X2N}
C {lab_pin.sym} 2360 880 0 0 {name=l220 lab=VDD}
T {top cascode} 2380 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 880 0 0 {name=MPS2N l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 880 0 0 {name=l221 lab=BP}
C {lab_pin.sym} 2620 910 0 0 {name=l222 lab=X2N}
C {lab_pin.sym} 2620 850 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 2620 880 0 0 {name=l224 lab=VDD}
T {top source} 2640 920 0 0 0.15 0.15 {}
C {capa.sym} 2860 880 0 0 {name=CWF2N value=2f m=1}
C {lab_pin.sym} 2860 850 0 0 {name=l225 lab=F2N}
C {lab_pin.sym} 2860 910 0 0 {name=l226 lab=VSS}
T {wire estimate} 2900 920 0 0 0.15 0.15 {}
C {capa.sym} 0 1100 0 0 {name=CWV2N value=2f m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l227 lab=V2N}
C {lab_pin.sym} 0 1130 0 0 {name=l228 lab=VSS}
T {wire estimate} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1100 0 0 {name=MPTD2a l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1100 0 0 {name=l229 lab=BP}
C {lab_pin.sym} 280 1130 0 0 {name=l230 lab=TD2a}
C {lab_pin.sym} 280 1070 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l232 lab=VDD}
T {CMFB tail} 300 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MPD2as l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1100 0 0 {name=l233 lab=V2P}
C {lab_pin.sym} 540 1130 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 540 1070 0 0 {name=l235 lab=TD2a}
C {lab_pin.sym} 540 1100 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1100 0 0 {name=MPD2ar l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1100 0 0 {name=l237 lab=VCM}
C {lab_pin.sym} 800 1130 0 0 {name=l238 lab=CM2}
C {lab_pin.sym} 800 1070 0 0 {name=l239 lab=TD2a}
C {lab_pin.sym} 800 1100 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1100 0 0 {name=MPTD2b l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 0 {name=l241 lab=BP}
C {lab_pin.sym} 1060 1130 0 0 {name=l242 lab=TD2b}
C {lab_pin.sym} 1060 1070 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 1060 1100 0 0 {name=l244 lab=VDD}
T {CMFB tail} 1080 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1100 0 0 {name=MPD2bs l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1100 0 0 {name=l245 lab=V2N}
C {lab_pin.sym} 1320 1130 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 1320 1070 0 0 {name=l247 lab=TD2b}
C {lab_pin.sym} 1320 1100 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1100 0 0 {name=MPD2br l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1100 0 0 {name=l249 lab=VCM}
C {lab_pin.sym} 1580 1130 0 0 {name=l250 lab=CM2}
C {lab_pin.sym} 1580 1070 0 0 {name=l251 lab=TD2b}
C {lab_pin.sym} 1580 1100 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1100 0 0 {name=MNCM2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1100 0 0 {name=l253 lab=CM2}
C {lab_pin.sym} 1840 1070 0 0 {name=l254 lab=CM2}
C {lab_pin.sym} 1840 1130 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1840 1100 0 0 {name=l256 lab=VSS}
T {CMFB diode 0.5 uA} 1860 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1100 0 0 {name=MPG2TA l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1100 0 0 {name=l257 lab=BP}
C {lab_pin.sym} 2100 1130 0 0 {name=l258 lab=SG2A}
C {lab_pin.sym} 2100 1070 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 2100 1100 0 0 {name=l260 lab=VDD}
T {tail} 2120 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1100 0 0 {name=MPG2A l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1100 0 0 {name=l261 lab=V1P}
C {lab_pin.sym} 2360 1130 0 0 {name=l262 lab=F2N}
C {lab_pin.sym} 2360 1070 0 0 {name=l263 lab=SG2A}
C {lab_pin.sym} 2360 1100 0 0 {name=l264 lab=VDD}
T {Gm2, V1 to V2 crossed} 2380 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1100 0 0 {name=MPG2TB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1100 0 0 {name=l265 lab=BP}
C {lab_pin.sym} 2620 1130 0 0 {name=l266 lab=SG2B}
C {lab_pin.sym} 2620 1070 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 2620 1100 0 0 {name=l268 lab=VDD}
T {tail} 2640 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1100 0 0 {name=MPG2B l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 1100 0 0 {name=l269 lab=V1N}
C {lab_pin.sym} 2880 1130 0 0 {name=l270 lab=F2P}
C {lab_pin.sym} 2880 1070 0 0 {name=l271 lab=SG2B}
C {lab_pin.sym} 2880 1100 0 0 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MPG2R1 l=37u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l273 lab=V1P}
C {lab_pin.sym} 20 1350 0 0 {name=l274 lab=SG2A}
C {lab_pin.sym} 20 1290 0 0 {name=l275 lab=SG2B}
C {lab_pin.sym} 20 1320 0 0 {name=l276 lab=VDD}
T {triode, sets gm} 40 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1320 0 0 {name=MPG2R2 l=37u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1320 0 0 {name=l277 lab=V1N}
C {lab_pin.sym} 280 1350 0 0 {name=l278 lab=SG2A}
C {lab_pin.sym} 280 1290 0 0 {name=l279 lab=SG2B}
C {lab_pin.sym} 280 1320 0 0 {name=l280 lab=VDD}
T {triode, sets gm} 300 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1320 0 0 {name=MPST l=25u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1320 0 0 {name=l281 lab=BP}
C {lab_pin.sym} 540 1350 0 0 {name=l282 lab=TS}
C {lab_pin.sym} 540 1290 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 540 1320 0 0 {name=l284 lab=VDD}
T {servo tail about 10 nA} 560 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1320 0 0 {name=MPSA l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1320 0 0 {name=l285 lab=V2P}
C {lab_pin.sym} 800 1350 0 0 {name=l286 lab=SD}
C {lab_pin.sym} 800 1290 0 0 {name=l287 lab=TS}
C {lab_pin.sym} 800 1320 0 0 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1320 0 0 {name=MPSB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 0 {name=l289 lab=V2N}
C {lab_pin.sym} 1060 1350 0 0 {name=l290 lab=V3}
C {lab_pin.sym} 1060 1290 0 0 {name=l291 lab=TS}
C {lab_pin.sym} 1060 1320 0 0 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1320 0 0 {name=MNSA l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1320 0 0 {name=l293 lab=SD}
C {lab_pin.sym} 1320 1290 0 0 {name=l294 lab=SD}
C {lab_pin.sym} 1320 1350 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 1320 1320 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1320 0 0 {name=MNSB l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1320 0 0 {name=l297 lab=SD}
C {lab_pin.sym} 1580 1290 0 0 {name=l298 lab=V3}
C {lab_pin.sym} 1580 1350 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1580 1320 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 1320 0 0 {name=C3 model=cap_cmim w=2.6e-05 l=2.6e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l301 lab=V3}
C {lab_pin.sym} 1820 1350 0 0 {name=l302 lab=VSS}
T {servo integrator} 1860 1360 0 0 0.15 0.15 {}
C {capa.sym} 2080 1320 0 0 {name=CWV3 value=2f m=1}
C {lab_pin.sym} 2080 1290 0 0 {name=l303 lab=V3}
C {lab_pin.sym} 2080 1350 0 0 {name=l304 lab=VSS}
T {wire estimate} 2120 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1320 0 0 {name=MPG6TA l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1320 0 0 {name=l305 lab=BP}
C {lab_pin.sym} 2360 1350 0 0 {name=l306 lab=SG6A}
C {lab_pin.sym} 2360 1290 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 2360 1320 0 0 {name=l308 lab=VDD}
T {tail} 2380 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1320 0 0 {name=MPG6A l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1320 0 0 {name=l309 lab=V3}
C {lab_pin.sym} 2620 1350 0 0 {name=l310 lab=F1P}
C {lab_pin.sym} 2620 1290 0 0 {name=l311 lab=SG6A}
C {lab_pin.sym} 2620 1320 0 0 {name=l312 lab=VDD}
T {Gm6, servo output} 2640 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1320 0 0 {name=MPG6TB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 1320 0 0 {name=l313 lab=BP}
C {lab_pin.sym} 2880 1350 0 0 {name=l314 lab=SG6B}
C {lab_pin.sym} 2880 1290 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 2880 1320 0 0 {name=l316 lab=VDD}
T {tail} 2900 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MPG6B l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l317 lab=VCM}
C {lab_pin.sym} 20 1570 0 0 {name=l318 lab=F1N}
C {lab_pin.sym} 20 1510 0 0 {name=l319 lab=SG6B}
C {lab_pin.sym} 20 1540 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1540 0 0 {name=MPG6R1 l=30u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1540 0 0 {name=l321 lab=V3}
C {lab_pin.sym} 280 1570 0 0 {name=l322 lab=SG6A}
C {lab_pin.sym} 280 1510 0 0 {name=l323 lab=SG6B}
C {lab_pin.sym} 280 1540 0 0 {name=l324 lab=VDD}
T {triode, sets gm} 300 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1540 0 0 {name=MPG6R2 l=30u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1540 0 0 {name=l325 lab=VCM}
C {lab_pin.sym} 540 1570 0 0 {name=l326 lab=SG6A}
C {lab_pin.sym} 540 1510 0 0 {name=l327 lab=SG6B}
C {lab_pin.sym} 540 1540 0 0 {name=l328 lab=VDD}
T {triode, sets gm} 560 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1540 0 0 {name=MPG5TA l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1540 0 0 {name=l329 lab=BP}
C {lab_pin.sym} 800 1570 0 0 {name=l330 lab=SG5A}
C {lab_pin.sym} 800 1510 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 800 1540 0 0 {name=l332 lab=VDD}
T {tail} 820 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1540 0 0 {name=MPG5A l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1540 0 0 {name=l333 lab=V1P}
C {lab_pin.sym} 1060 1570 0 0 {name=l334 lab=D5A}
C {lab_pin.sym} 1060 1510 0 0 {name=l335 lab=SG5A}
C {lab_pin.sym} 1060 1540 0 0 {name=l336 lab=VDD}
T {Gm5 core} 1080 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1540 0 0 {name=MPG5TB l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1540 0 0 {name=l337 lab=BP}
C {lab_pin.sym} 1320 1570 0 0 {name=l338 lab=SG5B}
C {lab_pin.sym} 1320 1510 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 1320 1540 0 0 {name=l340 lab=VDD}
T {tail} 1340 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1540 0 0 {name=MPG5B l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1540 0 0 {name=l341 lab=V1N}
C {lab_pin.sym} 1580 1570 0 0 {name=l342 lab=D5B}
C {lab_pin.sym} 1580 1510 0 0 {name=l343 lab=SG5B}
C {lab_pin.sym} 1580 1540 0 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1540 0 0 {name=MPG5R1 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1540 0 0 {name=l345 lab=V1P}
C {lab_pin.sym} 1840 1570 0 0 {name=l346 lab=SG5A}
C {lab_pin.sym} 1840 1510 0 0 {name=l347 lab=SG5B}
C {lab_pin.sym} 1840 1540 0 0 {name=l348 lab=VDD}
T {triode, sets gm} 1860 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1540 0 0 {name=MPG5R2 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1540 0 0 {name=l349 lab=V1N}
C {lab_pin.sym} 2100 1570 0 0 {name=l350 lab=SG5A}
C {lab_pin.sym} 2100 1510 0 0 {name=l351 lab=SG5B}
C {lab_pin.sym} 2100 1540 0 0 {name=l352 lab=VDD}
T {triode, sets gm} 2120 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1540 0 0 {name=MND5A l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1540 0 0 {name=l353 lab=D5A}
C {lab_pin.sym} 2360 1510 0 0 {name=l354 lab=D5A}
C {lab_pin.sym} 2360 1570 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 2360 1540 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1540 0 0 {name=MND5B l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1540 0 0 {name=l357 lab=D5B}
C {lab_pin.sym} 2620 1510 0 0 {name=l358 lab=D5B}
C {lab_pin.sym} 2620 1570 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 2620 1540 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 1540 0 0 {name=MNO5A l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 1540 0 0 {name=l361 lab=D5A}
C {lab_pin.sym} 2880 1510 0 0 {name=l362 lab=OUTP}
C {lab_pin.sym} 2880 1570 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 2880 1540 0 0 {name=l364 lab=VSS}
T {1:10} 2900 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MNO5B l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l365 lab=D5B}
C {lab_pin.sym} 20 1730 0 0 {name=l366 lab=OUTN}
C {lab_pin.sym} 20 1790 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 20 1760 0 0 {name=l368 lab=VSS}
T {1:10} 40 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1760 0 0 {name=MPO5A l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1760 0 0 {name=l369 lab=CM5}
C {lab_pin.sym} 280 1790 0 0 {name=l370 lab=OUTP}
C {lab_pin.sym} 280 1730 0 0 {name=l371 lab=VDD}
C {lab_pin.sym} 280 1760 0 0 {name=l372 lab=VDD}
T {top source 25 nA} 300 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1760 0 0 {name=MPO5B l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1760 0 0 {name=l373 lab=CM5}
C {lab_pin.sym} 540 1790 0 0 {name=l374 lab=OUTN}
C {lab_pin.sym} 540 1730 0 0 {name=l375 lab=VDD}
C {lab_pin.sym} 540 1760 0 0 {name=l376 lab=VDD}
T {top source 25 nA} 560 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1760 0 0 {name=MPCM5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1760 0 0 {name=l377 lab=CM5}
C {lab_pin.sym} 800 1790 0 0 {name=l378 lab=CM5}
C {lab_pin.sym} 800 1730 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 800 1760 0 0 {name=l380 lab=VDD}
T {CMFB diode 0.1 uA} 820 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1760 0 0 {name=MNTD5a l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1760 0 0 {name=l381 lab=IB}
C {lab_pin.sym} 1060 1730 0 0 {name=l382 lab=TD5a}
C {lab_pin.sym} 1060 1790 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 1060 1760 0 0 {name=l384 lab=VSS}
T {CMFB tail 0.1 uA} 1080 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1760 0 0 {name=MND5as l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1760 0 0 {name=l385 lab=OUTP}
C {lab_pin.sym} 1320 1730 0 0 {name=l386 lab=VDD}
C {lab_pin.sym} 1320 1790 0 0 {name=l387 lab=TD5a}
C {lab_pin.sym} 1320 1760 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1760 0 0 {name=MND5ar l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1760 0 0 {name=l389 lab=VR5}
C {lab_pin.sym} 1580 1730 0 0 {name=l390 lab=CM5}
C {lab_pin.sym} 1580 1790 0 0 {name=l391 lab=TD5a}
C {lab_pin.sym} 1580 1760 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1760 0 0 {name=MNTD5b l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1760 0 0 {name=l393 lab=IB}
C {lab_pin.sym} 1840 1730 0 0 {name=l394 lab=TD5b}
C {lab_pin.sym} 1840 1790 0 0 {name=l395 lab=VSS}
C {lab_pin.sym} 1840 1760 0 0 {name=l396 lab=VSS}
T {CMFB tail 0.1 uA} 1860 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1760 0 0 {name=MND5bs l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1760 0 0 {name=l397 lab=OUTN}
C {lab_pin.sym} 2100 1730 0 0 {name=l398 lab=VDD}
C {lab_pin.sym} 2100 1790 0 0 {name=l399 lab=TD5b}
C {lab_pin.sym} 2100 1760 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1760 0 0 {name=MND5br l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1760 0 0 {name=l401 lab=VR5}
C {lab_pin.sym} 2360 1730 0 0 {name=l402 lab=CM5}
C {lab_pin.sym} 2360 1790 0 0 {name=l403 lab=TD5b}
C {lab_pin.sym} 2360 1760 0 0 {name=l404 lab=VSS}
C {capa.sym} 2600 1760 0 0 {name=CWOUTP value=2f m=1}
C {lab_pin.sym} 2600 1730 0 0 {name=l405 lab=OUTP}
C {lab_pin.sym} 2600 1790 0 0 {name=l406 lab=VSS}
T {wire estimate} 2640 1800 0 0 0.15 0.15 {}
C {capa.sym} 2860 1760 0 0 {name=CWOUTN value=2f m=1}
C {lab_pin.sym} 2860 1730 0 0 {name=l407 lab=OUTN}
C {lab_pin.sym} 2860 1790 0 0 {name=l408 lab=VSS}
T {wire estimate} 2900 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=MPKT l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1980 0 0 {name=l409 lab=BP}
C {lab_pin.sym} 20 2010 0 0 {name=l410 lab=TK}
C {lab_pin.sym} 20 1950 0 0 {name=l411 lab=VDD}
C {lab_pin.sym} 20 1980 0 0 {name=l412 lab=VDD}
T {coarse tail 0.5 uA} 40 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1980 0 0 {name=MPKA l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1980 0 0 {name=l413 lab=V1P}
C {lab_pin.sym} 280 2010 0 0 {name=l414 lab=KA}
C {lab_pin.sym} 280 1950 0 0 {name=l415 lab=TK}
C {lab_pin.sym} 280 1980 0 0 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1980 0 0 {name=MPKB l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1980 0 0 {name=l417 lab=V1N}
C {lab_pin.sym} 540 2010 0 0 {name=l418 lab=KB}
C {lab_pin.sym} 540 1950 0 0 {name=l419 lab=TK}
C {lab_pin.sym} 540 1980 0 0 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1980 0 0 {name=MNKSA l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1980 0 0 {name=l421 lab=IB}
C {lab_pin.sym} 800 1950 0 0 {name=l422 lab=KA}
C {lab_pin.sym} 800 2010 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 800 1980 0 0 {name=l424 lab=VSS}
T {0.4 uA threshold} 820 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1980 0 0 {name=MNKSB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1980 0 0 {name=l425 lab=IB}
C {lab_pin.sym} 1060 1950 0 0 {name=l426 lab=KB}
C {lab_pin.sym} 1060 2010 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 1060 1980 0 0 {name=l428 lab=VSS}
T {0.4 uA threshold} 1080 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1980 0 0 {name=MNKDA l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1980 0 0 {name=l429 lab=KA}
C {lab_pin.sym} 1320 1950 0 0 {name=l430 lab=KA}
C {lab_pin.sym} 1320 2010 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 1320 1980 0 0 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1980 0 0 {name=MNKDB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1980 0 0 {name=l433 lab=KB}
C {lab_pin.sym} 1580 1950 0 0 {name=l434 lab=KB}
C {lab_pin.sym} 1580 2010 0 0 {name=l435 lab=VSS}
C {lab_pin.sym} 1580 1980 0 0 {name=l436 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1980 0 0 {name=MNKOA l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1980 0 0 {name=l437 lab=KA}
C {lab_pin.sym} 1840 1950 0 0 {name=l438 lab=OUTP}
C {lab_pin.sym} 1840 2010 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 1840 1980 0 0 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1980 0 0 {name=MNKOB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1980 0 0 {name=l441 lab=KB}
C {lab_pin.sym} 2100 1950 0 0 {name=l442 lab=OUTN}
C {lab_pin.sym} 2100 2010 0 0 {name=l443 lab=VSS}
C {lab_pin.sym} 2100 1980 0 0 {name=l444 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2340 1980 0 0 {name=CINJP model=cap_cmim w=1.5e-06 l=1.5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 1950 0 0 {name=l445 lab=INJP}
C {lab_pin.sym} 2340 2010 0 0 {name=l446 lab=INP}
T {injection} 2380 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1980 0 0 {name=CINJN model=cap_cmim w=1.5e-06 l=1.5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1950 0 0 {name=l447 lab=INJN}
C {lab_pin.sym} 2600 2010 0 0 {name=l448 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 2860 1980 0 0 {name=CV1P0 model=cap_cmim w=2.6e-06 l=2.6e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2860 1950 0 0 {name=l449 lab=V1P}
C {lab_pin.sym} 2860 2010 0 0 {name=l450 lab=BV1P0}
T {bit 0} 2900 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MSV1P0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l451 lab=W0}
C {lab_pin.sym} 20 2170 0 0 {name=l452 lab=BV1P0}
C {lab_pin.sym} 20 2230 0 0 {name=l453 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l454 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 2200 0 0 {name=CV1P1 model=cap_cmim w=2.6e-06 l=2.6e-06 m=2 spiceprefix=X}
C {lab_pin.sym} 260 2170 0 0 {name=l455 lab=V1P}
C {lab_pin.sym} 260 2230 0 0 {name=l456 lab=BV1P1}
T {bit 1} 300 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2200 0 0 {name=MSV1P1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2200 0 0 {name=l457 lab=W1}
C {lab_pin.sym} 540 2170 0 0 {name=l458 lab=BV1P1}
C {lab_pin.sym} 540 2230 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} 540 2200 0 0 {name=l460 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 2200 0 0 {name=CV1P2 model=cap_cmim w=2.6e-06 l=2.6e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 780 2170 0 0 {name=l461 lab=V1P}
C {lab_pin.sym} 780 2230 0 0 {name=l462 lab=BV1P2}
T {bit 2} 820 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2200 0 0 {name=MSV1P2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2200 0 0 {name=l463 lab=W2}
C {lab_pin.sym} 1060 2170 0 0 {name=l464 lab=BV1P2}
C {lab_pin.sym} 1060 2230 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 1060 2200 0 0 {name=l466 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 2200 0 0 {name=CV1P3 model=cap_cmim w=2.6e-06 l=2.6e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 0 {name=l467 lab=V1P}
C {lab_pin.sym} 1300 2230 0 0 {name=l468 lab=BV1P3}
T {bit 3} 1340 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2200 0 0 {name=MSV1P3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2200 0 0 {name=l469 lab=W3}
C {lab_pin.sym} 1580 2170 0 0 {name=l470 lab=BV1P3}
C {lab_pin.sym} 1580 2230 0 0 {name=l471 lab=VSS}
C {lab_pin.sym} 1580 2200 0 0 {name=l472 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 2200 0 0 {name=CV1P4 model=cap_cmim w=2.6e-06 l=2.6e-06 m=16 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l473 lab=V1P}
C {lab_pin.sym} 1820 2230 0 0 {name=l474 lab=BV1P4}
T {bit 4} 1860 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2200 0 0 {name=MSV1P4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2200 0 0 {name=l475 lab=W4}
C {lab_pin.sym} 2100 2170 0 0 {name=l476 lab=BV1P4}
C {lab_pin.sym} 2100 2230 0 0 {name=l477 lab=VSS}
C {lab_pin.sym} 2100 2200 0 0 {name=l478 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2340 2200 0 0 {name=CV1N0 model=cap_cmim w=2.6e-06 l=2.6e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 2170 0 0 {name=l479 lab=V1N}
C {lab_pin.sym} 2340 2230 0 0 {name=l480 lab=BV1N0}
T {bit 0} 2380 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2200 0 0 {name=MSV1N0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2200 0 0 {name=l481 lab=W0}
C {lab_pin.sym} 2620 2170 0 0 {name=l482 lab=BV1N0}
C {lab_pin.sym} 2620 2230 0 0 {name=l483 lab=VSS}
C {lab_pin.sym} 2620 2200 0 0 {name=l484 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2860 2200 0 0 {name=CV1N1 model=cap_cmim w=2.6e-06 l=2.6e-06 m=2 spiceprefix=X}
C {lab_pin.sym} 2860 2170 0 0 {name=l485 lab=V1N}
C {lab_pin.sym} 2860 2230 0 0 {name=l486 lab=BV1N1}
T {bit 1} 2900 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2420 0 0 {name=MSV1N1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2420 0 0 {name=l487 lab=W1}
C {lab_pin.sym} 20 2390 0 0 {name=l488 lab=BV1N1}
C {lab_pin.sym} 20 2450 0 0 {name=l489 lab=VSS}
C {lab_pin.sym} 20 2420 0 0 {name=l490 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 2420 0 0 {name=CV1N2 model=cap_cmim w=2.6e-06 l=2.6e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 260 2390 0 0 {name=l491 lab=V1N}
C {lab_pin.sym} 260 2450 0 0 {name=l492 lab=BV1N2}
T {bit 2} 300 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2420 0 0 {name=MSV1N2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2420 0 0 {name=l493 lab=W2}
C {lab_pin.sym} 540 2390 0 0 {name=l494 lab=BV1N2}
C {lab_pin.sym} 540 2450 0 0 {name=l495 lab=VSS}
C {lab_pin.sym} 540 2420 0 0 {name=l496 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 2420 0 0 {name=CV1N3 model=cap_cmim w=2.6e-06 l=2.6e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 780 2390 0 0 {name=l497 lab=V1N}
C {lab_pin.sym} 780 2450 0 0 {name=l498 lab=BV1N3}
T {bit 3} 820 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2420 0 0 {name=MSV1N3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2420 0 0 {name=l499 lab=W3}
C {lab_pin.sym} 1060 2390 0 0 {name=l500 lab=BV1N3}
C {lab_pin.sym} 1060 2450 0 0 {name=l501 lab=VSS}
C {lab_pin.sym} 1060 2420 0 0 {name=l502 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 2420 0 0 {name=CV1N4 model=cap_cmim w=2.6e-06 l=2.6e-06 m=16 spiceprefix=X}
C {lab_pin.sym} 1300 2390 0 0 {name=l503 lab=V1N}
C {lab_pin.sym} 1300 2450 0 0 {name=l504 lab=BV1N4}
T {bit 4} 1340 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2420 0 0 {name=MSV1N4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2420 0 0 {name=l505 lab=W4}
C {lab_pin.sym} 1580 2390 0 0 {name=l506 lab=BV1N4}
C {lab_pin.sym} 1580 2450 0 0 {name=l507 lab=VSS}
C {lab_pin.sym} 1580 2420 0 0 {name=l508 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 2420 0 0 {name=CV2P0 model=cap_cmim w=2.6e-06 l=2.6e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2390 0 0 {name=l509 lab=V2P}
C {lab_pin.sym} 1820 2450 0 0 {name=l510 lab=BV2P0}
T {bit 0} 1860 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2420 0 0 {name=MSV2P0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2420 0 0 {name=l511 lab=W0}
C {lab_pin.sym} 2100 2390 0 0 {name=l512 lab=BV2P0}
C {lab_pin.sym} 2100 2450 0 0 {name=l513 lab=VSS}
C {lab_pin.sym} 2100 2420 0 0 {name=l514 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2340 2420 0 0 {name=CV2P1 model=cap_cmim w=2.6e-06 l=2.6e-06 m=2 spiceprefix=X}
C {lab_pin.sym} 2340 2390 0 0 {name=l515 lab=V2P}
C {lab_pin.sym} 2340 2450 0 0 {name=l516 lab=BV2P1}
T {bit 1} 2380 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2420 0 0 {name=MSV2P1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2420 0 0 {name=l517 lab=W1}
C {lab_pin.sym} 2620 2390 0 0 {name=l518 lab=BV2P1}
C {lab_pin.sym} 2620 2450 0 0 {name=l519 lab=VSS}
C {lab_pin.sym} 2620 2420 0 0 {name=l520 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2860 2420 0 0 {name=CV2P2 model=cap_cmim w=2.6e-06 l=2.6e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 2860 2390 0 0 {name=l521 lab=V2P}
C {lab_pin.sym} 2860 2450 0 0 {name=l522 lab=BV2P2}
T {bit 2} 2900 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2640 0 0 {name=MSV2P2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l523 lab=W2}
C {lab_pin.sym} 20 2610 0 0 {name=l524 lab=BV2P2}
C {lab_pin.sym} 20 2670 0 0 {name=l525 lab=VSS}
C {lab_pin.sym} 20 2640 0 0 {name=l526 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 2640 0 0 {name=CV2P3 model=cap_cmim w=2.6e-06 l=2.6e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 260 2610 0 0 {name=l527 lab=V2P}
C {lab_pin.sym} 260 2670 0 0 {name=l528 lab=BV2P3}
T {bit 3} 300 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2640 0 0 {name=MSV2P3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2640 0 0 {name=l529 lab=W3}
C {lab_pin.sym} 540 2610 0 0 {name=l530 lab=BV2P3}
C {lab_pin.sym} 540 2670 0 0 {name=l531 lab=VSS}
C {lab_pin.sym} 540 2640 0 0 {name=l532 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 2640 0 0 {name=CV2P4 model=cap_cmim w=2.6e-06 l=2.6e-06 m=16 spiceprefix=X}
C {lab_pin.sym} 780 2610 0 0 {name=l533 lab=V2P}
C {lab_pin.sym} 780 2670 0 0 {name=l534 lab=BV2P4}
T {bit 4} 820 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2640 0 0 {name=MSV2P4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2640 0 0 {name=l535 lab=W4}
C {lab_pin.sym} 1060 2610 0 0 {name=l536 lab=BV2P4}
C {lab_pin.sym} 1060 2670 0 0 {name=l537 lab=VSS}
C {lab_pin.sym} 1060 2640 0 0 {name=l538 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 2640 0 0 {name=CV2N0 model=cap_cmim w=2.6e-06 l=2.6e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 0 {name=l539 lab=V2N}
C {lab_pin.sym} 1300 2670 0 0 {name=l540 lab=BV2N0}
T {bit 0} 1340 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2640 0 0 {name=MSV2N0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2640 0 0 {name=l541 lab=W0}
C {lab_pin.sym} 1580 2610 0 0 {name=l542 lab=BV2N0}
C {lab_pin.sym} 1580 2670 0 0 {name=l543 lab=VSS}
C {lab_pin.sym} 1580 2640 0 0 {name=l544 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 2640 0 0 {name=CV2N1 model=cap_cmim w=2.6e-06 l=2.6e-06 m=2 spiceprefix=X}
C {lab_pin.sym} 1820 2610 0 0 {name=l545 lab=V2N}
C {lab_pin.sym} 1820 2670 0 0 {name=l546 lab=BV2N1}
T {bit 1} 1860 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2640 0 0 {name=MSV2N1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2640 0 0 {name=l547 lab=W1}
C {lab_pin.sym} 2100 2610 0 0 {name=l548 lab=BV2N1}
C {lab_pin.sym} 2100 2670 0 0 {name=l549 lab=VSS}
C {lab_pin.sym} 2100 2640 0 0 {name=l550 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2340 2640 0 0 {name=CV2N2 model=cap_cmim w=2.6e-06 l=2.6e-06 m=4 spiceprefix=X}
C {lab_pin.sym} 2340 2610 0 0 {name=l551 lab=V2N}
C {lab_pin.sym} 2340 2670 0 0 {name=l552 lab=BV2N2}
T {bit 2} 2380 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2640 0 0 {name=MSV2N2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2640 0 0 {name=l553 lab=W2}
C {lab_pin.sym} 2620 2610 0 0 {name=l554 lab=BV2N2}
C {lab_pin.sym} 2620 2670 0 0 {name=l555 lab=VSS}
C {lab_pin.sym} 2620 2640 0 0 {name=l556 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2860 2640 0 0 {name=CV2N3 model=cap_cmim w=2.6e-06 l=2.6e-06 m=8 spiceprefix=X}
C {lab_pin.sym} 2860 2610 0 0 {name=l557 lab=V2N}
C {lab_pin.sym} 2860 2670 0 0 {name=l558 lab=BV2N3}
T {bit 3} 2900 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MSV2N3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2860 0 0 {name=l559 lab=W3}
C {lab_pin.sym} 20 2830 0 0 {name=l560 lab=BV2N3}
C {lab_pin.sym} 20 2890 0 0 {name=l561 lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l562 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 2860 0 0 {name=CV2N4 model=cap_cmim w=2.6e-06 l=2.6e-06 m=16 spiceprefix=X}
C {lab_pin.sym} 260 2830 0 0 {name=l563 lab=V2N}
C {lab_pin.sym} 260 2890 0 0 {name=l564 lab=BV2N4}
T {bit 4} 300 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2860 0 0 {name=MSV2N4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2860 0 0 {name=l565 lab=W4}
C {lab_pin.sym} 540 2830 0 0 {name=l566 lab=BV2N4}
C {lab_pin.sym} 540 2890 0 0 {name=l567 lab=VSS}
C {lab_pin.sym} 540 2860 0 0 {name=l568 lab=VSS}
