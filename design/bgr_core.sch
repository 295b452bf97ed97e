v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Banba core: Q1 128 units of Nx = 1 and Q2 128 units of Nx = 8, taps at half VBE} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VG}
C {iopin.sym} -200 120 0 0 {name=p4 lab=TAPA}
C {iopin.sym} -200 160 0 0 {name=p5 lab=TAPB}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VREF}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ISENSE}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=21u w=140u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=VG}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {2940 um2, 0.3 V overdrive at 5 uA, for the sigma budget} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=21u w=140u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=VG}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=21u w=140u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=VG}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M4 l=21u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=VG}
C {lab_pin.sym} 820 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=ISENSE}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VDD}
T {1/10 copy for the start-up sense} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1A w=6e-6 l=2595e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l17 lab=A}
C {lab_pin.sym} 200 230 0 0 {name=l18 lab=TAPA}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R1B w=6e-6 l=2595e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l19 lab=TAPA}
C {lab_pin.sym} 200 330 0 0 {name=l20 lab=VSS}
T {R1 = 225k; R1/R0 sets the zero TC at 17 nA a Q1 unit, w = 6 um for matching} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R2A w=6e-6 l=2595e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=B}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=TAPB}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R2B w=6e-6 l=2595e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l23 lab=TAPB}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R0 w=6e-6 l=586.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l25 lab=B}
C {lab_pin.sym} 500 230 0 0 {name=l26 lab=E2}
T {25.4k, PTAT current dVBE/R0 of 2.2 uA} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R3 w=6e-6 l=2982.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 600 230 0 0 {name=l28 lab=VSS}
T {129k, sets VREF to 600 mV} 620 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CREF[3:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l29 lab=VREF}
C {lab_pin.sym} 700 230 0 0 {name=l30 lab=VSS}
T {4 x 5 pF, filters the chop ripple with R3} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=Q1[127:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 500 0 0 {name=l31 lab=A}
C {lab_pin.sym} 220 470 0 0 {name=l32 lab=A}
C {lab_pin.sym} 220 530 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 500 0 0 {name=Q2[127:0] model=npn13G2 spiceprefix=X Nx=8
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 480 500 0 0 {name=l35 lab=E2}
C {lab_pin.sym} 520 470 0 0 {name=l36 lab=E2}
C {lab_pin.sym} 520 530 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 520 500 0 0 {name=l38 lab=VSS}
T {Separate units: the kit draws each instance's area on its own whatever its Nx, so matching follows
the number of instances, and VREF's spread is least with as many in Q1 as in Q2. Nx = 8 keeps the 1:8 ratio.
selft=0 because each unit dissipates about 10 nW (well below 1 mK) and the thermal node slows the solver.} 100 570 0 0 0.2 0.2 {}
C {capa.sym} 900 200 0 0 {name=CW1 value=20f m=1}
C {lab_pin.sym} 900 170 0 0 {name=l39 lab=TAPA}
C {lab_pin.sym} 900 230 0 0 {name=l40 lab=VSS}
C {capa.sym} 1000 200 0 0 {name=CW2 value=20f m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l41 lab=TAPB}
C {lab_pin.sym} 1000 230 0 0 {name=l42 lab=VSS}
C {capa.sym} 1100 200 0 0 {name=CW3 value=50f m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l43 lab=VG}
C {lab_pin.sym} 1100 230 0 0 {name=l44 lab=VSS}
C {capa.sym} 1200 200 0 0 {name=CW4 value=20f m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l45 lab=VREF}
C {lab_pin.sym} 1200 230 0 0 {name=l46 lab=VSS}
T {wire estimates: taps to the chopper, VG across the mirrors, VREF to the pin} 880 260 0 0 0.2 0.2 {}
