Design failures
===============

Each entry is a failure met while the circuits and benches were built, with its cause and the fix that was taken.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Symptom
     - Cause
     - Fix
   * - The divider benches stopped at "timestep too small" in the operating point.
     - The latch pairs have no unique DC solution with the self-heating HBT model.
     - The cell bench powers up VCC and the gate line from zero with ``uic``, so the latches start from a real power-up.
   * - The tails carried no current for the first 10 ns of the ecl_div2 bench.
     - A 100 uA reference charged about 5 pF of tail-mirror gates, which takes about 50 ns.
     - The cell bench feeds its gate line with 1 mA. The same charge sets the wake-up budget of the bias cell.
   * - Every hv MOS model was ignored and the tails stayed off.
     - The PSP model with NQS (pspnqs103va) was not loaded in the start-up file.
     - The repository's .spiceinit loads psp103_nqs.osdi as well.
   * - The input buffer gave 283 mV at 17 GHz at typical.
     - The emitter followers, not the collectors, limited the swing.
     - Follower current was raised to 1.3 mA and the load to 210 ohm, giving 328 mV.
   * - An input pair saw 1.69 V collector to emitter at slow_hot.
     - Base current through the 5 kohm bias and reference resistors dropped 0.76 V at beta 170.
     - Lower bias resistors and a 0.2 mA reference cut it to 1.46 V.
   * - The output predriver reached 1.73 V collector to emitter while the output tail was swept, and 1.74 V when en_div closed.
     - At low predriver current its collector sits near VCC while its emitter follows L1, so Vce approaches two Vbe plus the swing.
     - The predriver tail has no switch and runs from vg_div whenever the bias runs. Its inputs float near VCC until the dividers start, so its Vce stays low.
   * - Followers of the dividers and the output pair reached 1.87 to 1.94 V collector to emitter when their group switched on (soa, typical, 3.6 V).
     - A series tail switch closed onto a mirror drain that sat at 0 V, which pulled the emitters down. The same step kicked the gate line through the mirror's Cgd.
     - Every switched tail steers its current between the signal switch and a dump switch to VCC, so the mirror stays saturated. The level shifter takes outb from out, so the dump opens only after the signal switch has closed.
   * - The wake bench printed its window length at slow_cold.
     - ready rose on the sixth clock edge (29.5 ns) while the output was valid only from 30.4 ns.
     - ready moved to the seventh clock edge (35 ns).
   * - A gate line sat 25 mV below its replica.
     - The line follower's feedback device was wide enough to push the follower into triode.
     - The feedback device was narrowed to 6u/1u.
   * - The gate-line fast charge never switched off.
     - Its gate node stayed at 2 V and kept 30 uA flowing into the line.
     - The detector device was made strong enough to pull that node to 0.1 V at the line's level.
   * - The bias core took 96 ns to start.
     - The start-up device kept pulling the mirror gate after the loop had taken over, so the current overshot and decayed slowly.
     - The start-up device was made weaker (1u/4u) and its detector stronger, and the mirror gate load was halved. Start-up fell to about 19 ns.
   * - The loop bench could not place its probe.
     - ngspice cannot open a node inside a kit subcircuit instance.
     - The bias cell brings the mirror gate and the gate of MPA out as two ports, which the top level ties and the loop bench opens.
   * - The sign-off runs printed no figures.
     - The benches printed names with the bench prefix, which signoff adds itself.
     - The benches print bare names (errors, swing_mv).
   * - The soa bench's operating point did not converge with the swept output stage present.
     - The power-down state together with a second biased output stage defeated gmin and source stepping.
     - The soa bench powers up VCC from zero with ``uic`` and sweeps the output tail slowly within the transient. (Since 78776d9 the swept stage runs in a deck of its own, bench/soa_sweep.sp, beside the macro's.)
   * - The sim and sleep benches stopped with NaN at every node when they started from the enabled operating point.
     - Every homotopy of ngspice (gmin and source stepping) stalled in the self-heating HBTs of the bias core, with the latches balanced and the switched tails at zero current. The power-down operating point converges.
     - The benches start from power-down. en_bias rises at 0.5 ns with the divider and output tails steered to their dumps and the input silent, so the solver takes long steps, and the groups and the input start together at 25 ns.
   * - With the window 3 ns after the groups started, sim gave 468 mV of swing against 476 mV once settled.
     - When en_div and en_out close, vg_div and vg_out dip by 20 to 50 mV and their drivers take 4 to 9 ns to recover, against the 2 ns budgeted for a group. The old window at 20 ns from power-up was not settled either (+3 mV of swing, +0.6 mA), because the bias core was still settling.
     - The sim window starts 8 ns after the groups, where swing, current and delay agree with a run settled for 30 ns within 0.1 mV, 0.01 mA and 0.05 ps.
   * - The ripple bench gave 0.18 to 0.23 ps of edge modulation against 0.06 ps, with the same circuit.
     - Longer time steps before the window, and a grid of breakpoints that forced the step inside it, left edge noise of about 0.1 ps from edge to edge. ngspice restarts its integration at first order at every breakpoint.
     - The ripple bench keeps a 2 ps maximum step over the whole run, and the ripple starts with the groups, so both runs are the same until then.
   * - The loop and startup benches loaded vg_out with 1700 um and vg_div with 1400 um of mirror gates.
     - The widths were copied from the plan rather than counted in the leaf cells, which hold 1380 um and 1504 um, and neither line had wire.
     - The loads are counted from the leaf netlists, with 50 fF and 100 fF of wire.
   * - The loop bench printed the loop index as the crossover frequency.
     - The frequency vector of an ac plot is complex, and storing it into a real results vector failed without a message.
     - The crossover is taken from the real part of the frequency.
   * - The loop bench lost its results between analyses.
     - Vectors made after the first ac analysis belong to that plot and are not seen from the next.
     - The results are defined before the first analysis, in the constant plot.
   * - The first extraction of ecl_div2 gave 14 to 24 fF on each latch collector against the 5 fF estimated, and 7.6 fF between clkp and clkn.
     - Four collector lines 0.6 um apart and two clock lines 0.4 um apart ran along a row of 18 cells.
     - The latches are placed in the order master hold, master data, slave data, slave hold, with lines 1.2 um apart and equal lengths for p and n. The clock coupling fell to 2.6 fF.
   * - One PTAT common-mode drop in outbuf left the predriver near 1.51 V at -20 C and the output pair near 1.55 V at 85 C.
     - The drop adds to the output pair's Vce and subtracts from the predriver's, and it grows with temperature while Vbe shrinks.
     - The output tail was cut to 21 mA at fast_hot and the drop trimmed. The output pair's peak turned out to be a transient at en_out (next row), not the steady drop, and fell to 1.47 V. The predriver's peak at -20 C comes during the bias start-up at about 70 uA, where no resistor drop helps, and stays open.
   * - Input pair with two emitters in inbuf: a follower reached 1.576 V at typical and 3.6 V.
     - The larger swing and the kick of the pair's tail at en_div added on the follower.
     - Reverted at first. It was taken later with smaller tail switches and 160 ohm loads (see below). A second try with two emitters on the pair alone gave 1.495 V, so the 1.576 V could not be reproduced.
   * - The soa bench's swept predriver read 1.69 V, and the cell benches did not converge at an enabled operating point.
     - The swept stage was read while its bias was still starting.
     - The swept stage is read from 20 ns, and the cell benches start from power-down.
   * - In the first whole sign-off run, 12 of the 60 mismatch samples of sim stopped at "timestep too small" in the operating point.
     - The power-down operating point, with every HBT at zero current and self-heating, does not converge under some mismatch draws.
     - sim and ripple power VCC up from zero in 1 ns with uic, as soa already did, so no operating point is solved.
   * - With the trapezoidal rule, sim ran a quarter faster at typical, but 29 of its 73 sign-off runs stopped at "timestep too small" in the output pair just after the groups started.
     - The trapezoidal rule rings on the stiff switching of the tails.
     - The benches keep Gear integration.
   * - outbuf's output pair reached 1.548 V collector to emitter at slow_hot and 3.6 V, 2.6 ns after en_out, against 1.435 V in steady operation.
     - The dump switch returned the output tail to VCC. While the tail current built up through the signal switch, the off collector still sat near VCC, and the emitters already followed a switching base with nearly their full Vbe.
     - The tail is dumped through two half-width switches, one into each output load, so both outputs sit at their common mode before en_out and the off collector rises only to its steady level. The peak fell to 1.468 V at slow_hot.
   * - outbuf's output pair used Nx=12, and sim stopped at "timestep too small" in it whenever the tolerances were loosened.
     - The npn13G2 model holds Nx = 1 to 10 only, and its substrate capacitance, 23 fF minus 1.5 fF per unit of Nx, is nearly gone at 12.
     - Each side is two Nx=6 instances in parallel.
   * - An inbuf follower reached 1.50 V collector to emitter 2 ns after en_div (soa, typical, 3.6 V), the highest Vce of the macro there, and the input pair's emitters were kicked to 5.2 V.
     - The 160 um and 104 um tail switches coupled the en_div edge into the floating tail and follower emitters, and the recovery added to a 210 ohm collector drop.
     - The switches are sized as in ecl_div2 (40 um and 26 um, l = 0.45 um), the loads are 160 ohm, and the pair and followers have two emitters. The follower peaks at 1.35 V, and the pair carries 1.4 mA per emitter at fast_hot.
   * - The inbuf cell bench gave 2.58 mA of pair current at fast_hot and measured a buffer with no tail current at ff, 3.0 V, 85 C.
     - It measured 12 ns after en_bias, while the bias needs up to 36 ns to settle.
     - en_div and the input start at 36 ns and the window opens 4 ns later. The settled pair current at fast_hot is 2.71 mA.
   * - With the window 8 ns after the groups, sim read the output swing 5 mV under its settled value at typical (423.6 against 428.6 mV) and 4 mV under at slow_cold.
     - The out gate line dips by 44 mV when the output tail switches from its dump and rings for about 10 ns, and the output swing follows it. An earlier check against a 30 ns settle had been made before outbuf's gate resistors and keep-alive were added.
     - sim starts the output group 13 ns before the divider group, while the solver still takes long steps. With the window 6 ns after en_div, the swing is within 0.4 mV of a 30 ns settle at typical and 0.15 mV at slow_cold.
   * - The ripple bench's two runs gave 0.094 ps of edge modulation at typical where the same circuit gives 0.080 ps.
     - The quiet and the rippled run took different time steps, which left about 0.015 ps of edge noise between them even with 2 ps steps.
     - Both copies of the macro run in one transient, so they share every time point. The figure is the same within 0.002 ps with 2, 20 and 100 ps maximum steps and with 3 or 8 ns of settling.
   * - At ff, 3.0 V and 85 C, sim at 11 GHz stopped at "timestep too small" in outbuf's output pair, after "The temperature limiting function received NaN". The same message stopped fast_hot runs after small changes to inbuf.
     - A Newton iterate turned non-finite in a self-heating HBT just after a group's switches closed. The state there is real but mild (the on device about 0.15 V into saturation, the tail mirror's drain at the edge of saturation), and the failure moved with the maximum step.
     - It has not recurred since the inbuf tail switches were cut and outbuf dumps into its loads. The crossing divides with 0 errors and 517 mV at 11 GHz. Which change removed it is not known, so any change to these cells must be run at every corner.
   * - Tried to cut run time and dropped: d_cosim with irreversible=0, a sine in place of the sequencer's pulse clock, a fast sine source on a spare node to pace the steps, and reltol=3e-4.
     - With irreversible=0, the sequencer never raised ready. The sine clock did not change wake's 1.35 ps steps. The pacing source forced 0.8 to 1.5 ps steps and more edge noise. reltol=3e-4 moved sim's delay by 0.66 ps.
     - None is used. wake's small steps after the dividers start remain unexplained.
   * - Four emitters in outbuf's predriver and two Nx=8 units a side in its output pair raised the highest Vce to 1.520 V at slow_cold and 1.482 V at slow_hot, and fast_hot stopped at "timestep too small" in the output pair again.
     - The larger area was meant to lower Vbe under both, but the peaks are transients whose size the larger capacitances raised. The cause of the solver failure is the one above.
     - Dropped. The earlier sizes stand, and the margin stays open in signoff/pending after three tries.
   * - The model bench's divider and buffer runs stopped at "timestep too small" in the operating point.
     - The operating point with the bias enabled does not converge, as in sim.
     - The staged run powers VCC up from zero with ``uic`` and enables the groups one after another.
   * - The model read an 11 GHz input as outside its table and free-ran.
     - The period between two interpolated crossings came out a few femtoseconds long, so the frequency fell just below the table's first point.
     - A frequency within 0.1% of either end of the table counts as that end.
   * - The model took "4OO" (letter O) as 4 mV, and a file that named one figure twice and left out another passed with the missing figure at zero.
     - ``$sscanf`` stops at the first character that is not a digit, and the reader counted figures instead of naming them.
     - Every token must be a number, and each figure is marked once. Test cases in tests/cases/model must stop the model.
   * - Icarus rejected the model's string parameter and its case on the parameter name.
     - Icarus 13 takes neither a typed ``parameter string`` in a parameter port list nor a case on strings.
     - The parameters are untyped and the names are compared in an if chain.
   * - The model woke 30% late at slow_cold and 42% late at slow_hot against the transistors (model.wake_error_pct).
     - The bias counted as settled when its core current stayed within 2%, as in the startup bench, but the output is valid well before the last few percent of the core current arrive.
     - The bias counts as settled once both gate lines are within 10% of their final value. The model then agrees within 1.5 to 4.1%.
   * - The logic bench failed at slow_cold: ready rose while the model's output was not valid.
     - The bias settled 35 ps after en_div, and the divider group's wake-up landed a fraction of a femtosecond before its due time, because the delay is rounded to the 1 fs precision. The group never settled.
     - The model compares its due times with 10 fs to spare.
   * - Under the slow start-up fault the model bench stopped with "too few edges to take the final swing", and its model testbench printed its window.
     - The staged run enabled the dividers at a fixed 30 ns, before the slow bias was up, and the model testbench ran a fixed 30 ns.
     - The staged run's enables follow the bias run's own settle time, and the model testbench runs 20 ns past the settle times.
   * - wake took about 9.5 s of CPU a nanosecond once the dividers ran, against about 5 s in sim and in the model bench's wake-up without the sequencer.
     - Any XSPICE device (the bridges and d_cosim) makes ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), which doubled the analog time points. A replay of the enables from PWL sources ran at the speed of sim.
     - wake sets ``xtrtol=7``, the default that every other bench runs at. ready_ns and valid_ns stay within 2 ps at all four corners (scripts/run_bench.py wake --extracted at each corner against the CI run of 78de139), and a wake run takes about 40% less CPU.
   * - At reltol 3e-4 the sign-off's CI (b9b5b51) lost 34 runs to "timestep too small", among them sim at typical, slow_hot and fast_hot and ripple at slow_hot and fast_hot.
     - The self-heating temperature limit of an npn13G2 received NaN, the same solver failure as above. A sim run at typical was 1.6 times faster at 3e-4, with its swing within 0.7 mV of 1e-4, and at 1e-3 it stopped too.
     - Reverted. The sign-off stays at reltol 1e-4, and the run time stays open in signoff/pending.
   * - A VCC ramp with VDIG at 0 left every group on, and the macro drew 26 to 47 mA with no sequencer asserting anything (no_vdig bench with the former lvlshift, every corner at 3.6 V).
     - With VDIG absent both pull-downs of the level shifter are off, and the cross-coupled hv PMOS pair settled with its output at VCC.
     - MNPULL, an hv NMOS of 0.3/5 um with its gate at VCC, holds reset low without VDIG.
   * - A level shifter with MNPULL alone came up off from both ramps but held an enabled group on for the whole 1.1 us window after VDIG fell, at every corner.
     - With MN1 off, set floats low, so MP2 stays on and holds reset against the weak pull.
     - MPPULL, an hv PMOS of 0.3/5 um with its gate at ground, raises set once MN1 loses VDIG, so MP2 lets go and the latch falls off within 5 to 11 ns.
   * - No size of a single pull on reset met both bounds. At 0.3/1.5 um it released in 8 ns but left reset 0.6 to 1 V below VCC while on, with 100 to 170 uA through the predriver, and at 0.3/2.5 um it never released at ss and sf at -20 C.
     - The release rests on the ratio between MP2 and the pull, and the release time depends on it exponentially.
     - Two weak pulls, one on each side of the latch (above), whose release does not rest on a ratio.
   * - With the clock gate in the RTL, the routed sequencer still read 69 uA idle at the fast Liberty corner.
     - The flow built its clock tree on clk ahead of the gate, with two balancing delay buffers, so seven sg13g2_buf_4 kept toggling through sleep.
     - The flow's clock tree is built on gated_clock alone (CTS_ARGS with -clk_nets), so clk drives only the gate's latch and AND gate. The idle figure fell to 10.5 uA.
   * - The co-simulation build of the gated sequencer produced no library.
     - Verilator stops on a non-blocking assignment inside always_latch (COMBDLY), and vlnggen exits with status 0 on its errors.
     - The gate's latch uses a blocking assignment.
   * - wake.parked_mv read 0 at every corner, the differential riding 15 to 20 mV either side of zero while en_out was low.
     - The two dump switches were equal, so the dumped output tail loaded both outputs alike.
     - DM3 dumps into VCC and DM4 into outn, and an always-off DMY gives outp the same switch load as outn while running.
   * - soa at fast_hot stopped at the en_out edge ("timestep too small" on the output pair) with an unequal split of the tail dumped into both loads.
     - The low output was parked level with the predriver's high level, so the output pair switched on with no Vbc margin.
     - DM3's share goes to VCC instead of outp (above).
   * - wake.parked_mv read 0.03 mV at slow_hot.
     - At slow_hot the output tail starts 16 ns after en_bias, later than the clock period before en_out, so a park drawn from the tail came too late.
     - A resistor park, RPK behind two switches closed by bias_on and opened by en_out's complement, pulls about 6 mA from outn from the bias shifter's edge on, whether the tail runs or not.
   * - sim at fast_hot and 17 GHz and soa at fast_hot stopped at "timestep too small" in the output pair (Q4B), with "The temperature limiting function received NaN", after the level shifter and the output dumps changed, and the same run passed or failed with changes that leave the running circuit alike.
     - The self-heating VBIC instance of the output pair, with about 0.2 V forward Vbc at fast_hot or near zero current while parked, drives ngspice's Newton iteration into a NaN. Circuits that differed only in devices away from the output pair passed or failed, so the failure follows the solver's path more than the circuit.
     - Every run of the macro's sign-off and of make sim takes gmin=1e-10 (1e-12 by default), with which each of the stopped runs tried here finished. A looser abstol and vntol let the sim run finish but not soa. The output pair itself is unchanged.
   * - With gmin=1e-10, sleep at fast_hot stopped at "timestep too small" in the bias core (Q1_1) 2.6 ns after the divider and output groups rose together.
     - The same solver failure as above, met here on a path where both groups switch at one instant.
     - The sleep bench wakes the groups in the sequencer's order, the buffer 2 ns after the dividers, and the run finishes at every corner. The power-down figure at fast_hot moved from 0.787 uA (no gmin, groups together) to 0.801 uA.
   * - ripple at slow_hot found division errors in its quiet copy, and at slow_cold it read 11.1 ps of edge modulation, once the output was parked.
     - The dividers and the buffer are enabled together at 25 ns, and the output sat at its parked level until the dividers ran, near 28 ns at slow_hot, so the first edges fell inside the window late. enb_gate, behind R7, also carried more gate charge (a longer DM3 and the park switch), which slowed the release of the park.
     - DM3 is half as wide instead of twice as long, the park switch takes enb_out ahead of R7, and the ripple window opens 4 ns after the groups instead of 3 ns. ripple reads 0.084 ps at typical and 0.29 ps at slow_cold with the first two changes.
   * - With looser tolerances (reltol 1e-3, or trtol 20 to 50 at reltol 1e-4), sim at ff, 3.6 V, 85 C and 17 GHz stopped at "timestep too small" about 1.7 ns after en_div, after "The temperature limiting function received NaN", naming outbuf's output pair (Q4B). Each such stop had cut the tries to loosen the solver short.
     - The stop is not the output pair's. Own runs of that deck, each changed in one thing, all stopped within 0.1 ns of the same time unless the first divider was off: with outbuf removed the stop named the second divider's follower, with the second divider removed it named outbuf again, with the output pair as two Nx=10 units it named Q4, with self-heating off in every npn13G2 it stopped without the NaN message in inbuf's input pair, with the input delayed it moved with the input's start (1 ns after it), and with the input present from power-up it came 2 ns after en_div, so it comes where the first divider starts to switch. A lone ecl_div2 with an ideal supply, gate line, enables and a 17 GHz clock stopped in its emitter follower within 0.2 ns of its enable at reltol 1e-3, with self-heating on or off, with either tail switch held on, with a 10 kohm imbalance on the latches, and with the kit's model changed in ikp, isp, xtf, avc1, qco or rci, and at no accepted point was any junction beyond its normal ECL level. A single npn13G2 follower did not stop. So ngspice cannot follow the kit's VBIC npn13G2 through the first switching of an ECL latch with steps longer than reltol 1e-4 and trtol 7 give; the NaN names whichever self-heating device first meets the diverged Newton iterate. The same runs showed en_div's edge lifting the floating switched tails and follower emitters of inbuf and both dividers to 4.2 to 4.5 V, above VCC, for about 0.2 ns at fast_hot. A keep-alive transistor on each switched tail held them under 3.0 V but did not stop the solver failure, and chgtol 1e-16 let reltol 1e-3 finish only more slowly than reltol 1e-4.
     - Nothing in the circuits changed for it. The sign-off keeps reltol 1e-4 with the default trtol and gmin 1e-10, at which ``make sim CORNER=ff TEMP=85`` finishes at 11, 14, 17 and 20 GHz with the 250 mV input that the datasheet gives figures for, and the run time is cut in the benches' windows and inputs instead (README, Run time). The tails' lift above VCC is left for the drawn blocks' work, because a keep-alive in ecl_div2 changes its layout.
   * - Tried to cut run time in the benches' windows and dropped: soa woken 5 ns earlier, ripple's window over 72 to 288 degrees of the ripple instead of a whole period, sim's input started 3 ns later, and sim's window opened 3 or 4 ns after en_div instead of 6 ns.
     - soa at typical read 1.5005 V on inbuf's input pair instead of 1.4001 V, because en_bias then came while the coupling capacitors were still charging from the 1 ns VCC ramp, a state of the bench and not of the radar chip. ripple read 0.0944 ps against 0.0844 ps, because the edge shift still drifts as the lines settle, so the mean over half a ripple period is not that of a whole one. The later input saved only 10% of a sim run. With 3 or 4 ns of settling sim read the swing 3.5 to 3.8 mV under its settled value at typical: vg_div dips by about 15 mV 2.5 ns after en_div, overshoots by 4 mV at 5 ns and settles about 10 ns after en_div (own runs at typical with a 30 ns settle). The recovery did not change with the line driver's compensation (RZ or CZ halved), with its standing current and follower doubled or quadrupled, with keep-alive transistors on the switched tails, or with self-heating off in every npn13G2, so its cause is not known yet. The mirror drains of the switched tails fall by about 0.4 V when en_div closes, which pulls the line down through their gate-drain capacitance.
     - None is used. soa and ripple keep their windows, and sim keeps its 6 ns of settling with a window of 12 output periods (README, Run time).
   * - With its input faded out between the drop and the window and a 100 ps longest step, sleep at fast_hot stopped at "timestep too small" 0.03 ns after the drop (in the bias core's Q1_1 with the input faded in 5 ns before the groups, in inbuf's input pair with the input running from the start), in the CI run of a098ddb and in own runs; the other corners passed.
     - The same solver failure as above, met on the path that the longer allowed step gave the run. The 10 ps step had held at every corner before.
     - The input runs from the start to 5 ns after the drop and again from 5 ns before the window, and the longest step stays 10 ps. Every corner then finishes, and the power-down figures read 1.5 to 1.8% above those of 4729feb with the input running throughout (typical 0.722 against 0.709 uA, own runs).
   * - sim's swing and supply current still move for about 8 ns after the tails switch on (about 2 ns after en_div, behind the level shifter), so its window cannot open sooner than 6 ns after en_div without reading the swing low (entry above).
     - The tails' mirror drains fall by about 0.4 V when their switches close, and their gate-drain charge pulls vg_div down by 19 mV. The line driver restores the line within about 2 ns, but the same step moves its reference vb_div (through M1's gate-source capacitance) and the core's nb by a few millivolts, these come back over about 8 ns, and the line follows them; vg_out moves the same way once the output stage switches. Own runs at typical, 14 GHz, from a copy of the sim deck with the window from 1 ns after en_div: with both gate lines held by ideal sources at their settled levels the swing stays within 0.5 mV of its final value from 2 ns after the tails switch; with vb_div and vb_out held instead, from 4 ns; with every transistor of both line drivers four times as wide (crossover 133 to 210 MHz, margin 56 degrees) it still drifts by 2 mV from 4 to 9 ns; with their replicas four times as wide too (340 MHz, 57 degrees) the lines had not settled by en_div, and the swing still rose by 30 mV over the 10 ns after it; a capacitor of 30 to 120 fF from div_on to vg_div changed the shape of the dip, not its length; 1 pF on vb_div and vb_out, or 20 pF on nb, kept the bias from starting before en_div.
     - None yet. A line driver whose reference does not move with its line (a stiffer replica, or a buffered reference) would let sim's window open about 2 ns sooner, about a fifth of a sim run. It changes the bias, and every row with it, so it is left to the next work on the two-core sign-off (README, Run time).
   * - With its input faded in 5 ns before the groups and the 10 ps longest step, and with the input from the start and a 50 ps longest step, sleep at fast_hot stopped at "timestep too small" 23.0 and 23.2 ns into the run, 3 ns after the groups rose (inbuf's input pair, the bias core's Q1_1); the other corners finished.
     - The same solver failure as above, on the paths that these runs took through the groups' start at fast_hot.
     - The input runs from the start as before, and the longest step is 20 ps, with which every corner finished: 0.704, 0.633, 0.923 and 0.829 uA at typical, slow_cold, slow_hot and fast_hot (own runs), against 0.72, 0.65, 0.94 and 0.81 uA with 10 ps in the CI run of 60a1b82.
   * - Tried to cut run time and dropped: sim with a 250 or 500 ps longest step instead of 100 ps.
     - The steps before en_div are set by the enables' edges and the bias's start more than by the longest step: the run took 2.4% fewer time points at 500 ps (3642 against 3730 at typical and 14 GHz, own runs), with the swing and supply current unchanged at the printed precision.
     - None is used.
   * - ``make wake CORNER=ff TEMP=85`` stopped at "timestep too small" 28.1 ns into the run, 2.1 ns after en_div, naming the bias core's Q1_1, with the step cut to 2.5e-23 s, so the command printed no figure. The same run with the extracted ecl_div2 finished (ready 34.547 ns), and so did ``make wake`` at typical. ``.options itl4=100`` stopped at the same instant.
     - While a group is off, its switched tails and follower emitters (inbuf's tail and followers, each divider's master and slave tails and followers) float, held only by junction capacitance. The switch gates' edge at en_div lifts them above VCC (W4 in the document Design review), and when the signal switches close, several npn13G2 go from reverse to forward bias within one step. Newton then fails to converge at any step size, and the device named is only the last one to fail its test. The extracted cell finished because its wiring adds 14 to 19 fF to those nodes. A copy of the schematic netlists with 20 fF from each such node to ground also finished (ready 34.546 ns), as did one with a keep-alive transistor on each (ready 34.547 ns, parked 417.5 mV), in own runs of the same deck. The looser-tolerance stops of the entry above are a different matter, because a keep-alive did not cure those.
     - Every switched tail and follower of inbuf and ecl_div2 has a keep-alive, an hv NMOS from its own gate line (4/1 um on a tail, 2/1 um on a follower), so no node floats while the bias runs. ecl_div2's layout draws them. ``make wake CORNER=ff TEMP=85`` then finishes on the schematic netlists (ready 34.547 ns, valid 26.809 ns, parked 417.53 mV), and ``make test`` runs the commands that the specification names, as typed (``make commands``).
   * - With the keep-alives, outbuf's predriver reached 1.541 V collector to emitter at slow_cold while the bias started (soa, extracted ecl_div2), against 1.512 V before. With the follower keep-alives at 0.5/2 um it read 1.504 V, but div1's followers then rose 0.46 V above VCC at fast_hot (own runs on schematic netlists).
     - The follower keep-alives bias the second divider's followers while vg_div rises, so the predriver's base sits one Vbe below VCC while its tail current, and so its collector drop, is still small. Its Vce approaches the sum of two Vbe, about 1.6 V at -20 C.
     - The 2/1 um keep-alives are kept, because the node-above-VCC row binds at fast_hot. The Vce margin of design review R9 stays open in signoff/pending.
   * - A power-up state deposited into misard_seq's flops with rst_n already low kept an output high in 480 of 512 states in Icarus.
     - Icarus runs an asynchronous reset only on its falling edge, so a value deposited while rst_n is low stays until the next clock.
     - The reset test deposits the state while rst_n is unknown and then drives rst_n low, so the fall clears the flops as the low level does in silicon.
   * - With the keep-alives, sim at fast_hot stopped at "timestep too small" 2 to 5 ns after en_div, naming outbuf's Q4B, and the model bench's wake-up with every enable together stopped at fast_hot 13.4 ns after the enables, naming inbuf's input pair (signoff sim runs of the sign-off's decks, extracted ecl_div2). sim at the other corners, and the model bench at the other corners, finished.
     - The same solver failure through the first switching as in the entries above, on the paths that the changed netlists give. Which frequency stopped followed the settings rather than the circuit: at the default settings 11 and 17 GHz stopped and 14 GHz finished; with rshunt=1e12 (1 pS from each node to ground) 14 GHz stopped and 11 and 17 GHz finished; with gmin=1e-9, with a 20 ps longest step, with abstol 1e-11, and with the follower keep-alives removed, 14 GHz still stopped. The NaN message of the self-heating temperature limiter came with every stop.
     - Every run of the macro's sign-off and of ``make sim`` and ``make wake`` takes trtol=3 instead of the default 7, which keeps the steps shorter through the switching. sim at fast_hot then finished at 11, 14, 17 and 20 GHz, and the wake-up with every enable together at fast_hot, in own runs of the stopped decks; reltol 5e-5 and chgtol 1e-16 also let them finish, the latter at twice the time. wake sets xtrtol=7 for its XSPICE devices, so it runs at 7 as before.
   * - ripple read 0.294 ps of edge modulation at slow_cold and 0.223 ps at slow_hot in the CI run of 2e2f991, against 0.123 and 0.146 ps before 7dadf48, and 0.172 ps at slow_cold with a 3 ps longest step.
     - The two copies share their time points, and the solver's timing error cancels between them only where both cross at the same places between those points. The ripple started with the groups, while the dividers were still settling on one of their four lock phases, and with the level shifter's pulls of 7dadf48 the rippled copy locked one input period (71.4 ps) away from the quiet one at slow_cold and slow_hot. Its edges then fell elsewhere between the 2 to 5 ps steps, and an edge-to-edge error of about 0.05 ps rms, 0.13 ps at worst, added to a modulation of about 0.12 ps. Crossings placed by a polynomial carried the same error, so it lies in the simulated waveforms and not in the interpolation. With the level shifter of d0f8376 the copies lock together at slow_cold (0.123 ps), and with the outbuf of d0f8376 alone they do not (0.294 ps).
     - The ripple fades in over 1 ns from 3 ns after the groups, once both copies divide, and the window opens 4 ns later. ripple fails if the copies lock more than a quarter input period apart, and each crossing is placed by the polynomial through the six nearest time points. slow_cold reads 0.1201 ps with the 100 ps longest step and 0.1189 ps with 1 ps, and the run takes about 16% more CPU time (own runs on the circuits of 2e2f991).
   * - With the ripple from 4 ns after the groups, ripple at fast_hot stopped at "timestep too small" in the quiet copy's inbuf 29.2 to 29.3 ns into the run. It stopped at 29.18 ns also with the ripple from 5 ns, before the ripple had started, and with a 50 ps longest step.
     - The same solver failure as above, on the path that the two copies take while they are still alike. The runs had the keep-alive transistors in inbuf and ecl_div2.
     - The ripple starts 3 ns after the groups, with which fast_hot finishes (0.0539 ps without the keep-alive transistors, 0.0546 ps with them).
   * - Loaded with the macro's own inbuf, dividers and outbuf, the vg_div driver had 43.6 degrees of phase margin at fast_hot and 45.5 at typical (loop bench, commit 9d8643e), where the loop bench had read 52.1 and 53.4 degrees.
     - The loop bench lumped each line into one hv NMOS of the summed width, whose gate admittance in the kit's model has a larger real part than that of the line's 160 um and smaller devices, so the bench damped the loop. CZ_DIV put the loop zero too far above the crossover for the real line.
     - The loop bench hangs the macro's own blocks on both lines, and CZ_DIV is 14 by 14 um instead of 10 by 10 um. The vg_div driver then reads 54.9 degrees at fast_hot, and the bench case div_line_compensation keeps the former size, which must read under 45 degrees.
   * - node_above_vcc read 0.845 V at slow_hot, on inbuf's tail at en_div (soa, CI run of 7b6c85b), and inbuf's followers reached 0.307 V above VCC in an own run of the same circuits. The other corners read 0.18 V.
     - At slow_hot the start-up device MNST (1/4 um) takes about 6 ns to pull the mirror gate nb from VCC down to the hv PMOS threshold, through the capacitance of every mirror gate, before the core conducts at all. With the bias shifter's 2.5 ns before it, vg_div is still at 0.1 V at en_div and at 0.56 V when the divider shifter's edge reaches the switches. So neither the tail mirrors nor the keep-alives, whose gates are on that line, can take the charge that the switch gates couple into a floating tail.
     - misard_seq raises en_div on the fourth clock edge instead of the third, 15 ns after en_bias, and the start-up device stays at 1/4 um. soa, whose deck now enables the groups at the sequencer's own steps (en_div 15 ns and en_out 20 ns after en_bias, where en_out came 15 ns after it before), then reads 0.18 V at slow_hot, and the sign-off's wake and ``make wake CORNER=ff TEMP=85`` finish at fast_hot (own runs). The bench case former_order keeps en_div 10 ns after en_bias, which must read over 0.3 V at slow_hot. Tried first, in own runs on the extracted ecl_div2 unless named: MNST at 1/3 um brings vg_div to 90% of its level 9.3 ns after enable at slow_hot and 3.6 V instead of 11.3 ns (startup bench), soa reads 0.176 to 0.182 V at the four corners, and ripple is unchanged (0.124 ps at slow_cold, 0.147 ps at slow_hot), but the wake bench at fast_hot stopped at "timestep too small" 2.2 to 3.1 ns after en_div in every run: with the schematic and the extracted divider, and with the longest step at 10, 15 and 30 ps, the input at 10.9 and 11.1 GHz, 84 C or 3.59 V. 1/2.5 um stopped the same way. MNST at 1/2 um also reads 0.18 V at every corner, and the sign-off's wake finished at every corner, but ``make wake CORNER=ff TEMP=85`` on the schematic divider stopped at 28.19 ns in the bias core's Q1_1, and the lines overshoot by up to 7% while the bias starts, which put the parked output pair at 1.516 V at fast_hot and the predriver at 1.552 V at slow_cold (1.499 and 1.541 V with 1/4 um). MNST at 1/3.5 um finished both wake runs at fast_hot but left 0.672 V at slow_hot. A detector on nb that stops the start-up early, with MNST at 1/1 um, still let vg_div overshoot by up to 9%. An 8 by 8 um MIM capacitor from enb to nb, which kicks nb about 1 V down at enable, met the row, but raised ripple's edge modulation at slow_cold from 0.124 to 0.293 ps: once the bias is enabled its far plate sits on enb, which the shifter holds at ground, so it couples VCC's ripple into the mirror's Vsg (with a second 8 by 8 um capacitor from nb to ground beside it the figure rose to 0.400 ps, and with the second one to VCC it fell to 0.253 ps). Every stop came as the dividers first switched, where the stops of the entries above came, and a run at 1/3 um with every node saved showed no node outside its normal range up to the stop, so the start-up device's strength seems to move the run across a solver failure rather than a circuit fault. So the sequencer now waits for the line instead.
   * - model_parked read 113.5 mV at fast_hot against its 100 mV limit once en_div came on the fourth clock edge (model bench, CI run of 348da9c); 33.5 mV before.
     - As the divider group's switches close, about 2.1 ns after en_div at fast_hot, the transistors' parked output dips from about 440 to 334 mV for about 0.1 ns and returns, and the model holds a steady parked level until the buffer runs. With en_div on the third clock edge the dip fell during the output tail's rise, where the comparison takes the model's range over its time tolerance, so it was covered.
     - None yet; the row stands in signoff/pending. Through the dip the parked output stays above 334 mV, well above the 100 mV that output_parked holds in the clock period before en_out (419.9 mV at fast_hot in the same run).
