Misard with VDIG absent

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param ramp=10n present=0 settle=60n window=20n fall=10n hold=1.1u
.param vdig_on=2n groups_a=5n drop_a=20n back={drop_a + fall + hold} groups_b={back + 3n} drop_b={back + 45n}
.csparam settle={settle}
.csparam window={window}
.csparam hold={hold}
.csparam drop_a={drop_a}
.csparam drop_b={drop_b}
.csparam fall={fall}

* power VCC up from zero and switch VDIG
* The enables follow VDIG, because the sequencer that drives them runs from it.
* With present at 0 both stay at zero throughout. With present at 1, VDIG is
* lost twice: first with div and out on and the bias off, then with the bias
* and out on and div off. Every shifter is released once that way, and the
* divider chain is never enabled under a running bias, so it cannot free-run
* with no LO and force picosecond steps for the whole hold. The release of div
* is therefore timed with no tail current, and none is timed under a running chain.
vcc vcc 0 pwl(0 0 {ramp} {vdd})
vdig vdig 0 pwl(0 0 {vdig_on} 0 {vdig_on + 1n} {vdig * present} {drop_a} {vdig * present} {drop_a + fall} 0
+ {back} 0 {back + 1n} {vdig * present} {drop_b} {vdig * present} {drop_b + fall} 0)
ven_bias bias_source 0 pwl(0 0 {groups_b} 0 {groups_b + 0.1n} {vdig * present} {drop_b} {vdig * present} {drop_b + fall} 0)
ven_div div_source 0 pwl(0 0 {groups_a} 0 {groups_a + 0.1n} {vdig * present} {drop_a} {vdig * present} {drop_a + fall} 0)
ven_out out_source 0 pwl(0 0 {groups_a} 0 {groups_a + 0.1n} {vdig * present} {drop_a} {vdig * present} {drop_a + fall} 0
+ {groups_b} 0 {groups_b + 0.1n} {vdig * present} {drop_b} {vdig * present} {drop_b + fall} 0)
ren_bias bias_source en_bias 100
ren_div div_source en_div 100
ren_out out_source en_out 100

* hold the LO port at zero through its 100 ohm differential source
rinp inp 0 50
rinn inn 0 50

* place the device under test
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard

* load the output as the off-chip PLL input does
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* save the supplies, the group switches and every npn13G2 terminal (names from listing e)
* A terminal missing here stops the measurement, so add the nodes of any new npn13G2.
.save i(vcc) v(vcc) v(vdig)
.save v(xdut.bias_on) v(xdut.bias_off) v(xdut.div_on) v(xdut.div_off) v(xdut.out_on) v(xdut.out_off)
.save v(outp) v(outn) v(inp) v(inn)
.save v(xdut.xbias.na) v(xdut.xbias.nc) v(xdut.xbias.ne) v(xdut.xbias.nq)
.save v(xdut.clock0_n) v(xdut.clock0_p) v(xdut.xinbuf.basen) v(xdut.xinbuf.basep) v(xdut.xinbuf.coln)
+ v(xdut.xinbuf.colp) v(xdut.xinbuf.tail)
.save v(xdut.clock1_n) v(xdut.clock1_p) v(xdut.xdiv1.master_data) v(xdut.xdiv1.master_hold)
+ v(xdut.xdiv1.master_n) v(xdut.xdiv1.master_p) v(xdut.xdiv1.master_tail) v(xdut.xdiv1.slave_data)
+ v(xdut.xdiv1.slave_hold) v(xdut.xdiv1.slave_n) v(xdut.xdiv1.slave_p) v(xdut.xdiv1.slave_tail)
.save v(xdut.clock2_n) v(xdut.clock2_p) v(xdut.xdiv2.master_data) v(xdut.xdiv2.master_hold)
+ v(xdut.xdiv2.master_n) v(xdut.xdiv2.master_p) v(xdut.xdiv2.master_tail) v(xdut.xdiv2.slave_data)
+ v(xdut.xdiv2.slave_hold) v(xdut.xdiv2.slave_n) v(xdut.xdiv2.slave_p) v(xdut.xdiv2.slave_tail)
.save v(xdut.xoutbuf.outtail) v(xdut.xoutbuf.pdn) v(xdut.xoutbuf.pdp) v(xdut.xoutbuf.pretail)

* run and write the results
.control
set num_threads=1
listing e > no_vdig_listing.txt

* ramp VCC in 10 ns with VDIG absent
* Each ramp ends 60 ns after VCC arrives, so a shifter that wakes the macro
* here costs only that long with every group on.
echo no_vdig: 10 ns VCC ramp, VDIG absent
alterparam ramp=10n
alterparam present=0
reset
let finish = 10e-9 + settle
let from = finish - window
tran 10p $&finish 0 1n uic
meas tran fast_supply avg i(vcc) from=$&from to=$&finish
let fast_ua = abs(fast_supply) * 1e6
echo "icc_ua = $&fast_ua"
write no_vdig_fast.raw

* ramp VCC in 1 us with VDIG absent
echo no_vdig: 1 us VCC ramp, VDIG absent
alterparam ramp=1u
reset
let finish = 1e-6 + settle
let from = finish - window
tran 10p $&finish 0 4n uic
meas tran slow_supply avg i(vcc) from=$&from to=$&finish
let slow_ua = abs(slow_supply) * 1e6
echo "icc_ua = $&slow_ua"
write no_vdig_slow.raw

* wake the groups at full VCC, then lose VDIG twice
echo no_vdig: VDIG lost with div and out on, then with bias and out on
alterparam ramp=1n
alterparam present=1
reset
let finish = drop_b + fall + hold
tran 10p $&finish 0 4n uic
let from = drop_a + fall + hold - window
let to = drop_a + fall + hold
meas tran first_supply avg i(vcc) from=$&from to=$&to
let from = finish - window
meas tran second_supply avg i(vcc) from=$&from to=$&finish
let first_ua = abs(first_supply) * 1e6
let second_ua = abs(second_supply) * 1e6
echo "icc_ua = $&first_ua"
echo "icc_ua = $&second_ua"
write no_vdig_release.raw
echo "drop_a = $&drop_a" > no_vdig_settings.txt
echo "drop_b = $&drop_b" >> no_vdig_settings.txt
echo "fall = $&fall" >> no_vdig_settings.txt
echo "hold = $&hold" >> no_vdig_settings.txt
.endc

.end
