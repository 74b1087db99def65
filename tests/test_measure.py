#!/usr/bin/env python3
"""Known-answer tests of the edge measurements."""

import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

FIN = 14e9
TIN = 1 / FIN
STEP = 0.25e-12


def divided(time, ratio=4, delay=30e-12, amplitude=0.4, frequency=FIN):
    """Output of an ideal divider: a sine at frequency/ratio whose rising crossing trails an input rising crossing."""
    return amplitude * np.sin(2 * math.pi * frequency / ratio * (time - delay))


def clock(time, sign=1.0):
    return sign * 0.25 * np.sin(2 * math.pi * FIN * time)


def timeline(stop=12e-9):
    return np.arange(0, stop, STEP)


def uneven_timeline(stop, seed=5):
    """Time points 2 to 5 ps apart, as the solver takes them across the output edges."""
    steps = np.random.default_rng(seed).uniform(2e-12, 5e-12, int(stop / 2e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time < stop]


def wrapped_offsets(times, period):
    return (np.asarray(times) + period / 2) % period - period / 2


def cml(time, delay=30e-12):
    """Divided output with limited, unequal rising and falling edges, so that its crossings are curved."""
    phase = 2 * math.pi * FIN / 4 * (time - delay)
    return 0.35 * np.tanh(2 * (np.sin(phase) + 0.25 * np.cos(2 * phase) - 0.25))


class Crossings(unittest.TestCase):
    def test_rising_and_falling_are_told_apart(self):
        time = timeline(1e-9)
        signal = np.sin(2 * math.pi * 2e9 * time - math.pi / 2)
        rising, falling = measure.crossings(time, signal)
        self.assertAlmostEqual(rising[0], 0.125e-9, delta=1e-13)
        self.assertAlmostEqual(falling[0], 0.375e-9, delta=1e-13)

    def test_small_ripple_is_no_edge(self):
        time = timeline(1e-9)
        rising, falling = measure.crossings(time, 0.01 * np.sin(2 * math.pi * 10e9 * time))
        self.assertEqual(len(rising) + len(falling), 0)


class DivisionErrors(unittest.TestCase):
    start = 2e-9

    def errors(self, output, time=None, periods=24):
        time = timeline() if time is None else time
        return measure.division_errors(time, output, self.start, FIN, periods)

    def test_exact_divide_by_four(self):
        time = timeline()
        self.assertEqual(self.errors(divided(time), time), 0)

    def test_divide_by_two_is_caught(self):
        time = timeline()
        self.assertGreaterEqual(self.errors(divided(time, ratio=2), time), 48)

    def test_divide_by_eight_is_caught(self):
        time = timeline()
        self.assertEqual(self.errors(divided(time, ratio=8), time), 24)

    def test_free_running_divider_is_caught(self):
        time = timeline()
        free = 0.4 * np.sin(2 * math.pi * 3.6e9 * time)
        self.assertGreater(self.errors(free, time), 4)

    def test_silent_output_scores_every_slot(self):
        time = timeline()
        self.assertEqual(self.errors(np.zeros_like(time), time), 48)

    def test_swallowed_pulse_is_caught(self):
        time = timeline()
        output = divided(time)
        gap = (time > 4.0e-9) & (time < 4.0e-9 + 4 * TIN)
        output[gap] = 0.4
        self.assertGreaterEqual(self.errors(output, time), 1)

    def test_short_run_counts_missing_periods(self):
        time = timeline(self.start + 19 * 4 * TIN)
        self.assertEqual(self.errors(divided(time), time), 10)

    def late_edge_errors(self, lateness):
        time = timeline()
        output = divided(time)
        edge = 30e-12 + 20 * 4 * TIN
        late = np.abs(time - edge) < TIN
        output[late] = divided(time[late], delay=30e-12 + lateness * TIN)
        return self.errors(output, time)

    def test_late_edge_beyond_a_quarter_period(self):
        self.assertEqual(self.late_edge_errors(0.3), 2)

    def test_edge_within_a_quarter_period(self):
        self.assertEqual(self.late_edge_errors(0.2), 0)


class Swing(unittest.TestCase):
    def test_known_amplitude(self):
        time = timeline()
        swing = measure.smallest_swing(time, divided(time, amplitude=0.35), 2e-9, 8e-9)
        self.assertAlmostEqual(swing, 0.35, delta=0.002)

    def test_smallest_half_period_in_both_orders(self):
        time = timeline()
        base = np.sin(2 * math.pi * 3.5e9 * time)
        for first, second in ((0.3, 0.5), (0.5, 0.3)):
            output = np.where(base > 0, first * base, second * base)
            self.assertAlmostEqual(measure.smallest_swing(time, output, 2e-9, 8e-9), 0.3, delta=0.002)

    def test_noise_around_zero_before_the_output_starts(self):
        time = timeline()
        output = np.where(time > 3e-9, divided(time, amplitude=0.35), 1e-12 * np.sin(2 * math.pi * 40e9 * time))
        self.assertAlmostEqual(measure.smallest_swing(time, output, 2e-9, 8e-9), 0.35, delta=0.002)

    def test_no_crossing_is_no_swing(self):
        time = timeline()
        self.assertEqual(measure.smallest_swing(time, np.full_like(time, 0.4), 2e-9, 8e-9), 0.0)


class Delay(unittest.TestCase):
    def test_known_delay(self):
        time = timeline()
        delay = measure.phase_delay(time, clock(time), divided(time, delay=30e-12), 2e-9, 8e-9)
        self.assertAlmostEqual(delay, 30e-12, delta=0.5e-12)

    def test_inverted_input_moves_delay_by_half_a_period(self):
        time = timeline()
        delay = measure.phase_delay(time, clock(time, -1), divided(time, delay=50e-12), 2e-9, 8e-9)
        self.assertAlmostEqual(delay, 50e-12 - TIN / 2, delta=0.5e-12)


class EdgeModulation(unittest.TestCase):
    def test_known_modulation(self):
        time = timeline(24e-9)
        quiet = divided(time)
        for amplitude in (0.4e-12, 0.2e-12):
            shift = 2e-12 + amplitude * np.sin(2 * math.pi * 50e6 * time)
            ripple = divided(time, delay=30e-12 + shift)
            modulation = measure.edge_modulation(time, quiet, time, ripple, 2e-9, 22e-9, FIN)
            self.assertAlmostEqual(modulation, amplitude, delta=0.03e-12)

    def test_lock_to_another_input_edge(self):
        time = timeline(24e-9)
        quiet = divided(time)
        for offset in (TIN, -TIN, 2 * TIN, 0.5 * TIN):
            shift = offset + 0.3e-12 * np.sin(2 * math.pi * 50e6 * time)
            ripple = divided(time, delay=30e-12 + shift)
            modulation = measure.edge_modulation(time, quiet, time, ripple, 2e-9, 22e-9, FIN)
            self.assertAlmostEqual(modulation, 0.3e-12, delta=0.03e-12)

    def test_missing_partner_fails(self):
        time = timeline(24e-9)
        with self.assertRaises(measure.MeasureError):
            measure.edge_modulation(time, divided(time), time, np.zeros_like(time), 2e-9, 22e-9, FIN)

    def test_known_modulation_between_uneven_steps(self):
        time = uneven_timeline(24e-9)
        quiet = cml(time)
        ripple = cml(time, delay=32e-12 + 0.1e-12 * np.sin(2 * math.pi * 50e6 * time))
        modulation = measure.edge_modulation(time, quiet, time, ripple, 2e-9, 22e-9, FIN)
        print(f"0.1 ps of modulation between 2 to 5 ps steps reads {1e12 * modulation:.4f} ps")
        self.assertAlmostEqual(modulation, 0.1e-12, delta=0.01e-12)

    def test_crossing_between_uneven_steps(self):
        time = uneven_timeline(4e-9)
        rising, falling = measure.fine_crossings(time, cml(time))

        # cml() crosses zero exactly where the sine does
        output_period = 4 * TIN
        self.assertGreater(len(rising), 10)
        self.assertLess(np.abs(wrapped_offsets(rising - 30e-12, output_period)).max(), 0.005e-12)
        self.assertLess(np.abs(wrapped_offsets(falling - 30e-12 - output_period / 2, output_period)).max(), 0.005e-12)

    def test_largest_deviation_in_both_orders(self):
        time = timeline(24e-9)
        quiet = divided(time)
        first, second = 30e-12 + 33 * 4 * TIN, 30e-12 + 54 * 4 * TIN
        for early, late in ((0.3e-12, -0.2e-12), (-0.2e-12, 0.3e-12)):
            bump = early * np.exp(-((time - first) / 0.1e-9) ** 2) + late * np.exp(-((time - second) / 0.1e-9) ** 2)
            ripple = divided(time, delay=30e-12 + bump)
            modulation = measure.edge_modulation(time, quiet, time, ripple, 2e-9, 22e-9, FIN)
            self.assertAlmostEqual(modulation, 0.3e-12, delta=0.02e-12)

    def test_crossing_at_the_ends_of_a_run(self):
        time = np.array([0.0, 1e-12, 2e-12, 3e-12])
        rising, _ = measure.fine_crossings(time, np.array([-0.1, -0.05, 0.05, 0.1]))
        self.assertAlmostEqual(rising[0], 1.5e-12, delta=1e-16)


class RippleBench(unittest.TestCase):
    def folder(self, lock=0.0, ripple_stop=24e-9, settings="fin = 14e9\nstart = 2e-9\nstop = 22e-9\n"):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "ripple_settings.txt"), "w") as handle:
            handle.write(settings)
        time = uneven_timeline(24e-9)
        quiet = cml(time)
        ripple = cml(time, delay=30e-12 + lock + 0.1e-12 * np.sin(2 * math.pi * 50e6 * time))
        kept = time < ripple_stop
        np.savetxt(os.path.join(folder, "ripple_quiet.txt"), np.column_stack([time, quiet]))
        np.savetxt(os.path.join(folder, "ripple_supply.txt"), np.column_stack([time[kept], ripple[kept]]))
        return folder

    def run_bench(self, folder):
        os.environ["SIGNOFF_DIR"] = folder
        lines = io.StringIO()
        with contextlib.redirect_stdout(lines):
            status = measure.main(["ripple"])
        return status, lines.getvalue()

    def test_bench_prints_the_known_modulation(self):
        status, printed = self.run_bench(self.folder())
        self.assertEqual(status, 0)
        figure = float(printed.split("edge_mod_ps =")[1])
        print(f"ripple bench reads {figure:.4f} ps for 0.1 ps")
        self.assertAlmostEqual(figure, 0.1, delta=0.01)

    def test_copies_on_other_input_edges_fail(self):
        for lock in (TIN, -TIN, 2 * TIN):
            with self.subTest(lock=lock):
                self.assertEqual(self.run_bench(self.folder(lock=lock))[0], 1)

    def test_small_lock_offset_in_both_signs_passes(self):
        for lock in (2e-12, -2e-12):
            with self.subTest(lock=lock):
                self.assertEqual(self.run_bench(self.folder(lock=lock))[0], 0)

    def test_lock_offset_in_both_orders(self):
        time = uneven_timeline(24e-9)
        early, late = cml(time, delay=30e-12), cml(time, delay=30e-12 + TIN)
        self.assertAlmostEqual(measure.lock_offset(time, early, time, late, 2e-9, 22e-9, 4 * TIN), TIN, delta=0.01e-12)
        self.assertAlmostEqual(measure.lock_offset(time, late, time, early, 2e-9, 22e-9, 4 * TIN), -TIN, delta=0.01e-12)

    def test_missing_ripple_copy_fails(self):
        folder = self.folder()
        os.unlink(os.path.join(folder, "ripple_supply.txt"))
        self.assertEqual(self.run_bench(folder)[0], 1)

    def test_garbled_quiet_copy_fails(self):
        folder = self.folder()
        with open(os.path.join(folder, "ripple_quiet.txt"), "a") as handle:
            handle.write("2.4e-08 nan?\n")
        self.assertEqual(self.run_bench(folder)[0], 1)

    def test_garbled_settings_fail(self):
        self.assertEqual(self.run_bench(self.folder(settings="fin = 14e9\nstart 2e-9\nstop = 22e-9\n"))[0], 1)
        self.assertEqual(self.run_bench(self.folder(settings="fin = 14e9\nstop = 22e-9\n"))[0], 1)

    def test_copy_ending_before_the_window_fails(self):
        self.assertEqual(self.run_bench(self.folder(ripple_stop=20e-9))[0], 1)


class Wake(unittest.TestCase):
    fin = 11e9

    def waves(self, output_on=10e-9, ready_at=14e-9, ratio=4, stop=30e-9):
        time = timeline(stop)
        enable = np.where(time > 2e-9, 1.2, 0.0)
        ready = np.where(time > ready_at, 1.2, 0.0) if ready_at else np.zeros_like(time)
        grow = np.clip((time - output_on) / 1e-9, 0, 1)
        output = grow * divided(time, ratio=ratio, amplitude=0.4, frequency=self.fin)
        return time, enable, ready, output

    def times(self, *arguments, **keywords):
        time, enable, ready, output = self.waves(*arguments, **keywords)
        return measure.wake_times(time, enable, ready, output, self.fin, 1.2)

    def test_ready_after_valid_output(self):
        ready_time, valid_time = self.times()
        self.assertAlmostEqual(ready_time, 12e-9, delta=0.01e-9)
        self.assertGreater(valid_time, 8e-9)
        self.assertLess(valid_time, 9.5e-9)

    def test_early_ready_prints_the_window(self):
        ready_time, _ = self.times(output_on=10e-9, ready_at=9e-9)
        self.assertAlmostEqual(ready_time, 30e-9, delta=0.01e-9)

    def test_missing_ready_prints_the_window(self):
        ready_time, _ = self.times(ready_at=None)
        self.assertAlmostEqual(ready_time, 30e-9, delta=0.01e-9)

    def test_wrong_ratio_is_never_valid(self):
        ready_time, valid_time = self.times(ratio=2)
        self.assertAlmostEqual(ready_time, 30e-9, delta=0.01e-9)
        self.assertAlmostEqual(valid_time, 30e-9, delta=0.01e-9)

    def test_weak_half_period_late_moves_validity(self):
        time, enable, ready, output = self.waves(ready_at=26e-9)
        weak = (time > 20e-9) & (time < 20.5e-9)
        output[weak] *= 0.5
        ready_time, valid_time = measure.wake_times(time, enable, ready, output, self.fin, 1.2)
        self.assertGreater(valid_time, 18e-9)
        self.assertAlmostEqual(ready_time, 24e-9, delta=0.01e-9)

    def test_output_stopping_before_the_end_is_not_valid(self):
        time, enable, ready, output = self.waves()
        output[time > 25e-9] = 0.4
        _, valid_time = measure.wake_times(time, enable, ready, output, self.fin, 1.2)
        self.assertAlmostEqual(valid_time, 30e-9, delta=0.01e-9)

    def last_crossing(self, before):
        """Time of the last output crossing of the grown wave before the given time."""
        half = 2 / self.fin
        return 30e-12 + math.floor((before - 30e-12) / half) * half

    def test_window_ending_just_after_a_crossing(self):
        stop = self.last_crossing(30e-9) + 29e-12
        time, enable, ready, output = self.waves(stop=stop)
        ready_time, valid_time = measure.wake_times(time, enable, ready, output, self.fin, 1.2)
        self.assertAlmostEqual(ready_time, 12e-9, delta=0.01e-9)
        self.assertGreater(valid_time, 8e-9)
        self.assertLess(valid_time, 9.5e-9)

    def test_window_ending_just_before_a_crossing(self):
        stop = self.last_crossing(30e-9) + 2 / self.fin - 2e-12
        time, enable, ready, output = self.waves(stop=stop)
        ready_time, valid_time = measure.wake_times(time, enable, ready, output, self.fin, 1.2)
        self.assertAlmostEqual(ready_time, 12e-9, delta=0.01e-9)
        self.assertLess(valid_time, 9.5e-9)

    def test_missing_last_edge_fails(self):
        last = self.last_crossing(28e-9)
        stop = last + 0.6 * 4 / self.fin
        time, enable, ready, output = self.waves(stop=stop)
        held = time > last + 1 / self.fin
        output[held] = output[np.argmax(held)]
        ready_time, valid_time = measure.wake_times(time, enable, ready, output, self.fin, 1.2)
        self.assertAlmostEqual(ready_time, time[-1], delta=0.01e-9)
        self.assertAlmostEqual(valid_time, time[-1], delta=0.01e-9)

    def test_short_last_complete_half_period_fails(self):
        last = self.last_crossing(30e-9)
        time, enable, ready, output = self.waves(stop=last + 29e-12)
        short = (time > last - 2 / self.fin) & (time < last)
        output[short] *= 0.7
        ready_time, valid_time = measure.wake_times(time, enable, ready, output, self.fin, 1.2)
        self.assertAlmostEqual(ready_time, time[-1], delta=0.01e-9)
        self.assertAlmostEqual(valid_time, time[-1], delta=0.01e-9)

    def test_enable_that_never_rises_fails(self):
        time, enable, ready, output = self.waves()
        with self.assertRaises(measure.MeasureError):
            measure.wake_times(time, np.zeros_like(time), ready, output, self.fin, 1.2)


class Parked(unittest.TestCase):
    clock_period = 5e-9

    def waves(self, level=0.15, out_on=20e-9, stop=30e-9):
        time = np.arange(0, stop, 1e-12)
        en_bias = np.where(time > 3e-9, 1.2, 0.0)
        en_out = np.where(time > out_on, 1.2, 0.0) if out_on else np.zeros_like(time)
        differential = level * np.clip((time - 3e-9) / 5e-9, 0, 1)
        running = time > (out_on or stop) + 0.5e-9
        differential[running] = divided(time[running], amplitude=0.4, frequency=11e9)
        common = np.where(time > 3e-9, 2.8, 3.3)
        return time, en_bias, en_out, differential, common

    def level(self, time, en_bias, en_out, differential, common):
        return measure.parked_level(time, en_bias, en_out, differential, common, 1.2, self.clock_period)

    def test_known_parked_level(self):
        parked, common = self.level(*self.waves())
        self.assertAlmostEqual(parked, 0.15, delta=0.0005)
        self.assertAlmostEqual(common, 2.8, delta=0.001)

    def test_smallest_level_in_both_orders(self):
        for first, second in ((0.12, 0.13), (0.13, 0.12)):
            time, en_bias, en_out, differential, common = self.waves()
            differential[(time > 16e-9) & (time < 16.2e-9)] = first
            differential[(time > 18e-9) & (time < 18.2e-9)] = second
            self.assertAlmostEqual(self.level(time, en_bias, en_out, differential, common)[0], 0.12, delta=0.0005)

    def test_dip_before_the_last_clock_period_is_ignored(self):
        time, en_bias, en_out, differential, common = self.waves()
        differential[(time > 14e-9) & (time < 14.2e-9)] = 0.05
        self.assertAlmostEqual(self.level(time, en_bias, en_out, differential, common)[0], 0.15, delta=0.0005)

    def test_sign_flip_fails(self):
        time, en_bias, en_out, differential, common = self.waves()
        differential[(time > 17e-9) & (time <= 20e-9)] = -0.15
        self.assertLess(self.level(time, en_bias, en_out, differential, common)[0], 0)

    def test_wrong_sign_fails(self):
        parked, _ = self.level(*self.waves(level=-0.15))
        self.assertAlmostEqual(parked, -0.15, delta=0.0005)

    def test_missing_en_out_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.level(*self.waves(out_on=None))

    def test_en_out_within_a_clock_period_of_en_bias_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.level(*self.waves(out_on=6e-9))

    def folder(self, level=0.15, out_on=20e-9):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "wake_settings.txt"), "w") as handle:
            handle.write(f"fin = 11e9\nvdig = 1.2\nclock_period = {self.clock_period}\n")
        time, en_bias, en_out, differential, common = self.waves(level, out_on)
        enable = np.where(time > 2e-9, 1.2, 0.0)
        ready = np.where(time > 26e-9, 1.2, 0.0)
        columns = [enable, ready, en_bias, en_out, differential, common]
        np.savetxt(os.path.join(folder, "wake_wave.txt"),
                   np.column_stack([value for column in columns for value in (time, column)]))
        return folder

    def figures(self, folder):
        lines = io.StringIO()
        with contextlib.redirect_stdout(lines):
            measure.wake_figures(folder)
        return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in lines.getvalue().splitlines())
                if value and not name.startswith("note")}

    def test_wake_bench_prints_the_parked_level(self):
        figures = self.figures(self.folder())
        self.assertAlmostEqual(figures["parked_mv"], 150, delta=0.5)
        self.assertAlmostEqual(figures["parked_cm_v"], 2.8, delta=0.001)

    def test_wake_bench_prints_a_wrong_sign_as_zero(self):
        self.assertEqual(self.figures(self.folder(level=-0.15))["parked_mv"], 0)

    def test_wake_bench_without_en_out_exits_nonzero(self):
        os.environ["SIGNOFF_DIR"] = self.folder(out_on=None)
        self.assertEqual(measure.main(["wake"]), 1)

    def test_wake_bench_without_wave_exits_nonzero(self):
        folder = self.folder()
        os.unlink(os.path.join(folder, "wake_wave.txt"))
        os.environ["SIGNOFF_DIR"] = folder
        self.assertEqual(measure.main(["wake"]), 1)

    def test_wake_bench_with_old_wave_exits_nonzero(self):
        folder = self.folder()
        wave = np.loadtxt(os.path.join(folder, "wake_wave.txt"))
        np.savetxt(os.path.join(folder, "wake_wave.txt"), wave[:, :6])
        os.environ["SIGNOFF_DIR"] = folder
        self.assertEqual(measure.main(["wake"]), 1)


class SafeOperatingArea(unittest.TestCase):
    listing = (
        "  1108 : q.xdut.xa.xq1.qnpn13g2 xdut.xa.c1 xdut.xa.b1 xdut.xa.e1 xdut.xa.xq1.s1 xdut.xa.xq1.t xdut.xa.xq1:npn13g2_nx_vbic dtemp=0 m=1\n"
        "  1108 : q.xdut.xa.xq2.qnpn13g2 xdut.xa.c2 xdut.xa.b2 0 xdut.xa.xq2.s1 xdut.xa.xq2.t xdut.xa.xq2:npn13g2_nx_vbic dtemp=0 m=1\n"
        "   822 : n.xdut.xa.xm1.nsg13_hv_nmos xdut.xa.c1 g 0 0 xdut.xa.xm1:sg13g2_hv_nmos_psp w=1e-06\n"
        "  1108 : q.xsweep.xq3.qnpn13g2 c3 b3 e3 xsweep.xq3.s1 xsweep.xq3.t xsweep.xq3:npn13g2_nx_vbic dtemp=0 m=1\n")

    def write(self, content, mode="w"):
        handle = tempfile.NamedTemporaryFile(mode, delete=False)
        handle.write(content)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def raw(self, vectors):
        names = list(vectors)
        points = len(vectors[names[0]])
        header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
        header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
        data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
        return self.write(("\n".join(header) + "\nBinary:\n").encode() + data, "wb")

    def test_terminals_come_from_the_listing(self):
        devices = measure.npn_terminals(self.write(self.listing), "xdut")
        self.assertEqual(devices["q.xdut.xa.xq1.qnpn13g2"], ("xdut.xa.c1", "xdut.xa.b1", "xdut.xa.e1"))
        self.assertEqual(len(devices), 2)
        self.assertEqual(list(measure.npn_terminals(self.write(self.listing), "xsweep")), ["q.xsweep.xq3.qnpn13g2"])

    def test_listing_without_npn_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.npn_terminals(self.write("  1110 : xdut.xm1 a g 0 0 sg13_hv_nmos w=1u\n"), "xdut")

    def test_raw_round_trip(self):
        path = self.raw({"time": np.array([0.0, 1.0, 2.0]), "xdut.xa.c1": np.array([3.0, 3.1, 3.2])})
        vectors = measure.read_raw(path)
        self.assertEqual(list(vectors["xdut.xa.c1"]), [3.0, 3.1, 3.2])

    def test_truncated_raw_fails(self):
        path = self.raw({"time": np.array([0.0, 1.0, 2.0]), "a": np.array([3.0, 3.1, 3.2])})
        with open(path, "rb") as handle:
            content = handle.read()
        with open(path, "wb") as handle:
            handle.write(content[:-8])
        with self.assertRaises(measure.MeasureError):
            measure.read_raw(path)

    def test_worst_device_in_both_orders(self):
        devices = measure.npn_terminals(self.write(self.listing), "xdut")
        time = np.arange(4.0)
        for high, low in ((1.5, 1.2), (1.2, 1.5)):
            vectors = {"time": time, "xdut.xa.c1": np.full(4, high + 1.0), "xdut.xa.b1": np.full(4, 2.0),
                       "xdut.xa.e1": np.full(4, 1.0), "xdut.xa.c2": np.full(4, low), "xdut.xa.b2": np.full(4, 0.5)}
            (vce, vce_device), (vcb, _) = measure.stress(vectors, devices, np.ones(4, dtype=bool), "test")
            self.assertAlmostEqual(vce, 1.5)
            self.assertEqual(vce_device, "q.xdut.xa.xq1.qnpn13g2" if high > low else "q.xdut.xa.xq2.qnpn13g2")
            self.assertAlmostEqual(vcb, max(high - 1.0, low - 0.5))

    def test_vce_outside_the_window_is_ignored(self):
        devices = measure.npn_terminals(self.write(self.listing), "xdut")
        vectors = {"xdut.xa.c1": np.array([3.0, 1.2]), "xdut.xa.b1": np.zeros(2), "xdut.xa.e1": np.zeros(2),
                   "xdut.xa.c2": np.zeros(2), "xdut.xa.b2": np.zeros(2)}
        (vce, _), (vcb, _) = measure.stress(vectors, devices, np.array([False, True]), "test")
        self.assertAlmostEqual(vce, 1.2)
        self.assertAlmostEqual(vcb, 3.0)

    def test_missing_node_fails(self):
        devices = measure.npn_terminals(self.write(self.listing), "xdut")
        with self.assertRaises(measure.MeasureError):
            measure.stress({"xdut.xa.c1": np.zeros(2)}, devices, np.ones(2, dtype=bool), "test")

    def test_window_waits_for_the_supply_to_settle(self):
        time = np.arange(0, 100e-9, 0.1e-9)
        supply = np.where((time > 5e-9) & (time < 70e-9), 20e-3, 1e-6)
        window, end, idle = measure.stress_window(time, supply, 5e-9, 42e-9)
        self.assertAlmostEqual(end, 70e-9, delta=0.2e-9)
        supply = np.where((time > 5e-9) & (time < 45e-9), 20e-3, 1e-6)
        window, end, idle = measure.stress_window(time, supply, 5e-9, 42e-9)
        self.assertAlmostEqual(end, 62e-9, delta=0.2e-9)
        self.assertAlmostEqual(idle, 1e-6)

    def test_supply_that_never_returns_fails(self):
        time = np.arange(0, 100e-9, 0.1e-9)
        supply = np.where(time > 5e-9, 19e-3, 1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.stress_window(time, supply, 5e-9, 42e-9)

    def test_soa_bench_with_a_supply_that_never_returns_exits_nonzero(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        time = np.arange(0, 60e-9, 1e-12)
        output = divided(time, frequency=17e9)
        vectors = {"time": time, "i(vcc)": np.where(time > 4e-9, -19e-3, -1e-6), "outp": output / 2, "outn": -output / 2,
                   "vcc": np.full(len(time), 3.6), "g": np.zeros(len(time)),
                   "xdut.xa.c1": np.full(len(time), 3.6), "xdut.xa.b1": np.full(len(time), 2.9),
                   "xdut.xa.e1": np.full(len(time), 2.1), "xdut.xa.c2": np.full(len(time), 2.1),
                   "xdut.xa.b2": np.full(len(time), 1.2), "c3": np.full(len(time), 4.5),
                   "b3": np.full(len(time), 2.9), "e3": np.full(len(time), 2.1)}
        macro, sweep = os.path.join(folder, "macro"), os.path.join(folder, "sweep")
        os.makedirs(macro)
        os.makedirs(sweep)
        shutil.copy(self.raw(vectors), os.path.join(macro, "soa_tran.raw"))
        shutil.copy(self.raw(vectors), os.path.join(sweep, "sweep_tran.raw"))
        for name in ("soa_listing.txt", "sweep_listing.txt"):
            with open(os.path.join(macro if name.startswith("soa") else sweep, name), "w") as handle:
                handle.write(self.listing)
        with open(os.path.join(macro, "soa_settings.txt"), "w") as handle:
            handle.write("fin = 17e9\nbias_on = 4e-9\nout_on = 20e-9\nall_off = 36e-9\noperate = 30e-9\nperiods = 12\n")
        with open(os.path.join(sweep, "sweep_settings.txt"), "w") as handle:
            handle.write("sweep_from = 5e-9\n")
        os.environ["SIGNOFF_DIR"] = folder
        self.assertEqual(measure.main(["soa"]), 1)
        vectors["i(vcc)"] = np.where((time > 4e-9) & (time < 40e-9), -19e-3, -1e-6)
        shutil.copy(self.raw(vectors), os.path.join(macro, "soa_tran.raw"))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(measure.main(["soa"]), 0)
        self.assertIn("vce_max_v = 2.4000", output.getvalue())  # the swept stage, over the macro's 2.1 V
        self.assertIn("vcb_max_v = 1.6000", output.getvalue())
        # the swept stage's run missing must fail, not read as no stress
        os.unlink(os.path.join(sweep, "sweep_tran.raw"))
        self.assertEqual(measure.main(["soa"]), 1)

    def test_run_shorter_than_the_window_fails(self):
        time = np.arange(0, 55e-9, 0.1e-9)
        supply = np.where((time > 5e-9) & (time < 45e-9), 20e-3, 1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.stress_window(time, supply, 5e-9, 42e-9)


class MacroOverstress(unittest.TestCase):
    listing = (
        "  1108 : q.xdut.xa.xq1.qnpn13g2 xdut.xa.c1 xdut.xa.b1 xdut.xa.e1 xdut.xa.xq1.s1 xdut.xa.xq1.t xdut.xa.xq1:npn13g2_nx_vbic dtemp=0 m=1\n"
        "  1108 : q.xdut.xa.xq2.qnpn13g2 xdut.xa.c2 xdut.xa.b2 0 xdut.xa.xq2.s1 xdut.xa.xq2.t xdut.xa.xq2:npn13g2_nx_vbic dtemp=0 m=1\n"
        "  1110 : r.xdut.xa.xq1.rt xdut.xa.xq1.t 0 r=1e9\n"
        "   822 : n.xdut.xa.xm1.nsg13_hv_nmos xdut.xa.d1 xdut.xa.g1 0 0 xdut.xa.xm1:sg13g2_hv_nmos_psp w=1e-06\n"
        "   823 : n.xdut.xa.xm2.nsg13_hv_pmos xdut.xa.d2 xdut.xa.g1 vcc vcc xdut.xa.xm2:sg13g2_hv_pmos_psp w=1e-06\n"
        "  1472 : c.xdut.xa.xc1.c1 xdut.xa.xc1.1 vdig cmim_core l=1e-05 w=1e-05\n"
        "  1110 : r.xother.r1 a 0 r=1\n")

    def devices(self):
        handle = tempfile.NamedTemporaryFile("w", delete=False)
        handle.write(self.listing)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return measure.listing_devices(handle.name, "xdut")

    def vectors(self, **values):
        """Every node at a safe level, VCC ramping over the first two of five points, with the given overrides."""
        vcc = np.array([0.0, 1.8, 3.6, 3.6, 3.6])
        base = {"time": np.arange(5) * 1e-9, "vcc": vcc, "vdig": np.full(5, 1.2), "xdut.xa.c1": vcc - 0.5, "xdut.xa.b1": vcc - 1.0,
                "xdut.xa.e1": vcc - 1.9, "xdut.xa.c2": np.full(5, 1.0), "xdut.xa.b2": np.full(5, 0.8),
                "xdut.xa.d1": np.full(5, 1.0), "xdut.xa.g1": np.full(5, 1.0), "xdut.xa.d2": np.full(5, 3.0),
                "@q.xdut.xa.xq1.qnpn13g2[ie]": np.full(5, -1e-3), "@q.xdut.xa.xq2.qnpn13g2[ie]": np.full(5, -1e-3)}
        base.update({name.replace("__", "."): np.asarray(value, dtype=float) for name, value in values.items()})
        return base

    def test_nodes_leave_out_ground_and_kit_inner_nodes(self):
        nodes = measure.circuit_nodes(self.devices(), "xdut")
        self.assertIn("xdut.xa.c1", nodes)
        self.assertIn("vcc", nodes)
        for node in ("0", "xdut.xa.xq1.t", "xdut.xa.xq1.s1", "xdut.xa.xc1.1", "a", "cmim_core"):
            self.assertNotIn(node, nodes)

    def test_save_cards_hold_every_vector(self):
        cards = measure.save_cards([f"v(n{index})" for index in range(20)])
        self.assertTrue(cards.startswith(".save v(n0)"))
        self.assertEqual(sum(line.count("v(") for line in cards.splitlines()), 20)
        self.assertTrue(all(line.startswith(("+ ", ".save ")) for line in cards.splitlines()))

    def test_node_above_vcc_in_both_orders(self):
        for first, second in ((0.45, 0.2), (0.2, 0.45)):
            vectors = self.vectors(xdut__xa__c1=[0, 1.8, 3.6 + first, 3.6, 3.6], xdut__xa__d2=[0, 0, 3.0, 3.6 + second, 3.0])
            (above, node), _, _ = measure.overstress(vectors, self.devices(), "xdut", np.ones(5, dtype=bool), "test")
            self.assertAlmostEqual(above, 0.45)
            self.assertEqual(node, "xdut.xa.c1" if first > second else "xdut.xa.d2")

    def test_vdig_above_a_ramping_vcc_is_not_counted(self):
        (above, node), _, _ = measure.overstress(self.vectors(), self.devices(), "xdut", np.ones(5, dtype=bool), "test")
        self.assertAlmostEqual(above, 0.0)
        vectors = self.vectors(vdig=[1.2, 1.2, 1.2, 4.0, 1.2])
        (above, node), _, _ = measure.overstress(vectors, self.devices(), "xdut", np.ones(5, dtype=bool), "test")
        self.assertAlmostEqual(above, 0.4)
        self.assertEqual(node, "vdig")

    def test_hv_junction_of_nmos_and_pmos_in_both_orders(self):
        for nmos, pmos in ((4.5, 3.0), (3.0, -0.5)):
            vectors = self.vectors(xdut__xa__d1=[0, 0, nmos, 1.0, 1.0], xdut__xa__d2=[0, 0, pmos, 3.0, 3.0])
            _, (junction, device), _ = measure.overstress(vectors, self.devices(), "xdut", np.ones(5, dtype=bool), "test")
            if nmos == 4.5:
                self.assertAlmostEqual(junction, 4.5)
                self.assertIn("xm1", device)
            else:
                self.assertAlmostEqual(junction, 4.1)
                self.assertIn("xm2", device)

    def test_reverse_emitter_base(self):
        vectors = self.vectors(xdut__xa__e1=[-1.9, -0.1, 3.5, 1.7, 1.7])
        _, _, (reverse, device) = measure.overstress(vectors, self.devices(), "xdut", np.ones(5, dtype=bool), "test")
        self.assertAlmostEqual(reverse, 0.9)
        self.assertIn("xq1", device)

    def test_biased_vce_skips_a_starved_device_in_both_orders(self):
        for starved in ("xq1", "xq2"):
            vectors = self.vectors(xdut__xa__c1=[0, 1.8, 3.6, 3.6, 3.6], xdut__xa__e1=[0, 0, 1.7, 1.7, 1.7],
                                   xdut__xa__c2=[0, 1.8, 1.9, 1.9, 1.9])
            vectors[f"@q.xdut.xa.{starved}.qnpn13g2[ie]"] = np.array([0, -1e-9, -1e-9, -1e-9, -1e-9])
            vce, device = measure.biased_vce(vectors, self.devices(), np.ones(5, dtype=bool), 1e-6, 1e-12, "test")
            self.assertAlmostEqual(vce, 1.9 if starved == "xq1" else 1.9)
            self.assertNotIn(starved, device)
            self.assertAlmostEqual(measure.biased_vce(vectors, self.devices(), np.ones(5, dtype=bool), 1e-12, 1e-12, "test")[0], 1.9)

    def test_biased_vce_takes_the_higher_of_two_biased_devices(self):
        vectors = self.vectors(xdut__xa__c1=[0, 1.8, 3.6, 3.6, 3.6], xdut__xa__e1=[0, 0, 1.7, 1.7, 1.7])
        vce, device = measure.biased_vce(vectors, self.devices(), np.ones(5, dtype=bool), 1e-6, 1e-12, "test")
        self.assertAlmostEqual(vce, 1.9)
        self.assertIn("xq1", device)

    def test_running_mean_cancels_a_whole_number_of_periods(self):
        time = uneven_timeline(2e-9)
        charge = 10e-6 * np.sin(2 * math.pi * 17e9 * time)
        mean = measure.running_mean(time, charge + 3e-6, 4 / 17e9)
        middle = (time > 0.3e-9) & (time < 1.7e-9)
        self.assertLess(np.abs(mean[middle] - 3e-6).max(), 0.1e-6)
        self.assertAlmostEqual(float(measure.running_mean(time, np.full(len(time), 2e-6), 1e-10)[len(time) // 2]), 2e-6)

    def test_input_charge_current_does_not_bias_a_device(self):
        time = uneven_timeline(2e-9)
        vectors = {name: np.interp(time, np.arange(5) * 1e-9 * 0.5, value) for name, value in self.vectors().items() if name != "time"}
        vectors["time"] = time
        vectors["xdut.xa.c1"] = np.full(len(time), 3.6)
        vectors["xdut.xa.e1"] = np.full(len(time), 1.0)
        vectors["@q.xdut.xa.xq1.qnpn13g2[ie]"] = 10e-6 * np.sin(2 * math.pi * 17e9 * time)
        vce, device = measure.biased_vce(vectors, self.devices(), time > 0.3e-9, 1e-6, 4 / 17e9, "test")
        self.assertNotIn("xq1", device)
        vectors["@q.xdut.xa.xq1.qnpn13g2[ie]"] -= 2e-6
        vce, device = measure.biased_vce(vectors, self.devices(), time > 0.3e-9, 1e-6, 4 / 17e9, "test")
        self.assertIn("xq1", device)
        self.assertAlmostEqual(vce, 2.6)

    def test_missing_current_or_node_fails(self):
        vectors = self.vectors()
        del vectors["@q.xdut.xa.xq2.qnpn13g2[ie]"]
        with self.assertRaises(measure.MeasureError):
            measure.biased_vce(vectors, self.devices(), np.ones(5, dtype=bool), 1e-6, 1e-12, "test")
        vectors = self.vectors()
        del vectors["xdut.xa.d2"]
        with self.assertRaises(measure.MeasureError):
            measure.overstress(vectors, self.devices(), "xdut", np.ones(5, dtype=bool), "test")

    def test_listing_without_the_prefix_fails(self):
        handle = tempfile.NamedTemporaryFile("w", delete=False)
        handle.write("  1110 : r.xother.r1 a 0 r=1\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(measure.MeasureError):
            measure.listing_devices(handle.name, "xdut")


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_wrdata(self):
        path = self.write("0 1 0 2\n1e-12 3 1e-12 4\n")
        time, (first, second) = measure.read_wrdata(path, 2)
        self.assertEqual(list(first), [1, 3])
        self.assertEqual(list(second), [2, 4])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata("/nonexistent/sim_wave.txt", 2)

    def test_garbled_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write("0 1 0 2\n1e-12 x 1e-12 4\n"), 2)

    def test_short_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write("0 1 0 2\n1e-12 3\n"), 2)

    def test_time_going_back_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write("1e-12 1 1e-12 2\n0 3 0 4\n"), 2)

    def test_missing_setting_fails(self):
        folder = tempfile.mkdtemp()
        with open(os.path.join(folder, "sim_settings.txt"), "w") as handle:
            handle.write("fin = 14e9\nstart = 2e-9\n")
        with self.assertRaises(measure.MeasureError):
            measure.sim_figures(folder)

    def test_bench_without_output_exits_nonzero(self):
        folder = tempfile.mkdtemp()
        os.environ["SIGNOFF_DIR"] = folder
        self.assertEqual(measure.main(["sim"]), 1)


class Toggle(unittest.TestCase):
    def folder(self, output):
        folder = tempfile.mkdtemp()
        with open(os.path.join(folder, "toggle_settings.txt"), "w") as handle:
            handle.write(f"fin = {FIN}\nstart = 2e-9\nperiods = 24\n")
        if output:
            time = timeline()
            np.savetxt(os.path.join(folder, "toggle_wave.txt"), np.column_stack([time, clock(time), time, output(time)]))
        return folder

    def figures(self, folder):
        lines = io.StringIO()
        with contextlib.redirect_stdout(lines):
            measure.toggle_figures(folder)
        return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in lines.getvalue().splitlines()) if value}

    def test_exact_divide_by_two(self):
        figures = self.figures(self.folder(lambda time: divided(time, ratio=2, amplitude=0.3)))
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["swing_mv"], 300, delta=2)
        self.assertAlmostEqual(figures["delay_ps"], 30, delta=0.5)

    def test_divide_by_four_is_caught(self):
        figures = self.figures(self.folder(lambda time: divided(time, ratio=4)))
        self.assertEqual(figures["errors"], 24)

    def test_missing_wave_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.toggle_figures(self.folder(None))

    def test_empty_folder_exits_nonzero(self):
        os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp()
        self.assertEqual(measure.main(["toggle"]), 1)


# run with a closing count line
if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
