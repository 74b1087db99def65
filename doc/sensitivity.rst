Input sensitivity of ecl_div2
=============================

A static divider needs a larger sine clock at low frequencies, where its edges are slow, and less towards its free-running frequency. The table gives the smallest clock amplitude at which the extracted ecl_div2 alone divides by exactly 2, from 6 to 24 GHz at every locked corner. You can repeat it with ``make sens``, which writes build/sens/sens.csv. The figures below come from ``make sens`` with two runs side by side, on the cell with its keep-alives (commit 7fd8291, extracted), while other runs shared the machine.

Each point is a bisection on a log scale between 2 and 600 mV, six steps deep, so a figure lies at most about 9% above the true threshold. The cell is driven as in the toggle bench: a sine at L1 from 50 ohm per side, loaded by a second ecl_div2, with its tails fed from a fixed 1 mA mirror rather than the PTAT line. The amplitude is the open-circuit peak differential voltage of the source. These are figures of the cell, not of the macro's input, which the input buffer amplifies before the first divider.

.. list-table:: Smallest amplitude that divides (mV)
   :header-rows: 1

   * - Input (GHz)
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - 6
     - 62.7
     - 54.1
     - 110.3
     - 84.5
   * - 8
     - 59.1
     - 49.5
     - 100.9
     - 84.5
   * - 10
     - 54.1
     - 45.3
     - 92.3
     - 70.7
   * - 12
     - 49.5
     - 41.4
     - 84.5
     - 64.6
   * - 14
     - 45.3
     - 41.4
     - 77.3
     - 59.1
   * - 16
     - 45.3
     - 37.9
     - 77.3
     - 54.1
   * - 18
     - 41.4
     - 34.6
     - 64.6
     - 54.1
   * - 20
     - 37.9
     - 31.7
     - 64.6
     - 64.6
   * - 22
     - 34.6
     - 29.0
     - 59.1
     - 59.1
   * - 24
     - 31.7
     - 24.2
     - 54.1
     - 49.5

Every point finished. At typical and 6 GHz the run at the top amplitude of 600 mV stopped at "timestep too small" (the same solver failure as in Design failures), and the bisection then started from the bench's own level of 300 mV, at which the cell divides.

Below 10 GHz the threshold rises, and slow_hot needs the largest clock (about 101 mV at 8 GHz and 110 mV at 6 GHz). In the macro, the second divider is clocked at 5.5 to 8.5 GHz by the first divider's followers, whose swing in the toggle bench is 183 to 225 mV (CI run of 7fd8291), about twice the threshold at slow_hot.

