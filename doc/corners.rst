Crossed corners
===============

The locked corners pair every device corner with its process: slow MOS with slow HBTs, resistors and capacitors, and so on. The PDK ships the HBT, resistor and capacitor corners apart from the MOS corner, so an allowed die can also mix them. Each block's shortest bench was therefore run once at the crossings below, outside CI. The locked corners are unchanged. No crossing became a row of the sign-off, because no row was missed at one. One run could not be completed and stands in signoff/pending, as described below.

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

The startup and loop benches ran on the bias cell with its real gate-line loads. Every figure meets its row (settle_ns at most 40, peak_gain_db at most -6, line_margin_deg at least 45).

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_ns (enable / step)
     - peak_gain_db
     - line_margin_deg (div / out)
   * - slow, fast passives
     - 21.57 (8.93 / 21.57)
     - -9.57
     - 52.71 / 52.80
   * - fast, hot, low supply
     - 26.58 (18.63 / 26.58)
     - -9.64
     - 54.51 / 54.58
   * - fast, cold, high supply
     - 16.09 (14.21 / 16.09)
     - -9.64
     - 51.86 / 51.91
   * - slow HBT, fast MOS, 3.6 V
     - 22.99 (12.03 / 22.99)
     - -9.57
     - 52.02 / 52.17
   * - fast HBT, slow MOS, 3.6 V
     - 19.19 (16.17 / 19.19)
     - -9.66
     - 54.73 / 54.98

The 1 us ramp case settles before VCC reaches 98% in every crossing, so it reads 0.

Divider
-------

The toggle bench drove the extracted ecl_div2 alone at 17 GHz, loaded by a second stage, with a fixed 2 mA tail current from its bench mirror. It divided by exactly 2 at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - toggle.errors
     - swing_mv
     - delay_ps
   * - slow, fast passives
     - 0
     - 198.2
     - 44.7
   * - fast, hot, low supply
     - 0
     - 188.4
     - 43.2
   * - fast, cold, high supply
     - 0
     - 249.3
     - 41.9
   * - slow HBT, fast MOS, 3.0 V
     - 0
     - 169.8
     - 46.4
   * - fast HBT, slow MOS, 3.0 V
     - 0
     - 246.1
     - 42.9

Stress and the whole macro
--------------------------

The soa bench ran at 3.6 V at each crossing, on the extracted divider, and divided with zero errors in its 17 GHz phase every time. No npn13G2 exceeds the 1.6 V of npn_vce_biased. The crossing that broke the limit before (slow HBTs against fast MOS and resistors at 85 C, 1.676 V with the previous output stage) now reads 1.546 V. Like slow_cold and slow_hot, four of the five crossings miss the 1.5 V design target of design review R9, which stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Crossing, at 3.6 V
     - vce_max_v
     - Device
     - vcb_max_v
   * - slow, fast passives
     - 1.516
     - outbuf predriver (Q2)
     - 3.071
   * - fast, hot
     - 1.500
     - swept output pair (Q4)
     - 3.080
   * - fast, cold
     - 1.559
     - outbuf output pair (Q3)
     - 3.069
   * - slow HBT, fast MOS
     - 1.546
     - swept output pair (Q4)
     - 3.080
   * - fast HBT, slow MOS
     - 1.519
     - inbuf follower (Q3)
     - 3.258

The sim bench ran the whole macro at 17 GHz and 3.0 V with the extracted divider. At fast process, 85 C and 3.0 V it also divides at 14 GHz (515.7 mV), but at 11 GHz the simulation stops at "timestep too small" in outbuf's output pair (Q4), about 3 ns after the groups start, with Gear integration, with itl4 at 40 and with gmin at 1e-10 alike. Whether the circuit or only its simulation fails there is not known yet, so that case stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Crossing, at 3.0 V
     - sim.errors
     - swing_mv
     - icc_ma
   * - fast, hot, low supply
     - 0
     - 517.3
     - 44.8
   * - slow HBT, fast MOS, 85 C
     - 0
     - 513.0
     - 44.5
   * - fast HBT, slow MOS, -20 C
     - 0
     - 329.3
     - 25.5

Buffers
-------

The outbuf cell bench (real bias cell and level shifters, 4.25 GHz input) stays within its targets at the three crossings that are not HBT crossings. The inbuf cell bench starts its bias at 0.5 ns and measures from 12 ns, so at fast process, 85 C and 3.0 V, where the bias needs 18.6 ns from its enable, it measures a buffer whose tails have not started. The whole-macro sim row above covers the input buffer at that crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - outbuf swing (mV)
     - outbuf tail (mA)
     - outbuf Vce max (V)
     - inbuf swing at 17 GHz (mV)
     - inbuf pair tail (mA)
   * - slow, fast passives, 3.0 V, -20 C
     - 357.5
     - 13.1
     - 1.525
     - 251.4
     - 1.66
   * - fast, hot, low supply
     - 504.4
     - 18.6
     - 1.402
     - not measured (bias not up)
     - 0.42
   * - fast, cold, high supply
     - 387.2
     - 14.0
     - 1.459
     - 319.2
     - 2.07

The inbuf swing at slow process and -20 C (251 mV at its own bench load) is under the 300 mV that its budget names, as in the first build. The whole chain still divides there, because the first divider switches fully on less.

Level shifter at skewed MOS corners
-----------------------------------

The level shifter's pull-down must overcome the cross-coupled hv PMOS with only VDIG on its gate. The tightest case is slow NMOS against fast PMOS (mos_sf) with VDIG at 1.08 V and VCC at 3.6 V. You can repeat these runs with the lvlshift cell bench and a corner header from ``MOS=sf scripts/corner_header.sh tt 3.6 -20 1.08``. The HBT, resistor and capacitor corners were typical. Delays are from the input's half level to the output's half level, with 3 pF of switch gates on each output.

.. list-table::
   :header-rows: 1

   * - MOS corner
     - Temperature (C)
     - out rises (ps)
     - out falls (ps)
     - outb falls (ps)
     - outb rises (ps)
     - Static current (uA)
   * - sf
     - -20
     - 1271
     - 1120
     - 1961
     - 1656
     - 6.1e-5
   * - sf
     - 85
     - 1601
     - 1261
     - 2446
     - 1910
     - 2.5e-3
   * - fs
     - -20
     - 1251
     - 1008
     - 1955
     - 1570
     - 8.4e-6
   * - fs
     - 85
     - 1593
     - 1168
     - 2458
     - 1847
     - 1.1e-3
   * - ss (reference)
     - -20
     - 1438
     - 1358
     - 2238
     - 1980
     - 2.8e-6
   * - ss (reference)
     - 85
     - 1790
     - 1497
     - 2754
     - 2247
     - 2.3e-4

The shifter flips in every case, and both skews are faster than the slow corner, so the sizes stay as they are. These figures come from the schematic netlist of the working tree at the start of the corners work.
