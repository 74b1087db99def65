Crossed corners
===============

The locked corners pair every device corner with its process: slow MOS with slow HBTs, resistors and capacitors, and so on. The PDK ships the HBT, resistor and capacitor corners apart from the MOS corner, so an allowed die can also mix them. Each block's shortest bench was therefore run once at the crossings below, outside CI. The locked corners are unchanged. No crossing became a row of the sign-off, because no row was missed at one. Every run below except the level shifter's was repeated, as own runs outside CI, on the circuits of commit 9361a35, which are those of 7b6c85b, with the keep-alives of design review W4, CZ_DIV at 14 by 14 um (design review L1), the level shifter's weak pulls (design review V2) and the unequal output dumps (design review V3). Each block's bench ran with the macro's own neighbours where its bench has them, and the divider, stress and whole-macro runs on the extracted ecl_div2. The level shifter's skewed runs are from the round after V2, because that cell has not changed since. The row node_above_vcc, added since the first round, was read at every crossing run at 3.6 V and is met at each.

You can repeat every run with ``scripts/run_bench.py``, whose ``--mos``, ``--hbt``, ``--res`` and ``--cap`` options cross a device corner against ``--process``. Add ``--extracted`` to simulate the drawn ecl_div2 from ``build/extracted`` (run ``make pex`` first). A device corner that is not named follows the process.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - HBT
     - Resistor and capacitor
     - VCC (V)
     - Temperature (C)
   * - slow, fast passives
     - ss
     - wcs
     - bcs
     - 3.0
     - -20
   * - fast, hot, low supply
     - ff
     - bcs
     - bcs
     - 3.0
     - 85
   * - fast, cold, high supply
     - ff
     - bcs
     - bcs
     - 3.6
     - -20
   * - slow HBT, fast MOS
     - ff
     - wcs
     - bcs
     - 3.6 (soa), 3.0 (sim, toggle)
     - 85
   * - fast HBT, slow MOS
     - ss
     - bcs
     - wcs
     - 3.6 (soa), 3.0 (sim, toggle)
     - -20

Bias
----

The startup bench ran on the bias cell with its lines loaded by the summed mirror widths, and the loop bench on the bias with the macro's own inbuf, extracted dividers and outbuf on its lines. Every figure meets its row (settle_ns at most 40, peak_gain_db at most -6, line_margin_deg at least 45). The last two columns come from a copy of the startup bench's enable case that saves vg_div: the time from enable until vg_div first reaches 90% of its final level, and its overshoot above that level. At -20 C and 3.6 V the line overshoots by 7 to 8% for a few nanoseconds while the groups are still steered to their dumps. At fast process, 85 C and 3.0 V the line takes 12.7 ns, so it is up when en_div comes 15 ns after en_bias, as it is at slow_hot (design review W4). node_above_vcc is held at 3.6 V only, and soa was not run at 3.0 V at this crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_ns (enable / step)
     - peak_gain_db
     - line_margin_deg (div / out)
     - vg_div at 90% (ns)
     - vg_div overshoot
   * - slow, fast passives
     - 21.56 (8.86 / 21.56)
     - -9.57
     - 55.62 / 49.74
     - 10.19
     - +0.8%
   * - fast, hot, low supply
     - 26.55 (18.59 / 26.55)
     - -9.64
     - 57.25 / 51.36
     - 12.70
     - none
   * - fast, cold, high supply
     - 16.13 (14.19 / 16.13)
     - -9.63
     - 53.42 / 48.61
     - 6.19
     - +7.8%
   * - slow HBT, fast MOS, 3.6 V
     - 22.98 (11.85 / 22.98)
     - -9.57
     - 54.83 / 48.95
     - 9.55
     - +0.3%
   * - fast HBT, slow MOS, 3.6 V
     - 19.18 (16.20 / 19.18)
     - -9.66
     - 59.00 / 51.76
     - 7.59
     - +7.4%

The 1 us ramp case settles before VCC reaches 98% in every crossing, so it reads 0.

Divider
-------

The toggle bench drove the extracted ecl_div2, with its keep-alives, alone at 17 GHz, loaded by a second stage, with a fixed 2 mA tail current from its bench mirror. It divided by exactly 2 at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - toggle.errors
     - swing_mv
     - delay_ps
   * - slow, fast passives
     - 0
     - 197.5
     - 45.3
   * - fast, hot, low supply
     - 0
     - 187.4
     - 43.7
   * - fast, cold, high supply
     - 0
     - 251.3
     - 42.6
   * - slow HBT, fast MOS, 3.0 V
     - 0
     - 169.2
     - 46.8
   * - fast HBT, slow MOS, 3.0 V
     - 0
     - 245.7
     - 43.7

Stress and the whole macro
--------------------------

The soa bench ran at 3.6 V at each crossing, on the extracted divider, with the groups enabled at the sequencer's steps (en_div 15 ns and en_out 20 ns after en_bias, design review W4), and divided with zero errors in its 17 GHz phase every time. Runs with its former steps (en_div 10 ns and en_out 15 ns after en_bias) gave the same Vce figures. No npn13G2 exceeds the 1.6 V of npn_vce_biased, and no node rises more than 0.3 V above VCC. The highest Vce is that of outbuf's predriver while the bias starts, or of the swept output stage near the top of its tail sweep, where its tail carries far more than the macro's own. Four crossings miss the 1.5 V design target of design review R9, as slow_cold does, and the open margin stands in signoff/pending. The predriver's figures rose by 31 to 34 mV since the previous round, as slow_cold's did with the follower keep-alives of design review W4 (Design failures).

.. list-table::
   :header-rows: 1

   * - Crossing, at 3.6 V
     - vce_max_v
     - Device
     - vcb_max_v
     - node_above_vcc_v
   * - slow, fast passives
     - 1.544
     - outbuf predriver (Q2)
     - 3.061
     - 0.177
   * - fast, hot (the same as fast_hot at 3.6 V)
     - 1.499
     - swept output pair (Q4B)
     - 3.075
     - 0.177
   * - fast, cold
     - 1.514
     - outbuf predriver (Q2)
     - 3.067
     - 0.175
   * - slow HBT, fast MOS
     - 1.545
     - swept output pair (Q4B)
     - 3.072
     - 0.177
   * - fast HBT, slow MOS
     - 1.507
     - outbuf predriver (Q2)
     - 3.254
     - 0.175

The sim bench ran the whole macro at 3.0 V with the extracted divider. Every crossing divides with zero errors at each frequency run. In the first round, fast process at 85 C and 3.0 V stopped at 11 GHz with "timestep too small" in outbuf's output pair (Design failures tells what changed).

.. list-table::
   :header-rows: 1

   * - Crossing, at 3.0 V
     - fin (GHz)
     - sim.errors
     - swing_mv
     - icc_ma
   * - fast, hot, low supply
     - 11
     - 0
     - 511.5
     - 45.4
   * - fast, hot, low supply
     - 14
     - 0
     - 513.8
     - 45.4
   * - fast, hot, low supply
     - 17
     - 0
     - 516.1
     - 45.4
   * - slow, fast passives, -20 C
     - 17
     - 0
     - 362.1
     - 31.5
   * - slow HBT, fast MOS, 85 C
     - 17
     - 0
     - 511.9
     - 45.2
   * - fast HBT, slow MOS, -20 C
     - 17
     - 0
     - 333.1
     - 26.2

Buffers
-------

The buffer cell benches open their window after the bias has settled at every corner (36 ns from en_bias), so they measure the buffers as biased. The outbuf bench drives a replica of the second divider's output at 4.25 GHz through the real bias cell and level shifters, and the inbuf bench runs at 17 GHz. You can repeat them with the cell decks of bench/cells and a header from ``scripts/corner_header.sh`` with RES and CAP set, in place of the typical header that the decks include.

.. list-table::
   :header-rows: 1

   * - Crossing
     - outbuf swing (mV)
     - outbuf tail (mA)
     - outbuf Vce max, steady / with the en_out ramp (V)
     - inbuf swing (mV)
     - inbuf pair tail (mA)
   * - slow, fast passives, 3.0 V, -20 C
     - 355.5
     - 13.0
     - 1.522 / 1.544
     - 311.0
     - 1.78
   * - fast, hot, low supply
     - 514.4
     - 19.0
     - 1.388 / 1.415
     - 436.4
     - 2.60
   * - fast, cold, high supply
     - 381.4
     - 13.9
     - 1.460 / 1.480
     - 332.1
     - 1.90

At slow process, -20 C and fast resistors, outbuf's predriver sits at 1.522 V in steady operation, over the 1.5 V design target, and soa reads 1.544 V on the same device at 3.6 V. That is the same open margin as slow_cold (design review R9).

Level shifter at skewed MOS corners
-----------------------------------

The level shifter's pull-down must overcome the cross-coupled hv PMOS and the weak pull MPPULL with only VDIG on its gate, and its two weak pulls must let go of an enabled output once VDIG is lost. The tightest case for the flip is slow NMOS against fast PMOS (mos_sf) with VDIG at 1.08 V and VCC at 3.6 V, and the release is slowest where leakage helps least, at -20 C. You can repeat these runs with the lvlshift cell bench and a corner header from ``MOS=sf scripts/corner_header.sh tt 3.6 -20 1.08``. The HBT, resistor and capacitor corners were typical. Delays are from the input's half level to the output's half level, with 3 pF of switch gates on each output. The release time runs from VDIG's half level on its fall until out is off, and the cell bench prints its 1105 ns window where the output never lets go.

.. list-table::
   :header-rows: 1

   * - MOS corner
     - Temperature (C)
     - out rises (ps)
     - out falls (ps)
     - outb falls (ps)
     - outb rises (ps)
     - Current while on (uA)
     - Release after VDIG falls (ns)
   * - tt
     - -20
     - 1454
     - 987
     - 2149
     - 1532
     - 39.2
     - 5.42
   * - ss
     - -20
     - 1676
     - 1239
     - 2476
     - 1860
     - 35.4
     - 5.29
   * - ff
     - -20
     - 1312
     - 801
     - 1926
     - 1300
     - 43.6
     - 5.6
   * - sf
     - -20
     - 1462
     - 1034
     - 2152
     - 1569
     - 37.9
     - 5.14
   * - fs
     - -20
     - 1474
     - 963
     - 2179
     - 1524
     - 40.7
     - 5.69
   * - sf
     - 85
     - 1820
     - 1196
     - not read
     - not read
     - 25.7
     - 8.85
   * - fs
     - 85
     - 1844
     - 1128
     - not read
     - not read
     - 27.4
     - 9.33
   * - ss
     - 85
     - 2056
     - 1410
     - not read
     - not read
     - 24.1
     - 9.13

The shifter flips in every case, and the skewed corners are no slower than mos_ss. In the off state neither pull carries current, and the current stays at leakage level at every point. The shifter of the earlier design, without the two pulls, flipped up to about 0.25 ns sooner but never let go of its output within the window. These figures come from the schematic netlist of the working tree with MNPULL and MPPULL in place, in runs outside CI.
