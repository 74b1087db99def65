Misard parked output in the sequencer's order

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=11e9 amp=0.25 clock_period=5n enable_at=1n max_step=20p
.param div_on={enable_at + 3 * clock_period} out_on={enable_at + 4 * clock_period}
.csparam vdig={vdig}
.csparam enable_at={enable_at}
.csparam div_on={div_on}
.csparam out_on={out_on}
.csparam finish={out_on + 0.2n}
.csparam step={1 / (fin * 25)}
.csparam max_step={max_step}

* apply the supplies
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}

* raise the enables on the first, fourth and fifth clock edge, as misard_seq does
vbias_source bias_source 0 pwl(0 0 {enable_at} 0 {enable_at + 0.1n} {vdig})
vdiv_source div_source 0 pwl(0 0 {div_on} 0 {div_on + 0.1n} {vdig})
vout_source out_source 0 pwl(0 0 {out_on} 0 {out_on + 0.1n} {vdig})
ren_bias bias_source en_bias 100
ren_div div_source en_div 100
ren_out out_source en_out 100

* drive the input from a 100 ohm differential source
* The input fades in 2 ns before the dividers start, because only the
* dividers' small share of the output tail depends on it, and the solver takes
* long steps while the bias starts.
vgate input_gate 0 pwl(0 0 {div_on - 2n} 0 {div_on - 1.5n} 1)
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
.save v(bias_source) v(div_source) v(out_source) v(outp) v(outn)

* run and write the results
.control
set num_threads=1
tran $&step $&finish 0 $&max_step
echo "vdig = $&vdig" > parked_settings.txt
echo "enable_at = $&enable_at" >> parked_settings.txt
echo "div_on = $&div_on" >> parked_settings.txt
echo "out_on = $&out_on" >> parked_settings.txt
wrdata parked_wave.txt v(bias_source) v(div_source) v(out_source) v(outp)-v(outn) (v(outp)+v(outn))/2
.endc

.end
