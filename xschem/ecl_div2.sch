v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=vcc}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -540 0 0 {name=p3 lab=clkp}
C {ipin.sym} -800 -510 0 0 {name=p4 lab=clkn}
C {opin.sym} -800 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -800 -450 0 0 {name=p6 lab=outn}
C {ipin.sym} -800 -420 0 0 {name=p7 lab=vg}
C {ipin.sym} -800 -390 0 0 {name=p8 lab=en}
C {ipin.sym} -860 -390 0 0 {name=p_enb lab=enb}
C {sg13g2_pr/rppd.sym} -400 -400 0 0 {name=R1 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -430 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -400 -370 0 1 {name=l2 lab=master_p}
T {150 ohm x 2 mA, 300 mV swing} -360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=R2 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} -300 -370 0 1 {name=l4 lab=master_n}
C {sg13g2_pr/npn13G2.sym} -500 -250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -480 -280 0 1 {name=l5 lab=master_n}
C {lab_pin.sym} -520 -250 0 0 {name=l6 lab=slave_n}
C {lab_pin.sym} -480 -220 0 1 {name=l7 lab=master_data}
C {lab_pin.sym} -480 -250 0 1 {name=l8 lab=vss}
T {data pair, Nx=2 because it carries up to 2.8 mA at fast_hot (model valid to 3 mA per emitter)} -460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 -250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -380 -280 0 1 {name=l9 lab=master_p}
C {lab_pin.sym} -420 -250 0 0 {name=l10 lab=slave_p}
C {lab_pin.sym} -380 -220 0 1 {name=l11 lab=master_data}
C {lab_pin.sym} -380 -250 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} -250 -250 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -230 -280 0 1 {name=l13 lab=master_n}
C {lab_pin.sym} -270 -250 0 0 {name=l14 lab=master_p}
C {lab_pin.sym} -230 -220 0 1 {name=l15 lab=master_hold}
C {lab_pin.sym} -230 -250 0 1 {name=l16 lab=vss}
T {hold pair, bases on collectors, Nx=2 as the data pair} -210 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -150 -250 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -130 -280 0 1 {name=l17 lab=master_p}
C {lab_pin.sym} -170 -250 0 0 {name=l18 lab=master_n}
C {lab_pin.sym} -130 -220 0 1 {name=l19 lab=master_hold}
C {lab_pin.sym} -130 -250 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} -450 -100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -430 -130 0 1 {name=l21 lab=master_data}
C {lab_pin.sym} -470 -100 0 0 {name=l22 lab=clkp}
C {lab_pin.sym} -430 -70 0 1 {name=l23 lab=master_tail}
C {lab_pin.sym} -430 -100 0 1 {name=l24 lab=vss}
T {clock pair, Nx=2 keeps 2 mA below high injection} -410 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -250 -100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -230 -130 0 1 {name=l25 lab=master_hold}
C {lab_pin.sym} -270 -100 0 0 {name=l26 lab=clkn}
C {lab_pin.sym} -230 -70 0 1 {name=l27 lab=master_tail}
C {lab_pin.sym} -230 -100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 50 0 0 {name=M1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -230 50 0 0 {name=DM1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -210 20 0 1 {name=lDM1_d lab=vcc}
C {lab_pin.sym} -250 50 0 0 {name=lDM1_g lab=enb}
C {lab_pin.sym} -210 80 0 1 {name=lDM1_s lab=master_source}
C {lab_pin.sym} -210 50 0 1 {name=lDM1_b lab=vss}
T {dump switch, keeps the mirror saturated while the group is off} -190 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -330 20 0 1 {name=l29 lab=master_tail}
C {lab_pin.sym} -370 50 0 0 {name=l30 lab=en}
C {lab_pin.sym} -330 80 0 1 {name=l31 lab=master_source}
C {lab_pin.sym} -330 50 0 1 {name=l32 lab=vss}
T {drain-side switch, 0.1 V at 2 mA} -310 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 180 0 0 {name=M2 l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -330 150 0 1 {name=l33 lab=master_source}
C {lab_pin.sym} -370 180 0 0 {name=l34 lab=vg}
C {lab_pin.sym} -330 210 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -330 180 0 1 {name=l36 lab=vss}
T {2 mA tail, 12.5 uA/um} -310 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R3 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 200 -370 0 1 {name=l38 lab=slave_p}
T {150 ohm x 2 mA, 300 mV swing} 240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=R4 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 300 -370 0 1 {name=l40 lab=slave_n}
C {sg13g2_pr/npn13G2.sym} 100 -250 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 -280 0 1 {name=l41 lab=slave_n}
C {lab_pin.sym} 80 -250 0 0 {name=l42 lab=master_p}
C {lab_pin.sym} 120 -220 0 1 {name=l43 lab=slave_data}
C {lab_pin.sym} 120 -250 0 1 {name=l44 lab=vss}
T {data pair, Nx=2 as in the master} 140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -250 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -280 0 1 {name=l45 lab=slave_p}
C {lab_pin.sym} 180 -250 0 0 {name=l46 lab=master_n}
C {lab_pin.sym} 220 -220 0 1 {name=l47 lab=slave_data}
C {lab_pin.sym} 220 -250 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 350 -250 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 370 -280 0 1 {name=l49 lab=slave_n}
C {lab_pin.sym} 330 -250 0 0 {name=l50 lab=slave_p}
C {lab_pin.sym} 370 -220 0 1 {name=l51 lab=slave_hold}
C {lab_pin.sym} 370 -250 0 1 {name=l52 lab=vss}
T {hold pair, Nx=2 as in the master} 390 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 450 -250 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 470 -280 0 1 {name=l53 lab=slave_p}
C {lab_pin.sym} 430 -250 0 0 {name=l54 lab=slave_n}
C {lab_pin.sym} 470 -220 0 1 {name=l55 lab=slave_hold}
C {lab_pin.sym} 470 -250 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -100 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 170 -130 0 1 {name=l57 lab=slave_data}
C {lab_pin.sym} 130 -100 0 0 {name=l58 lab=clkn}
C {lab_pin.sym} 170 -70 0 1 {name=l59 lab=slave_tail}
C {lab_pin.sym} 170 -100 0 1 {name=l60 lab=vss}
T {clock pair, inverted clock} 190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 350 -100 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 370 -130 0 1 {name=l61 lab=slave_hold}
C {lab_pin.sym} 330 -100 0 0 {name=l62 lab=clkp}
C {lab_pin.sym} 370 -70 0 1 {name=l63 lab=slave_tail}
C {lab_pin.sym} 370 -100 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 50 0 0 {name=M3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 370 50 0 0 {name=DM3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 390 20 0 1 {name=lDM3_d lab=vcc}
C {lab_pin.sym} 350 50 0 0 {name=lDM3_g lab=enb}
C {lab_pin.sym} 390 80 0 1 {name=lDM3_s lab=slave_source}
C {lab_pin.sym} 390 50 0 1 {name=lDM3_b lab=vss}
T {dump switch, keeps the mirror saturated while the group is off} 410 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 20 0 1 {name=l65 lab=slave_tail}
C {lab_pin.sym} 230 50 0 0 {name=l66 lab=en}
C {lab_pin.sym} 270 80 0 1 {name=l67 lab=slave_source}
C {lab_pin.sym} 270 50 0 1 {name=l68 lab=vss}
T {drain-side switch} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 180 0 0 {name=M4 l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 150 0 1 {name=l69 lab=slave_source}
C {lab_pin.sym} 230 180 0 0 {name=l70 lab=vg}
C {lab_pin.sym} 270 210 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 270 180 0 1 {name=l72 lab=vss}
T {2 mA tail} 290 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -330 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 680 -300 0 0 {name=l74 lab=slave_p}
C {lab_pin.sym} 720 -270 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 720 -300 0 1 {name=l76 lab=vss}
T {1 mA follower} 740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -330 0 1 {name=l77 lab=vcc}
C {lab_pin.sym} 880 -300 0 0 {name=l78 lab=slave_n}
C {lab_pin.sym} 920 -270 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 920 -300 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M5 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -100 0 0 {name=DM5 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -130 0 1 {name=lDM5_d lab=vcc}
C {lab_pin.sym} 800 -100 0 0 {name=lDM5_g lab=enb}
C {lab_pin.sym} 840 -70 0 1 {name=lDM5_s lab=follower_p}
C {lab_pin.sym} 840 -100 0 1 {name=lDM5_b lab=vss}
T {dump switch, keeps the mirror saturated while the group is off} 860 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 680 -100 0 0 {name=l82 lab=en}
C {lab_pin.sym} 720 -70 0 1 {name=l83 lab=follower_p}
C {lab_pin.sym} 720 -100 0 1 {name=l84 lab=vss}
T {switch} 740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 30 0 0 {name=M6 l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 0 0 1 {name=l85 lab=follower_p}
C {lab_pin.sym} 680 30 0 0 {name=l86 lab=vg}
C {lab_pin.sym} 720 60 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 720 30 0 1 {name=l88 lab=vss}
T {1 mA, drives two Nx=2 bases} 740 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=M7 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -100 0 0 {name=DM7 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 1 {name=lDM7_d lab=vcc}
C {lab_pin.sym} 1000 -100 0 0 {name=lDM7_g lab=enb}
C {lab_pin.sym} 1040 -70 0 1 {name=lDM7_s lab=follower_n}
C {lab_pin.sym} 1040 -100 0 1 {name=lDM7_b lab=vss}
T {dump switch, keeps the mirror saturated while the group is off} 1060 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 880 -100 0 0 {name=l90 lab=en}
C {lab_pin.sym} 920 -70 0 1 {name=l91 lab=follower_n}
C {lab_pin.sym} 920 -100 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 30 0 0 {name=M8 l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 1 {name=l93 lab=follower_n}
C {lab_pin.sym} 880 30 0 0 {name=l94 lab=vg}
C {lab_pin.sym} 920 60 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l96 lab=vss}
T {ECL master-slave divide-by-2, inverting feedback from slave to master} -800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 300 0 0 {name=MKA1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -330 270 0 1 {name=lMKA1_d lab=master_tail}
C {lab_pin.sym} -370 300 0 0 {name=lMKA1_g lab=vg}
C {lab_pin.sym} -330 330 0 1 {name=lMKA1_s lab=vss}
C {lab_pin.sym} -330 300 0 1 {name=lMKA1_b lab=vss}
T {keep-alive, holds the emitters while the switch is open} -310 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 300 0 0 {name=MKA3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=lMKA3_d lab=slave_tail}
C {lab_pin.sym} 230 300 0 0 {name=lMKA3_g lab=vg}
C {lab_pin.sym} 270 330 0 1 {name=lMKA3_s lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=lMKA3_b lab=vss}
T {keep-alive, holds the emitters while the switch is open} 290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MKA5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=lMKA5_d lab=outp}
C {lab_pin.sym} 680 150 0 0 {name=lMKA5_g lab=vg}
C {lab_pin.sym} 720 180 0 1 {name=lMKA5_s lab=vss}
C {lab_pin.sym} 720 150 0 1 {name=lMKA5_b lab=vss}
T {keep-alive, holds the follower while the switch is open} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MKA7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=lMKA7_d lab=outn}
C {lab_pin.sym} 880 150 0 0 {name=lMKA7_g lab=vg}
C {lab_pin.sym} 920 180 0 1 {name=lMKA7_s lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=lMKA7_b lab=vss}
T {keep-alive, holds the follower while the switch is open} 940 140 0 0 0.2 0.2 {}
