Misard output edges under supply ripple

* include
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* parameters
.param fin=14e9 amp=0.25 ripple=0 bias_on=2n groups_on=25n settle=8n max_step=2p
.param start={groups_on + settle}
.param stop={start + 20n}
.csparam fin={fin}
.csparam start={start}
.csparam stop={stop}
.csparam step={1 / (fin * 25)}
.csparam max_step={max_step}

* supplies and enables
* VCC powers up from zero with uic, because the power-down operating point
* fails under some mismatch samples. The bias starts alone, with the divider
* and output tails steered to their dumps and the input silent, until the
* groups and the input start together. The ripple starts with them, so both
* runs are the same until then and a core still creeping after its start-up
* cancels. Keep the maximum step at 2 ps over the whole run, because longer
* steps before the window leave about 0.1 ps of edge noise, as large as the
* effect measured.
vcc supply 0 pwl(0 0 1n {vdd})
vripple vcc supply sin(0 {ripple} 50e6 {groups_on})
vdig vdig 0 {vdig}
ven_bias bias_source 0 pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdig})
ven_groups groups_source 0 pwl(0 0 {groups_on} 0 {groups_on + 0.1n} {vdig})
ren_bias bias_source en_bias 100
ren_div groups_source en_div 100
ren_out groups_source en_out 100

* input from a 100 ohm differential source
vinp source_p 0 sin(0 {amp/2} {fin} {groups_on})
vinn source_n 0 sin(0 {-amp/2} {fin} {groups_on})
rinp source_p inp 50
rinn source_n inn 50

* DUT
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard

* load of the off-chip PLL input
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* saves
.save v(outp) v(outn)

* control
.control
set num_threads=1
let finish = stop + 0.3e-9

* run without ripple, then with 30 mV at 50 MHz
tran $&step $&finish 0 $&max_step uic
wrdata ripple_quiet.txt v(outp)-v(outn)
alterparam ripple=0.03
reset
tran $&step $&finish 0 $&max_step uic
wrdata ripple_supply.txt v(outp)-v(outn)
echo "fin = $&fin" > ripple_settings.txt
echo "start = $&start" >> ripple_settings.txt
echo "stop = $&stop" >> ripple_settings.txt
.endc

.end
