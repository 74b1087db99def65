v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -280 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -250 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=vg}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=en}
C {ipin.sym} -660 -190 0 0 {name=p_enb lab=enb}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=basep}
T {0.5 pF MIM, ten times the base load} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 200 -370 0 1 {name=l4 lab=basen}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 1 {name=l5 lab=vref}
C {lab_pin.sym} 400 -370 0 1 {name=l6 lab=basep}
T {2.1 kohm bias, base current drop stays small} 440 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R2 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 1 {name=l7 lab=vref}
C {lab_pin.sym} 600 -370 0 1 {name=l8 lab=basen}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=R3 w=1e-6 l=8.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 800 -370 0 1 {name=l10 lab=vref}
T {2.2 kohm, 0.45 V drop at 0.2 mA, PTAT like L0} 840 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -400 0 0 {name=DM1 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -430 0 1 {name=lDM1_d lab=vcc}
C {lab_pin.sym} 1100 -400 0 0 {name=lDM1_g lab=enb}
C {lab_pin.sym} 1140 -370 0 1 {name=lDM1_s lab=refsw}
C {lab_pin.sym} 1140 -400 0 1 {name=lDM1_b lab=vss}
T {dump switch, keeps the mirror saturated while the group is off} 1160 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -430 0 1 {name=l11 lab=vref}
C {lab_pin.sym} 980 -400 0 0 {name=l12 lab=en}
C {lab_pin.sym} 1020 -370 0 1 {name=l13 lab=refsw}
C {lab_pin.sym} 1020 -400 0 1 {name=l14 lab=vss}
T {drain-side switch} 1040 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l15 lab=refsw}
C {lab_pin.sym} 980 -200 0 0 {name=l16 lab=vg}
C {lab_pin.sym} 1020 -170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l18 lab=vss}
T {0.2 mA reference tail} 1040 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R4 w=2e-6 l=1.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 0 30 0 1 {name=l20 lab=coln}
T {160 ohm, 0.32 V at 2 mA, kept low because the drop adds to the followers' Vce} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R5 w=2e-6 l=1.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 200 30 0 1 {name=l22 lab=colp}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=coln}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=basep}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vss}
T {Nx=2, 1.4 mA an emitter at fast_hot, under the 2.25 mA knee} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 170 0 1 {name=l27 lab=colp}
C {lab_pin.sym} 180 200 0 0 {name=l28 lab=basen}
C {lab_pin.sym} 220 230 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=DM3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=lDM3_d lab=vcc}
C {lab_pin.sym} 500 200 0 0 {name=lDM3_g lab=enb}
C {lab_pin.sym} 540 230 0 1 {name=lDM3_s lab=tailsw}
C {lab_pin.sym} 540 200 0 1 {name=lDM3_b lab=vss}
T {dump switch, keeps the mirror saturated while the group is off} 560 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=en}
C {lab_pin.sym} 420 230 0 1 {name=l33 lab=tailsw}
C {lab_pin.sym} 420 200 0 1 {name=l34 lab=vss}
T {drain-side switch, small as in ecl_div2, because its gate edge kicks the floating tail above VCC} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M4 l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l35 lab=tailsw}
C {lab_pin.sym} 380 400 0 0 {name=l36 lab=vg}
C {lab_pin.sym} 420 430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l38 lab=vss}
T {2 mA pair tail} 440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 -30 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 680 0 0 0 {name=l40 lab=colp}
C {lab_pin.sym} 720 30 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 720 0 0 1 {name=l42 lab=vss}
T {follower to L1, Nx=2 because the load draws 4 mA peaks at 17 GHz (fast_hot)} 740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -30 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 880 0 0 0 {name=l44 lab=coln}
C {lab_pin.sym} 920 30 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 920 0 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=M5 l=0.45u w=26u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 200 0 0 {name=DM5 l=0.45u w=26u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=lDM5_d lab=vcc}
C {lab_pin.sym} 800 200 0 0 {name=lDM5_g lab=enb}
C {lab_pin.sym} 840 230 0 1 {name=lDM5_s lab=folpsw}
C {lab_pin.sym} 840 200 0 1 {name=lDM5_b lab=vss}
T {dump switch, keeps the mirror saturated while the group is off} 860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 680 200 0 0 {name=l48 lab=en}
C {lab_pin.sym} 720 230 0 1 {name=l49 lab=folpsw}
C {lab_pin.sym} 720 200 0 1 {name=l50 lab=vss}
T {drain-side switch, small for the same reason} 740 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=M6 l=1u w=104u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l51 lab=folpsw}
C {lab_pin.sym} 680 400 0 0 {name=l52 lab=vg}
C {lab_pin.sym} 720 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l54 lab=vss}
T {1.3 mA follower tail} 740 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M7 l=0.45u w=26u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 200 0 0 {name=DM7 l=0.45u w=26u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=lDM7_d lab=vcc}
C {lab_pin.sym} 1000 200 0 0 {name=lDM7_g lab=enb}
C {lab_pin.sym} 1040 230 0 1 {name=lDM7_s lab=folnsw}
C {lab_pin.sym} 1040 200 0 1 {name=lDM7_b lab=vss}
T {dump switch, keeps the mirror saturated while the group is off} 1060 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 880 200 0 0 {name=l56 lab=en}
C {lab_pin.sym} 920 230 0 1 {name=l57 lab=folnsw}
C {lab_pin.sym} 920 200 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M8 l=1u w=104u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l59 lab=folnsw}
C {lab_pin.sym} 880 400 0 0 {name=l60 lab=vg}
C {lab_pin.sym} 920 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 1100 30 0 1 {name=l64 lab=vss}
T {clock net wire} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1100 230 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MKA3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=lMKA3_d lab=tail}
C {lab_pin.sym} 380 520 0 0 {name=lMKA3_g lab=vg}
C {lab_pin.sym} 420 550 0 1 {name=lMKA3_s lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=lMKA3_b lab=vss}
T {keep-alive, holds the emitters while the switch is open} 440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 520 0 0 {name=MKA5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=lMKA5_d lab=outp}
C {lab_pin.sym} 680 520 0 0 {name=lMKA5_g lab=vg}
C {lab_pin.sym} 720 550 0 1 {name=lMKA5_s lab=vss}
C {lab_pin.sym} 720 520 0 1 {name=lMKA5_b lab=vss}
T {keep-alive, holds the follower while the switch is open} 740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MKA7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=lMKA7_d lab=outn}
C {lab_pin.sym} 880 520 0 0 {name=lMKA7_g lab=vg}
C {lab_pin.sym} 920 550 0 1 {name=lMKA7_s lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=lMKA7_b lab=vss}
T {keep-alive, holds the follower while the switch is open} 940 510 0 0 0.2 0.2 {}
