Misard npn13G2 stress through power-down, wake-up and operation

* scripts/soa_bench.py runs this deck and bench/soa_sweep.sp, the output stage
* swept on its own, and takes the highest stress of both.

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=17e9 amp=0.25 bias_on=10n div_on=25n out_on=30n operate=34n periods=12 all_off=37n finish=59n
.csparam fin={fin}
.csparam bias_on={bias_on}
.csparam out_on={out_on}
.csparam all_off={all_off}
.csparam operate={operate}
.csparam periods={periods}
.csparam finish={finish}

* power up in 1 ns, then enable at the sequencer's steps: en_div 15 ns and en_out 20 ns after en_bias
vcc vcc 0 pwl(0 0 1n {vdd})
vdig vdig 0 {vdig}
ven_bias en_bias_source 0 pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdig} {all_off} {vdig} {all_off + 0.1n} 0)
ven_div en_div_source 0 pwl(0 0 {div_on} 0 {div_on + 0.1n} {vdig} {all_off} {vdig} {all_off + 0.1n} 0)
ven_out en_out_source 0 pwl(0 0 {out_on} 0 {out_on + 0.1n} {vdig} {all_off} {vdig} {all_off + 0.1n} 0)
ren_bias en_bias_source en_bias 100
ren_div en_div_source en_div 100
ren_out en_out_source en_out 100

* drive the input from a 100 ohm differential source
* The input is present from power-up, because it adds to the input pair's Vcb
* while the coupling capacitors charge. It fades out 5 ns after the enables
* fall, so the solver can take long steps through the rest of the power-down
* window, whose input stress the first 10 ns already hold.
vinput_gate input_gate 0 pwl(0 1 {all_off + 5n} 1 {all_off + 5.5n} 0)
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

* save every npn13G2 terminal (names from listing e), the supply current and the outputs
* A terminal missing here stops the measurement, so add the nodes of any new npn13G2.
.save i(vcc) v(vcc) v(outp) v(outn)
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
listing e > soa_listing.txt
* Start from zero because the power-down operating point does not converge, and
* leave the step to the truncation error, which holds it near 2 ps while the
* dividers run and lets it grow to 100 ps once the input has faded.
tran 20p $&finish 0 100p uic
write soa_tran.raw
echo "fin = $&fin" > soa_settings.txt
echo "bias_on = $&bias_on" >> soa_settings.txt
echo "out_on = $&out_on" >> soa_settings.txt
echo "all_off = $&all_off" >> soa_settings.txt
echo "operate = $&operate" >> soa_settings.txt
echo "periods = $&periods" >> soa_settings.txt
.endc

.end
