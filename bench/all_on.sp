Misard npn13G2 stress with every group enabled before VCC arrives

* scripts/soa_bench.py runs this deck once for each VCC ramp, with .save lines
* for every node of the macro and the collector current of every npn13G2.

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=17e9 amp=0.25 ramp=10n finish={ramp + 20n}
.csparam fin={fin}
.csparam ramp={ramp}
.csparam finish={finish}

* ramp VCC with VDIG and every enable already high
vcc vcc 0 pwl(0 0 {ramp} {vdd})
vdig vdig 0 {vdig}
ven en_source 0 {vdig}
ren_bias en_source en_bias 100
ren_div en_source en_div 100
ren_out en_source en_out 100

* drive the input from a 100 ohm differential source
* The run ends 20 ns after the ramp, once the bias's fast charge and the gate
* lines' overshoot are over at every corner.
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

* save the supply current
.save i(vcc) v(vcc)

* run and write the results
.control
set num_threads=1
listing e > all_on_listing.txt
* Start from zero, as VCC does
tran 20p $&finish 0 100p uic
write all_on_tran.raw
echo "fin = $&fin" > all_on_settings.txt
echo "ramp = $&ramp" >> all_on_settings.txt
.endc

.end
