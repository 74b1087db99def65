#!/usr/bin/env python3
"""Known answers of the real-number model."""

import os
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
    return data[:, 0], data[:, 2], data[:, 3]


def main():
    with tempfile.TemporaryDirectory() as work:
        # Wake up: bias 5 ns, then the slower of divider (1 ns) and buffer (2 ns)
        time, output, supply = run(work, "known.params", frequency_ghz=11.0)
        valid = measure.valid_from(time, output, 11e9, ENABLE_NS * 1e-9)
        wake = None if valid is None else 1e9 * valid - ENABLE_NS
        check("wake-up, buffer slowest", wake is not None and 7.0 <= wake <= 7.0 + 0.5 / 2.75, f"{wake} ns, 7.0 to 7.18 expected")
        time, output, _ = run(work, "later_divider.params", frequency_ghz=11.0)
        valid = measure.valid_from(time, output, 11e9, ENABLE_NS * 1e-9)
        wake = None if valid is None else 1e9 * valid - ENABLE_NS
        check("wake-up, divider slowest", wake is not None and 8.0 <= wake <= 8.0 + 0.5 / 2.75, f"{wake} ns, 8.0 to 8.18 expected")

        # Supply current of all three groups, and the swing
        check("supply current", abs(supply[-1] - 32.001e-3) < 1e-6, f"{1e3 * supply[-1]:.4f} mA, 32.001 expected")
        check("swing", abs(np.abs(output[-1]) - 0.4) < 1e-9, f"{np.abs(output[-1])} V, 0.4 expected")

        # Divide a 14 GHz input by 4 with each delay
        for parameters, delay_ps in (("known.params", 50.0), ("later_divider.params", 20.0)):
            time, output, _ = run(work, parameters)
            rising, falling = measure.crossings(time, output)
            rising = rising[rising > 12e-9]
            period = float(np.median(np.diff(rising)))
            check(f"divide by 4, {parameters}", abs(period - 4 / 14e9) < 2e-12, f"{1e12 * period:.2f} ps, 285.71 expected")
            edges = np.concatenate([rising, falling[falling > 12e-9]])
            lag = float(np.median(edges % (1 / 14e9)))
            check(f"delay, {parameters}", abs(lag - delay_ps * 1e-12) < 3e-12, f"{1e12 * lag:.2f} ps, {delay_ps} expected")

        # Run free below the sensitivity and outside the table
        for label, frequency, amplitude in (("below the sensitivity", 14.0, 0.015), ("above the table", 20.0, 0.25),
                                            ("below the table", 9.0, 0.25)):
            time, output, _ = run(work, "known.params", frequency_ghz=frequency, amplitude=amplitude)
            rising, _ = measure.crossings(time, output)
            rising = rising[rising > 12e-9]
            period = float(np.median(np.diff(rising))) if len(rising) > 2 else float("nan")
            check(f"free run {label}", abs(period - 1 / 8e9) < 2e-12, f"{1e12 * period:.2f} ps, 125.00 expected")

        # Divide just above the sensitivity, interpolated between 14 and 17 GHz (30 mV at 15.5 GHz)
        for amplitude, divides in ((0.032, True), (0.028, False)):
            time, output, _ = run(work, "known.params", frequency_ghz=15.5, amplitude=amplitude)
            rising, _ = measure.crossings(time, output)
            rising = rising[rising > 12e-9]
            period = float(np.median(np.diff(rising)))
            wanted = 4 / 15.5e9 if divides else 1 / 8e9
            check(f"interpolated sensitivity at {1e3 * amplitude:.0f} mV", abs(period - wanted) < 2e-12,
                  f"{1e12 * period:.2f} ps, {1e12 * wanted:.2f} expected")

        # Refuse missing, garbled and unsorted parameters
        for parameters in ("missing_figure.params", "duplicate.params", "garbled.params", "unsorted.params",
                       "no_such_file.params"):
            check(f"refuses {parameters}", run(work, parameters, window_ns=2.0) is None, "the run must stop")

    print(f"test_model.py: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
