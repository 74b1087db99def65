Misard analog wake-up with the three enables together

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=11e9 amp=0.25 enable_at=1n window=30n steps=25 max_step=20p
.param finish={enable_at + window}
.csparam fin={fin}
.csparam enable_at={enable_at}
.csparam vdig={vdig}
.csparam finish={finish}
.csparam step={1 / (fin * steps)}
.csparam max_step={max_step}

* apply the supplies
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}

* raise the three enables together, each through the sequencer's output resistance
venable enable 0 pwl(0 0 {enable_at} 0 {enable_at + 0.1n} {vdig})
ren_bias enable en_bias 100
ren_div enable en_div 100
ren_out enable en_out 100

* drive the input from a 100 ohm differential source
vinp source_p 0 sin(0 {amp/2} {fin})
vinn source_n 0 sin(0 {-amp/2} {fin})
rinp source_p inp 50
rinn source_n inn 50

* place the device under test
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard

* load the output as the off-chip PLL input does
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* save the measured nodes
.save v(enable) v(outp) v(outn) i(vcc)

* run and write the results
.control
set num_threads=1
tran $&step $&finish 0 $&max_step
meas tran off_current avg i(vcc) from=0 to=$&enable_at
echo "fin = $&fin" > wake_all_settings.txt
echo "vdig = $&vdig" >> wake_all_settings.txt
echo "icc_off = $&off_current" >> wake_all_settings.txt
let common_mode = (v(outp) + v(outn)) / 2
meas tran sleep_level avg common_mode from=0 to=$&enable_at
echo "sleep_level = $&sleep_level" >> wake_all_settings.txt
wrdata wake_all_wave.txt v(enable) v(outp)-v(outn)
.endc

.end
