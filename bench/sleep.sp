Misard power-down current

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=17e9 amp=0.25 bias_on=0.5n groups_on=20n out_delay=2n drop=25n settle=100n window=20n stress=5n
.csparam groups_on={groups_on}
.csparam drop={drop}
.csparam from={drop + 0.1n + settle}
.csparam to={drop + 0.1n + settle + window}

* wake in the sequencer's order, then drop every enable at once
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
ven_bias bias_source 0 pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdig} {drop} {vdig} {drop + 0.1n} 0)
ven_div div_source 0 pwl(0 0 {groups_on} 0 {groups_on + 0.1n} {vdig} {drop} {vdig} {drop + 0.1n} 0)
ven_out out_source 0 pwl(0 0 {groups_on + out_delay} 0 {groups_on + out_delay + 0.1n} {vdig} {drop} {vdig} {drop + 0.1n} 0)
ren_bias bias_source en_bias 100
ren_div div_source en_div 100
ren_out out_source en_out 100

* drive the input from a 100 ohm differential source
* The input runs from the start, through the wake, the drop and the first 5 ns
* of power-down, where it adds to the stress, and again from 5 ns before the
* window, where the current is taken. In between it is faded out, because
* nothing there depends on it, and the solver takes steps of up to 20 ps through
* the 100 ns of gate-line decay. With 50 or 100 ps steps, or with the input
* faded in only 5 ns before the groups, fast_hot stopped (Design failures).
vinput_gate input_gate 0 pwl(0 1 {drop + stress} 1 {drop + stress + 0.5n} 0
+ {drop + settle - stress} 0 {drop + settle - stress + 0.5n} 1)
binp source_p 0 v = v(input_gate) * {amp/2} * sin(2 * pi * {fin} * time)
binn source_n 0 v = -v(input_gate) * {amp/2} * sin(2 * pi * {fin} * time)
rinp source_p inp 50
rinn source_n inn 50

* place the device under test
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard

* load the output as the off-chip PLL input does
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* save the measured nodes
.save i(vcc) i(vdig)

* run and write the results
.control
set num_threads=1
tran 20p $&to 0 20p
meas tran awake avg i(vcc) from=$&groups_on to=$&drop
meas tran supply avg i(vcc) from=$&from to=$&to
meas tran logic avg i(vdig) from=$&from to=$&to
let awake_ma = abs(awake) * 1e3
let sleep_ua = (abs(supply) + abs(logic)) * 1e6
echo "awake_ma = $&awake_ma"
echo "icc_ua = $&sleep_ua"
.endc

.end
