#!/usr/bin/env python3
"""Known answers of the real-number model."""

import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
ENABLE_NS = 1.0
failures = 0


def check(name, passed, detail):
    global failures
    print(f"test_model.py: {name}: {'ok' if passed else 'FAILED'} ({detail})", flush=True)
    if not passed:
        failures += 1


def run(work, parameters, frequency_ghz=14.0, amplitude=0.25, window_ns=20.0):
    """Run the model testbench; return time, differential output and supply current, or None if it failed."""
    wave = os.path.join(work, "wave.txt")
    program = os.path.join(work, "tb.vvp")
    if os.path.exists(wave):
        os.remove(wave)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", program,
                    f'-Pmodel_wake_tb.PARAMETERS="{os.path.join(CASES, parameters)}"', f'-Pmodel_wake_tb.WAVE="{wave}"',
                    f"-Pmodel_wake_tb.FREQUENCY_GHZ={frequency_ghz}", f"-Pmodel_wake_tb.AMPLITUDE_V={amplitude}",
                    f"-Pmodel_wake_tb.ENABLE_NS={ENABLE_NS}", f"-Pmodel_wake_tb.WINDOW_NS={window_ns}",
                    os.path.join(ROOT, "rtl", "misard_model.sv"), os.path.join(ROOT, "bench", "model", "model_wake_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
    if result.returncode != 0 or "model_wake_tb: done" not in result.stdout:
        return None
    data = np.loadtxt(wave)
    return data[:, 0], data[:, 2], data[:, 3], data[:, 4], result.stdout + result.stderr


def at(time, signal, when_ns):
    return float(signal[np.searchsorted(time, when_ns * 1e-9)])


def main():
    with tempfile.TemporaryDirectory() as work:
        # Wake up: bias 5 ns, then the slower of divider (1 ns) and buffer (2 ns)
        time, output, supply, common_mode, _ = run(work, "known.params", frequency_ghz=11.0)
        valid = measure.valid_from(time, output, 11e9, ENABLE_NS * 1e-9)
        wake = None if valid is None else 1e9 * valid - ENABLE_NS
        check("wake-up, buffer slowest", wake is not None and 7.0 <= wake <= 7.0 + 0.5 / 2.75, f"{wake} ns, 7.0 to 7.18 expected")

        # Levels in sleep, before the park, parked by the resistor alone, during the tail's rise and running
        # The park starts 0.5 ns after enable, and the tail 2 ns after it with a 1 ns time constant. The
        # model recomputes the rise every 20 ps, so a reading may lag by up to 2 mV there.
        rising = lambda since_ns, start, final: final + (start - final) * np.exp(-(since_ns - 2.0))
        for label, when_ns, differential, level, tolerance in (
                ("asleep", 0.5, 0.0, 3.3, 1e-9),
                ("before the park", 1.4, 0.0, 3.3, 1e-9),
                ("park resistor alone", 2.0, -0.05, 3.2, 1e-9),
                ("park resistor, just before the tail", 2.95, -0.05, 3.2, 1e-9),
                ("one time constant into the tail", 4.0, rising(3.0, -0.05, -0.15), rising(3.0, 3.2, 3.0), 2e-3),
                ("bias settled, groups settling", 6.5, rising(5.5, -0.05, -0.15), rising(5.5, 3.2, 3.0), 2e-3),
                ("running", 12.0, None, 2.9, 1e-9)):
            found = at(time, output, when_ns), at(time, common_mode, when_ns)
            wanted = abs(found[0]) - 0.4 if differential is None else found[0] - differential
            check(f"levels {label}", abs(wanted) < tolerance and abs(found[1] - level) < tolerance,
                  f"{found[0]:.4f} V differential about {found[1]:.4f} V, "
                  f"{f'{differential:.4f}' if differential is not None else '+-0.4'} about {level:.4f} expected")

        # Park again after en_bias drops, with the first pulse's tail falling due at the second rise
        program = os.path.join(work, "park.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", program,
                        f'-Ppark_tb.PARAMETERS="{os.path.join(CASES, "known.params")}"',
                        os.path.join(ROOT, "rtl", "misard_model.sv"), os.path.join(CASES, "park_tb.sv")],
                       check=True)
        printed = subprocess.run(["vvp", "-n", program], capture_output=True, text=True).stdout
        found = {float(moment): float(value) for moment, value in re.findall(r"^at ([\d.]+) ns: (\S+)$", printed, re.MULTILINE)}
        for when_ns, wanted in ((3.4, 0.0), (3.6, -0.05), (6.0, rising(3.0, -0.05, -0.15)), (6.5, rising(3.5, -0.05, -0.15)),
                                (6.6, 0.0)):
            value = found.get(when_ns)
            check(f"park after a dropped en_bias, {when_ns} ns", value is not None and abs(value - wanted) < 1e-3,
                  f"{value} V, {wanted:.4f} expected")

        # Sequencer idle current only while every enable is low
        check("sleep current", abs(at(time, supply, 0.5) - 4e-6) < 1e-12, f"{1e6 * at(time, supply, 0.5):.4f} uA, 4 expected")
        time, output, _, _, _ = run(work, "later_divider.params", frequency_ghz=11.0)
        valid = measure.valid_from(time, output, 11e9, ENABLE_NS * 1e-9)
        wake = None if valid is None else 1e9 * valid - ENABLE_NS
        check("wake-up, divider slowest", wake is not None and 8.0 <= wake <= 8.0 + 0.5 / 2.75, f"{wake} ns, 8.0 to 8.18 expected")

        # Supply current of all three groups, and the swing
        check("supply current", abs(supply[-1] - 32.001e-3) < 1e-6, f"{1e3 * supply[-1]:.4f} mA, 32.001 expected")
        check("swing", abs(np.abs(output[-1]) - 0.4) < 1e-9, f"{np.abs(output[-1])} V, 0.4 expected")

        # Divide a 14 GHz input by 4 with each delay
        # The input sine rises through zero at whole input periods, so each output
        # edge lies half an input period plus the delay after one
        for parameters, delay_ps in (("known.params", 50.0), ("later_divider.params", 20.0)):
            time, output, _, _, _ = run(work, parameters)
            rising, falling = measure.crossings(time, output)
            rising = rising[rising > 12e-9]
            period = float(np.median(np.diff(rising)))
            check(f"divide by 4, {parameters}", abs(period - 4 / 14e9) < 2e-12, f"{1e12 * period:.2f} ps, 285.71 expected")
            edges = np.concatenate([rising, falling[falling > 12e-9]])
            lag = float(np.median(edges % (1 / 14e9)))
            wanted = (0.5 / 14e9 + delay_ps * 1e-12) % (1 / 14e9)
            check(f"delay from the falling input crossing, {parameters}", abs(lag - wanted) < 3e-12,
                  f"{1e12 * lag:.2f} ps, {1e12 * wanted:.2f} expected")

        # Run free below the sensitivity and outside the table
        for label, frequency, amplitude in (("below the sensitivity", 14.0, 0.015), ("above the table", 20.0, 0.25),
                                            ("below the table", 9.0, 0.25)):
            time, output, _, _, printed = run(work, "known.params", frequency_ghz=frequency, amplitude=amplitude)
            rising, _ = measure.crossings(time, output)
            rising = rising[rising > 12e-9]
            period = float(np.median(np.diff(rising))) if len(rising) > 2 else float("nan")
            check(f"free run {label}", abs(period - 1 / 8e9) < 2e-12, f"{1e12 * period:.2f} ps, 125.00 expected")
            warnings = printed.count("outside the sensitivity table")
            outside = label != "below the sensitivity"
            check(f"table warning {label}", warnings == (1 if outside else 0),
                  f"{warnings} warnings, {1 if outside else 0} expected")

        # Divide outside 11 to 17 GHz where the table reaches, with no warning
        for frequency in (9.0, 20.0, 24.0):
            time, output, _, _, printed = run(work, "wide_band.params", frequency_ghz=frequency)
            rising, _ = measure.crossings(time, output)
            rising = rising[rising > 12e-9]
            period = float(np.median(np.diff(rising))) if len(rising) > 2 else float("nan")
            warned = "outside the sensitivity table" in printed
            check(f"divide at {frequency:g} GHz in a wide table", abs(period - 4 / (frequency * 1e9)) < 2e-12 and not warned,
                  f"{1e12 * period:.2f} ps, {4e3 / frequency:.2f} expected, warning {warned}")

        # Divide just above the sensitivity, interpolated between 14 and 17 GHz (30 mV at 15.5 GHz)
        for amplitude, divides in ((0.032, True), (0.028, False)):
            time, output, _, _, _ = run(work, "known.params", frequency_ghz=15.5, amplitude=amplitude)
            rising, _ = measure.crossings(time, output)
            rising = rising[rising > 12e-9]
            period = float(np.median(np.diff(rising)))
            wanted = 4 / 15.5e9 if divides else 1 / 8e9
            check(f"interpolated sensitivity at {1e3 * amplitude:.0f} mV", abs(period - wanted) < 2e-12,
                  f"{1e12 * period:.2f} ps, {1e12 * wanted:.2f} expected")

        # Refuse missing, garbled and unsorted parameters
        for parameters in ("missing_figure.params", "duplicate.params", "garbled.params", "unsorted.params",
                           "missing_parked.params", "garbled_parked.params", "parked_order.params", "no_such_file.params"):
            check(f"refuses {parameters}", run(work, parameters, window_ns=2.0) is None, "the run must stop")

    print(f"test_model.py: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
