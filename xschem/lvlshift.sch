v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vdig}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=in}
C {opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {opin.sym} -400 -250 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdig}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdig}
T {input inverter on VDIG} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=set}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {wide pull-down wins at 1.08 V gate drive, ss cold} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=reset}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=reset}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=set}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vcc}
T {weak latch pull-up} 1640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=set}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=reset}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MNPULL l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 2380 0 0 0 {name=l58 lab=vcc}
C {lab_pin.sym} 2420 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l60 lab=vss}
T {holds reset low without VDIG. Long and narrow, so MP2 still holds reset within about 0.3 V of VCC while on, at 25 to 45 uA.} 2440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPPULL l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l61 lab=vcc}
C {lab_pin.sym} 2780 0 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2820 30 0 1 {name=l63 lab=set}
C {lab_pin.sym} 2820 0 0 1 {name=l64 lab=vcc}
T {raises set once MN1 loses VDIG, so MP2 lets go of reset and the latch falls off in 5 to 11 ns. MN1 at 1.08 V still holds set low against it. MNPULL alone held an on latch for 1.1 us after VDIG fell.} 2840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPS1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=reset}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=outd}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vcc}
T {predriver} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MNS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=outd}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=reset}
C {lab_pin.sym} 420 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=MPO1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=outd}
C {lab_pin.sym} 820 290 0 1 {name=l35 lab=out}
C {lab_pin.sym} 820 260 0 1 {name=l36 lab=vcc}
T {drives 3 pF in under 1 ns} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MNO1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=outd}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=MPS2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=outb_pre}
C {lab_pin.sym} 1620 290 0 1 {name=l43 lab=outbd}
C {lab_pin.sym} 1620 260 0 1 {name=l44 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=MNS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=outbd}
C {lab_pin.sym} 1980 260 0 0 {name=l46 lab=outb_pre}
C {lab_pin.sym} 2020 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPO2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=outbd}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MNO2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l53 lab=outb}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=outbd}
C {lab_pin.sym} 420 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=MPB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=lb1 lab=vcc}
C {lab_pin.sym} 1580 700 0 0 {name=lb2 lab=out}
C {lab_pin.sym} 1620 730 0 1 {name=lb3 lab=outb_pre}
C {lab_pin.sym} 1620 700 0 1 {name=lb4 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 700 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=lb5 lab=outb_pre}
C {lab_pin.sym} 1980 700 0 0 {name=lb6 lab=out}
C {lab_pin.sym} 2020 730 0 1 {name=lb7 lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=lb8 lab=vss}
T {outb is taken from out, so on a rising enable the dump opens only after the signal switch has closed. On a falling enable both are open for the out to outb delay, about 0.6 ns at typical, while the tail node holds on its capacitance.} 1640 620 0 0 0.2 0.2 {}
