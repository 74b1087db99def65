Misard output edges under supply ripple

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=14e9 amp=0.25 ripple=0.03 bias_on=2n groups_on=25n settle=4n max_step=100p
.param ripple_on={groups_on + 3n} fade=1n
.param start={ripple_on + settle}
.param stop={start + 20n}
.csparam fin={fin}
.csparam start={start}
.csparam stop={stop}
.csparam step={1 / (fin * 25)}
.csparam max_step={max_step}

* power up and enable
* Two copies of the macro share one transient: the quiet copy on a clean VCC,
* the other with 30 mV of 50 MHz ripple in series with its VCC. Each copy would
* draw its own mismatch, so the bench holds only without samples. VCC powers up
* from zero with uic, because the power-down operating point fails under some
* mismatch samples.
* The ripple starts 3 ns after the groups, once both copies divide. Started
* earlier, it can tip a copy into another of the four lock phases, and then the
* shared time points fall at other places on each copy's edges and the solver's
* error no longer cancels between them. It starts no later because fast_hot
* stopped at "timestep too small" 4.2 ns after the groups in runs whose copies
* were still alike then. The B source fades the ripple in over 1 ns, so its
* start adds no breakpoint and no kink.
vcc quiet_vcc 0 pwl(0 0 1n {vdd})
bripple vcc quiet_vcc v = {ripple} * sin(2 * pi * 50e6 * (time - {ripple_on}))
+ * (time < {ripple_on} ? 0 : time < {ripple_on + fade} ? 0.5 - 0.5 * cos(pi * (time - {ripple_on}) / {fade}) : 1)
vdig vdig 0 {vdig}
ven_bias bias_source 0 pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdig})
ven_groups groups_source 0 pwl(0 0 {groups_on} 0 {groups_on + 0.1n} {vdig})
ren_bias bias_source en_bias 100
ren_div groups_source en_div 100
ren_out groups_source en_out 100
ren_bias_quiet bias_source quiet_en_bias 100
ren_div_quiet groups_source quiet_en_div 100
ren_out_quiet groups_source quiet_en_out 100

* drive each copy's input from a 100 ohm differential source
vinp source_p 0 sin(0 {amp/2} {fin} {groups_on})
vinn source_n 0 sin(0 {-amp/2} {fin} {groups_on})
rinp source_p inp 50
rinn source_n inn 50
rinp_quiet source_p quiet_inp 50
rinn_quiet source_n quiet_inn 50

* place the device under test and its quiet copy
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard
xquiet quiet_inp quiet_inn quiet_outp quiet_outn quiet_en_bias quiet_en_div quiet_en_out quiet_vcc vdig 0 misard

* load the output as the off-chip PLL input does
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
rload_quiet quiet_outp quiet_outn 100
cloadp_quiet quiet_outp 0 200f
cloadn_quiet quiet_outn 0 200f

* save the measured nodes
.save v(outp) v(outn) v(quiet_outp) v(quiet_outn)

* run and write the results
.control
set num_threads=1
let finish = stop + 0.3e-9
tran $&step $&finish 0 $&max_step uic
wrdata ripple_quiet.txt v(quiet_outp)-v(quiet_outn)
wrdata ripple_supply.txt v(outp)-v(outn)
echo "fin = $&fin" > ripple_settings.txt
echo "start = $&start" >> ripple_settings.txt
echo "stop = $&stop" >> ripple_settings.txt
.endc

.end
