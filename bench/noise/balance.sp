Misard noise at the balanced point and edge slews

* read the models, netlists and the power-up state
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/misard.spice
.include nodeset.spice

* set the parameters
.param fin=14e9 amp=0.25 start=1n stop=3n
.csparam fin={fin}
.csparam start={start}
.csparam stop={stop}
.csparam step={1 / (fin * 50)}

* power and enable every group
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
ven_bias bias_source 0 {vdig}
ven_out out_source 0 {vdig}
ven_div div_source 0 {vdig}
ren_bias bias_source en_bias 100
ren_div div_source en_div 100
ren_out out_source en_out 100

* drive the input from 50 ohm per side, zero at the operating point
vinp source_p 0 dc 0 ac 1 sin(0 {amp/2} {fin})
vinn source_n 0 dc 0 sin(0 {-amp/2} {fin})
rinp source_p inp 50
rinn source_n inn 50

* place the device under test
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard

* load the output as the off-chip PLL input does
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* run and write the results
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so noise.py estimates the floor from .noise at the balanced
* point, where every stage switches, and from the slews of the edge run.
* The sweep ends at 100 GHz, about three times a stage's bandwidth, because
* the next stage can't follow faster noise. Each noise run leaves its spectra
* in the odd-numbered plot and its integrals in the next one.
.control
set num_threads=1
op
write balance_op.raw

noise v(xdut.clock0_p,xdut.clock0_n) vinp dec 10 1e6 100e9 1
setplot noise1
write noise_inbuf.raw
noise v(xdut.clock1_p,xdut.clock1_n) vinp dec 10 1e6 100e9 1
setplot noise3
write noise_div1.raw
noise v(xdut.clock2_p,xdut.clock2_n) vinp dec 10 1e6 100e9 1
setplot noise5
write noise_div2.raw
noise v(xdut.xoutbuf.pdp,xdut.xoutbuf.pdn) vinp dec 10 1e6 100e9 1
setplot noise7
write noise_predriver.raw
noise v(outp,outn) vinp dec 10 1e6 100e9 1
setplot noise9
write noise_output.raw

* Start the edges from the balanced point, because the input then kicks every
* stage into division within a few input periods.
tran $&step $&stop 0 $&step
echo "fin = $&fin" > edges_settings.txt
echo "start = $&start" >> edges_settings.txt
echo "stop = $&stop" >> edges_settings.txt
wrdata edges_wave.txt v(xdut.clock0_p,xdut.clock0_n) v(xdut.clock1_p,xdut.clock1_n) v(xdut.clock2_p,xdut.clock2_n) v(xdut.xoutbuf.pdp,xdut.xoutbuf.pdn) v(outp,outn)
.endc

.end
