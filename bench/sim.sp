Misard whole macro, divide and output

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=14e9 amp=0.25 bias_on=2n out_on=12n div_on=25n input_delay=1n settle=6n periods=12 steps=25 max_step=100p
.param start={div_on + settle}
.param stop={start + periods * 4 / fin}
.csparam fin={fin}
.csparam start={start}
.csparam stop={stop}
.csparam periods={periods}
.csparam step={1 / (fin * steps)}
.csparam max_step={max_step}

* power up and enable
* VCC powers up from zero with uic, because the power-down operating point
* fails under some mismatch samples. The output group starts 10 ns after the
* bias and 13 ns before the divider group, against the sequencer's order, so
* that its gate line has rung out while the solver still takes long steps.
* The dividers and the input start last, the input 1 ns later to cover the
* level shifter's delay.
vcc vcc 0 pwl(0 0 1n {vdd})
vdig vdig 0 {vdig}
ven_bias bias_source 0 pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdig})
ven_out out_source 0 pwl(0 0 {out_on} 0 {out_on + 0.1n} {vdig})
ven_div div_source 0 pwl(0 0 {div_on} 0 {div_on + 0.1n} {vdig})
ren_bias bias_source en_bias 100
ren_div div_source en_div 100
ren_out out_source en_out 100

* drive the input from a 100 ohm differential source
vinp source_p 0 sin(0 {amp/2} {fin} {div_on + input_delay})
vinn source_n 0 sin(0 {-amp/2} {fin} {div_on + input_delay})
rinp source_p inp 50
rinn source_n inn 50

* place the device under test
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard

* load the output as the off-chip PLL input does
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* save the measured nodes
.save v(source_p) v(source_n) v(outp) v(outn) i(vcc)

* run and write the results
.control
set num_threads=1
let finish = stop + 0.2e-9
tran $&step $&finish 0 $&max_step uic
meas tran supply avg i(vcc) from=$&start to=$&stop
echo "fin = $&fin" > sim_settings.txt
echo "start = $&start" >> sim_settings.txt
echo "periods = $&periods" >> sim_settings.txt
echo "icc = $&supply" >> sim_settings.txt
wrdata sim_wave.txt v(source_p)-v(source_n) v(outp)-v(outn)
.endc

.end
