Real-number model
=================

rtl/misard_model.sv is a timed, real-number SystemVerilog model of the whole macro for the radar chip's simulations. Its input and output are real voltages, and it divides by 4 after the macro's delay, with the macro's swing, once the three enable groups have settled and the input is above the macro's sensitivity. Its supply current is a real too. You compile it with Icarus Verilog (``iverilog -g2012``) or any simulator that takes real ports, and you give it the parameter file of the corner you want from rtl/params.

.. list-table:: Model ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Type
     - Description
   * - inp, inn
     - real input
     - LO input, volts on each side
   * - en_bias, en_div, en_out
     - logic input
     - group enables, as the macro's pins
   * - outp, outn
     - real output
     - quarter-rate output, volts on each side
   * - icc
     - real output
     - supply current in amperes, VCC and, while every enable is low, the sequencer's idle VDIG current

The parameter PARAMETERS names the file. The model stops at time zero if the file is missing, names a figure twice, lacks one, holds a line it cannot read, gives the sensitivity points out of frequency order or gives parked times out of order (a negative delay, a tail before the park or a negative time constant), because a model with a default in place of a measured figure would pass for the macro.

How it works
------------

The model follows the differential input v = inp - inn. Each zero crossing is placed by linear interpolation between two samples, the period is the time between two rising crossings, and the amplitude is the largest \|v\| over that period. The model divides while the divider group has settled and the amplitude is at least the sensitivity at that frequency. The sensitivity is interpolated linearly between the points of the table, which spans the band over which the transistors were found to divide at that corner. Outside the table the model never divides, and it prints a warning each time the input leaves the table. While it divides, the output changes sign on every second falling crossing, one delay after that crossing, because the slave latches of the transistor dividers switch on the falling crossing of inp - inn. The output period is therefore exactly four input periods. The output is the running common-mode level plus or minus half the swing on each side, so outp - outn steps between plus and minus the swing.

The three groups settle as follows, where t is the time an enable rises:

* the bias settles at t(en_bias) + settle_bias_ns,
* the divider group settles settle_div_ns after the later of t(en_div) and the bias settling,
* the buffer settles settle_out_ns after the later of t(en_out) and the bias settling.

A falling enable clears its group at once, and a falling bias clears the other two. The output is valid while the buffer and the divider group have settled and the model divides. With the dividers settled and no input above the sensitivity, the chain free-runs, and the output toggles at free_run_ghz, because the extracted divider does so and the PLL will see it.

The output's levels follow the macro's power states. The parked output has two levels, because two parts of the output stage pull outn down while en_out is low. The park resistor switches on with the bias's level shifter, soon after en_bias. The output tail, which en_out low steers into outn, only carries current once the out gate line is up, which takes up to about 16 ns at slow_hot. In the sequencer's order, en_out rises 20 ns after en_bias, so the park resistor alone holds the output for about half of the parked interval at typical and for most of it at slow_hot.

.. list-table:: Output levels by state, with s the time since en_bias rose
   :header-rows: 1
   :widths: 22 33 45

   * - State
     - Condition in the model
     - outp - outn, and the common mode
   * - sleep
     - en_bias low, or s below parked_delay_ns
     - 0, both outputs at sleep_level_v (VCC)
   * - parked by the resistor
     - s from parked_delay_ns to parked_tail_ns
     - parked_resistor_mv, about parked_resistor_common_mode_v
   * - parked with the tail
     - s above parked_tail_ns, divider group or buffer not settled
     - parked_mv + (parked_resistor_mv - parked_mv) exp(-(s - parked_tail_ns) / parked_rise_ns), and the common mode in the same way from parked_resistor_common_mode_v to parked_common_mode_v
   * - running
     - bias, buffer and divider group settled
     - plus and minus swing_mv, switching or free-running, about common_mode_v

The model recomputes the tail's exponential every 20 ps for eight time constants, because a real output only changes on an event. A PLL that counts edges before ready would count the steps from sleep to parked, so the radar chip must not count before ready.

The supply current is icc_off_ua plus the current of each group whose enable is high. While every enable is low, the sequencer's idle VDIG current icc_sequencer_ua is added, so icc reads the macro's whole power-down current. The running sequencer's own current is not modelled. Note that the tails are never switched off but steered between the signal path and a dump, so almost the whole current comes with en_bias, and en_div and en_out move it by less than 1 mA either way.

The power-down current icc_off_ua is taken at the power-down operating point, which is the state that the macro settles to long after a wake. It reads 0.009 to 0.040 uA, against 0.63 to 0.92 uA in the sign-off's sleep row, which takes VCC plus VDIG current over 20 ns from 100 ns after every enable drops after a wake. The two differ because the macro is still settling 100 ns after the drop. When the tails are steered off, the tail and follower nodes of every stage are left well below VCC, and they charge up through the base-emitter junctions of their pairs and followers, whose current falls about as the inverse of the time. VDIG carries under 0.1 nA. Two copies of the sleep deck at typical were run on with the input off after the sleep window (commit 2e2f991, schematic leaf cells with the extracted ecl_div2, not sign-off runs). The VCC current read 0.70, 0.56, 0.36, 0.19 and 0.09 uA over 20 ns from 100, 125, 200, 400 and 900 ns after the drop. Between 100 and 300 ns after the drop, the output stage's tail (which carries a 26 by 26 um MIM capacitor) rose from 2.74 to 2.78 V and the first divider's tails from 2.27 to 2.33 V, while both gate lines lay below 0.1 mV and both outputs at VCC. The model therefore reads low for microseconds after a wake, and the sleep row, not the model, bounds the power-down current that the specification limits.

Parameters
----------

The model bench (bench model, scripts/model_bench.py) makes the parameters at each corner from block runs of the netlists that the sign-off simulates, with the extracted ecl_div2 in both dividers. ``make model`` runs it at every locked corner and writes rtl/params/misard_model_CORNER.params, which the logic bench reads. It takes the sequencer's idle current from rtl/params/misard_seq_sleep.params, which ``make flow`` writes, so you run ``make flow`` first.

.. list-table:: Where each parameter comes from
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Run
     - Definition
   * - sensitivity
     - ecl_div2 alone (the toggle bench) at 8, 11, 14, 17, 20 and 24 GHz, and inbuf_gain
     - the smallest clock that the cell divides by exactly 2, divided by the input buffer's small-signal gain into the first divider at that frequency. 11 GHz is bisected in six steps on a log scale between 10 and 400 mV (about 6% resolution). Every other point is bisected in four steps within a factor of 2 of its neighbour's figure (about 9% resolution). A point outside 11 to 17 GHz at which the cell does not divide ends the table on that side.
   * - settle_bias_ns
     - bias with its gate-line loads, enabled at steady VCC
     - until both gate lines stay within 10% of their final value
   * - settle_div_ns
     - staged run: bias settled, divider group enabled
     - until every edge of the second divider's output lies on the divide-by-4 grid and every half period reaches 90% of its final swing
   * - settle_out_ns
     - staged run: dividers running, buffer enabled
     - until the output is valid as the wake bench defines it (every edge on the grid, every half period above 300 mV)
   * - delay_ps
     - staged run, 11 GHz
     - the sum of each stage's lag behind the last crossing of its driver (input, inbuf, two dividers, outbuf), which for the first divider is the falling crossing of its clock
   * - swing_mv, common_mode_v
     - staged run, 11 GHz
     - smallest half-period peak of outp - outn, and the mean of (outp + outn) / 2
   * - sleep_level_v
     - transistor wake-up, before the enables rise
     - the mean of (outp + outn) / 2 at the power-down operating point
   * - parked_mv, parked_common_mode_v
     - staged run, the last 3 ns before en_out
     - the mean of outp - outn, with its sign, and of (outp + outn) / 2
   * - parked_resistor_mv, parked_resistor_common_mode_v
     - staged run, from en_bias to en_div
     - the mean of outp - outn and of (outp + outn) / 2 from 0.5 to 1.5 ns after outp - outn first reaches 10% of parked_mv
   * - parked_delay_ns
     - staged run, from en_bias to en_div
     - from en_bias until outp - outn reaches half of parked_resistor_mv
   * - parked_tail_ns, parked_rise_ns
     - staged run, from en_bias to en_div
     - the start and the time constant of the exponential through the points at which outp - outn has covered 10% and 63% of the step from parked_resistor_mv to parked_mv. If the two levels lie within 10% of parked_mv of each other, the model takes one level, with parked_tail_ns equal to parked_delay_ns and parked_rise_ns zero.
   * - free_run_ghz
     - staged run, after the input fades out
     - the output frequency with no input, zero if the chain does not oscillate
   * - icc_bias_ma, icc_div_ma, icc_out_ma
     - staged run
     - the VCC current before en_div, and the change at en_div and at en_out
   * - icc_off_ua
     - transistor wake-up, before the enables rise
     - the VCC current at the power-down operating point
   * - icc_sequencer_ua
     - ``make flow`` (rtl/params/misard_seq_sleep.params)
     - the routed sequencer's idle VDIG current at 200 MHz from OpenROAD's power report, the same at every corner

Note that the bias counts as settled once its gate lines are up, not when the core current is within 2% as in the startup bench. The groups work well before the last few percent of the core current arrive, and with the 2% time the model read 30% and 42% slow at slow_cold and slow_hot.

Agreement with the transistors
------------------------------

The figure model.wake_error_pct compares the model's wake-up with a transistor run of the whole macro in which all three enables rise together (bench/model/wake_all.sp, 11 GHz, 250 mV). The time to a valid output is read from both waveforms with the same definition as the wake bench. The settle times come from the block runs above and never from this wake-up run, so the comparison can fail. The figure model.delay_error_ps compares the model's delay with the transistors' at the staged run's frequency. Both are measured as sim.delay_ps is, from each rising output crossing back to the last rising input crossing, over the staged run's window and over the second half of a model run with all enables together, and both are averaged and compared modulo one input period, because an edge that lands just after an input crossing reads a delay near zero rather than near a whole period. A model that switched on the wrong input edge would be off by half an input period, 45 ps at 11 GHz. The model bench also runs the sequencer's testbench (bench/logic/sequencer_tb.sv) on the parameters it has just made and prints model.sequencer_failures.

The figure model.parked_error_mv compares the model's parked output with a transistor run of the whole macro in the sequencer's order (bench/model/parked.sp). That run starts at the power-down operating point, raises en_bias 1 ns later, and raises en_div and en_out 15 and 20 ns after en_bias, as misard_seq does on the first, fourth and fifth clock edge. The 11 GHz, 250 mV input fades in 2 ns before en_div, and the run stops 0.2 ns after en_out. The model runs with the same enable times, and both waveforms of outp - outn are aligned at en_bias and compared from en_bias to en_out. Each transistor value is compared with the range of the model's values within 0.25 ns of its time, so an edge that lands slightly early or late does not count as a level error, and the figure is the largest difference. model.parked_error_at_ns tells where it lies. The parked levels and times come from the staged run and never from this run, so the comparison can fail. It is a run of its own rather than the staged run with the sequencer's spacing, because the staged run must start the dividers from a settled bias for settle_div_ns and icc_bias_ma (the core current takes 21.8 ns to settle at slow_hot), and because the levels that it gives must not be judged against themselves. The parked run costs about 1 CPU-minute a corner, against about 8 for the whole model bench. At fast_hot the transistors' parked output dips from about 440 to 334 mV for about 0.1 ns as the divider group's switches close, about 2.1 ns after en_div, and the model holds its level through it, so model.parked_error_mv reads 113.5 mV there against its 100 mV limit (model bench, CI run of 348da9c), and the row stands in signoff/pending.

.. list-table:: Parked output by corner (own runs of the model bench on the netlists of commit 2e2f991, schematic leaf cells with the extracted ecl_div2)
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - parked_resistor_mv
     - 140.7
     - 124.6
     - 117.3
     - 156.9
   * - parked_mv
     - 366.6
     - 299.1
     - 360.3
     - 448.5
   * - parked_delay_ns / parked_tail_ns / parked_rise_ns
     - 1.56 / 10.72 / 0.83
     - 1.78 / 11.82 / 0.70
     - 2.21 / 16.04 / 1.77
     - 1.49 / 10.24 / 1.11
   * - model.parked_error_mv (ns after en_bias)
     - 46.7 (13.95)
     - 49.9 (14.32)
     - 27.4 (19.96)
     - 33.1 (14.49)
   * - the same against the model's former single level, asleep until the bias settles
     - 225.9
     - 174.6
     - 243.1
     - 291.6

The largest differences lie just after the tail's rise, where the transistors' output rises more steeply than the exponential and then overshoots parked_mv by 20 to 30 mV for about 5 ns, with the running dividers' ripple on top, and at slow_hot, where the tail is still rising at en_out. The last row and the figures for a model that holds either level alone from the park (175 to 320 mV at every corner) were computed from the same runs with edited copies of the parameter files. tests/test_model_bench.py repeats the comparison on a recorded copy of the slow_hot run, where the two levels must read below the output_parked row's minimum and the former single level above it. The parked run took 50, 59 and 63 CPU-seconds at typ, slow_cold and fast_hot, with other runs on the machine.

The figures below come from the model bench in the CI run of commit 60a1b82 (schematic leaf cells with the extracted ecl_div2), which also wrote the committed parameter files; the CI runs of commit 78776d9 wrote the same files.

.. list-table:: Model parameters and wake-up by corner
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - sensitivity at 8 / 11 / 14 / 17 / 20 / 24 GHz (mV)
     - 16.7 / 15.5 / 14.5 / 13.6 / 12.9 / 11.4
     - 13.2 / 12.3 / 11.5 / 10.9 / 10.4 / 8.5
     - 33.7 / 31.6 / 29.8 / 26.0 / 22.9 / 22.7
     - 24.9 / 23.1 / 21.5 / 20.1 / 22.4 / 19.6
   * - settle_bias_ns
     - 9.43
     - 10.04
     - 14.93
     - 9.41
   * - settle_div_ns
     - 2.30
     - 2.58
     - 3.11
     - 2.12
   * - settle_out_ns
     - 2.50
     - 2.97
     - 3.32
     - 2.31
   * - delay_ps
     - 52.9
     - 62.0
     - 63.3
     - 44.9
   * - model.delay_error_ps
     - 0.197
     - 0.023
     - 0.071
     - 0.114
   * - swing_mv
     - 416
     - 326
     - 446
     - 535
   * - sleep_level_v / parked_common_mode_v / common_mode_v
     - 3.30 / 2.93 / 2.93
     - 3.00 / 2.69 / 2.70
     - 3.00 / 2.62 / 2.58
     - 3.60 / 3.17 / 3.15
   * - parked_mv
     - 367
     - 299
     - 360
     - 449
   * - free_run_ghz
     - 8.96
     - 7.55
     - 7.21
     - 10.49
   * - icc_bias_ma
     - 39.8
     - 30.2
     - 38.9
     - 52.8
   * - icc_off_ua + icc_sequencer_ua
     - 0.010 + 10.48
     - 0.009 + 10.48
     - 0.010 + 10.48
     - 0.040 + 10.48
   * - transistor wake-up (ns)
     - 11.87
     - 13.06
     - 17.97
     - 11.32
   * - model wake-up (ns)
     - 12.10
     - 13.11
     - 18.38
     - 11.82
   * - model.wake_error_pct
     - 1.95
     - 0.38
     - 2.28
     - 4.41

The planted fault slow_bias_start draws the start-up device ten times too long. With it applied to a copy of the tree, ``signoff sim signoff/misard.toml model --corner typ --samples 0`` finds the gate lines up only after 62.2 ns, and the model's wake-up moves from 11.8 ns to 64.6 ns, with the transistors' (64.6 ns), so model.wake_error_pct stays at 0.01%. The sequencer still raises ready 30 ns after en_bias, so its testbench on the new parameters fails 18 checks, and the fault slow_bias_start_model is caught by the row model_sequencer (faults check of the CI run of commit f5d396e).

Limits of the model
-------------------

* The delay and the swing are taken at 11 GHz only, and the delay is compared with the transistors' at that frequency only. The sign-off's sim bench shows the swing falling with frequency (430 mV at 17 GHz at typical).
* The sensitivity refers the cell's own threshold to the input through the input buffer's small-signal gain, so it leaves out any limiting in the buffer near the threshold. The toggle bench feeds the cell's tails from a fixed 1 mA mirror, not the PTAT line.
* The running output steps between plus and minus half the swing with no edge rate, and the model adds no noise or jitter.
* The parked levels and times come from the staged run, whose bias starts 1 ns after VCC has risen from zero, and the tail's rise is one exponential. The transistors' rise is steeper, overshoots, and carries the running dividers' ripple.
* icc_off_ua is the settled power-down current, and for a while after a wake the transistors draw more.
* The free-running swing is taken as the dividing swing.
* The input is read as inp - inn whenever either changes, so drive both from one process to avoid false crossings.
* The enables must be synchronous to the sequencer's clock, as misard_seq drives them.
