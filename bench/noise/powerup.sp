Misard power-up to the balanced point

* read the models and netlists
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/misard.spice

* power up and enable
* The operating point with every group enabled does not converge from zero,
* so VCC ramps up with uic here and the balance deck sets its nodes from the
* last point of this run.
vcc vcc 0 pwl(0 0 1n {vdd})
vdig vdig 0 {vdig}
ven_bias bias_source 0 pwl(0 0 2n 0 2.1n {vdig})
ven_out out_source 0 pwl(0 0 3n 0 3.1n {vdig})
ven_div div_source 0 pwl(0 0 4n 0 4.1n {vdig})
ren_bias bias_source en_bias 100
ren_div div_source en_div 100
ren_out out_source en_out 100

* hold the input at zero from 50 ohm per side
vinp source_p 0 0
vinn source_n 0 0
rinp source_p inp 50
rinn source_n inn 50

* place the device under test
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard

* load the output as the off-chip PLL input does
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* run and keep the last points
.control
set num_threads=1
tran 20p 30n 29.9n 20p uic
write powerup.raw
.endc

.end
