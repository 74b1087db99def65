* fingers of a small extracted cell, for the finger-merge tests
.subckt cell d g s vss
X0 d g s vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=5p pd=6u as=9p ps=12u w=10u l=1u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.45u pre_layout=0
X3 d s g vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u
+ w=20u l=1u pre_layout=0
XQ1 d g s vss npn13g2 nx=2
Cw0 d vss 1.5f
.ends cell
