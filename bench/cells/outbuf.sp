Misard outbuf cell bench

* read the netlists
.include build/corner/tt_3.3_27_1.2.spice
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/outbuf.spice

* set the parameters
* The bias needs up to 36 ns from en_bias to settle (ss, 3.0 V, 85 C), so the
* replica input waits until then at every corner.
.param fout=4.25e9 on=1 bias_on=0.5n signal_on=36n out_on=42n out_off=50n finish=52n
.csparam out_on={out_on}
.csparam out_off={out_off}
.csparam finish={finish}

* apply the supplies
Vcc vcc 0 {vdd}
Vdig vdig 0 {vdig}
Vdiv vccdiv 0 {vdd}

* The bias starts from power-down with the signal silent, so the solver takes
* long steps until the replica input and then en_out start.
Vbias_in bias_source 0 pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdig*on})
Rbias_in bias_source bias_in 100
Ven_in en_source 0 pwl(0 0 {out_on} 0 {out_on + 0.1n} {vdig*on} {out_off} {vdig*on} {out_off + 0.1n} 0)
Ren_in en_source en_in 100
Xshift_bias vcc vdig 0 bias_in bias_on bias_off lvlshift
Xshift_out vcc vdig 0 en_in en enb lvlshift

* bias with its own gate lines, loaded by the rest of the div group
Xbias vcc 0 bias_on bias_off vgdiv vg mirror_gate mirror_gate vgdiv vg bias
XMdivload 0 vgdiv 0 0 sg13_hv_nmos w=800u l=1u ng=40 m=1

* replicate the second divider output, PTAT L0 swing, 150 ohm collectors
Vsquare square 0 pulse(0 1 {signal_on} 30p 30p {0.5/fout-30p} {1/fout})
Bl0p l0p 0 V=v(vccdiv) - 0.3*(temper+273.15)/300.15*(1-v(square))
Bl0n l0n 0 V=v(vccdiv) - 0.3*(temper+273.15)/300.15*v(square)
Rl0p l0p basep 150
Rl0n l0n basen 150
XQfp vccdiv basep inp 0 npn13G2 Nx=1
XQfn vccdiv basen inn 0 npn13G2 Nx=1
XMfp inp vgdiv 0 0 sg13_hv_nmos w=80u l=1u ng=4 m=1
XMfn inn vgdiv 0 0 sg13_hv_nmos w=80u l=1u ng=4 m=1
Cwp inp 0 10f
Cwn inn 0 10f

* place the device under test
Xdut vcc 0 inp inn outp outn vgdiv vg en enb bias_on outbuf

* load the output as off chip
Rload outp outn 100
Clp outp 0 200f
Cln outn 0 200f

* save the measured nodes
.save @n.xdut.xm4.nsg13_hv_nmos[ids] @n.xdut.xm2.nsg13_hv_nmos[ids] v(outp) v(outn) v(inp) v(inn) v(vcc) i(vcc) v(en) v(enb)
.save v(xdut.pdp) v(xdut.pdn) v(xdut.pretail) v(xdut.outtail) v(xdut.outsw) v(xdut.cm) v(vg) v(vgdiv)

* run and write the results
.control
set num_threads=1

* run wake-up, steady operation and en_out falling at each output frequency
foreach freq 2.75e9 4.25e9
  echo "outbuf bench: running $freq Hz"
  alterparam fout=$freq
  reset
  tran 1p $&finish 0 5p
  let tstop = out_off
  let tstart = tstop - 6/$freq
  let vdiff = v(outp) - v(outn)
  meas tran dmax max vdiff from=$&tstart to=$&tstop
  meas tran dmin min vdiff from=$&tstart to=$&tstop
  meas tran iavg avg i(vcc) from=$&tstart to=$&tstop
  meas tran itail avg @n.xdut.xm4.nsg13_hv_nmos[ids] from=$&tstart to=$&tstop
  meas tran ipre avg @n.xdut.xm2.nsg13_hv_nmos[ids] from=$&tstart to=$&tstop
  let swing = 500*(dmax - dmin - abs(dmax + dmin))
  let icc = 1000*abs(iavg)
  let tail_ma = 1000*abs(itail)
  let pre_ma = 1000*abs(ipre)
  let ghz = $freq/1e9
  echo "outbuf.swing_mv_$&ghz = $&swing"
  echo "outbuf.icc_ma_$&ghz = $&icc"
  echo "outbuf.out_tail_ma_$&ghz = $&tail_ma"
  echo "outbuf.pre_tail_ma_$&ghz = $&pre_ma"

  * read the parked output in the 5 ns before en_out
  let vcommon = (v(outp) + v(outn))/2
  let parked_from = out_on - 5e-9
  meas tran parked_min min vdiff from=$&parked_from to=$&out_on
  meas tran parked_max max vdiff from=$&parked_from to=$&out_on
  meas tran parked_cm avg vcommon from=$&parked_from to=$&out_on
  let parked_low = 1000*parked_min
  let parked_high = 1000*parked_max
  let parked = time ge parked_from and time le out_on
  let vbc_parked = vector(2)
  let vbc_parked[0] = vecmax((v(xdut.pdp) - v(outn))*parked - 9*(1 - parked))
  let vbc_parked[1] = vecmax((v(xdut.pdn) - v(outp))*parked - 9*(1 - parked))
  let vbc_parked_max = vecmax(vbc_parked)
  echo "outbuf.parked_min_mv_$&ghz = $&parked_low"
  echo "outbuf.parked_max_mv_$&ghz = $&parked_high"
  echo "outbuf.parked_cm_v_$&ghz = $&parked_cm"
  echo "outbuf.vbc_fwd_parked_v_$&ghz = $&vbc_parked_max"

  let steady = time ge tstart and time le tstop
  let awake = time ge out_on - 1n
  let vce_q1 = v(xdut.pdn) - v(xdut.pretail)
  let vce_q2 = v(xdut.pdp) - v(xdut.pretail)
  let vce_q3 = v(outn) - v(xdut.outtail)
  let vce_q4 = v(outp) - v(xdut.outtail)
  let vce = vector(4)
  let vce[0] = vecmax(vce_q1*steady)
  let vce[1] = vecmax(vce_q2*steady)
  let vce[2] = vecmax(vce_q3*steady)
  let vce[3] = vecmax(vce_q4*steady)
  let ramp = vector(4)
  let ramp[0] = vecmax(vce_q1*awake)
  let ramp[1] = vecmax(vce_q2*awake)
  let ramp[2] = vecmax(vce_q3*awake)
  let ramp[3] = vecmax(vce_q4*awake)
  let vcb = vector(4)
  let vcb[0] = vecmax(v(xdut.pdn) - v(inp))
  let vcb[1] = vecmax(v(xdut.pdp) - v(inn))
  let vcb[2] = vecmax(v(outn) - v(xdut.pdp))
  let vcb[3] = vecmax(v(outp) - v(xdut.pdn))
  let vce_max = vecmax(vce)
  let vce_ramp = vecmax(ramp)
  let vcb_max = vecmax(vcb)
  let vbc_out = vecmax((v(xdut.pdp) - v(outn))*steady)
  let vbc_pre = vecmax((v(inp) - v(xdut.pdn))*steady)
  let drop = vecmax((v(vcc) - v(xdut.cm))*steady)
  let outtail = vecmin(v(xdut.outtail)*steady + 9*(1 - steady))
  let outsw = vecmin(v(xdut.outsw)*steady + 9*(1 - steady))
  echo "outbuf.vce_max_v_$&ghz = $&vce_max"
  echo "outbuf.vce_q1_q4_v_$&ghz = $&vce"
  echo "outbuf.vce_ramp_v_$&ghz = $&vce_ramp"
  echo "outbuf.vce_ramp_q1_q4_v_$&ghz = $&ramp"
  echo "outbuf.vcb_max_v_$&ghz = $&vcb_max"
  echo "outbuf.vbc_fwd_out_v_$&ghz = $&vbc_out"
  echo "outbuf.vbc_fwd_pre_v_$&ghz = $&vbc_pre"
  echo "outbuf.drop_v_$&ghz = $&drop"
  echo "outbuf.tail_min_v_$&ghz = $&outtail"
  echo "outbuf.mirror_drain_min_v_$&ghz = $&outsw"
end

* power down with the bias off
echo "outbuf bench: power-down"
alterparam on=0
reset
tran 2p 10n 0 20p
meas tran ioff avg i(vcc) from=5n to=10n
let ioff_ua = 1e6*abs(ioff)
let vcb = vector(4)
let vcb[0] = vecmax(v(xdut.pdn) - v(inp))
let vcb[1] = vecmax(v(xdut.pdp) - v(inn))
let vcb[2] = vecmax(v(outn) - v(xdut.pdp))
let vcb[3] = vecmax(v(outp) - v(xdut.pdn))
let vcb_off = vecmax(vcb)
echo "outbuf.off_ua = $&ioff_ua"
echo "outbuf.vcb_off_v = $&vcb_off"
.endc
.end
