Design review
=============

The architecture (Misard architecture, all sections) was reviewed before design work started, and a second set of cases was raised later against the architecture and the specification. R9 to R17 come from a review of the first whole build, which read the landed netlists, benches, measurements and sign-off files. V1 to V7 come from a review of the whole built macro as the radar chip will use it, and P1 to P5 from a review of the plan for its power states and supply order. W1 to W5 come from a review of the power states as built, which worked rst_n, both supplies in every order and the model through the landed macro. L1 and L2 come from later checks of the built macro. V4, the corner of the Vce mismatch samples, was taken up with the run-time work. Each finding below has a failing case, the fix taken into the design, and the test or run that covers it. Where the covering run does not pass yet, the row says so and the figure stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two emitter followers between the second divider and the output pair leave the output tail's drain at 0.15 V and the predriver at 2.15 V Vce at 3.0 V and -20 C.
     - Blocks output_swing and npn_vce_biased
     - outbuf takes L1 from the divider's followers into a CML predriver with no follower. Its loads hang from a common-mode resistor that drops about 0.55 V.
     - soa at every corner, sim.swing_mv at 17 GHz at every corner, and the swept output stage inside the soa bench
   * - R2
     - A common-mode resistor in the output stage scales its protection with the tail, so the off side reaches about 1.75 V Vce at 10% of the tail.
     - Blocks npn_vce_biased
     - The output stage has no common-mode resistor. The predriver's drop comes from its own tail, which runs from vg_div with no switch, so it is constant before en_out closes. The output tail is bounded at fast_hot.
     - soa, whose window covers wake-up and power-down and which sweeps the output tail
   * - R3
     - The gain npn of a plain dVbe cell sits at about 2.5 V Vce whenever the bias is on.
     - Blocks npn_vce_biased
     - Every npn of the core and the start-up is diode-connected or cascoded by an hv NMOS (MNC), so the core npn stay at or below 0.84 V (soa windows of sign-off run eb78e87, 3.6 V, every corner).
     - soa, which reads every npn13G2 instance from the expanded netlist
   * - R4
     - The 2 to 9 pF of tail-mirror gates on a gate line take 15 to 48 ns to charge from a 0.2 mA branch, so the output is valid after 40 ns.
     - Blocks wake_ready
     - Every gate line is driven by a follower with a switched fast charge that stops at a replica Vgs, from en_bias. en_div and en_out only steer tail currents. The core itself settles in 14 to 26 ns (startup.settle_ns), more than the 10 ns budgeted, which the sequencer's steps absorb. In sign-off run eb78e87 the output was valid 26.2 to 27.1 ns after enable and ready rose at 34.5 ns at every corner.
     - wake at every corner, and startup with the real gate-line loads
   * - R5
     - On a 1 us VCC ramp the settle time has no usable time origin, and a core stuck at zero could print a stale figure.
     - Blocks bias_startup
     - startup.settle_ns is the worst of three cases with their own origins (en_bias, a 10 ns VCC step, VCC at 98% of a 1 us ramp, clamped at 0). A current that never settles prints the window length.
     - startup at every corner. The stuck-core case was run once on a copy with the start-up device's gate tied low and printed the 100 ns window.
   * - R6
     - A divider free-running near 3.5 GHz scores no error against 14 GHz when only periods are counted.
     - The bench could not measure its row
     - sim.errors judges phase lock against a grid of four input periods, counting missing, extra and displaced edges, and each period the window lacks.
     - tests/test_measure.py (free-running, divide-by-2, divide-by-8, silent output, swallowed pulse, short run), and the zero-input case in tests/cases
   * - R7
     - The soa window misses the tail decay after en_bias falls, and it is empty if a level shifter never flips.
     - The bench could not measure its row
     - The window runs from en_bias rising until the supply current is back within twice its power-down level, and at least 20 ns after en_bias falls. The bench fails unless its 17 GHz phase divides with no error. Level shifters flip at VDIG 1.08 V against VCC 3.6 V.
     - soa at every corner at 3.6 V, including slow_cold with vdig 1.08 V, and the lvlshift cell bench
   * - R8
     - At the estimated 40 s for one sim run the CI tally was undercounted, so CI would run well past 30 minutes.
     - Erodes the CI time aim
     - sim uses 24 output periods and starts its window at 20 ns. One sim run at slow_cold and 17 GHz takes 81 s on one core (make sim on commit 47b23ff). The fine sensitivity sweep belongs to make sens, outside CI.
     - The CI wall time recorded in the README
   * - S1
     - ready comes from a counter that does not watch the output. At slow_cold the output was first valid at 30.4 ns while ready rose at 29.5 ns, and the row still passed on the later of the two times.
     - Blocks wake_ready
     - wake.ready_ns prints the window length unless the output is already valid when ready rises and stays valid to the end of the run. ready moved to the seventh clock edge (35 ns).
     - wake at every corner, and the early-ready case in tests/test_measure.py
   * - S2
     - Closing a source-side or drain-side tail switch disturbs the precharged gate line, because the mirror's channel forms or its drain steps by about 1.5 V.
     - Blocks wake_ready
     - Tails steer their current between a signal switch and a dump switch (to VCC, or in outbuf into the output loads), so every mirror stays saturated from en_bias on and its gate line sees only the step of a saturated drain. outb is taken from out, so the dump opens after the signal switch closes. That step still makes the gate lines ring for 7 to 10 ns, against the 2 ns of the plan. wake_ready is met with it, and sim starts the output group early so that the ringing stays out of its window.
     - wake and soa at every corner
   * - R9
     - outbuf's output pair reached 1.576 V collector to emitter at slow_hot, 2 ns after en_out, and 1.676 V with slow HBTs against fast MOS and resistors at 3.6 V and 85 C.
     - Blocks npn_vce_biased at an allowed crossing
     - The output tail is cut to 15 mA at typical and 21 mA at fast_hot, a 0.2 mA keep-alive holds the output emitters while en_out is low, and 2.6 kohm in front of each tail switch gate slows the en_out edge. The peak was a transient rather than the PTAT drop. While the tail built up, the off collector sat near VCC because the dump switch returned the tail there, so the tail is now dumped through two half-width switches, one into each output load. The highest Vce is 1.468 V at slow_hot and 1.510 V at slow_cold (sign-off run below). The slow_cold figure is outbuf's predriver near 70 uA while the bias starts, where no resistor drop helps, and one of the 8 slow_hot mismatch samples reaches 1.502 V. Both stand in signoff/pending against the 1.5 V target. A third try, four emitters in the predriver and two Nx=8 units a side in the output pair, raised both figures (1.520 V at slow_cold, 1.482 V at slow_hot) and was dropped. With the level shifter's pulls and the output park of V2 and V3 (CI run of commit 4729feb), slow_cold gives 1.512 V and the worst slow_hot sample 1.550 V.
     - soa at every corner at 3.6 V and npn_vce_mismatch (sign-off run of commit 484a1a0, see the README), and soa at the five crossings of Crossed corners
   * - R10
     - One Q1 against eight Q2 set every tail current and PTAT drop with about 5% spread, 20 to 40 mV of Vce, and no row drew samples on soa.
     - Erodes the Vce margin
     - Q1 is four separate instances against 32 Q2, so N stays 8. The spread of the PTAT voltage fell from 4.2% to 2.1% (1 sigma, 30 fixed-seed startup samples at typical). The row npn_vce_mismatch runs soa with 8 fixed-seed samples at 3.6 V at slow_cold, where Vce is highest (V4; it ran at slow_hot until then).
     - npn_vce_mismatch, and startup samples at typical
   * - R11
     - The sleep bench never woke the macro, so a gate line left charged after a wake would be missed. Without MOFFL_OUT, vg_out holds about 1.1 V and M4 sinks about 19 mA through its dump switch.
     - The bench could not measure its row
     - sleep wakes the macro (bias first, then the groups), drops every enable at once and averages VCC plus VDIG current over 20 ns from 100 ns after the drop. soa fails, with a message, when the supply current does not return within twice its power-down level inside its window.
     - sleep at every corner, the line_held case in tests/cases (15.1 mA in power-down without MOFFL_OUT, in the CI run of 90f24b2), and the soa tests in tests/test_measure.py
   * - R12
     - The gate lines are driven by flipped voltage followers, two-pole loops on 3 to 4 pF, and only the core's loop was probed.
     - The bench could not show a requirement of the check
     - Each driver's loop is brought out as two ports (div_loop_in, out_loop_in), tied at the level above, and the loop bench breaks it with a Tian probe at the source of M1, with the macro's own blocks on the lines (L1).
     - line_loops at every corner, and the loop bench at the five crossings
   * - R13
     - At mos_sf, -20 C, VDIG 1.08 V and VCC 3.6 V the level shifter's pull-down meets the cross-coupled PMOS near 1:1.
     - Would block every wake row
     - None needed. The lvlshift cell bench flips at mos_sf and mos_fs at -20 and 85 C with VDIG 1.08 V and VCC 3.6 V, within 1.0 to 1.6 ns, faster than at mos_ss (Crossed corners, Level shifter at skewed MOS corners).
     - lvlshift cell bench at sf and fs
   * - R14
     - Nx=1 pairs carried 2.2 to 2.8 mA, above the model's knee of about 2.25 mA, and the output pair 3 mA per emitter at fast_hot, the model's limit.
     - Erodes margin
     - The data and hold pairs of ecl_div2 have two emitters (1.4 mA per emitter at fast_hot), which costs about 4% of toggle swing at 17 GHz. In outbuf the predriver pair has two emitters and each side of the output pair two Nx=6 instances, because the model holds Nx = 1 to 10 only (1.75 mA per emitter at 21 mA). In inbuf the input pair and the followers have two emitters, the loads are 160 ohm and the tail switches are sized as in ecl_div2, so the pair carries 1.36 mA per emitter at fast_hot and the followers peak at 2.0 mA per emitter at 17 GHz. The old 2.58 mA came from a cell bench that read the bias before it had settled; settled, the pair tail is 2.71 mA at fast_hot.
     - output_swing at every corner, and the inbuf and outbuf cell benches at every corner
   * - R15
     - The soa bench's swept output stage took a fixed 2 mA predriver current, which understates the output pair's Vce by about 0.1 V at 85 C.
     - The bench was weaker than its row
     - The swept stage's predriver runs from its own bias cell behind a level shifter, so its drop follows the corner as the macro's does, and it is read from 20 ns, once that bias has settled.
     - soa at every corner
   * - R16
     - lvlshift said a tail never has both switches open, and bias said MPR has the core's length.
     - Misleads the next designer
     - Both comments are corrected. On a falling enable both switches of a tail are open for the out-to-outb delay, about 0.6 ns at typical. MPR_DIV and MPR_OUT have half the core's length for twice its current.
     - Reading of both schematics
   * - R17
     - With no input and the macro enabled, the chain free-runs and drives a clock to the PLL.
     - Behaviour the PLL sees, not a row
     - Recorded. With no input and the macro enabled at typical, the input buffer stays quiet (5 mV), the first divider's output self-oscillates at 17.7 GHz, and the second divider and the output run at 8.86 GHz, with 457 mV peak differential at the output (sim bench with amp=0 on the extracted ecl_div2). The PLL therefore sees a clock near 8.9 GHz whenever the macro is enabled without an LO. The datasheet gives the figure of commit 484a1a0 under Behaviour with no LO.
     - The zero-input case in tests/cases, which must score errors
   * - V1
     - misard_seq ran on the 200 MHz clock through sleep with no clock gate. Its nine flops and clock tree took 97 to 124 uA from VDIG (OpenROAD's power report of the routed design with idle inputs, slow and fast Liberty corners), against the power-down limit of 20 uA, while sleep.icc_ua counts the transistors alone.
     - Blocks powerdown_current for the macro as the radar chip uses it
     - The sequencer's clock is gated at its root by a latch and an AND gate while it is idle, and the flow builds its clock tree behind the gate only. The routed sequencer then takes 10.48 uA idle at the fast Liberty corner (1.32 V, -40 C), about 8 uA of it in the gate's latch, and 137.75 uA with the gate forced open. The row sequencer_sleep_current holds the figure to 19 uA, the power-down limit less the largest transistor figure, rounded down. The datasheet adds it to the transistor figure at each corner, and the model adds it to its power-down current.
     - sequencer_sleep_current (flow bench), the gate-open case tests/cases/flow_gate_open.sh, the logic bench's idle check with the gate_open copy in tests/test_logic_bench.sh
   * - V2
     - With VDIG at 0, lvlshift's pull-downs are off, and its cross-coupled hv PMOS pair settled with out at VCC from 10 ns and 1 us VCC ramps at tt, ss and ff. The whole macro then ran, 34.8 mA at typical with vdig = 0, and sent a clock to the PLL that no sequencer asserted.
     - Blocks powerdown_current in a supply state that the datasheet does not exclude
     - Each shifter has two weak VCC-side pulls, MNPULL (hv NMOS 0.3/5 um) on reset and MPPULL (hv PMOS 0.3/5 um) on set, so it comes up off from any VCC ramp without VDIG and lets go of an enabled group 5 to 11 ns after VDIG falls. In the off state neither pull carries current. While on, each shifter draws 25 to 45 uA against its pulls.
     - powerdown_no_vdig and vdig_release on the no_vdig bench at every corner at 3.6 V, the no_vdig_old_shifter case at every corner and the no_vdig_weak_pull case in tests/cases, npn_vcb_no_vdig on the same runs
   * - V3
     - In sleep both outputs sat at VCC with no differential, and between en_bias and en_out the equal dumps left about 5 mV, so a PLL input resolved its own noise into edges during every wake-up. The model held both outputs at one common mode in every state.
     - Integration hazard for the PLL, and the model and the datasheet misled
     - While en_out is low the output tail is dumped unequally, DM3 into VCC and DM4 into outn, with an always-off DMY giving outp the same load while running. Because the tail starts as late as 16 ns after en_bias at slow_hot, a resistor park (RPK, about 6 mA from outn) behind two switches, closed by bias_on and opened by en_out's complement ahead of the dumps, also parks the output from the bias shifter's edge on. outp sits above outn while parked. The model drives each state's levels from the transistors at the same corner, and the datasheet tabulates them and tells the user to count edges only after ready.
     - output_parked (wake.parked_mv, over the clock period before en_out) at every corner, soa at every corner, whose window covers the parked state, and the level cases of tests/test_model.py
   * - V4
     - npn_vce_mismatch drew its 8 samples at slow_hot, where its reason said Vce was highest, but in the sign-off of f5d396e slow_cold gave 1.510 V, fast_hot 1.499 V and slow_hot 1.468 V, so the samples missed the corner with the least margin.
     - The mismatch row could pass at a corner where it does not bind
     - npn_vce_mismatch runs at slow_cold, whose highest Vce (outbuf's predriver while the bias starts) is the highest of the locked corners in the CI run of 4729feb too (1.512 V against 1.499 V at fast_hot and 1.473 V at slow_hot), and its reason says so. It keeps its 8 fixed-seed samples at 3.6 V and its 1.6 V limit, and they reach 1.517 V at worst (CI run of 60a1b82), against 1.550 V at slow_hot before.
     - npn_vce_mismatch (soa, 8 samples at slow_cold)
   * - V6
     - valid_from held every span between output crossings to 300 mV, the last one too, which the window's end cuts short. A wake run at slow_cold whose window ended 29 ps after a crossing printed the window length, although ready rose at 34.6 ns and the output had been valid from 27.4 ns.
     - The wake row could fail or pass with the window's phase
     - Only complete half periods are judged. The last crossing must lie on the grid, and the window may end at most half an output period plus a quarter input period after it, so a missing last edge still fails.
     - The wake cases of tests/test_measure.py: a window that ends just after a crossing, a missing last edge and a short last complete half period
   * - V5
     - The model's sensitivity table held 11, 14 and 17 GHz and the model never divided outside it, while the macro divides 20 GHz at typical and the drawn cell alone divides from 8 to 24 GHz at every corner (make sens).
     - The model misleads the radar chip's simulations
     - The model bench's table runs from 8 to 24 GHz at every corner. 11 GHz is bisected as before, and every other point in four steps within a factor of 2 of its neighbour's figure, so the table costs 26 toggle runs a corner against 18. A point outside 11 to 17 GHz at which the cell does not divide ends the table there. The model warns each time its input leaves the table.
     - The model bench's table at every corner, and the wide-band and out-of-table cases of tests/test_model.py
   * - V7
     - The model bench took the delay from the last input crossing of either polarity, which for the slave latches is the falling one, and the model applied it after a rising crossing, so its edges lay half an input period late (52.8 ps against 7.5 ps at 11 GHz, typical).
     - The model misleads on delay
     - The model switches on the falling input crossing. The model bench measures the model's delay and the transistors' as sim.delay_ps does, from each rising output crossing back to the last rising input crossing, and the row model_delay holds the difference to 5 ps. A swapped edge would miss it by half an input period.
     - model_delay at every corner, and the delay cases of tests/test_model.py
   * - P1
     - A weak pull-down on the shifter's reset node (0.3/5 um) came up off from both ramps but held an enabled group on for more than 1 ms after VDIG fell at -20 C, and a pull-up on set alone never released.
     - Blocks powerdown_current when VDIG is lost
     - Both pulls together (V2). The flip at VDIG 1.08 V with VCC 3.6 V was run at tt, ss, ff, sf and fs at -20 C and at ss, sf and fs at 85 C with the lvlshift cell bench (own runs outside CI, 1.3 to 2.1 ns to out rising), and the release at the same points took 5.1 to 9.3 ns.
     - vdig_release at every corner, and the no_vdig_weak_pull case, which prints the window length
   * - P2
     - sleep starts from the DC operating point, which resolved the former shifter as off at three corners and as a mid-rail state at slow_cold, never as the 35 mA of a real ramp.
     - The bench could not measure its row
     - The no_vdig bench powers VCC up from zero with uic on a 10 ns and a 1 us ramp, with VDIG at 0 and no LO.
     - powerdown_no_vdig, which the former shifter fails at every corner (26 to 47 mA)
   * - P3
     - A clock gate that watches enable and the outputs alone shuts before the reset synchroniser is clocked, so the first wake after reset takes two edges more, and it keeps a stale step count through sleep, so ready rises on the first edge.
     - Blocks wake_ready, and ready before a valid output
     - Idle means enable low with every flop at its reset value.
     - The logic bench's first-wake and stale-state checks, which the outputs_gate copy in tests/test_logic_bench.sh fails
   * - P4
     - powerdown_no_vdig on the sleep bench would have added four sleep-length runs, and a 1 us ramp with the 17 GHz input about 35 minutes a corner.
     - Erodes the 2-core CI margin
     - The new rows run a short deck of their own with no LO, about 27 s a run, and the README's run-time table gives each bench's seconds a run.
     - The README's run-time table
   * - P5
     - Activity read from an RTL run reaches only the ports, and an unannotated clock pin is counted as running, so a gated netlist read 46 to 61 uA unannotated against 2.8 uA annotated.
     - The bench could not measure its row
     - The activity comes from a gate-level Icarus run of the routed netlist with the kit's cell models, and the flow bench fails when any pin is left unannotated. With only the ports annotated, the gated sequencer reads 112 uA.
     - sequencer_sleep_current, the unannotated report case of tests/test_flow_figures.py, and tests/cases/flow_gate_open.sh
   * - W1
     - misard_seq's idle needed reset_sync at 2'b11, so while rst_n was held low the clock gate was open and every flop was clocked at 200 MHz. A copy with that idle condition took 135.14 uA from VDIG in sleep with rst_n held low (routed through the stock flow, fast Liberty corner), against 19 uA, and the logic bench counted idle edges only with rst_n high.
     - Blocks sequencer_sleep_current when the radar chip holds the sequencer in reset between frames
     - rst_n low closes the gate, because it clears every flop without the clock. The third edge after release is still the first to count enable. The routed sequencer takes 10.49 uA with rst_n high and 10.44 uA with rst_n held low, and the setup slack fell from 1.04 to 0.951 ns.
     - sequencer_sleep_current, now the worse of an idle run with rst_n high and one with rst_n held low, the logic bench's count of edges with rst_n held low, and the reset_gate_open copy in tests/test_logic_bench.sh (58 of 58 edges reach the flops) and tests/cases/flow_reset_gate.sh (135.14 uA)
   * - W2
     - VCC ramped to 3.6 V in 10 ns with VDIG and every enable already high, at ss, wcs, -20 C and 17 GHz (soa deck, schematic ecl_div2), put outbuf's predriver at 1.583 V at 13.8 ns, with vg_div at 0.92 V and overshooting by 7.6%, against 1.512 V in soa's sequenced order.
     - Erodes the Vce margin to 17 mV in a supply order that nothing forbids
     - Not fixed. The all_on bench runs the case at every corner with 1 ns and 10 ns ramps and counts an npn13G2 as biased while the current out of its emitter, averaged over four input periods, is at least 1 uA, so that the collector-base junction's charge current, which leaves through the base, does not count. It finds two mechanisms. While VCC ramps, emitter nodes charge through their pairs while the bases lag VCC, so the input pair, whose AC-coupled bases lag by more than 1 V, reads 1.97 to 2.27 V after a 1 ns ramp and 1.52 to 1.87 V after a 10 ns ramp at the four corners (CI run of 7fd8291), and the predriver 1.63 V at 66 uA during a 1 ns ramp at slow_cold (own run). While the bias starts, the predriver and the second divider's followers carry small currents together, so the predriver's Vce nears two Vbe with almost no collector drop, 1.644 and 1.587 V at slow_cold after the 1 ns and 10 ns ramps (own runs, schematic netlists with the keep-alives). Holding the divider and output shifters off until each gate line's fast charge had stopped (a copy of the netlists, own runs) removed the second case after the 1 ns ramp but not after the 10 ns ramp (1.600 V), and not the first, so it was not taken. The datasheet requires VCC to be up before any enable rises.
     - npn_vce_all_on (all_on bench at every corner), in signoff/pending
   * - W3
     - When VDIG returns with rst_n high, the flops come up in any state. With enable high and a step count of 6 or 7, ready rises on the first clock edge, while the transistors need 11.32 to 17.97 ns to a valid output with every group on together.
     - ready before a valid output, a rule of use
     - No logic can hide a power-up state without a reset. The datasheet requires rst_n low while VDIG rises and until clk runs, gives the order of VDIG, rst_n, clk and enable, and says what happens otherwise.
     - The reset test of the logic bench, which powers up from each of the 512 flop states with rst_n low and enable high and low (logic.failures, logic.reset_unknowns), and the step_not_reset copy in tests/test_logic_bench.sh, which fails 448 of them
   * - W4
     - At fast_hot and 14 GHz (sim deck with extra saves, schematic ecl_div2), en_div's edge lifted inbuf's tail to 4.536 V, div1's followers to 4.539 V and the dividers' tails to 4.26 to 4.41 V, more than 0.1 V above VCC for 133 to 184 ps. The hv switches saw 4.54 V drain to bulk, and inbuf's Q1/Q2 0.98 V reverse emitter-base. The same floating nodes stopped ``make wake CORNER=ff TEMP=85`` (Design failures).
     - Erodes margin, unmeasured, and stops a command that the specification names
     - Each switched tail and follower of inbuf and ecl_div2 has a keep-alive, an hv NMOS from its own gate line (4/1 um on a tail, 2/1 um on a follower), and layout/ecl_div2.py draws the four of ecl_div2. soa saves every node of the macro and prints the highest node above VCC once VCC is up, the highest hv drain or source to bulk voltage and the highest reverse emitter-base voltage of any npn13G2. The highest node above VCC reads 0.18 V at typ, slow_cold and fast_hot with the keep-alives (outbuf's enb_gate), against 1.016 V at fast_hot without them (inbuf's tail, own run on schematic netlists). At slow_hot en_div came on the third clock edge while vg_div was still at about 0.6 V, because the bias core leaves its zero-current state late there, so the keep-alives carried almost nothing and inbuf's tail still rose 0.845 V above VCC (CI run of 7b6c85b). misard_seq now raises en_div on the fourth clock edge, 15 ns after en_bias, so the lines are up when the divider group starts at 3.6 V at every corner (at slow_hot and 3.0 V, where no row holds the node, they reach 90% of their level about when the switches close, from the startup bench), and soa, which now enables the groups at the sequencer's own steps, reads 0.18 V at slow_hot too. The plan gives the bias two clock steps; the divider group now gives it three, and ready stays on the seventh edge. A stronger start-up device also brought the lines up in time, but moved the wake bench at fast_hot onto a solver stop (Design failures). With the later en_div, the parked output's dip of about 0.1 ns as the dividers start falls where the model's parked level is steady, and model_parked misses by 13.5 mV at fast_hot, which stands in signoff/pending (W5). The follower keep-alives raise the predriver's Vce while the bias starts (Design failures).
     - node_above_vcc (soa at every corner), the no_keep_alive and former_order cases in tests/cases, and ``make commands`` in ``make test``; model_parked pending at fast_hot
   * - W5
     - The model held one parked level from the bias's settle until en_out, and 0 mV before it: 366.6, 299.1, 360.3 and 448.5 mV against the wake bench's 348.9, 289.4, 117.3 and 419.2 mV (typ, slow_cold, slow_hot, fast_hot). The park resistor alone holds the output for about 16 of the 20 parked ns at slow_hot.
     - Misleads the radar chip's simulation
     - The model parks at parked_resistor_mv from parked_delay_ns after en_bias, and from parked_tail_ns approaches parked_mv with time constant parked_rise_ns, all taken from the staged run at each corner. The former single level reads 175 to 292 mV against a run in the sequencer's order, and the two levels 27 to 50 mV. The model's power-down current is the settled state, while the sleep row reads 100 ns after a wake with the tail and follower nodes still charging towards VCC (document Real-number model).
     - model_parked (model.parked_error_mv, bench/model/parked.sp) at every corner, the single-level case in tests/test_model_bench.py, and the level cases of tests/test_model.py; since en_div moved to the fourth clock edge (W4), model_parked misses at fast_hot, where the transistors' parked output dips to 334 mV for about 0.1 ns as the dividers start and the model holds its level, and stands in signoff/pending
   * - L1
     - Loaded with the macro's own blocks instead of one lumped device, the vg_div driver had 43.6 degrees of phase margin at fast_hot.
     - Blocks line_loops
     - CZ_DIV doubled to 14 by 14 um.
     - line_loops, and the div_line_compensation case
   * - L2
     - With every enable low, a 1 ns VCC ramp drives inbuf's conducting input pair above 1.6 V collector-emitter, which the datasheet implied could not happen.
     - Misleads the user
     - The datasheet says so.
     - Own all_on runs with every enable low
