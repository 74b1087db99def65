Misard wake-up with the sequencer in co-simulation

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* set the parameters
.param fin=11e9 amp=0.25 clock_period=5n enable_at=11.5n max_step=20p
.param finish={enable_at + 43n}
.csparam fin={fin}
.csparam vdig={vdig}
.csparam clock_period={clock_period}
.csparam finish={finish}
.csparam step={1 / (fin * 25)}
.csparam max_step={max_step}

* apply the supplies
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}

* drive the sequencer with a 200 MHz clock, reset released early and enable just after a clock edge
* Reset leaves its synchroniser on the 11 ns edge, so an enable at 11.5 ns waits
* almost a whole clock for its first counted edge, the latest phase.
vclk clk 0 pulse(0 {vdig} 1n 100p 100p {clock_period/2 - 100p} {clock_period})
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdig})
venable enable 0 pwl(0 0 {enable_at} 0 {enable_at + 0.1n} {vdig})

* run the sequencer in co-simulation
.model to_digital adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p
abridge_in [enable rst_n clk] [enable_d rst_n_d clk_d] to_digital
.model sequencer d_cosim simulation="$ROOT/build/cosim/misard_seq_cosim.so" delay=10p
asequencer [enable_d rst_n_d clk_d] [ready_d en_out_d en_div_d en_bias_d] sequencer
.model to_analog dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} input_load=1f t_rise=50p t_fall=50p
abridge_out [ready_d en_out_d en_div_d en_bias_d] [ready seq_out seq_div seq_bias] to_analog

* wire the sequencer outputs to the macro
rseq_bias seq_bias en_bias 100
rseq_div seq_div en_div 100
rseq_out seq_out en_out 100

* drive the input from a 100 ohm differential source
* The input fades in 5 ns before enable rises, because nothing in power-down
* before then depends on it, and the solver takes long steps until then.
vinput_gate input_gate 0 pwl(0 0 {enable_at - 5n} 0 {enable_at - 4.5n} 1)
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

* save the measured nodes
.save v(enable) v(ready) v(en_bias) v(en_out) v(outp) v(outn)

* run and write the results
.control
set num_threads=1

* keep the default time-step tolerance
* Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit,
* which doubles the analog time points. The benches without bridges run at 7.
set xtrtol=7
tran $&step $&finish 0 $&max_step
echo "fin = $&fin" > wake_settings.txt
echo "vdig = $&vdig" >> wake_settings.txt
echo "clock_period = $&clock_period" >> wake_settings.txt
wrdata wake_wave.txt v(enable) v(ready) v(en_bias) v(en_out) v(outp)-v(outn) (v(outp)+v(outn))/2
.endc

.end
