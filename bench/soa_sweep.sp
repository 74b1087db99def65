Misard output stage npn13G2 stress with its tail current swept

* scripts/soa_bench.py runs this deck beside bench/soa.sp. The stage stands
* alone because it shares nothing with the macro but the grounded supplies, and
* in the macro's deck its static devices took the small steps of the running
* dividers (a third of that run's time).

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/outbuf.spice

* set the parameters
.param sweep_from=20n finish=57n
.csparam sweep_from={sweep_from}
.csparam finish={finish}

* sweep the output stage's tail gate slowly once its bias has settled, one input fully on
vsweep_supply sweep_vcc 0 pwl(0 0 1n {vdd})
vdig vdig 0 {vdig}
vsweep_gate sweep_gate 0 pwl(0 0 {sweep_from} 0 {finish} 1.8)
vsweep_high sweep_p 0 pwl(0 0 1n {vdd - 0.9})
vsweep_low sweep_n 0 pwl(0 0 1n {vdd - 1.25})

* feed its predriver tail from a bias of its own, so that the common-mode drop follows the corner
vsweep_enable sweep_enable_source 0 pwl(0 0 1n {vdig})
rsweep_enable sweep_enable_source sweep_enable 100
xsweep_shift sweep_vcc vdig 0 sweep_enable sweep_bias_on sweep_bias_off lvlshift
xsweep_bias sweep_vcc 0 sweep_bias_on sweep_bias_off sweep_vg_div sweep_vg_out sweep_mirror sweep_mirror sweep_vg_div sweep_vg_out bias
xsweep_out_line 0 sweep_vg_out 0 0 sg13_hv_nmos w=1200u l=1u ng=86 m=1
xsweep_div_line 0 sweep_vg_div 0 0 sg13_hv_nmos w=1000u l=1u ng=50 m=1
xsweep sweep_vcc 0 sweep_p sweep_n sweep_outp sweep_outn sweep_vg_div sweep_gate sweep_vcc 0 sweep_bias_on outbuf
rsweep_load sweep_outp sweep_outn 100

* save the swept stage's npn13G2 terminals (names from listing e)
.save v(sweep_vcc) v(sweep_n) v(sweep_outn) v(sweep_outp) v(sweep_p) v(xsweep.outtail) v(xsweep.pdn) v(xsweep.pdp)
+ v(xsweep.pretail)

* run and write the results
.control
set num_threads=1
listing e > sweep_listing.txt
* Start from zero as the macro's deck does; nothing here runs fast, so the
* longest step is the macro deck's 100 ps.
tran 20p $&finish 0 100p uic
write sweep_tran.raw
echo "sweep_from = $&sweep_from" > sweep_settings.txt
.endc

.end
