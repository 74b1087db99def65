Level shifter edges, delay and static current

* read the netlists
.include build/corner/tt_3.3_27_1.2.spice
.include build/netlist/lvlshift.spice

* apply the sources
vsup vcc 0 {vdd}
vdsup vdig 0 {vdig}
vin inr 0 pulse 0 {vdig} 5n 100p 100p 20n 60n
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
.endc
.end
