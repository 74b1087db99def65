v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=enb}
C {opin.sym} -400 -280 0 0 {name=p5 lab=vg_div}
C {opin.sym} -400 -250 0 0 {name=p6 lab=vg_out}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=nb}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=loop_in}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=div_loop_in}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=out_loop_in}
T {nb and loop_in are tied at the level above, so the loop bench can open the loop at the gate of MPA} -400 -100 0 0 0.2 0.2 {}
T {div_loop_in and out_loop_in are tied to vg_div and vg_out at the level above, so the loop bench can open each line driver at the source of its M1} -400 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vcc}
T {core mirror diode, l=2u for supply rejection} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=loop_in}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=na}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vcc}
T {core mirror, 50 uA at typ} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=na}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=na}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {Q1 is four unit diodes, Vce = Vbe} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=nc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=na}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=ne}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {Q2 is 32 unit devices, N = 8, ln 8 keeps return ratio near -10 dB} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=nc}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=na}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=ne}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=nc}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=na}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=ne}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=nc}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=na}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=ne}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=na}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=ne}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=nc}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=na}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=ne}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 260 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 230 0 1 {name=l37 lab=nc}
C {lab_pin.sym} 380 260 0 0 {name=l38 lab=na}
C {lab_pin.sym} 420 290 0 1 {name=l39 lab=ne}
C {lab_pin.sym} 420 260 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 260 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=nc}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=na}
C {lab_pin.sym} 820 290 0 1 {name=l43 lab=ne}
C {lab_pin.sym} 820 260 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R1 w=2e-6 l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l45 lab=ne}
C {lab_pin.sym} 1200 290 0 1 {name=l46 lab=vss}
T {PTAT resistor, 1.1 kohm sets 50 uA} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MNC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=nb}
C {lab_pin.sym} 1580 260 0 0 {name=l48 lab=ncas}
C {lab_pin.sym} 1620 290 0 1 {name=l49 lab=nc}
C {lab_pin.sym} 1620 260 0 1 {name=l50 lab=vss}
T {cascode holds Q2 Vce near Vbe at any VCC} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=MP3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} 1980 260 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 2020 290 0 1 {name=l53 lab=ncas}
C {lab_pin.sym} 2020 260 0 1 {name=l54 lab=vcc}
T {cascode bias current} 2040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 260 0 0 {name=MND l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l55 lab=ncas}
C {lab_pin.sym} 2380 260 0 0 {name=l56 lab=ncas}
C {lab_pin.sym} 2420 290 0 1 {name=l57 lab=nq}
C {lab_pin.sym} 2420 260 0 1 {name=l58 lab=vss}
T {replica of MNC Vgs} 2440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 230 0 1 {name=l59 lab=nq}
C {lab_pin.sym} 2780 260 0 0 {name=l60 lab=nq}
C {lab_pin.sym} 2820 290 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2820 260 0 1 {name=l62 lab=vss}
T {diode, cascode gate at Vbe + Vgs} 2840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPW l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l63 lab=vcc}
C {lab_pin.sym} -20 520 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 20 550 0 1 {name=l65 lab=ns}
C {lab_pin.sym} 20 520 0 1 {name=l66 lab=vcc}
T {weak pull-up, a few uA} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MNDET l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l67 lab=ns}
C {lab_pin.sym} 380 520 0 0 {name=l68 lab=ncas}
C {lab_pin.sym} 420 550 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l70 lab=vss}
T {turns start-up off once the cascode bias is up} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MNST l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l71 lab=nb}
C {lab_pin.sym} 780 520 0 0 {name=l72 lab=ns}
C {lab_pin.sym} 820 550 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l74 lab=vss}
T {start-up pull on the mirror gate, under 100 uA} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MNSOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l75 lab=ns}
C {lab_pin.sym} 1180 520 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 1220 550 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MPOFF l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l79 lab=vcc}
C {lab_pin.sym} 1580 520 0 0 {name=l80 lab=en}
C {lab_pin.sym} 1620 550 0 1 {name=l81 lab=nb}
C {lab_pin.sym} 1620 520 0 1 {name=l82 lab=vcc}
T {mirror gates to VCC} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=MNAOFF l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l83 lab=na}
C {lab_pin.sym} 1980 520 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 2020 550 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 520 0 0 {name=MNCOFF l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l87 lab=ncas}
C {lab_pin.sym} 2380 520 0 0 {name=l88 lab=enb}
C {lab_pin.sym} 2420 550 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2420 520 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 520 0 0 {name=MPR_DIV l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l91 lab=vcc}
C {lab_pin.sym} 2780 520 0 0 {name=l92 lab=nb}
C {lab_pin.sym} 2820 550 0 1 {name=l93 lab=vb_div}
C {lab_pin.sym} 2820 520 0 1 {name=l94 lab=vcc}
T {replica current 100 uA, half the core's l for twice its current} 2840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M1R_DIV l=0.5u w=17u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l95 lab=vb_div}
C {lab_pin.sym} -20 780 0 0 {name=l96 lab=vb_div}
C {lab_pin.sym} 20 810 0 1 {name=l97 lab=y_div}
C {lab_pin.sym} 20 780 0 1 {name=l98 lab=vss}
T {M1 density replica} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MREP_DIV l=1u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l99 lab=y_div}
C {lab_pin.sym} 380 780 0 0 {name=l100 lab=y_div}
C {lab_pin.sym} 420 810 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=l102 lab=vss}
T {line replica, 12.5 uA/um at typ} 440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=MPI_DIV l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l103 lab=vcc}
C {lab_pin.sym} 780 780 0 0 {name=l104 lab=nb}
C {lab_pin.sym} 820 810 0 1 {name=l105 lab=x_div}
C {lab_pin.sym} 820 780 0 1 {name=l106 lab=vcc}
T {follower bias, about 250 uA} 840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=M1_DIV l=0.5u w=50u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l107 lab=x_div}
C {lab_pin.sym} 1180 780 0 0 {name=l108 lab=vb_div}
C {lab_pin.sym} 1220 810 0 1 {name=l109 lab=div_loop_in}
C {lab_pin.sym} 1220 780 0 1 {name=l110 lab=vss}
T {flipped follower, wide for gm} 1240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=M2_DIV l=1u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l111 lab=vg_div}
C {lab_pin.sym} 1580 780 0 0 {name=l112 lab=x_div}
C {lab_pin.sym} 1620 810 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=l114 lab=vss}
T {shunt, Vgs high enough for M1 headroom} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 780 0 0 {name=RZ_DIV w=1e-6 l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 750 0 1 {name=l115 lab=x_div}
C {lab_pin.sym} 2000 810 0 1 {name=l116 lab=xz_div}
T {loop zero} 2040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 780 0 0 {name=CZ_DIV model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 750 0 1 {name=l117 lab=xz_div}
C {lab_pin.sym} 2400 810 0 1 {name=l118 lab=vss}
T {twice CZ_OUT for the heavier div line} 2440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 780 0 0 {name=MPK_DIV l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l119 lab=vcc}
C {lab_pin.sym} 2780 780 0 0 {name=l120 lab=nb}
C {lab_pin.sym} 2820 810 0 1 {name=l121 lab=k_div}
C {lab_pin.sym} 2820 780 0 1 {name=l122 lab=vcc}
T {kick detector load} 2840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MD_DIV l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l123 lab=k_div}
C {lab_pin.sym} -20 1040 0 0 {name=l124 lab=vg_div}
C {lab_pin.sym} 20 1070 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l126 lab=vss}
T {kick stops below the replica Vgs} 40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=MK_DIV l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l127 lab=vcc}
C {lab_pin.sym} 380 1040 0 0 {name=l128 lab=k_div}
C {lab_pin.sym} 420 1070 0 1 {name=l129 lab=vg_div}
C {lab_pin.sym} 420 1040 0 1 {name=l130 lab=vss}
T {fast charge follower} 440 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MOFFL_DIV l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l131 lab=vg_div}
C {lab_pin.sym} 780 1040 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 820 1070 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 820 1040 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MOFFX_DIV l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l135 lab=x_div}
C {lab_pin.sym} 1180 1040 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 1220 1070 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=MOFFK_DIV l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l139 lab=k_div}
C {lab_pin.sym} 1580 1040 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 1620 1070 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1620 1040 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1040 0 0 {name=MOFFV_DIV l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=l143 lab=vb_div}
C {lab_pin.sym} 1980 1040 0 0 {name=l144 lab=enb}
C {lab_pin.sym} 2020 1070 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2020 1040 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1040 0 0 {name=MPR_OUT l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=l147 lab=vcc}
C {lab_pin.sym} 2380 1040 0 0 {name=l148 lab=nb}
C {lab_pin.sym} 2420 1070 0 1 {name=l149 lab=vb_out}
C {lab_pin.sym} 2420 1040 0 1 {name=l150 lab=vcc}
T {replica current 100 uA, half the core's l for twice its current} 2440 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1040 0 0 {name=M1R_OUT l=0.5u w=17u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l151 lab=vb_out}
C {lab_pin.sym} 2780 1040 0 0 {name=l152 lab=vb_out}
C {lab_pin.sym} 2820 1070 0 1 {name=l153 lab=y_out}
C {lab_pin.sym} 2820 1040 0 1 {name=l154 lab=vss}
T {M1 density replica} 2840 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MREP_OUT l=1u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l155 lab=y_out}
C {lab_pin.sym} -20 1300 0 0 {name=l156 lab=y_out}
C {lab_pin.sym} 20 1330 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l158 lab=vss}
T {line replica, 12.5 uA/um at typ} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=MPI_OUT l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l159 lab=vcc}
C {lab_pin.sym} 380 1300 0 0 {name=l160 lab=nb}
C {lab_pin.sym} 420 1330 0 1 {name=l161 lab=x_out}
C {lab_pin.sym} 420 1300 0 1 {name=l162 lab=vcc}
T {follower bias, about 250 uA} 440 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=M1_OUT l=0.5u w=50u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l163 lab=x_out}
C {lab_pin.sym} 780 1300 0 0 {name=l164 lab=vb_out}
C {lab_pin.sym} 820 1330 0 1 {name=l165 lab=out_loop_in}
C {lab_pin.sym} 820 1300 0 1 {name=l166 lab=vss}
T {flipped follower, wide for gm} 840 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=M2_OUT l=1u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l167 lab=vg_out}
C {lab_pin.sym} 1180 1300 0 0 {name=l168 lab=x_out}
C {lab_pin.sym} 1220 1330 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l170 lab=vss}
T {shunt, Vgs high enough for M1 headroom} 1240 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RZ_OUT w=1e-6 l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1270 0 1 {name=l171 lab=x_out}
C {lab_pin.sym} 1600 1330 0 1 {name=l172 lab=xz_out}
T {loop zero} 1640 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1300 0 0 {name=CZ_OUT model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 1 {name=l173 lab=xz_out}
C {lab_pin.sym} 2000 1330 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1300 0 0 {name=MPK_OUT l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l175 lab=vcc}
C {lab_pin.sym} 2380 1300 0 0 {name=l176 lab=nb}
C {lab_pin.sym} 2420 1330 0 1 {name=l177 lab=k_out}
C {lab_pin.sym} 2420 1300 0 1 {name=l178 lab=vcc}
T {kick detector load} 2440 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1300 0 0 {name=MD_OUT l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l179 lab=k_out}
C {lab_pin.sym} 2780 1300 0 0 {name=l180 lab=vg_out}
C {lab_pin.sym} 2820 1330 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2820 1300 0 1 {name=l182 lab=vss}
T {kick stops below the replica Vgs} 2840 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MK_OUT l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l183 lab=vcc}
C {lab_pin.sym} -20 1560 0 0 {name=l184 lab=k_out}
C {lab_pin.sym} 20 1590 0 1 {name=l185 lab=vg_out}
C {lab_pin.sym} 20 1560 0 1 {name=l186 lab=vss}
T {fast charge follower} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=MOFFL_OUT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l187 lab=vg_out}
C {lab_pin.sym} 380 1560 0 0 {name=l188 lab=enb}
C {lab_pin.sym} 420 1590 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 420 1560 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1560 0 0 {name=MOFFX_OUT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l191 lab=x_out}
C {lab_pin.sym} 780 1560 0 0 {name=l192 lab=enb}
C {lab_pin.sym} 820 1590 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 820 1560 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=MOFFK_OUT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l195 lab=k_out}
C {lab_pin.sym} 1180 1560 0 0 {name=l196 lab=enb}
C {lab_pin.sym} 1220 1590 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1220 1560 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=MOFFV_OUT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l199 lab=vb_out}
C {lab_pin.sym} 1580 1560 0 0 {name=l200 lab=enb}
C {lab_pin.sym} 1620 1590 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1620 1560 0 1 {name=l202 lab=vss}
T {rest of the core pair, each device its own instance so that each draws its own mismatch} 0 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1790 0 1 {name=l203 lab=na}
C {lab_pin.sym} -20 1820 0 0 {name=l204 lab=na}
C {lab_pin.sym} 20 1850 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l206 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1820 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1790 0 1 {name=l207 lab=na}
C {lab_pin.sym} 380 1820 0 0 {name=l208 lab=na}
C {lab_pin.sym} 420 1850 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 420 1820 0 1 {name=l210 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1820 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1790 0 1 {name=l211 lab=na}
C {lab_pin.sym} 780 1820 0 0 {name=l212 lab=na}
C {lab_pin.sym} 820 1850 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 820 1820 0 1 {name=l214 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1820 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1790 0 1 {name=l215 lab=nc}
C {lab_pin.sym} 1180 1820 0 0 {name=l216 lab=na}
C {lab_pin.sym} 1220 1850 0 1 {name=l217 lab=ne}
C {lab_pin.sym} 1220 1820 0 1 {name=l218 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1820 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1790 0 1 {name=l219 lab=nc}
C {lab_pin.sym} 1580 1820 0 0 {name=l220 lab=na}
C {lab_pin.sym} 1620 1850 0 1 {name=l221 lab=ne}
C {lab_pin.sym} 1620 1820 0 1 {name=l222 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 1820 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1790 0 1 {name=l223 lab=nc}
C {lab_pin.sym} 1980 1820 0 0 {name=l224 lab=na}
C {lab_pin.sym} 2020 1850 0 1 {name=l225 lab=ne}
C {lab_pin.sym} 2020 1820 0 1 {name=l226 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 1820 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1790 0 1 {name=l227 lab=nc}
C {lab_pin.sym} 2380 1820 0 0 {name=l228 lab=na}
C {lab_pin.sym} 2420 1850 0 1 {name=l229 lab=ne}
C {lab_pin.sym} 2420 1820 0 1 {name=l230 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 1820 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1790 0 1 {name=l231 lab=nc}
C {lab_pin.sym} 2780 1820 0 0 {name=l232 lab=na}
C {lab_pin.sym} 2820 1850 0 1 {name=l233 lab=ne}
C {lab_pin.sym} 2820 1820 0 1 {name=l234 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2080 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2050 0 1 {name=l235 lab=nc}
C {lab_pin.sym} -20 2080 0 0 {name=l236 lab=na}
C {lab_pin.sym} 20 2110 0 1 {name=l237 lab=ne}
C {lab_pin.sym} 20 2080 0 1 {name=l238 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2080 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2050 0 1 {name=l239 lab=nc}
C {lab_pin.sym} 380 2080 0 0 {name=l240 lab=na}
C {lab_pin.sym} 420 2110 0 1 {name=l241 lab=ne}
C {lab_pin.sym} 420 2080 0 1 {name=l242 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2080 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2050 0 1 {name=l243 lab=nc}
C {lab_pin.sym} 780 2080 0 0 {name=l244 lab=na}
C {lab_pin.sym} 820 2110 0 1 {name=l245 lab=ne}
C {lab_pin.sym} 820 2080 0 1 {name=l246 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2080 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2050 0 1 {name=l247 lab=nc}
C {lab_pin.sym} 1180 2080 0 0 {name=l248 lab=na}
C {lab_pin.sym} 1220 2110 0 1 {name=l249 lab=ne}
C {lab_pin.sym} 1220 2080 0 1 {name=l250 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2080 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2050 0 1 {name=l251 lab=nc}
C {lab_pin.sym} 1580 2080 0 0 {name=l252 lab=na}
C {lab_pin.sym} 1620 2110 0 1 {name=l253 lab=ne}
C {lab_pin.sym} 1620 2080 0 1 {name=l254 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 2080 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 2050 0 1 {name=l255 lab=nc}
C {lab_pin.sym} 1980 2080 0 0 {name=l256 lab=na}
C {lab_pin.sym} 2020 2110 0 1 {name=l257 lab=ne}
C {lab_pin.sym} 2020 2080 0 1 {name=l258 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 2080 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 2050 0 1 {name=l259 lab=nc}
C {lab_pin.sym} 2380 2080 0 0 {name=l260 lab=na}
C {lab_pin.sym} 2420 2110 0 1 {name=l261 lab=ne}
C {lab_pin.sym} 2420 2080 0 1 {name=l262 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 2080 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 2050 0 1 {name=l263 lab=nc}
C {lab_pin.sym} 2780 2080 0 0 {name=l264 lab=na}
C {lab_pin.sym} 2820 2110 0 1 {name=l265 lab=ne}
C {lab_pin.sym} 2820 2080 0 1 {name=l266 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2340 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2310 0 1 {name=l267 lab=nc}
C {lab_pin.sym} -20 2340 0 0 {name=l268 lab=na}
C {lab_pin.sym} 20 2370 0 1 {name=l269 lab=ne}
C {lab_pin.sym} 20 2340 0 1 {name=l270 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2340 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2310 0 1 {name=l271 lab=nc}
C {lab_pin.sym} 380 2340 0 0 {name=l272 lab=na}
C {lab_pin.sym} 420 2370 0 1 {name=l273 lab=ne}
C {lab_pin.sym} 420 2340 0 1 {name=l274 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2340 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2310 0 1 {name=l275 lab=nc}
C {lab_pin.sym} 780 2340 0 0 {name=l276 lab=na}
C {lab_pin.sym} 820 2370 0 1 {name=l277 lab=ne}
C {lab_pin.sym} 820 2340 0 1 {name=l278 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2340 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2310 0 1 {name=l279 lab=nc}
C {lab_pin.sym} 1180 2340 0 0 {name=l280 lab=na}
C {lab_pin.sym} 1220 2370 0 1 {name=l281 lab=ne}
C {lab_pin.sym} 1220 2340 0 1 {name=l282 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2340 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2310 0 1 {name=l283 lab=nc}
C {lab_pin.sym} 1580 2340 0 0 {name=l284 lab=na}
C {lab_pin.sym} 1620 2370 0 1 {name=l285 lab=ne}
C {lab_pin.sym} 1620 2340 0 1 {name=l286 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 2340 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 2310 0 1 {name=l287 lab=nc}
C {lab_pin.sym} 1980 2340 0 0 {name=l288 lab=na}
C {lab_pin.sym} 2020 2370 0 1 {name=l289 lab=ne}
C {lab_pin.sym} 2020 2340 0 1 {name=l290 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 2340 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 2310 0 1 {name=l291 lab=nc}
C {lab_pin.sym} 2380 2340 0 0 {name=l292 lab=na}
C {lab_pin.sym} 2420 2370 0 1 {name=l293 lab=ne}
C {lab_pin.sym} 2420 2340 0 1 {name=l294 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 2340 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 2310 0 1 {name=l295 lab=nc}
C {lab_pin.sym} 2780 2340 0 0 {name=l296 lab=na}
C {lab_pin.sym} 2820 2370 0 1 {name=l297 lab=ne}
C {lab_pin.sym} 2820 2340 0 1 {name=l298 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2600 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2570 0 1 {name=l299 lab=nc}
C {lab_pin.sym} -20 2600 0 0 {name=l300 lab=na}
C {lab_pin.sym} 20 2630 0 1 {name=l301 lab=ne}
C {lab_pin.sym} 20 2600 0 1 {name=l302 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2600 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2570 0 1 {name=l303 lab=nc}
C {lab_pin.sym} 380 2600 0 0 {name=l304 lab=na}
C {lab_pin.sym} 420 2630 0 1 {name=l305 lab=ne}
C {lab_pin.sym} 420 2600 0 1 {name=l306 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2600 0 0 {name=Q2_32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2570 0 1 {name=l307 lab=nc}
C {lab_pin.sym} 780 2600 0 0 {name=l308 lab=na}
C {lab_pin.sym} 820 2630 0 1 {name=l309 lab=ne}
C {lab_pin.sym} 820 2600 0 1 {name=l310 lab=vss}
