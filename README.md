# Misard

Misard is a divide-by-4 prescaler hard macro on IHP SG13G2. It takes the 11 to 17 GHz LO of a 240 GHz FMCW radar transceiver and hands a quarter-rate CML clock to an off-chip PLL. It runs from one 3.0 to 3.6 V supply (VCC) between -20 and 85 C with no trim. A wake-up sequencer in SystemVerilog switches it on in steps between radar frames, so the macro sleeps at about 11 uA, most of it the sequencer's own idle current, and is ready with a correct output within 40 ns.

The [datasheet](doc/datasheet.rst) gives its ports, operating conditions, results by corner, wake-up timing and main curves. You write it with `make datasheet` from the sign-off output.

```
            en_bias   en_div            en_out        (VDIG logic, from misard_seq)
               |        |                  |
            [lvlshift x3, VDIG to VCC, out and its complement]
               |        |                  |
 inp/inn --> inbuf --> ecl_div2 --> ecl_div2 --> outbuf --> outp/outn
  11-17 GHz   CML      /2, 5.5-8.5   /2, 2.75-4.25   50 ohm back-terminated
  AC-coupled  limiter  GHz            GHz             per side to VCC
                 ^        ^              ^               ^
                 +-------vg_div---------+---vg_out------+
                     bias: dVbe PTAT core, start-up, hv power-down
                     switches, driven gate lines with a fast charge
```

## The latch pair

Each divide-by-2 (ecl_div2) is a static master-slave pair of ECL D-latches with inverting feedback from the slave to the master. A static divider holds the whole band across process, voltage and temperature, where an injection-locked or Miller divider would lock over a narrow range around its free-running frequency. What sets this one apart is its level plan on a 3.0 to 3.6 V supply with a 1.6 V npn13G2:

- The data and hold pairs take their bases straight from the latch collectors (L0), and only the clock path is level-shifted by emitter followers (L1). There is exactly one level shift between any two pairs, so no latch npn sees more than Vbe plus the swing.
- The data, hold and clock pairs have two emitters each, so none carries more than about 1.4 mA per emitter at fast_hot, inside the model's 3 mA and under its knee.
- Every tail is an sg13_hv_nmos mirror with l = 1 um, so the voltage that VCC and temperature add lands on a device with no 1.6 V limit, and the tail current hardly moves with supply ripple.
- A tail is never switched off by its gate. Each one steers its current between the signal switch and a dump switch, so the mirror stays saturated while a group switches. Its drain still steps, and the gate lines take 7 to 10 ns to ring out after that kick, against the 2 ns of the plan.
- The swing is PTAT (about 300 mV at typical), because the PTAT resistor of the bias and the latch loads are both rppd.

The cell is drawn (layout/ecl_div2.py, 112.6 by 65.8 um), and both dividers of the macro simulate its extraction. Each pair is placed side by side and mirrored with one emitter line, each clock pair is centred under its latch, and the four load resistors are interleaved. The drawn cell alone divides a 17 GHz clock by exactly 2 at every corner (signoff/ecl_div2.toml).

![ecl_div2 layout](doc/ecl_div2_layout.png)

## Results

Both dividers are simulated from the extracted ecl_div2, with its parallel MOS fingers merged (see Make targets), and every other block from its schematic netlist with estimated wire loads. Corners: typical (tt, 3.3 V, 27 C), slow_cold (ss, wcs, 3.0 V, -20 C), slow_hot (ss, wcs, 3.0 V, 85 C), fast_hot (ff, bcs, 3.6 V, 85 C). The SOA rows and the VDIG-absent rows run every corner at 3.6 V.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|---|
| Division errors, 11, 14 and 17 GHz, 250 mV | at most 0 | 0 | 0 | 0 | 0 | periods |
| Output swing at 17 GHz, peak differential | at least 300 | 428 | 334 | 444 | 545 | mV |
| Output edge modulation, 30 mV 50 MHz on VCC, 14 GHz | at most 0.5 | 0.083 | 0.124 | 0.146 | 0.054 | ps |
| Highest npn13G2 Vce while enabled, at 3.6 V | at most 1.6 | 1.401 | 1.541 | 1.467 | 1.499 | V |
| Highest npn13G2 Vcb in any state, at 3.6 V | at most 4.0 | 3.17 | 3.25 | 3.26 | 3.08 | V |
| Supply current, 14 GHz | at most 80 | 35.2 |  |  |  | mA |
| Power-down current of the transistors, 100 ns after a wake | at most 20 | 0.74 | 0.68 | 0.98 | 0.84 | uA |
| Enable to ready with a correct output, 11 GHz | at most 40 | 34.5 | 34.5 | 34.5 | 34.5 | ns |
| Bias start-up, worst of enable, step and ramp | at most 40 | 19.7 | 18.0 | 29.6 | 22.1 | ns |
| Bias loop return ratio, largest over frequency | at most -6 | -9.62 | -9.60 | -9.60 | -9.64 | dB |
| Gate-line driver phase margin, smallest | at least 45 | 50.3 | 52.1 | 54.5 | 49.0 | degrees |
| Division at 20 GHz (stretch) | at most 0 | 0 |  |  |  | periods |
| Division errors, 20 mismatch samples at each of 11, 14 and 17 GHz, typical | at most 0 | worst 0 of 60 samples | | | | periods |
| Highest npn13G2 Vce, 8 mismatch samples at slow_cold, 3.6 V (project row) | at most 1.6 | | worst 1.545 of 8 samples | | | V |
| Highest npn13G2 Vce with every enable high while VCC ramps in 1 and 10 ns, emitter current of 1 uA or more, at 3.6 V (project row, pending) | at most 1.6 | 2.07 | 2.21 | 2.27 | 1.97 | V |
| Highest node above VCC once VCC is up, at 3.6 V (project row) | at most 0.3 | 0.180 | 0.175 | 0.181 | 0.177 | V |
| VCC current with VDIG absent, after 10 ns and 1 us ramps and after VDIG is lost, at 3.6 V (project row) | at most 20 | 1.53 | 1.35 | 1.96 | 1.76 | uA |
| Release of every group after VDIG falls, at 3.6 V (project row) | at most 1000 | 6.9 | 4.6 | 8.2 | 9.3 | ns |
| Highest npn13G2 Vcb while VCC ramps with VDIG absent, at 3.6 V (project row) | at most 4.0 | 1.12 | 1.29 | 1.31 | 0.94 | V |
| Smallest parked output differential, clock period before en_out (project row) | at least 100 | 349 | 289 | 117 | 420 | mV |

The macro's power-down current is the transistors' figure above plus the sequencer's idle VDIG current of 10.45 uA (flow bench, fast Liberty corner), 11.43 uA in all at worst (slow_hot). The power-down limit of 20 uA is the specification's for the macro, and the project row on the sequencer holds its share to 19 uA.

The real-number model (rtl/misard_model.sv, described in the document Real-number model) takes its parameters from block runs at each corner and is compared with a transistor wake-up of the whole macro in which the three enables rise together, with the transistors' delay, and with a transistor run of its parked output in the sequencer's order. Its sensitivity table spans 8 to 24 GHz at every corner. The figures below come from the model bench in the same CI run, which also wrote the committed parameter files.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|---|
| Model wake-up against the transistors | at most 15 | 1.95 | 1.09 | 2.27 | 5.32 | % |
| Model delay against the transistors, 11 GHz (project row) | at most 5 | 0.198 | 0.078 | 0.030 | 0.065 | ps |
| Model parked output against the transistors, en_bias to en_out in the sequencer's order (project row, pending at fast_hot) | at most 100 | 28.7 | 34.6 | 25.8 | 113.5 | mV |
| Transistor wake-up, three enables together (not a row) | | 11.78 | 12.97 | 18.06 | 11.22 | ns |

The sequencer has its own rows, which stand at one corner because no transistor corner bears on them. The reset test and the sequencer's testbench around the model run in Icarus, and the flow is the stock OpenROAD flow for IHP SG13G2 with its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate in the SDC. The idle current comes from OpenROAD's power report at the fast corner with the activity of gate-level Icarus runs of the routed netlist, and is the worse of a sleep with rst_n high and one with rst_n held low.

| Row | Limit | Result | Unit |
|---|---|---|---|
| Failed checks of the sequencer's testbench around the model, parameters of all four corners | at most 0 | 0 | checks |
| Failed checks of the same testbench on the parameters that the model bench has just made (project row, typical) | at most 0 | 0 | checks |
| Sequencer outputs that are unknown after reset | at most 0 | 0 | outputs |
| Router violations after the stock flow | at most 0 | 0 | markers |
| Worst setup slack, slow and fast corners | at least 0 | 1.052 | ns |
| Worst hold slack, slow and fast corners | at least 0 | 0.102 | ns |
| VDIG current of the routed sequencer while idle, 200 MHz clock, worse of rst_n high and held low (project row) | at most 19 | 10.45 | uA |

Every figure in the three tables above comes from `signoff run signoff/misard.toml` in the CI run of commit 348da9c on eight cores, a fresh clone with an empty HOME (extracted ecl_div2 with its keep-alives, schematic leaf cells). That run ended SIGNOFF FAIL, because model_parked at fast_hot was not yet in signoff/pending, which the next commit added; every figure was taken, and the CI run of 435ade0 gave the same ones and ended SIGNOFF OPEN. Against the CI runs of 7b6c85b and 9361a35, which gave the same figures as each other, only the rows that en_div on the fourth clock edge moves have changed: soa's Vce at typical and slow_hot, the node above VCC, the parked output, the model's parked error, and the flow's setup slack and idle current. No schematic-only run of ecl_div2 was repeated on this commit. The setup slack fell from 3.35 ns to 1.04 ns and the hold slack from 0.125 ns to 0.102 ns with the clock gate, whose AND gate the flow times as a gating check, and the setup slack to 0.951 ns with the gate closed under reset; with en_div on the fourth edge it reads 1.052 ns. The additive noise floor at 1 MHz offset is estimated at -154.3 dBc/Hz at typical (stretch row, limit -150) from .noise at the balanced operating point of each stage, as the document Additive noise floor describes. It is an estimate, because ngspice has no periodic noise analysis. The open margin of design review R9 stands in signoff/pending. In the sequencer's order every Vce is within the 1.6 V limit, but outbuf's predriver reaches 1.541 V at slow_cold while the bias starts, and the worst of the 8 slow_cold mismatch samples 1.545 V, short of the 1.5 V design target. Before the follower keep-alives of design review W4 these read 1.512 and 1.517 V. The larger CZ_DIV of design review L1 raised the output pair's Vce at slow_hot, 3 ns after en_out, from 1.475 to 1.499 V; own soa runs at slow_hot with en_out moved by 60, 120 and 180 ps read 1.469 to 1.478 V before and 1.491 to 1.495 V after. With soa's groups at the sequencer's own steps (en_out 20 ns after en_bias instead of 15) slow_hot reads 1.467 V. With every enable high while VCC ramps (design review W2) the input pair and the predriver conduct above 1.6 V, so the datasheet requires VCC to be up before any enable rises, and that row stands in signoff/pending. The node above VCC at slow_hot, 0.845 V while en_div came on the third clock edge, reads 0.181 V with en_div on the fourth (design review W4), and model_parked at fast_hot stands in signoff/pending in its place (design review W5). (Until design review V4 the samples ran at slow_hot, where one put the output pair at 1.550 V in the CI run of 4729feb.) With the level shifter's pulls and the output park of commit 7dadf48, that slow_hot sample rose from 1.502 V, and the ripple figures at slow_cold and slow_hot rose at the same time from 0.123 and 0.146 ps to 0.294 and 0.223 ps, because the pulls made the bench's rippled copy lock to another input edge than its quiet copy, so the solver's error no longer cancelled between them (Design failures). The bench now starts the ripple after both copies divide.

Note that with no LO and the macro enabled, the chain free-runs. At typical the output then carries about 9.0 GHz at 456 mV peak differential (sim with amp=0 on the extracted divider, commit 484a1a0), which the PLL will see. The schematic divider of the zero_input case stays balanced instead, because nothing breaks its symmetry in simulation.

The drawn ecl_div2 passes its own sign-off (signoff/ecl_div2.toml): zero DRC errors, an LVS match, and exact division of a 17 GHz clock at every corner, with the swing and delay below (extracted, same run).

| Corner | Errors at 17 GHz | Swing at the followers (mV) | Delay (ps) |
|---|---|---|---|
| typical | 0 | 219.9 | 44.8 |
| slow_cold | 0 | 225.3 | 46.5 |
| slow_hot | 0 | 183.3 | 47.7 |
| fast_hot | 0 | 205.3 | 43.3 |

Its area is 7409.1 um2, and Magic extracts 311 fF of wiring. A keep-alive hv NMOS from vg sits on each switched tail and follower (design review W4).

## Run time

Every figure here is from a clean-clone CI run with an empty HOME, on 8 cores and 24 GiB: up to 7fd8291 on an Intel Xeon at 2.0 GHz, the runs of one day one after another, and 7b6c85b and 9361a35 on an AMD EPYC whose speed reference runs twice as fast. CPU-minutes are the spans of the sign-off's run folders, read from their time stamps and summed, so they include the time that a run waits for a shared core: the same runs read more CPU-minutes eight side by side than two side by side.

| CI run | Cores | Whole CI | Sign-off rows | Faults | Sign-off, CPU-minutes (rows + faults) |
|---|---|---|---|---|---|
| d0f8376 | 8 | 3084 s (51 minutes) | 2142 s | 560 s | 269.1 + 11.3 = 280.4 |
| 4729feb | 8 | 3326 s (55 minutes) | 2034 s | 550 s | 256.2 + 11.2 = 267.4 |
| a098ddb | 2, `taskset -c 0,1` | 7288 s (121 minutes), SIGNOFF FAIL | 6118 s | 569 s | 203.6 + 10.8 = 214.4 |
| 60a1b82 | 8 | 3087 s (51 minutes) | 1963 s | 480 s | 247.1 + 10.2 = 257.2 |
| 78776d9 | 2, `taskset -c 0,1` | 6259 s (104 minutes) | 5054 s | 604 s | 168.4 + 11.5 = 179.9 |
| 78776d9 | 8 | 2839 s (47 minutes) | 1647 s | 509 s | 211.7 + 10.4 = 222.2 |
| 7fd8291 | 8, beside `make sens` with two jobs | 3988 s (66 minutes) | 2436 s | 641 s | 294.8 + 12.6 = 307.4 |
| 7b6c85b | 8, quiet, speed reference 13.8 s | 1596 s (27 minutes) | 879 s | 285 s | 107.3 + 5.5 = 112.8 |
| 9361a35 | 8, quiet, speed reference 13.9 s | 1724 s (29 minutes) | 972 s | 290 s | 119.5 + 5.6 = 125.1 |
| 348da9c | 8, quiet, speed reference 13.9 s | 1647 s (27 minutes), SIGNOFF FAIL on model_parked before it was listed | 945 s | 253 s | 116.5 + 4.8 = 121.3 |
| 435ade0 | 8, quiet, speed reference 13.9 s | 1598 s (27 minutes) | 894 s | 263 s | 109.1 + 5.0 = 114.1 |

The budget is not met. The 2-core CI of 78776d9 took 104 minutes, within the 120 minutes that a 2-core machine allows on this machine but over the 90 aimed at, so a 2-core machine more than 15% slower than this one would not land it. Its sign-off sums to 180 CPU-minutes on 2 cores and 222 on 8, against 150; the 8-core run took 47 minutes, and both gave the same figures. Both 78776d9 runs ended SIGNOFF PASS for ecl_div2 and for the macro, with 28 of 28 rows and 4 of 4 faults.

The CI run of 7b6c85b ran on a quiet machine of the same kind whose speed reference (../shared/tools/speed-reference) took 13.8 CPU seconds, half of the 27.8 s of the machine that ran 7fd8291. Its sign-off sums to 112.8 CPU-minutes with the faults, about 490 speed-reference runs against the 280 allowed, and the whole CI took 27 minutes on eight cores. By bench: sim 34.7 CPU-minutes (73 runs, 29 s a run), model 18.4, soa 16.0 (12 runs), ripple 13.4 (4 runs), all_on 9.8 (4 corners, two ramps each), wake 5.7, sleep 5.6, the rest under 2. The loop bench now carries the macro's own blocks on its lines (design review L1) and takes about 5 s a run. No 2-core run was made of 7b6c85b. From the ratio of 490 reference runs, a 2-core machine of the slowest speed seen (about 30 s a reference run) would need about 120 minutes of its two cores for the sign-off alone, so this CI would not land there, and signoff/pending says so. The CI run of 9361a35 ran the same circuits and benches on a machine of the same kind, with a speed reference of 13.9 s, and read 125.1 CPU-minutes, about 540 reference runs: sim 42.4 CPU-minutes (35 s a run), soa 18.6, model 18.6, ripple 16.4, all_on 9.7, sleep 6.5, wake 5.5. The same work thus read 11% more than in the run of 7b6c85b, which is how far the spans of one kind of machine moved between two quiet runs.

The CI run of 7fd8291 ran on a machine of the same kind, whose speed reference (../shared/tools/speed-reference) took 27.8 CPU seconds when quiet, beside a `make sens` with two jobs, so its spans read high. Its sign-off sums to 307.4 CPU-minutes with the faults, about 663 speed-reference runs against the 280 allowed, and the whole CI took 66 minutes on eight cores. By bench: sim 110.8 CPU-minutes (73 runs, 91 s a run), model 45.1, soa 42.8 (12 runs), ripple 39.0 (4 runs), all_on 23.5 (4 corners, two ramps each), sleep 16.1, wake 14.0, the rest under 3. Against 78776d9 on eight cores, the all_on bench is new (design review W2), every run takes trtol 3 in place of 7 (Design failures), which made a sim run about 30% longer, the model bench gained a parked run in the sequencer's order, soa saves every node of the macro, and ripple's window opens 3 ns later with about 16% more time points. No 2-core run was made of 7fd8291. At this sum it would take well over 120 minutes on two cores, so on a 2-core machine this CI would not land, and signoff/pending says so.

The sums compare only roughly. sim, ripple and wake did not change between a098ddb and 78776d9, and in the 2-core run of 78776d9 they read 10 to 23% less than in that of a098ddb (sim 53 against 59 s a run, ripple 280 against 355 s, wake 189 against 246 s); on eight cores they read 70, 376 and 265 s a run in 78776d9 against 69, 437 and 259 s in 60a1b82. The 8-core sums of one deck moved by up to 15% between the runs of 4729feb and 60a1b82 (ripple 382 against 437 s a run). The run of d0f8376 shared the machine with own runs of this work while its sleep and wake benches ran (440 and 292 s a run against 319 and 212 s for 4729feb), so its sum is high by about 13 CPU-minutes.

| Bench | Runs | 60a1b82, 8 cores | 78776d9, 8 cores | a098ddb, 2 cores | 78776d9, 2 cores |
|---|---|---|---|---|---|
| sim | 73 | 84.4 (69 s a run) | 84.6 (70 s) | 71.8 (59 s) | 64.8 (53 s) |
| soa | 12 | 64.3 (321 s) | 32.7 (163 s) | 51.4 (257 s) | 30.3 (152 s) |
| model | 4 | 30.1 (451 s) | 30.8 (462 s) | 27.8 (417 s) | 26.7 (400 s) |
| ripple | 4 | 29.1 (437 s) | 25.0 (376 s) | 23.7 (355 s) | 18.7 (280 s) |
| sleep | 4 | 14.1 (212 s) | 13.1 (197 s) | 5.8 (88 s), a098ddb's deck, fast_hot stopped | 8.5 (127 s) |
| wake | 4 | 17.2 (259 s) | 17.6 (265 s) | 16.4 (246 s) | 12.6 (189 s) |
| flow | 1 | 3.4 | 3.1 | 2.9 | 3.2 |
| no_vdig | 4 | 2.1 | 2.2 | 1.5 | 2.1 |
| startup, loop, noise, logic | 10 | 2.4 | 2.6 | 2.1 | 1.7 |
| faults | 4 | 10.2 | 10.4 | 10.8 | 11.5 |
| sum | | 257.2 | 222.2 | 214.4 | 179.9 |

What changed, with no row, sample, corner, frequency or condition dropped:

- a098ddb: sim takes its figures over 12 output periods instead of 24, still from 6 ns after en_div. wake fades its input in 5 ns before enable rises, and the model bench's staged run 5 ns before the dividers start. npn_vce_mismatch runs its 8 samples at slow_cold instead of slow_hot (design review V4), which costs about the same.
- 60a1b82: sleep runs its 17 GHz input from the start to 5 ns after the drop and from 5 ns before the window to its end, and fades it out in between, with a 10 ps longest step. (a098ddb faded it in only 5 ns before the groups and let the step grow to 100 ps; its fast_hot run stopped at the drop, Design failures.)
- 78776d9: soa runs the separate output stage whose tail it sweeps in a deck of its own (bench/soa_sweep.sp), beside the macro's deck, instead of in the macro's transient, where its static devices took the running dividers' small steps; the stage shares nothing with the macro but grounded supplies. soa checks the division over 12 output periods instead of 24, so its enables fall at 32 ns instead of 35 ns. sleep's longest step is 20 ps instead of 10 ps (50 ps, and a fade-in 5 ns before the groups, stopped at fast_hot: Design failures).

The figures at typical of each bench whose window, input or step changed, from the sign-off runs (schematic leaf cells, extracted ecl_div2). d0f8376 differs from 4729feb by the circuits of the power-states work (the output park, DM3 and the shifters' pulls); from 4729feb on, only the benches changed:

| Figure at typical | d0f8376 | 4729feb | 60a1b82 | 78776d9 | Resolution |
|---|---|---|---|---|---|
| sim, 14 GHz: swing (mV) | 428.42 | 425.87 | 426.74 | 426.74 | about 1 mV |
| sim, 14 GHz: delay (ps) | 16.916 | 17.086 | 17.059 | 17.059 | |
| sim, 14 GHz: supply current (mA) | 34.587 | 34.677 | 34.750 | 34.750 | about 0.1 mA |
| sim, 17 GHz: swing (mV) | 429.56 | 427.50 | 428.45 | 428.45 | about 1 mV |
| soa, 3.6 V: Vce, Vcb (V) | 1.3965, 3.1672 | 1.4001, 3.1733 | 1.4001, 3.1733 | 1.4001, 3.1724 | about 1 mV, about 5 mV |
| sleep: power-down current (uA) | 0.688 | 0.709 | 0.722 | 0.704 | about 2.5% |
| wake: ready, valid (ns) | 34.547, 26.911 | 34.547, 27.003 | 34.547, 27.003 | 34.547, 27.003 | |
| wake: parked differential (mV) | | 348.94 | 348.94 | 348.94 | |
| model, staged run: delay (ps), swing (mV), free-running (GHz) | 52.786, 419.09, 8.959 | 52.856, 415.84, 8.959 | 52.855, 415.84, 8.960 | 52.855, 415.84, 8.960 | |
| model: wake_error_pct, delay_error_ps | 2.40, none | 1.95, 0.197 | 1.95, 0.197 | 1.95, 0.197 | |

The resolution of the swing is the spread of its half-period peaks over the old window, which wander by about 1 mV (0.9 mV standard deviation over 48 half periods at 14 GHz, 4729feb); the supply current moves by as much as 0.1 mA over the same window. For soa's Vce it is about 1 mV. Its Vcb peaks in a spike about 30 ps wide at the end of the 1 ns VCC ramp, which the solver samples 5 to 7 ps apart and 20 to 40 mV apart near the top, so it resolves about 5 mV: the split moved Vcb by -0.9 mV at typical and +4.0 mV at slow_cold, and Vce by -0.4 mV at slow_hot, and left the other figures unchanged at four digits (against 4729feb, whose soa deck and circuits 60a1b82 shares; 60a1b82's run folders were not kept). For sleep it is about 2.5%, the change that the longest step alone makes with the same input: 0.722, 0.704 and 0.704 uA at typical with 10, 20 and 100 ps (the CI runs of 60a1b82 and 78776d9, and own runs). wake and the staged run are unchanged at the printed precision.

Where the time goes now: a run of the whole macro evaluates 213 devices at every time point (own count of the sim deck's cells): the bias holds 37 npn13G2 and 38 MOS, and the three level shifters 54 MOS, so 129 of them, 61%, sit static while the dividers run, against 52 in the two dividers. Adding 100 idle MOS or 100 idle npn13G2 to a copy of the sim deck made it 42 and 43% slower (own runs at typical, 14 GHz), so every device costs about the same and the static blocks take about half of each whole-macro run. The next levers are sim's settle, which waits on the gate-line drivers (Design failures: with both lines held ideal the swing is steady 2 ns after the tails switch, against about 8 ns now), and fewer static devices.

Left as it was: the solver. Looser steps stop in the first divider's start (reltol 1e-3, or trtol 20 to 50), and the NaN that named outbuf's output pair is a symptom of that (Design failures), so every run stays at reltol 1e-4 with gmin 1e-10, and since the keep-alives of design review W4 it also takes trtol=3, without which sim at fast_hot stopped in the output pair 2 to 5 ns after en_div (Design failures). sim keeps its 6 ns of settling (Design failures).

## Set-up

You need the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk), ngspice 45 with OSDI, xschem, KLayout, Verilator, Icarus Verilog, OpenROAD with Yosys, OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on the pending list, signoff/pending.

```
make            # netlists from xschem, the sequencer library for d_cosim, and the drawn, extracted ecl_div2
make test       # measurement tests, co-simulation and bench cases, then signoff run
```

CI runs `.ci/run`, which checks the tools, installs what is missing, prints signoff/pending and calls `make test`. You can run it yourself from a fresh clone. The CI runs of commits 7b6c85b and 9361a35 on eight cores (see Run time) ended SIGNOFF PASS for ecl_div2 and SIGNOFF OPEN for the macro: every row is met but the two in signoff/pending (the all-on stress of design review W2, and the node above VCC at slow_hot of W4), and the four faults of the macro are caught. They took 27 and 29 minutes. With en_div on the fourth clock edge (commit 348da9c) the node above VCC is met and model_parked at fast_hot stands in signoff/pending instead; that run took 27 minutes, and the CI run of 435ade0, with the pending row added, gave the same figures and ended SIGNOFF OPEN in 27 minutes. No 2-core run was made of either, and one would not finish within the 120 minutes that a 2-core machine allows (see Run time).

## Make targets

| target | what it does |
|---|---|
| `make sim CORNER=ss VCC=3.0 TEMP=-20 FIN=17e9` | the whole macro at transistor level, 12 output periods, every block from its schematic netlist in build/netlist (the schematic ecl_div2 in both dividers); prints errors, swing, supply current and delay |
| `make wake CORNER=ff TEMP=85` | power-down, enable and ready at 11 GHz with misard_seq in d_cosim through Verilator, every block from its schematic netlist (the schematic ecl_div2) |
| `make cells` | the cell benches under bench/cells at typical, on the schematic netlists |
| `make unit` | known-answer tests of the edge measurements (tests/test_measure.py), of the finger merge (tests/test_merge_fingers.py), of the noise estimate (tests/test_noise.py), of the model (tests/test_model.py) and the model bench's measurements (tests/test_model_bench.py), of the logic benches with copies of the sequencer that must fail (tests/test_logic_bench.sh), of the flow's figures (tests/test_flow_figures.py), of the symbol's port order (tests/test_symbol.sh) and of the datasheet's figures (tests/test_datasheet.py) |
| `make smoke` | the sequencer in d_cosim and its short Icarus bench |
| `make cases` | bench cases that the benches must catch: zero input and no differential clock at the first divider (division errors), a bias without the out line's discharge device (power-down current), the level shifter without its pulls at every corner (no_vdig.icc_ua) and with its reset pull alone (no_vdig.release_ns), then inbuf and ecl_div2 without their keep-alives at fast_hot (soa.node_above_vcc_v), the bias with the former 10 by 10 um CZ_DIV at fast_hot (loop.line_margin_deg under 45), then the routed sequencer with its clock gate forced open (flow.sleep_current_ua, tests/cases/flow_gate_open.sh), and a copy of the sequencer whose gate opens while rst_n is low, through the whole flow (flow.sleep_current_ua with rst_n held low, tests/cases/flow_reset_gate.sh) |
| `make commands` | the commands that the specification names, as typed: `make sim CORNER=ss VCC=3.0 TEMP=-20 FIN=17e9`, `make wake CORNER=ff TEMP=85` and `make layout pex`. It fails when any of them stops or its measurement fails, and `make test` runs it |
| `make signoff` | `signoff run signoff/ecl_div2.toml`, then `signoff run signoff/misard.toml`. The macro's configuration simulates the extracted ecl_div2 (merged fingers) in both dividers and every other block from its schematic netlist |
| `make layout` | draws ecl_div2 (layout/ecl_div2.py) into build/gds and runs the PDK's KLayout DRC deck on it on one thread |
| `make pex` | extracts and matches ecl_div2 (`signoff extract`), merges its parallel MOS fingers (scripts/merge_fingers.py) and runs sim at typical with the extracted cell in both dividers and every other block from its schematic netlist |
| `make flow` | runs misard_seq through the stock OpenROAD flow in build/flow (scripts/flow.sh), prints the router violations, the worst setup and hold slack and the idle VDIG current, and writes that current to rtl/params/misard_seq_sleep.params for the model |
| `make sens` | the input sensitivity of the extracted ecl_div2 alone, 6 to 24 GHz at every locked corner, by bisection (scripts/sens.py, build/sens/sens.csv, about 20 minutes on 8 cores); results in the document Input sensitivity of ecl_div2 |
| `make datasheet` | writes doc/datasheet.rst and its plots (scripts/datasheet.py) from the sign-off output in build/signoff/misard and from build/sens/sens.csv, so you run `make signoff` and `make sens` first. It installs matplotlib with pip where it is missing, and stops with a message if an input is missing or garbled |
| `make model` | runs the model bench at every locked corner (`signoff sim signoff/misard.toml model --samples 0`, about 7 CPU-minutes a corner, with the extracted ecl_div2 as in the sign-off) and writes the parameter files rtl/params/misard_model_CORNER.params that the model and the logic bench read. It takes the sequencer's idle current from rtl/params/misard_seq_sleep.params, so you run `make flow` first |

If you leave out VCC, it defaults to 3.3, 3.0 or 3.6 V for CORNER tt, ss or ff.

## Ports

| Signal | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | in | VCC | LO input, AC-coupled, high impedance |
| outp, outn | out | VCC | quarter-rate CML output, 50 ohm per side to VCC |
| en_bias, en_div, en_out | in | VDIG | group enables from misard_seq |
| vcc, vdig, vss | supply | | 3.3 V, 1.2 V, ground |
| clk, rst_n, enable | in | VDIG | sequencer inputs, 200 MHz clock |
| ready | out | VDIG | the output is valid |

To place the macro in a schematic of the radar chip, you use the symbol xschem/misard.sym and include netlist/misard.spice with the cell netlists. The symbol writes its pins in the order of `.subckt misard` (inp, inn, outp, outn, en_bias, en_div, en_out, vcc, vdig, vss), which tests/test_symbol.sh checks by netlisting an instance.

misard_seq raises en_bias on the first clock edge after enable, en_div on the fourth, en_out on the fifth and ready on the seventh. en_div waits three steps, one more than the plan gives, because at slow_hot the bias brings its gate lines up about 14 ns after en_bias (design review W4). A falling enable clears all four on the next edge. rst_n asserts at once and is released through two flops. While enable is low and every flop holds its reset value, the sequencer's clock is gated off at its root by a latch and an AND gate, which open again on enable in time for the first edge.

The macro has four power states. In sleep both outputs sit at VCC with no differential. Once the bias runs and while en_out is low, the output is parked with outp above outn. The park resistor holds it at 117 to 157 mV from about 2 ns after en_bias, and the output tail raises it to 299 to 449 mV once the out gate line is up, 10 to 16 ns after en_bias. With every enable high it carries the divided clock. With VDIG absent the level shifters hold every group off, whatever VCC does, and they turn an enabled group off within about 10 ns of losing VDIG. The PLL must not count edges before ready.

## Benches

Every bench is a plain ngspice deck under bench/, or a command that runs such decks (model, soa, noise), and prints `name = value` lines. Measurements that need more than a `.meas` are in scripts/measure.py, which signoff runs after the deck. To run one bench at one corner yourself, use `signoff sim signoff/misard.toml BENCH --corner typ --samples 0`, or `scripts/run_bench.py BENCH --extracted` with `--process`, `--vcc`, `--temp` and deck parameters as name=value.

| bench | what it runs | figures |
|---|---|---|
| sim | whole macro, VCC from zero in 1 ns, bias from 2 ns, output group from 12 ns, divider group from 25 ns and the sine at fin from 26 ns (100 ohm differential source), 100 ohm and 200 fF per side load, 12 output periods from 31 ns | errors, swing_mv, icc_ma, delay_ps |
| ripple | two copies of the whole macro in one transient at 14 GHz, one quiet and one with 30 mV at 50 MHz on its VCC, faded in over 1 ns from 28 ns once both copies divide, one ripple period from 32 ns. Each crossing is placed by the polynomial through the six nearest time points, and the bench fails if the copies lock to different input edges | edge_mod_ps |
| soa | command (scripts/soa_bench.py), two decks one after the other at 3.6 V: the whole macro through power-up, sequenced wake-up, 17 GHz operation checked over 12 output periods, and power-down, with the input faded out 5 ns after the enables fall (bench/soa.sp); and a separate output stage fed from its own bias with its tail swept slowly (bench/soa_sweep.sp). It prints the highest Vce and Vcb of both, and from the macro's run the highest node above VCC once VCC is up, the highest reverse drain or source to bulk voltage of any hv MOS and the highest reverse emitter-base voltage of any npn13G2, every node of the macro being saved from a listing made first (bench/macro_nodes.sp) | vce_max_v, vcb_max_v, errors, node_above_vcc_v, hv_junction_v, npn_veb_reverse_v |
| all_on | command (scripts/soa_bench.py all_on): the whole macro with VDIG and every enable high while VCC ramps to 3.6 V in 1 ns and in 10 ns (bench/all_on.sp), 17 GHz input, 20 ns from the ramp's end. An npn13G2 counts as biased while the current out of its emitter, averaged over four input periods, is at least 1 uA | vce_max_v, node_above_vcc_v, hv_junction_v, npn_veb_reverse_v |
| sleep | a wake in the sequencer's order (bias, dividers at 20 ns, buffer 2 ns later), every enable dropped at 25 ns, VCC plus VDIG current over 20 ns from 100 ns after the drop; the 17 GHz input runs from the start to 5 ns after the drop and from 5 ns before the window, and is faded out in between; the longest step is 20 ps | icc_ua, awake_ma |
| wake | misard_seq in d_cosim, enable just after the 11 ns clock edge, 11 GHz input; parked_mv is the smallest of outp - outn over the clock period before en_out rises | ready_ns, valid_ns, parked_mv |
| no_vdig | whole macro at 3.6 V with no LO: VCC from zero in 10 ns and in 1 us with VDIG absent, then VDIG present, the groups woken, and VDIG lost twice (div and out on, then bias and out on, so the chain never free-runs); scripts/no_vdig.py reads the stress over both ramps and the release time | icc_ua, release_ns, vcb_max_v |
| startup | bias with its real gate-line loads, from en_bias, a 10 ns VCC step and a 1 us VCC ramp | settle_ns |
| loop | the bias with the macro's own inbuf, dividers and outbuf on its gate lines, the groups on their dumps, the input terminated and the output loaded; .ac of the return ratios with Tian probes at the core's mirror gate and at the source of each line driver's M1 | peak_gain_db, line_margin_deg |
| toggle | the drawn ecl_div2 alone, 17 GHz at L1 from 50 ohm per side, loaded by a second stage (signoff/ecl_div2.toml) | errors, swing_mv, delay_ps |
| model | command (scripts/model_bench.py): ecl_div2 alone bisected at 8, 11, 14, 17, 20 and 24 GHz, the input buffer's .ac gain, the bias alone from its enable, the groups enabled one after another, then the model in Icarus against a whole-macro wake-up with the three enables together and against a whole-macro parked run in the sequencer's order (bench/model/parked.sp), the model's delay against the transistors', and the sequencer's testbench on the new parameters | wake_error_pct, delay_error_ps, parked_error_mv, sequencer_failures, and every model parameter |
| noise | command (scripts/noise.py): device noise checks, a power-up transient, .noise at the balanced point of each stage and a short transient for the slews, at typical | floor_dbc_hz, jitter_fs |
| logic | misard_seq in Icarus (scripts/logic_bench.sh): the reset test (reset asserted with the clock and enable unknown, clocked under reset, released, and asserted again during a wake-up, then a power-up from each of the 512 states of the nine flops with rst_n low and enable high and low, checked edge by edge after release), then the sequencer's testbench around the model with the parameters of each corner (enable after and just before an edge, dropped at each step, one-clock glitches, reset at each step, a sleep with rst_n held low in which no edge may reach the flops, ready against the model's valid output at 11, 14 and 17 GHz) | reset_unknowns, reset_failures, failures |
| flow | misard_seq through the stock OpenROAD flow (scripts/flow.sh), read from the flow's metrics, then two gate-level Icarus runs of the routed netlist in sleep, one with rst_n high and one with rst_n held low, and OpenROAD's power report at the fast Liberty corner with the activity of each (flow/misard_seq/idle_power.sh), which fails if any pin is left unannotated. sleep_current_ua is the worse of the two | route_violations, setup_slack_ns, hold_slack_ns, sleep_current_rst_n_high_ua, sleep_current_rst_n_low_ua, sleep_current_ua |

sim, ripple and soa power VCC up from zero with uic, because the enabled operating point never converges and the power-down one fails under some mismatch samples. sleep and wake start from the power-down operating point. Each brings the bias up first, with the divider and output groups steered to their dumps, so the solver takes long steps until the groups start. sim starts the output group 13 ns before the dividers, against the sequencer's order, so that the out gate line has rung out before the window opens.

sim.errors judges phase lock. Output edges must sit on a grid of four input periods, within a quarter input period of their mean phase, and every missing, extra or displaced edge counts, as does each period that the window lacks. sim.delay_ps is the mean time from each rising output crossing back to the last rising input crossing, so it is the delay modulo one input period. wake.ready_ns prints the window length unless the output is already valid when ready rises. soa reads every npn13G2 instance from ngspice's expanded listing.

## Documents

- [Misard datasheet](doc/datasheet.rst): ports, operating conditions and results by corner, written by `make datasheet`.
- [Design review](doc/design_review.rst): the review findings, their fixes and the runs that cover them.
- [Design failures](doc/failures.rst): design failures met on the way.
- [Real-number model](doc/model.rst): the model's equations, its parameters and how the model bench makes them.
- [Additive noise floor](doc/noise.rst): how the noise estimate is made.
- [Crossed corners](doc/corners.rst): the blocks at crossed device corners, outside CI.
- [Input sensitivity of ecl_div2](doc/sensitivity.rst): the sensitivity of the cell against frequency at every corner, from `make sens`.
