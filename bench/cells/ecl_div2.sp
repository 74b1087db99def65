ecl_div2 toggle bench

* read the netlists
.include build/corner/tt_3.3_27_1.2.spice
.include build/netlist/ecl_div2.spice

* set the parameters
.param fin=17e9 amp=0.3
.csparam fin={fin}

* apply the sources
vcc vcc 0 pwl(0 0 0.5n {vdd})
ven en 0 pwl(0 0 0.5n {vdd})
ibias vcc vg pwl(0 0 0.5n 1m)
xref vg vg 0 0 sg13_hv_nmos w=80u l=1u ng=4 m=1

* clock at L1 from 50 ohm per side
vmid mid 0 pwl(0 0 0.5n {vdd-0.95})
vclkp sp mid sin(0 {amp/2} {fin})
vclkn sn mid sin(0 {-amp/2} {fin})
rclkp sp clkp 50
rclkn sn clkn 50

* DUT, loaded by the second stage
xdut vcc 0 clkp clkn outp outn vg en 0 ecl_div2
xload vcc 0 outp outn loadp loadn vg en 0 ecl_div2

* save the measured nodes
.save v(outp) v(outn) v(loadp) v(loadn) i(vcc)

* run and write the results
.control
tran 1p 12n uic
let out = v(outp) - v(outn)
let next = v(loadp) - v(loadn)
meas tran first when out=0 td=8n rise=1
meas tran last when out=0 td=8n rise=21
meas tran next_first when next=0 td=8n rise=1
meas tran next_last when next=0 td=8n rise=11
meas tran peak max out from=8n to=12n
meas tran supply avg i(vcc) from=8n to=12n
let ratio = (last - first) / 20 * fin
let next_ratio = (next_last - next_first) / 10 * fin
let swing_mv = peak * 1000
let current_ma = -supply * 1000
echo "ecl_div2.ratio = $&ratio"
echo "ecl_div2.next_ratio = $&next_ratio"
echo "ecl_div2.swing_mv = $&swing_mv"
echo "ecl_div2.icc_ma = $&current_ma"
.endc

.end
