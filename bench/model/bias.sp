Misard bias alone from its enable, with its gate-line loads

* read the netlists
.include build/netlist/bias.spice

* set the parameters
.param enable_at=2n window=100n
.csparam enable_at={enable_at}
.csparam finish={enable_at + window}

* apply the supply and raise the enable at steady VCC
vcc vcc 0 {vdd}
vctl ctl 0 pwl(0 0 {enable_at} 0 {enable_at + 100p} 1)
ben enr 0 v = v(vcc) * v(ctl)
benb enbr 0 v = v(vcc) * (1 - v(ctl))
ren enr en 100
renb enbr enb 100

* place the device under test
xbias vcc 0 en enb vg_div vg_out mirror_gate mirror_gate vg_div vg_out bias

* load the gate lines as the startup bench does, switches closed
vtail tail 0 1.5
xmdiv ddiv vg_div 0 0 sg13_hv_nmos w=1504u l=1u ng=75
xsdiv tail vcc ddiv 0 sg13_hv_nmos w=1504u l=0.5u ng=75
xwdiv vg_div 0 cparasitic c=100f
xmout dout vg_out 0 0 sg13_hv_nmos w=1380u l=1u ng=99
xsout tail vcc dout 0 sg13_hv_nmos w=1380u l=0.5u ng=99
xwout vg_out 0 cparasitic c=50f

* save the measured nodes
.save v(ctl) v(xbias.ne) v(vg_div) v(vg_out)

* run and write the results
.control
set num_threads=1
tran 10p $&finish 0 0.1n
echo "enable_at = $&enable_at" > bias_settings.txt
wrdata bias_wave.txt v(ctl) v(xbias.ne) v(vg_div) v(vg_out)
.endc

.end
