Level shifter edges, delay, static current and release

* read the netlists
.include build/corner/tt_3.3_27_1.2.spice
.include build/netlist/lvlshift.spice

* set the parameters
.param lost=60n fall=10n hold=1.1u
.csparam finish={lost + fall + hold}

* apply the sources
* The input rises again at 50 ns, and VDIG falls at 60 ns with the input
* following it, as the sequencer's outputs do when VDIG is lost.
vsup vcc 0 {vdd}
vdsup vdig 0 pwl(0 {vdig} {lost} {vdig} {lost + fall} 0)
vin inr 0 pwl(0 0 5n 0 5.1n {vdig} 25.1n {vdig} 25.2n 0 50n 0 50.1n {vdig} {lost} {vdig} {lost + fall} 0)
rin inr in 200

* place the device under test
xshift vcc vdig 0 in out outb lvlshift

* load each output with one group's switch gates, about 3 pF
vtail tail 0 1.5
xloadout tail out tail 0 sg13_hv_nmos w=1400u l=0.5u ng=70
xloadoutb tail outb tail 0 sg13_hv_nmos w=1400u l=0.5u ng=70

* save the measured nodes
.save v(vcc) v(vdig) v(in) v(out) v(outb) i(vsup) i(vdsup)

* run and write the results
.control
set num_threads=1
echo lvlshift: edges with 3 pF loads
tran 5p 45n 0 20p

let half_in = v(vdig)[0]/2
let half_out = v(vcc)[0]/2
let low_out = 0.1*v(vcc)[0]
let high_out = 0.9*v(vcc)[0]
meas tran t_in_rise when v(in)=half_in rise=1
meas tran t_in_fall when v(in)=half_in fall=1
meas tran t_out_rise when v(out)=half_out rise=1
meas tran t_out_fall when v(out)=half_out fall=1
meas tran t_outb_fall when v(outb)=half_out fall=1
meas tran t_outb_rise when v(outb)=half_out rise=1
meas tran t10_rise when v(out)=low_out rise=1
meas tran t90_rise when v(out)=high_out rise=1
meas tran t90_fall when v(out)=high_out fall=1
meas tran t10_fall when v(out)=low_out fall=1
meas tran out_high find v(out) at=24n
meas tran out_low find v(out) at=44n
meas tran icc_high avg i(vsup) from=20n to=24n
meas tran icc_low avg i(vsup) from=40n to=44n
meas tran idig_high avg i(vdsup) from=20n to=24n
meas tran idig_low avg i(vdsup) from=40n to=44n


let delay_rise = (t_out_rise - t_in_rise)*1e12
let delay_fall = (t_out_fall - t_in_fall)*1e12
let delay_outb_fall = (t_outb_fall - t_in_rise)*1e12
let delay_outb_rise = (t_outb_rise - t_in_fall)*1e12
let edge_rise = (t90_rise - t10_rise)*1e12
let edge_fall = (t10_fall - t90_fall)*1e12
let static_high = abs(icc_high + idig_high)*1e6
let static_low = abs(icc_low + idig_low)*1e6
echo lvlshift.out_high_v = $&out_high
echo lvlshift.out_low_v = $&out_low
echo lvlshift.delay_rise_ps = $&delay_rise
echo lvlshift.delay_fall_ps = $&delay_fall
echo lvlshift.delay_outb_fall_ps = $&delay_outb_fall
echo lvlshift.delay_outb_rise_ps = $&delay_outb_rise
echo lvlshift.edge_rise_ps = $&edge_rise
echo lvlshift.edge_fall_ps = $&edge_fall
echo lvlshift.static_high_ua = $&static_high
echo lvlshift.static_low_ua = $&static_low

* time the release after VDIG is lost
* The last edges of out and outb are taken. A shifter that never lets go is
* left with the first pulse's edges, which come before VDIG falls, so it
* prints the window length.
echo lvlshift: VDIG lost with the output on
tran 5p $&finish 0 1n
let low_lost = 0.1*v(vcc)[0]
let high_lost = 0.9*v(vcc)[0]
let half_vdig = v(vdig)[0]/2
let icc_from = finish - 20e-9
meas tran t_vdig_fall when v(vdig)=half_vdig fall=1
meas tran t_out_last when v(out)=low_lost fall=last
meas tran t_outb_last when v(outb)=high_lost rise=last
meas tran out_lost find v(out) at=$&finish
meas tran icc_lost avg i(vsup) from=$&icc_from to=$&finish
let release = finish - t_vdig_fall
if (t_out_last > t_vdig_fall) & (t_outb_last > t_vdig_fall) & (out_lost < low_lost)
  let release = t_out_last - t_vdig_fall
  if t_outb_last > t_out_last
    let release = t_outb_last - t_vdig_fall
  end
end
let release_ns = release*1e9
let static_lost = abs(icc_lost)*1e6
echo lvlshift.release_ns = $&release_ns
echo lvlshift.static_lost_ua = $&static_lost
.endc
.end
