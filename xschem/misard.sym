v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@inp @@inn @@outp @@outn @@en_bias @@en_div @@en_out @@vcc @@vdig @@vss misard"
template="name=x1"}
V {}
S {}
E {}
B 4 -120 -140 120 140 {}
L 4 -140 -100 -120 -100 {}
T {inp} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {inn} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {en_bias} -115 -26 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {en_div} -115 14 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {en_out} -115 54 0 0 0.2 0.2 {}
L 4 120 -20 140 -20 {}
T {outp} 115 -26 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {outn} 115 14 0 1 0.2 0.2 {}
L 4 -40 -160 -40 -140 {}
T {vcc} -50 -135 0 0 0.2 0.2 {}
L 4 40 -160 40 -140 {}
T {vdig} 30 -135 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
T {vss} -10 120 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inp dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=en_bias dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=en_div dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=en_out dir=in}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vcc dir=inout}
B 5 37.5 -162.5 42.5 -157.5 {name=vdig dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@name} -120 -165 0 0 0.25 0.25 {}
T {misard} -30 -10 0 0 0.3 0.3 {}
