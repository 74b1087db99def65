Additive noise floor
====================

The additive noise floor is the phase noise that Misard adds to its quarter-rate output, 1 MHz from the carrier. ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the floor cannot be simulated on the running divider. The noise bench therefore gives an estimate from .noise at a static operating point. It follows the timing-jitter view of divider phase noise in "Phase noise in digital frequency dividers" (S. Levantino et al., IEEE Journal of Solid-State Circuits, 2004). Treat the figure as an estimate with the limits listed below, not as a measurement.

How the estimate is made
------------------------

The signal path is split into five switching stages. Each stage decides the timing of its own output edges and passes on the timing of its input edges, so the edge jitter of the stages adds up at the output.

.. list-table:: Stages
   :header-rows: 1

   * - Stage
     - Output node
     - Devices
     - Edges the next stage uses
   * - inbuf
     - xdut.clock0_p, xdut.clock0_n
     - xinbuf
     - one polarity
   * - div1
     - xdut.clock1_p, xdut.clock1_n
     - xdiv1
     - one polarity
   * - div2
     - xdut.clock2_p, xdut.clock2_n
     - xdiv2
     - both
   * - predriver
     - xdut.xoutbuf.pdp, xdut.xoutbuf.pdn
     - xq1, xq2, xr1, xr2, xr3 and xm2 of xoutbuf
     - both
   * - output
     - outp, outn
     - the rest of xoutbuf
     - both

The outbuf counts as two stages because its output pair limits. Referring the predriver's noise through that pair's small-signal gain of 3.7 would overstate it, since the pair passes the predriver's 20 V/ns edge on at only 30 V/ns.

Each stage is linearised at its switching instant, which is the balanced operating point with a zero differential input and every enable high. The operating point of the enabled macro does not converge from zero, so a power-up transient (bench/noise/powerup.sp) runs first and bench/noise/balance.sp sets every node from its last point. The bench fails if any stage output sits more than 1 mV from zero.

A stage's noise density S is the .noise output density at its node from its own devices, the devices of later stages and the shared bias and enable cells. Earlier stages are left out because their noise is already in the timing of the edges they deliver. The 50 ohm source resistors and the 100 ohm load are left out as well, because they belong to the test set-up and the receiver. The bench also checks that the devices' densities add up to the analysis's total within 1%, which catches a device whose noise reads negative or nan.

The slew rate SR of each stage is the mean magnitude of dV/dt at the zero crossings of its differential output, taken from a transient of the running macro at 14 GHz and 250 mV peak differential. The transient starts from the balanced point and the slews are averaged from 1 to 3 ns. The output slew found this way (29.5 V/ns) is within 3% of the steady-state edge of the sim bench at the same corner.

The output edges come at twice the output frequency f_out = fin/4, and they sample each stage's noise. Where the next stage takes the edges of one polarity only, every sample has the same sign, and the noise folds to the offset f from the multiples of 2 f_out and from f itself. Where both polarities reach the output, the sign alternates, and the noise folds from the odd multiples of f_out. The one-sided density of the output edge times is then

.. math::

   S_t(f) = \frac{1}{SR^2}\Big[S(f) + 2\sum_{n \ge 1} S(2 n f_\mathrm{out})\Big] \quad \text{(one polarity)}, \qquad
   S_t(f) = \frac{2}{SR^2}\sum_{m\ \mathrm{odd}} S(m f_\mathrm{out}) \quad \text{(both)}

and the floor is

.. math::

   \mathcal{L}(f) = 10 \log_{10}\Big(\frac{(2 \pi f_\mathrm{out})^2}{2} \sum_\mathrm{stages} S_t(f)\Big)

For white noise with an rms edge jitter :math:`\sigma_t`, both forms reduce to :math:`S_t = \sigma_t^2 / f_\mathrm{out}`, which is the sampling factor for two edges a period, and :math:`\mathcal{L} = 2 \pi^2 f_\mathrm{out} \sigma_t^2`. The jitter figures of the bench are this equivalent :math:`\sigma_t = \sqrt{S_t f_\mathrm{out}}` for each stage and for their sum. The sums run over the harmonics up to the top of the .noise sweep at 100 GHz, about three times a stage's bandwidth, because the next stage can't follow faster noise.

Flicker noise
-------------

The bench prints the highest base-current flicker corner of the npn13G2 in the signal path at the balanced point (flicker_corner_mhz). The switching pairs of the dividers and buffers have their corners at 0.4 to 0.8 MHz, but the dividers' emitter followers reach 1.7 MHz, so the estimate does not assume white noise at 1 MHz. The term S(f) at the offset carries the 1/f noise of the one-polarity stages. For the stages whose edges reach the output with both polarities, slow noise moves the duty cycle and not the phase, so only their noise near the odd harmonics counts.

Device checks
-------------

A model whose noise is missing in .noise would make the floor look too good, so bench/noise/checks.sp first simulates two kit devices alone. The bench exits non-zero and prints no floor if either reads outside 1 +- 0.2 of its expected density at 1 MHz.

.. list-table:: Device checks at typical
   :header-rows: 1

   * - Device
     - Expected density
     - Measured ratio
   * - rppd, 2 um by 0.9 um (the divider load), 1 uA
     - 4kTR, with R from the same operating point
     - 1.000
   * - npn13G2, Nx=2, 48 uA collector current
     - 2qIc, from the collector shot generator alone
     - 0.951

Result
------

The figures below come from ``signoff sim signoff/misard.toml noise --corner typ --samples 0``. They are for the schematic of the leaf cells with the extracted ecl_div2 in both dividers. The run takes 30 to 40 CPU seconds.

.. list-table:: Noise floor at typical, 14 GHz input
   :header-rows: 1

   * - Figure
     - Value
   * - floor_dbc_hz
     - -154.0 dBc/Hz
   * - jitter_fs
     - 75.5 fs
   * - inbuf_jitter_fs
     - 52.3 fs
   * - div1_jitter_fs
     - 29.8 fs
   * - div2_jitter_fs
     - 30.4 fs
   * - predriver_jitter_fs
     - 32.4 fs
   * - output_jitter_fs
     - 10.4 fs
   * - flicker_corner_mhz
     - 1.74 MHz

The input buffer gives about half of the total. Half of its own share is the thermal noise of its bias resistors (xr1 and xr2), which reaches the bases below the corner of the input coupling capacitors and shifts the one-polarity edges by a slow offset.

Limits of the estimate
----------------------

- A latch is linearised at its metastable point, while at the crossing of the slave its data input is already at full swing. The balanced point is the customary approximation, not the exact switching state.
- A stage whose small-signal gain at balance exceeds the ratio of its output and input slews is overstated. The input buffer has a gain of about 3.3 but turns the 22 V/ns input edge into a 40 V/ns edge. Scaling its term by the slew ratio instead would put the floor about 2 dB lower.
- Tail current noise is common mode at the balanced point and is not counted, although it reaches the output while the current is steered.
- Ending the sums at 30 GHz instead of 100 GHz puts the floor 1.5 dB lower.
- The row is judged at the typical corner only.

You can run the unit tests of the calculation with ``python3 tests/test_noise.py``, which ``make unit`` includes.
