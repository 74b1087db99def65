#!/usr/bin/env python3
"""Known-answer tests of the noise floor estimate."""

import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import noise  # noqa: E402

TEMPERATURE = 27.0
FIN = 4e9
SLEW = 1e10
FLAT = 1e-16
SWEEP = np.logspace(6, 10, 41)
DIVISORS = {"inbuf": 1, "div1": 2, "div2": 4, "predriver": 4, "output": 4}
OWN = {"inbuf": "onoise_q.xdut.xinbuf.xq1.qnpn13g2", "div1": "onoise_q.xdut.xdiv1.xq5.qnpn13g2",
       "div2": "onoise_q.xdut.xdiv2.xq5.qnpn13g2", "predriver": "onoise_q.xdut.xoutbuf.xq1.qnpn13g2",
       "output": "onoise_q.xdut.xoutbuf.xq3.qnpn13g2"}


def write_raw(path, plot, vectors, points=None):
    """An ngspice binary raw file of real vectors, given as (name, values) pairs."""
    points = points or len(vectors[0][1])
    header = ["Title: made up", "Date: none", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(vectors)]
    data = np.column_stack([np.broadcast_to(np.asarray(values, dtype=float), (points,)) for _, values in vectors])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data.astype("<f8").tobytes())


def spectrum_file(path, devices, frequency=SWEEP, total=None):
    """A noise1 plot whose devices have the given flat densities squared, with VBIC generators for each npn."""
    vectors = [("frequency", frequency)]
    summed = 0.0
    for name, power in devices.items():
        vectors.append((name, np.full(len(frequency), math.sqrt(power))))
        summed += power
        if name.startswith("onoise_q."):
            vectors.append((name + "_ib", np.full(len(frequency), math.sqrt(power / 10))))
            vectors.append((name + "_1overfbe", math.sqrt(power / 10 * 0.5e6) / np.sqrt(frequency)))
    vectors.append(("onoise_spectrum", np.full(len(frequency), math.sqrt(summed if total is None else total))))
    write_raw(path, "Noise Spectral Density Curves", vectors)


def made_up_run(folder, resistor_scale=1.0, offset=0.0, div2_frequency=None):
    """Every file the three decks leave, with flat densities and sine edges of known slew."""
    resistance, collector = 150.0, 50e-6
    write_raw(os.path.join(folder, "checks_op.raw"), "Operating Point",
              [("v(resistor)", [resistance * 1e-6]), ("i(vsense)", [collector])])
    thermal = 4 * noise.BOLTZMANN * (TEMPERATURE + 273.15) * resistance * resistor_scale
    spectrum_file(os.path.join(folder, "checks_resistor.raw"), {"onoise_n.xres.nr1": thermal})
    shot = 2 * noise.CHARGE * collector
    write_raw(os.path.join(folder, "checks_npn.raw"), "Noise Spectral Density Curves",
              [("frequency", SWEEP), ("onoise_q.xnpn.qnpn13g2", np.full(41, math.sqrt(1.2 * shot))),
               ("onoise_q.xnpn.qnpn13g2_ic", np.full(41, math.sqrt(shot))),
               ("onoise_r.xnpn.rsub", np.full(41, math.sqrt(0.2 * shot))),
               ("onoise_spectrum", np.full(41, math.sqrt(1.4 * shot)))])

    nodes = [node for stage in noise.STAGES for node in stage[3]]
    write_raw(os.path.join(folder, "balance_op.raw"), "Operating Point",
              [(f"v({node})", [offset if node == "xdut.clock1_p" else 0.0]) for node in nodes])

    # Each stage's own device carries the flat density. An earlier stage's device and the
    # test source are far louder, and must be left out.
    for index, (name, *_) in enumerate(noise.STAGES):
        devices = {OWN[name]: FLAT, "onoise_rinp": 1e-10, "onoise_n.xdut.xbias.xr1.nr1": 1e-30}
        if index:
            devices[OWN[noise.STAGES[index - 1][0]]] = 1e-12
        spectrum_file(os.path.join(folder, f"noise_{name}.raw"), devices)

    # Sines whose slope at zero is SLEW
    time = np.arange(0, 3.2e-9, 0.5e-12)
    columns = [time]
    for name, divisor in DIVISORS.items():
        frequency = FIN / divisor if name != "div2" or div2_frequency is None else div2_frequency
        amplitude = SLEW / (2 * math.pi * frequency)
        columns += [time, amplitude * np.sin(2 * math.pi * frequency * time + 0.3)]
    np.savetxt(os.path.join(folder, "edges_wave.txt"), np.column_stack(columns[1:]))
    with open(os.path.join(folder, "edges_settings.txt"), "w") as handle:
        handle.write(f"fin = {FIN}\nstart = 1e-9\nstop = 3e-9\n")


def quiet(function, *arguments):
    with contextlib.redirect_stdout(io.StringIO()):
        return function(*arguments)


class Folding(unittest.TestCase):
    density = np.full(len(SWEEP), FLAT)

    def test_both_polarities_fold_the_odd_harmonics(self):
        # 1, 3, 5, 7 and 9 GHz: 2 * 5 * 1e-16 / 1e20 = 1e-35 s^2/Hz
        edges = noise.jitter_density(SWEEP, self.density, 1e9, SLEW, False)
        self.assertAlmostEqual(edges / 1e-35, 1.0, places=6)
        self.assertAlmostEqual(noise.phase_noise(1e9, edges), -157.047, delta=0.01)

    def test_one_polarity_adds_the_offset(self):
        # 2, 4, 6, 8 and 10 GHz, and the offset: (1 + 2 * 5) * 1e-16 / 1e20
        edges = noise.jitter_density(SWEEP, self.density, 1e9, SLEW, True)
        self.assertAlmostEqual(edges / 1.1e-35, 1.0, places=6)
        self.assertAlmostEqual(noise.phase_noise(1e9, edges), -156.633, delta=0.01)

    def test_white_limit_is_two_pi_squared_f_sigma_squared(self):
        # 1e-6 V^2 over 10 GHz at 1e10 V/s is 100 fs a edge, and 2 pi^2 f sigma^2 gives -157.05 dBc/Hz
        edges = noise.jitter_density(SWEEP, self.density, 1e9, SLEW, False)
        sigma = math.sqrt(FLAT * 1e10) / SLEW
        self.assertAlmostEqual(10 * math.log10(2 * math.pi ** 2 * 1e9 * sigma ** 2), noise.phase_noise(1e9, edges), delta=0.01)

    def test_twice_the_slew_is_six_db_lower(self):
        slow = noise.phase_noise(1e9, noise.jitter_density(SWEEP, self.density, 1e9, SLEW, False))
        fast = noise.phase_noise(1e9, noise.jitter_density(SWEEP, self.density, 1e9, 2 * SLEW, False))
        self.assertAlmostEqual(slow - fast, 6.02, delta=0.01)

    def test_offset_outside_the_sweep_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.jitter_density(SWEEP, self.density, 1e9, SLEW, True, offset=1e3)

    def test_sweep_below_the_first_harmonic_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.jitter_density(SWEEP[:20], self.density[:20], 1e9, SLEW, False)

    def test_zero_density_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.jitter_density(SWEEP, np.zeros(len(SWEEP)), 1e9, SLEW, False)


class Slew(unittest.TestCase):
    def test_sine_slope_at_zero(self):
        time = np.arange(0, 2e-9, 0.5e-12)
        slew, edges = noise.edge_slew(time, 0.3 * np.sin(2 * math.pi * 2e9 * time + 0.2), 0.5e-9, 1.5e-9)
        self.assertAlmostEqual(slew / (2 * math.pi * 2e9 * 0.3), 1.0, places=4)
        self.assertEqual(edges, 4)

    def test_no_crossing_fails(self):
        time = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(noise.NoiseError):
            noise.edge_slew(time, np.ones(len(time)), 0, 1e-9)


class Devices(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_places(self):
        self.assertEqual(noise.place("onoise_q.xdut.xdiv1.xq5.qnpn13g2"), (1, False, False))
        self.assertEqual(noise.place("onoise_n.xdut.xoutbuf.xr2.nr1"), (3, False, False))
        self.assertEqual(noise.place("onoise_n.xdut.xoutbuf.xr4.nr1"), (4, False, False))
        self.assertEqual(noise.place("onoise_n.xdut.xbias.xr1.nr1"), (None, True, False))
        self.assertEqual(noise.place("onoise_rload"), (None, False, True))
        with self.assertRaises(noise.NoiseError):
            noise.place("onoise_r.xdut.xspare.r1")

    def test_stage_leaves_out_earlier_stages_and_the_bench(self):
        path = os.path.join(self.folder, "div2.raw")
        spectrum_file(path, {OWN["div2"]: 1e-16, OWN["output"]: 2e-16, OWN["div1"]: 1e-12,
                             "onoise_rinp": 1e-10, "onoise_n.xdut.xbias.xr1.nr1": 4e-16})
        _, _, devices, _ = noise.spectra(path)
        self.assertAlmostEqual(noise.stage_density(devices, 2, path)[0] / 7e-16, 1.0, places=9)

    def test_stage_without_own_device_fails(self):
        path = os.path.join(self.folder, "div2.raw")
        spectrum_file(path, {OWN["div1"]: 1e-16})
        _, _, devices, _ = noise.spectra(path)
        with self.assertRaises(noise.NoiseError):
            noise.stage_density(devices, 2, path)

    def test_devices_that_miss_the_total_fail(self):
        path = os.path.join(self.folder, "lost.raw")
        spectrum_file(path, {OWN["div1"]: 1e-16}, total=0.5e-16)
        with self.assertRaises(noise.NoiseError):
            noise.spectra(path)

    def test_nan_density_fails(self):
        path = os.path.join(self.folder, "nan.raw")
        spectrum_file(path, {OWN["div1"]: float("nan")})
        with self.assertRaises(noise.NoiseError):
            noise.spectra(path)

    def test_truncated_file_fails(self):
        path = os.path.join(self.folder, "short.raw")
        spectrum_file(path, {OWN["div1"]: 1e-16})
        with open(path, "rb+") as handle:
            handle.truncate(os.path.getsize(path) - 8)
        with self.assertRaises(noise.NoiseError):
            noise.spectra(path)

    def test_other_plot_fails(self):
        path = os.path.join(self.folder, "integrated.raw")
        write_raw(path, "Integrated Noise", [("onoise_total", [1e-3])])
        with self.assertRaises(noise.NoiseError):
            noise.spectra(path)

    def test_missing_file_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.spectra(os.path.join(self.folder, "none.raw"))


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_floor(self):
        # f_out = 1 GHz. Two one-polarity stages give 1.1e-35 s^2/Hz each and three
        # alternating ones 1e-35 each, 5.2e-35 in all: -149.887 dBc/Hz and 228.04 fs.
        made_up_run(self.folder)
        found = quiet(noise.figures, self.folder, TEMPERATURE)
        self.assertAlmostEqual(found["floor_dbc_hz"], -149.887, delta=0.02)
        self.assertAlmostEqual(found["jitter_fs"], 228.04, delta=0.2)
        self.assertAlmostEqual(found["inbuf_jitter_fs"], 1e15 * math.sqrt(1.1e-35 * 1e9), delta=0.1)
        self.assertAlmostEqual(found["resistor_ratio"], 1.0, places=6)
        self.assertAlmostEqual(found["shot_ratio"], 1.0, places=6)
        self.assertAlmostEqual(found["flicker_corner_mhz"], 0.5, places=6)

    def test_quiet_resistor_fails(self):
        made_up_run(self.folder, resistor_scale=0.5)
        with self.assertRaises(noise.NoiseError):
            quiet(noise.figures, self.folder, TEMPERATURE)

    def test_unbalanced_point_fails(self):
        made_up_run(self.folder, offset=5e-3)
        with self.assertRaises(noise.NoiseError):
            quiet(noise.figures, self.folder, TEMPERATURE)

    def test_wrong_division_fails(self):
        made_up_run(self.folder, div2_frequency=FIN / 2)
        with self.assertRaises(noise.NoiseError):
            quiet(noise.figures, self.folder, TEMPERATURE)

    def test_missing_spectrum_fails(self):
        made_up_run(self.folder)
        os.remove(os.path.join(self.folder, "noise_predriver.raw"))
        with self.assertRaises(noise.NoiseError):
            quiet(noise.figures, self.folder, TEMPERATURE)

    def test_garbled_settings_fail(self):
        made_up_run(self.folder)
        with open(os.path.join(self.folder, "edges_settings.txt"), "w") as handle:
            handle.write("fin = fourteen\n")
        with self.assertRaises(noise.NoiseError):
            quiet(noise.figures, self.folder, TEMPERATURE)

    def test_without_environment_exits_nonzero(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertNotEqual(noise.main(), 0)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


# run with a closing count line
if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
