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
C {ipin.sym} -600 -220 0 0 {name=p7 lab=vg_div}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=vg_out}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=en_out}
C {ipin.sym} -660 -130 0 0 {name=p_enb_out lab=enb_out}
C {ipin.sym} -720 -130 0 0 {name=p_bias_on lab=bias_on}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=4e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=cm}
T {about 0.55 V drop at typ from the 2 mA predriver tail, which balances the predriver Vce at -20 C against the output pair Vce at 85 C} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R2 w=2e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l3 lab=cm}
C {lab_pin.sym} 0 -170 0 1 {name=l4 lab=pdn}
T {190 ohm, 0.38 V swing switches the output pair} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R3 w=2e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l5 lab=cm}
C {lab_pin.sym} 200 -170 0 1 {name=l6 lab=pdp}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=pdn}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=pretail}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {Nx=2, 1.4 mA per emitter at fast_hot} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=pdp}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=pretail}
C {lab_pin.sym} 220 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=pretail}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=vg_div}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l22 lab=vss}
T {2 mA predriver tail, on whenever the bias is, so its common-mode drop is steady before en_out} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=R4 w=24e-6 l=4.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -430 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 700 -370 0 1 {name=l24 lab=outp}
T {50 ohm back termination, rppd tracks R1} 740 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=R5 w=24e-6 l=4.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 900 -370 0 1 {name=l26 lab=outn}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 720 -30 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 680 0 0 0 {name=l28 lab=pdp}
C {lab_pin.sym} 720 30 0 1 {name=l29 lab=outtail}
C {lab_pin.sym} 720 0 0 1 {name=l30 lab=vss}
T {two Nx=6 units a side, because the model holds only Nx=1 to 10; 1.75 mA per emitter at 21 mA, under the model's 2.25 mA knee} 740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 920 -30 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=pdn}
C {lab_pin.sym} 920 30 0 1 {name=l33 lab=outtail}
C {lab_pin.sym} 920 0 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 720 170 0 1 {name=l27b lab=outn}
C {lab_pin.sym} 680 200 0 0 {name=l28b lab=pdp}
C {lab_pin.sym} 720 230 0 1 {name=l29b lab=outtail}
C {lab_pin.sym} 720 200 0 1 {name=l30b lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 920 170 0 1 {name=l31b lab=outp}
C {lab_pin.sym} 880 200 0 0 {name=l32b lab=pdn}
C {lab_pin.sym} 920 230 0 1 {name=l33b lab=outtail}
C {lab_pin.sym} 920 200 0 1 {name=l34b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M3 l=0.5u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 0 0 0 {name=DM3 l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=lDM3_d lab=vcc}
C {lab_pin.sym} 1200 0 0 0 {name=lDM3_g lab=enb_gate}
C {lab_pin.sym} 1240 30 0 1 {name=lDM3_s lab=outsw}
C {lab_pin.sym} 1240 0 0 1 {name=lDM3_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 200 0 0 {name=DM4 l=0.5u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 170 0 1 {name=lDM4_d lab=outn}
C {lab_pin.sym} 1200 200 0 0 {name=lDM4_g lab=enb_gate}
C {lab_pin.sym} 1240 230 0 1 {name=lDM4_s lab=outsw}
C {lab_pin.sym} 1240 200 0 1 {name=lDM4_b lab=vss}
T {DM3 dumps into VCC and DM4 into outn, so while en_out is low only outn carries dumped current and outp is parked above it (189 mV at slow_cold); half the width leaves DM3 about a third of the tail, with less gate charge on enb_gate than a longer channel} 1260 40 0 0 0.2 0.2 {}
T {with both shares dumped into the loads, the low output sat level with the predriver high level at fast_hot, and soa stopped there on a time-step failure at the en_out edge} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 400 0 0 {name=DMY l=0.5u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 370 0 1 {name=lDMY_d lab=outp}
C {lab_pin.sym} 1200 400 0 0 {name=lDMY_g lab=vss}
C {lab_pin.sym} 1240 430 0 1 {name=lDMY_s lab=outsw}
C {lab_pin.sym} 1240 400 0 1 {name=lDMY_b lab=vss}
T {always off, the size of DM4, so outp carries the same switch load as outn while running} 1260 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l35 lab=outtail}
C {lab_pin.sym} 1080 0 0 0 {name=l36 lab=en_gate}
C {lab_pin.sym} 1120 30 0 1 {name=l37 lab=outsw}
C {lab_pin.sym} 1120 0 0 1 {name=l38 lab=vss}
T {drain-side switch, wide for headroom at slow_cold} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M4 l=1u w=1200u ng=86 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l39 lab=outsw}
C {lab_pin.sym} 1080 200 0 0 {name=l40 lab=vg_out}
C {lab_pin.sym} 1120 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l42 lab=vss}
T {15 mA output tail at typ, 21 mA at fast_hot} 1140 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -400 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 1300 -370 0 1 {name=l44 lab=vss}
T {output collector wire} 1340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1300 -170 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=lc3_p lab=outtail}
C {lab_pin.sym} 1400 430 0 1 {name=lc3_m lab=vss}
T {1 pF holds the tail node while en_out's edge couples through the switch} 1440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M5 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=lm5_d lab=outtail}
C {lab_pin.sym} 1380 200 0 0 {name=lm5_g lab=vg_div}
C {lab_pin.sym} 1420 230 0 1 {name=lm5_s lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=lm5_b lab=vss}
T {0.2 mA keeps the output pair biased while en_out is low, so its emitters never float up and crash at the wake edge} 1440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=R6 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 1 {name=lr6_p lab=en_out}
C {lab_pin.sym} 1600 -370 0 1 {name=lr6_m lab=en_gate}
T {2.6 kohm into each switch gate slows the en_out edge, which cuts the Vce overshoot of the output pair at wake-up} 1640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -400 0 0 {name=R7 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -430 0 1 {name=lr7_p lab=enb_out}
C {lab_pin.sym} 1800 -370 0 1 {name=lr7_m lab=enb_gate}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=RPK w=4e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -430 0 1 {name=lrpk_p lab=outn}
C {lab_pin.sym} 2000 -370 0 1 {name=lrpk_m lab=park}
T {about 6 mA from outn at slow_hot parks the output at 100 mV or more from the bias shifter's edge on, before the output tail has started; 4u wide for its current} 2040 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MPK1 l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=lmpk1_d lab=park}
C {lab_pin.sym} 1980 400 0 0 {name=lmpk1_g lab=bias_on}
C {lab_pin.sym} 2020 430 0 1 {name=lmpk1_s lab=park_mid}
C {lab_pin.sym} 2020 400 0 1 {name=lmpk1_b lab=vss}
T {closes with the bias shifter, so no park current flows in sleep or without VDIG} 2040 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MPK2 l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=lmpk2_d lab=park_mid}
C {lab_pin.sym} 2180 400 0 0 {name=lmpk2_g lab=enb_out}
C {lab_pin.sym} 2220 430 0 1 {name=lmpk2_s lab=vss}
C {lab_pin.sym} 2220 400 0 1 {name=lmpk2_b lab=vss}
T {driven from enb_out ahead of R7, so the park current stops before the tail steers into the output pair and the output starts clean} 2240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=RPKD w=4e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -430 0 1 {name=lrpkd_p lab=outp}
C {lab_pin.sym} 2400 -370 0 1 {name=lrpkd_m lab=park_dummy}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MPKD l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=lmpkd_d lab=park_dummy}
C {lab_pin.sym} 2380 400 0 0 {name=lmpkd_g lab=vss}
C {lab_pin.sym} 2420 430 0 1 {name=lmpkd_s lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=lmpkd_b lab=vss}
T {always off, the size of RPK and MPK1, so outp carries the same load as outn while running} 2440 330 0 0 0.2 0.2 {}
