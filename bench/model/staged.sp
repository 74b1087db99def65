Misard groups enabled one after another, then no input

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=11e9 amp=0.25 bias_on=2n div_on=30n out_on=38n measure_from=44n fade_at=47n window=54n
.param steps=25 max_step=100p
.csparam fin={fin}
.csparam vdig={vdig}
.csparam div_on={div_on}
.csparam out_on={out_on}
.csparam measure_from={measure_from}
.csparam fade_at={fade_at}
.csparam finish={window}
.csparam step={1 / (fin * steps)}
.csparam max_step={max_step}

* power up and enable one group after another
* VCC powers up from zero with uic, because the operating point with the bias
* enabled does not converge. The divider group starts once the bias has settled
* at every corner, and the buffer once the dividers have.
vcc vcc 0 pwl(0 0 1n {vdd})
vdig vdig 0 {vdig}
vbias_source bias_source 0 pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdig})
vdiv_source div_source 0 pwl(0 0 {div_on} 0 {div_on + 0.1n} {vdig})
vout_source out_source 0 pwl(0 0 {out_on} 0 {out_on + 0.1n} {vdig})
ren_bias bias_source en_bias 100
ren_div div_source en_div 100
ren_out out_source en_out 100

* drive the input from a 100 ohm differential source, then fade it out to let the chain run free
* The input fades in 5 ns before the dividers start, because nothing before
* them depends on it, and the solver takes long steps while the bias starts.
vgate input_gate 0 pwl(0 0 {div_on - 5n} 0 {div_on - 4.5n} 1 {fade_at} 1 {fade_at + 1n} 0)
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
.save v(bias_source) v(div_source) v(out_source) v(source_p) v(source_n) v(xdut.clock0_p) v(xdut.clock0_n)
.save v(xdut.clock1_p) v(xdut.clock1_n) v(xdut.clock2_p) v(xdut.clock2_n) v(outp) v(outn) i(vcc)

* run and write the results
.control
set num_threads=1
tran $&step $&finish 0 $&max_step uic
echo "fin = $&fin" > staged_settings.txt
echo "vdig = $&vdig" >> staged_settings.txt
echo "div_on = $&div_on" >> staged_settings.txt
echo "out_on = $&out_on" >> staged_settings.txt
echo "measure_from = $&measure_from" >> staged_settings.txt
echo "fade_at = $&fade_at" >> staged_settings.txt
wrdata staged_wave.txt v(bias_source) v(div_source) v(out_source) v(source_p)-v(source_n) v(xdut.clock0_p)-v(xdut.clock0_n) v(xdut.clock1_p)-v(xdut.clock1_n) v(xdut.clock2_p)-v(xdut.clock2_n) v(outp)-v(outn) (v(outp)+v(outn))/2 i(vcc)
.endc

.end
