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

The parameter PARAMETERS names the file. The model stops at time zero if the file is missing, names a figure twice, lacks one, holds a line it cannot read or gives the sensitivity points out of frequency order, because a model with a default in place of a measured figure would pass for the macro.

How it works
------------

The model follows the differential input v = inp - inn. Each zero crossing is placed by linear interpolation between two samples, the period is the time between two rising crossings, and the amplitude is the largest \|v\| over that period. The model divides while the divider group has settled and the amplitude is at least the sensitivity at that frequency. The sensitivity is interpolated linearly between the points of the table, which spans the band over which the transistors were found to divide at that corner. Outside the table the model never divides, and it prints a warning each time the input leaves the table. While it divides, the output changes sign on every second falling crossing, one delay after that crossing, because the slave latches of the transistor dividers switch on the falling crossing of inp - inn. The output period is therefore exactly four input periods. The output is the running common-mode level plus or minus half the swing on each side, so outp - outn steps between plus and minus the swing.

The three groups settle as follows, where t is the time an enable rises:

* the bias settles at t(en_bias) + settle_bias_ns,
* the divider group settles settle_div_ns after the later of t(en_div) and the bias settling,
* the buffer settles settle_out_ns after the later of t(en_out) and the bias settling.

A falling enable clears its group at once, and a falling bias clears the other two. The output is valid while the buffer and the divider group have settled and the model divides. With the dividers settled and no input above the sensitivity, the chain free-runs, and the output toggles at free_run_ghz, because the extracted divider does so and the PLL will see it.

The output's levels follow the macro's power states:

.. list-table:: Output levels by state
   :header-rows: 1
   :widths: 25 30 45

   * - State
     - Condition in the model
     - outp and outn
   * - sleep
     - bias not settled
     - both at sleep_level_v (VCC), no differential
   * - parked
     - bias settled, divider group or buffer not settled
     - parked_common_mode_v plus and minus half of parked_mv, a static differential
   * - running
     - buffer and divider group settled
     - common_mode_v plus and minus half of swing_mv, switching or free-running

A PLL that counts edges before ready would count the step from sleep to parked, so the radar chip must not count before ready.

The supply current is icc_off_ua plus the current of each group whose enable is high. While every enable is low, the sequencer's idle VDIG current icc_sequencer_ua is added, so icc reads the macro's whole power-down current. The running sequencer's own current is not modelled. Note that the tails are never switched off but steered between the signal path and a dump, so almost the whole current comes with en_bias, and en_div and en_out move it by less than 1 mA either way.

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
* The output steps between its two levels with no edge rate, and the model adds no noise or jitter.
* The free-running swing is taken as the dividing swing.
* The input is read as inp - inn whenever either changes, so drive both from one process to avoid false crossings.
* The enables must be synchronous to the sequencer's clock, as misard_seq drives them.
