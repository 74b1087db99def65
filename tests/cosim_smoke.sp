Misard sequencer co-simulation smoke test

* Set the parameters
.param vdig=1.2
.param vmid={vdig/2}

* Drive the clock, reset and enable
* Edges of the 200 MHz clock cross mid-rail at 1.05 ns + k*5 ns. enable
* rises 0.45 ns after the edge at 21.05 ns, so the first edge that samples
* it is at 26.05 ns.
vclk clk 0 pulse(0 {vdig} 1n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdig})
venable enable 0 pwl(0 0 21.5n 0 21.6n {vdig})

* Bridge into the digital domain
* in_low equals in_high, so a slow input never reaches d_cosim as unknown.
.model to_digital adc_bridge in_low={vmid} in_high={vmid}
+ rise_delay=10p fall_delay=10p
abridge_in [enable rst_n clk] [enable_d rst_n_d clk_d] to_digital

* Run the sequencer in co-simulation
* d_cosim maps the first node of each list to the most significant bit of
* the wrapper vectors in[2:0] and out[3:0].
.model sequencer d_cosim simulation="./build/cosim/misard_seq_cosim.so"
+ delay=10p
asequencer [enable_d rst_n_d clk_d] [ready_d en_out_d en_div_d en_bias_d]
+ sequencer

* Bridge back to VDIG levels
.model to_analog dac_bridge out_low=0 out_high={vdig} out_undef={vmid}
+ input_load=1f t_rise=50p t_fall=50p
abridge_out [ready_d en_out_d en_div_d en_bias_d] [ready en_out en_div en_bias]
+ to_analog

.save enable ready en_out en_div en_bias

.control
set num_threads=1
echo "cosim_smoke: running 60 ns transient"
tran 10p 60n

* Measure mid-rail rising crossings
meas tran t_enable when v(enable)=0.6 rise=1
meas tran t_bias when v(en_bias)=0.6 rise=1
meas tran t_div when v(en_div)=0.6 rise=1
meas tran t_out when v(en_out)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1

* Convert to nanoseconds after enable and to clock edges
let bias_ns = (t_bias - t_enable) * 1e9
let div_ns = (t_div - t_enable) * 1e9
let out_ns = (t_out - t_enable) * 1e9
let ready_ns = (t_ready - t_enable) * 1e9
let bias_edge = ceil(bias_ns / 5)
let div_edge = ceil(div_ns / 5)
let out_edge = ceil(out_ns / 5)
let ready_edge = ceil(ready_ns / 5)

echo "cosim_smoke: rise after enable (ns) and clock edge"
echo "en_bias  $&bias_ns  edge $&bias_edge"
echo "en_div   $&div_ns  edge $&div_edge"
echo "en_out   $&out_ns  edge $&out_edge"
echo "ready_ns = $&ready_ns  edge $&ready_edge"

* Check the order and the ready limit
* The limit is 35 ns, seven clock edges, plus 0.5 ns for the bridges and clock-to-output.
let ready_limit_ns = 35.5
if bias_ns < div_ns & div_ns < out_ns & out_ns < ready_ns & ready_ns < ready_limit_ns
  echo "cosim_smoke: order en_bias < en_div < en_out < ready, PASS"
else
  echo "cosim_smoke: order or ready limit wrong, FAIL"
  quit 1
end
quit 0
.endc

.end
