Misard inbuf cell bench

* read the netlists
.include build/corner/tt_3.3_27_1.2.spice
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice

* set the parameters
* The bias needs up to 36 ns from en_bias to come within 0.1% (ss, 3.0 V,
* 85 C), so en_div and the input wait until 36 ns at every corner. Steps are
* held to 10 ps because at ff and 85 C the self-heating HBTs stopped at
* "timestep too small" about 2 ns after en_div with 100 ps (and once with 5 ps).
.param fin=17e9 amp=0.25 on=1 bias_on=0.5n div_on=36n settle=4n periods=10 max_step=10p
.param start={div_on + settle}
.csparam div_on={div_on}
.csparam start={start}
.csparam periods={periods}
.csparam max_step={max_step}

* apply the supplies
Vcc vcc 0 {vdd}
Vload vccload 0 {vdd}
Vdig vdig 0 {vdig}

* The bias starts from power-down with the input silent, so the solver takes
* long steps until en_div and the input start together.
Vbias_in bias_source 0 pwl(0 0 {bias_on} 0 {bias_on + 0.1n} {vdig*on})
Vdiv_in div_source 0 pwl(0 0 {div_on} 0 {div_on + 0.1n} {vdig*on})
Ren_bias bias_source bias_in 100
Ren_div div_source div_in 100
Xshift_bias vcc vdig 0 bias_in bias_on bias_off lvlshift
Xshift_div vcc vdig 0 div_in en enb lvlshift

* bias with its own gate lines, loaded by the rest of the div group
Xbias vcc 0 bias_on bias_off vg vgout mirror_gate mirror_gate vg vgout bias
XMdivload 0 vg 0 0 sg13_hv_nmos w=800u l=1u ng=40 m=1
XMoutload 0 vgout 0 0 sg13_hv_nmos w=1380u l=1u ng=99 m=1

* guide the operating point through the bias core, as the macro benches do
.nodeset v(mirror_gate)={vdd - 1.5} v(xbias.na)=0.77 v(xbias.nc)=0.77 v(xbias.ne)=0.056
.nodeset v(xbias.ncas)=1.89 v(xbias.nq)=0.77 v(vg)=1.1 v(vgout)=1.1
.nodeset v(xbias.x_div)=1.48 v(xbias.x_out)=1.48 v(xbias.vb_div)=2.16 v(xbias.vb_out)=2.16

* drive the input from 50 ohm per side, amp being the open-circuit differential peak
Vsp sp 0 sin(0 {amp/2} {fin} {div_on})
Vsn sn 0 sin(0 {amp/2} {fin} {div_on} 0 180)
Rsp sp inp 50
Rsn sn inn 50

* place the device under test
Xdut vcc 0 inp inn outp outn vg en enb inbuf

* replicate the first divider clock pairs
XQa1 ca1 outp ta 0 npn13G2 Nx=2
XQa2 ca2 outn ta 0 npn13G2 Nx=2
XRa1 vccload ca1 0 rppd w=2e-6 l=0.9e-6 m=1 b=0
XRa2 vccload ca2 0 rppd w=2e-6 l=0.9e-6 m=1 b=0
XMa ta vg 0 0 sg13_hv_nmos w=160u l=1u ng=8 m=1
XQb1 cb1 outp tb 0 npn13G2 Nx=2
XQb2 cb2 outn tb 0 npn13G2 Nx=2
XRb1 vccload cb1 0 rppd w=2e-6 l=0.9e-6 m=1 b=0
XRb2 vccload cb2 0 rppd w=2e-6 l=0.9e-6 m=1 b=0
XMb tb vg 0 0 sg13_hv_nmos w=160u l=1u ng=8 m=1

* save the measured nodes
.save @n.xdut.xm4.nsg13_hv_nmos[ids] @n.xdut.xm6.nsg13_hv_nmos[ids]
.save @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq3.qnpn13g2[ic]
.save v(outp) v(outn) v(vcc) i(vcc) v(vg) v(xdut.coln) v(xdut.colp) v(xdut.tail) v(xdut.basep) v(xdut.basen) v(xdut.vref) v(xdut.tailsw)

* run and write the results
.control
set num_threads=1

foreach freq 11e9 14e9 17e9
  echo "inbuf bench: running $freq Hz"
  alterparam fin=$freq
  reset
  let tstart = start
  let tend = start + periods/$freq
  let tstep = 0.02/$freq
  tran $&tstep $&tend 0 $&max_step
  let steady = time ge tstart
  let vdiff = v(outp) - v(outn)
  meas tran dmax max vdiff from=$&tstart to=$&tend
  meas tran dmin min vdiff from=$&tstart to=$&tend
  meas tran iavg avg i(vcc) from=$&tstart to=$&tend
  let swing = 500*(dmax - dmin - abs(dmax + dmin))
  let gain = swing/250
  let ghz = $freq/1e9
  echo "inbuf.swing_mv_$&ghz = $&swing"
  echo "inbuf.gain_$&ghz = $&gain"
  let icc = 1000*abs(iavg)
  echo "inbuf.icc_ma_$&ghz = $&icc"
  meas tran ipair avg @n.xdut.xm4.nsg13_hv_nmos[ids] from=$&tstart to=$&tend
  meas tran ifollower avg @n.xdut.xm6.nsg13_hv_nmos[ids] from=$&tstart to=$&tend
  let pair_ma = 1000*abs(ipair)
  let follower_ma = 1000*abs(ifollower)
  echo "inbuf.pair_tail_ma_$&ghz = $&pair_ma"
  echo "inbuf.follower_ma_$&ghz = $&follower_ma"

  * measure peak collector currents of Q1 and Q3, all emitters together
  meas tran pair_peak max @q.xdut.xq1.qnpn13g2[ic] from=$&tstart to=$&tend
  meas tran follower_peak max @q.xdut.xq3.qnpn13g2[ic] from=$&tstart to=$&tend
  let pair_peak_ma = 1000*pair_peak
  let follower_peak_ma = 1000*follower_peak
  echo "inbuf.pair_peak_ma_$&ghz = $&pair_peak_ma"
  echo "inbuf.follower_peak_ma_$&ghz = $&follower_peak_ma"

  * check that vg has settled before en_div
  let before = div_on - 2e-9
  meas tran vg_before find v(vg) at=$&before
  meas tran vg_enable find v(vg) at=$&div_on
  let drift_mv = 1000*(vg_enable - vg_before)
  echo "inbuf.vg_drift_mv_$&ghz = $&drift_mv"

  let vce_q1 = vecmax((v(xdut.coln) - v(xdut.tail))*steady)
  let vce_q2 = vecmax((v(xdut.colp) - v(xdut.tail))*steady)
  let vce_q3 = vecmax((v(vcc) - v(outp))*steady)
  let vce_q4 = vecmax((v(vcc) - v(outn))*steady)
  let vce = vector(4)
  let vce[0] = vce_q1
  let vce[1] = vce_q2
  let vce[2] = vce_q3
  let vce[3] = vce_q4
  let vce_max = vecmax(vce)
  echo "inbuf.vce_max_v_$&ghz = $&vce_max"
  echo "inbuf.vce_q1_q4_v_$&ghz = $&vce_q1 $&vce_q2 $&vce_q3 $&vce_q4"
  let vbc_fwd = vecmax((v(xdut.basep) - v(xdut.coln))*steady)
  echo "inbuf.vbc_fwd_v_$&ghz = $&vbc_fwd"
  let tailv = vecmin(v(xdut.tail)*steady + 9*(1 - steady))
  let swv = vecmin(v(xdut.tailsw)*steady + 9*(1 - steady))
  echo "inbuf.tail_min_v_$&ghz = $&tailv"
  echo "inbuf.mirror_drain_min_v_$&ghz = $&swv"
end

* power down with the bias off and the input left on
echo "inbuf bench: power-down"
alterparam on=0
alterparam fin=17e9
reset
tran 1p 10n 0 2p
meas tran ioff avg i(vcc) from=5n to=10n
let ioff_ua = 1e6*abs(ioff)
echo "inbuf.off_ua = $&ioff_ua"
.endc
.end
