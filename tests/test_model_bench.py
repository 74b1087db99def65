#!/usr/bin/env python3
"""Known answers of the model bench's measurements."""

import os
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")

failures = 0


def check(name, passed, detail):
    global failures
    print(f"test_model_bench.py: {name}: {'ok' if passed else 'FAILED'} ({detail})", flush=True)
    if not passed:
        failures += 1


def raises(function, *arguments):
    try:
        function(*arguments)
    except (MeasureError, model_bench.RunFailed):
        return True
    return False


def main():
    time = np.arange(0, 20e-9, 1e-12)

    # Settle an exponential: 2 percent of 1 V from 1 ns with tau 1 ns is ln(50) ns
    rising = np.where(time < 1e-9, 0.0, 1 - np.exp(-(time - 1e-9) / 1e-9))
    settle = model_bench.settle_time(time, rising, 1e-9)
    check("settle time", abs(settle - np.log(50) * 1e-9) < 5e-12, f"{1e9 * settle:.4f} ns, 3.912 expected")
    falling = np.where(time < 1e-9, 3.0, 1 + 2 * np.exp(-(time - 1e-9) / 1e-9))
    settle = model_bench.settle_time(time, falling, 1e-9)
    check("settle time from above", abs(settle - np.log(100) * 1e-9) < 5e-12, f"{1e9 * settle:.4f} ns, 4.605 expected")
    ramp = time / time[-1]
    check("unsettled signal refused", raises(model_bench.settle_time, time, ramp, 0.0), "a ramp never settles")

    # Add the lags of a chain, each stage behind its driver
    frequency = 11e9
    lags = (10e-12, 15e-12, 25e-12, 40e-12)
    stages = [np.sin(2 * np.pi * frequency * time)]
    total = 0.0
    for ratio, lag in zip((1, 2, 4, 4), lags):
        total += lag
        stages.append(np.sign(np.sin(2 * np.pi * frequency / ratio * (time - total))))
    delay = model_bench.chain_delay(time, stages, 5e-9, 15e-9)
    check("chain delay", abs(delay - sum(lags)) < 2e-12, f"{1e12 * delay:.2f} ps, 90.00 expected")
    reversed_delay = model_bench.chain_delay(time, [stages[0], stages[1]], 5e-9, 15e-9)
    check("single stage delay", abs(reversed_delay - lags[0]) < 2e-12, f"{1e12 * reversed_delay:.2f} ps, 10.00 expected")
    check("chain without edges refused", raises(model_bench.chain_delay, time, [stages[0], np.ones_like(time)], 5e-9, 15e-9),
          "a flat output has no edge")

    # Average delays on the circle of one input period, both sides of an input crossing
    frequency = 11e9
    period = 1 / frequency
    for lag in (20e-12, period - 0.3e-12):
        source = np.sin(2 * np.pi * frequency * time)
        output = np.sign(np.sin(2 * np.pi * frequency / 4 * (time - lag)))
        delay = model_bench.circular_delay(time, source, output, 5e-9, 15e-9, frequency)
        check(f"circular delay of {1e12 * lag:.1f} ps", model_bench.delay_difference(delay, lag, frequency) < 1e-12,
              f"{1e12 * delay:.2f} ps")
    for first, second in ((90.6e-12, 0.2e-12), (0.2e-12, 90.6e-12)):
        difference = model_bench.delay_difference(first, second, frequency)
        check(f"delay difference across the wrap, {1e12 * first:.1f} against {1e12 * second:.1f} ps",
              abs(difference - (period - 90.4e-12)) < 1e-15, f"{1e12 * difference:.3f} ps, {1e12 * (period - 90.4e-12):.3f} expected")
    swapped = model_bench.delay_difference(20e-12 + period / 2, 20e-12, frequency)
    check("swapped edge is half a period off", abs(swapped - period / 2) < 1e-15, f"{1e12 * swapped:.2f} ps")
    check("delay without edges refused",
          raises(model_bench.circular_delay, time, np.sin(2 * np.pi * frequency * time), np.ones_like(time), 5e-9, 15e-9, frequency),
          "a flat output has no edge")

    # Read a free-running frequency, and zero for a quiet output
    free = np.sin(2 * np.pi * 9e9 * time)
    measured = model_bench.free_run_frequency(time, free, 2e-9)
    check("free-running frequency", abs(measured - 9e9) < 1e6, f"{measured / 1e9:.4f} GHz, 9 expected")
    quiet = 1e-3 * np.sin(2 * np.pi * 9e9 * time)
    check("quiet output", model_bench.free_run_frequency(time, quiet, 2e-9) == 0.0, "0 expected")

    # Take the final swing as the median of the last half-period peaks
    growing = np.minimum(time / 10e-9, 1.0) * 0.4 * np.sin(2 * np.pi * 2.75e9 * time)
    swing = model_bench.final_swing(time, growing)
    check("final swing", abs(swing - 0.4) < 2e-3, f"{swing:.4f} V, 0.4 expected")

    # Bisect a threshold of 50 mV between 10 and 400 mV
    found = model_bench.bisect(lambda amplitude: amplitude >= 0.05)
    check("bisection", 0.05 <= found <= 0.05 * 1.06, f"{1e3 * found:.2f} mV, 50 to 53 expected")
    found = model_bench.bisect(lambda amplitude: amplitude >= 0.2)
    check("bisection, high threshold", 0.2 <= found <= 0.2 * 1.06, f"{1e3 * found:.2f} mV, 200 to 212 expected")
    check("no division refused", raises(model_bench.bisect, lambda amplitude: False), "nothing divides")

    # Place the staged run's enables 10 ns after a slow core current, never before the deck's own times
    timing = model_bench.staged_timing(21.8)
    check("staged timing after a slow bias", timing["div_on"] == "33.80n" and timing["window"] == "57.80n", f"{timing}")
    timing = model_bench.staged_timing(9.5)
    check("staged timing after a fast bias", timing["div_on"] == "30.00n" and timing["out_on"] == "38.00n", f"{timing}")

    # Read the average and the input buffer's gain
    value = model_bench.average(time, np.where(time < 10e-9, 1.0, 3.0), 5e-9, 15e-9)
    check("average", abs(value - 2.0) < 1e-3, f"{value:.4f}, 2 expected")
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, "inbuf_gain.txt"), "w") as handle:
            for point, gain in ((11e9, 3.0), (14e9, 2.0), (17e9, 1.0)):
                handle.write(f" {point:.8e}  {gain:.8e}\n")
        gains = model_bench.inbuf_gain(work, (11e9, 12.5e9, 17e9))
        check("input buffer gain", np.allclose(gains, (3.0, 2.5, 1.0)), f"{gains}, 3, 2.5, 1 expected")
        check("gain outside the run refused", raises(model_bench.inbuf_gain, work, (10e9, 14e9)), "10 GHz is not in the run")
        with open(os.path.join(work, "inbuf_gain.txt"), "w") as handle:
            handle.write(" 1.1e10 3.0\n 1.4e10 two\n")
        check("garbled gain refused", raises(model_bench.inbuf_gain, work, (11e9,)), "a word in place of a number")
        check("missing gain refused", raises(model_bench.inbuf_gain, os.path.join(work, "none"), (11e9,)), "no file")

        # Read the model's wave and refuse a garbled one
        path = os.path.join(work, "model_wave.txt")
        with open(path, "w") as handle:
            handle.write("1e-12 0 0 0 3.3\n2e-12 1 0.4 0.03 2.9\n")
        model_time, enable, output = model_bench.read_model_wave(path)
        check("model wave", enable[1] == 1 and output[1] == 0.4, "second row read")
        with open(path, "w") as handle:
            handle.write("1e-12 0 0 0 3.3\n2e-12 1 x 0.03 2.9\n")
        check("garbled model wave refused", raises(model_bench.read_model_wave, path), "x in place of a number")
        with open(path, "w") as handle:
            handle.write("1e-12 0 0 0\n2e-12 1 0.4 0.03\n")
        check("short model wave refused", raises(model_bench.read_model_wave, path), "a column missing")

        # Read the sequencer's idle current and refuse a missing or garbled file
        path = os.path.join(work, "sequencer.params")
        with open(path, "w") as handle:
            handle.write("# idle current\nicc_sequencer_ua 2.75\n")
        current = model_bench.sequencer_sleep(path)
        check("sequencer idle current", current == 2.75, f"{current} uA, 2.75 expected")
        with open(path, "w") as handle:
            handle.write("icc_sequencer_ua two\n")
        check("garbled sequencer current refused", raises(model_bench.sequencer_sleep, path), "a word in place of a number")
        check("missing sequencer current refused", raises(model_bench.sequencer_sleep, os.path.join(work, "none")), "no file")

    # Park at 120 mV 1.5 ns after en_bias, then rise to 360 mV from 11 ns with a 1.5 ns time constant
    bias_on, park_at, tail_at, rise = 1e-9, 2.5e-9, 12e-9, 1.5e-9
    park = np.clip((time - park_at + 25e-12) / 50e-12, 0, 1)
    tail = np.where(time < tail_at, 0.0, 1 - np.exp(-(time - tail_at) / rise))
    for sign, low, high in ((1, 0.12, 0.36), (-1, 0.12, 0.36), (1, 0.30, 0.10)):
        differential = sign * (low * park + (high - low) * park * tail)
        common = 3.3 - 0.5 * park * (low + (high - low) * tail)
        phases = model_bench.parked_phases(time, differential, common, bias_on, 20e-9, sign * high)
        wanted = {"parked_resistor_mv": 1e3 * sign * low, "parked_resistor_common_mode_v": 3.3 - 0.5 * low,
                  "parked_delay_ns": 1.5, "parked_tail_ns": 11.0, "parked_rise_ns": 1.5}
        close = all(abs(phases[name] - value) < (0.05 if name.endswith("_ns") else 1e-3 * max(1.0, abs(value)))
                    for name, value in wanted.items())
        check(f"parked phases, {1e3 * sign * low:.0f} to {1e3 * sign * high:.0f} mV", close,
              f"{ {name: round(value, 3) for name, value in phases.items()} }, {wanted} expected")
    differential = 0.35 * park + 0.01 * park * tail
    phases = model_bench.parked_phases(time, differential, differential, bias_on, 20e-9, 0.36)
    check("one parked level", phases["parked_tail_ns"] == phases["parked_delay_ns"] and phases["parked_rise_ns"] == 0.0,
          f"{phases}")
    check("output that never parks refused",
          raises(model_bench.parked_phases, time, np.zeros_like(time), np.zeros_like(time), bias_on, 20e-9, 0.36), "0 V")
    differential = 0.12 * park + 0.24 * park * tail
    check("tail that has not risen refused",
          raises(model_bench.parked_phases, time, differential, differential, bias_on, 12.5e-9, 0.36), "en_div at 12.5 ns")

    # Compare parked levels, an edge within the tolerance and a level error in both orders
    step = np.where(time < 5e-9, 0.1, 0.3)
    for label, transistor, wanted, where in (
            ("same output", step, 0.0, None),
            ("edge 0.2 ns late", np.where(time < 5.2e-9, 0.1, 0.3), 0.0, None),
            ("edge 1 ns late", np.where(time < 6e-9, 0.1, 0.3), 0.2, (5.25e-9, 6e-9)),
            ("transistors 50 mV above from 8 ns", step + np.where(time > 8e-9, 0.05, 0.0), 0.05, (8e-9, 19e-9)),
            ("transistors 70 mV below until 3 ns", step - np.where(time < 3e-9, 0.07, 0.0), 0.07, (0.0, 3e-9))):
        error, at = model_bench.parked_error(time, transistor, 0.0, time, step, 0.0, 19e-9)
        placed = where is None or where[0] - 1e-11 <= at <= where[1]
        check(f"parked error, {label}", abs(error - wanted) < 1e-9 and placed,
              f"{1e3 * error:.2f} mV at {1e9 * at:.2f} ns, {1e3 * wanted:.0f} expected")
    error, _ = model_bench.parked_error(time, step, 0.0, time, step + np.where(time > 8e-9, 0.05, 0.0), 0.0, 19e-9)
    check("parked error, model above", abs(error - 0.05) < 1e-9, f"{1e3 * error:.2f} mV, 50 expected")
    error, _ = model_bench.parked_error(time, step, 1e-9, time, np.roll(step, 1000), 2e-9, 17e-9)
    check("parked error, runs aligned at en_bias", error < 1e-9, f"{1e3 * error:.2f} mV, 0 expected")
    check("parked interval beyond the run refused", raises(model_bench.parked_error, time, step, 0.0, time, step, 0.0, 25e-9),
          "25 ns of a 20 ns run")

    # Fail the single parked level against the transistors at slow_hot
    # The limit is the output_parked row's minimum, because a larger error could
    # hide or invent a parked output of that size.
    with open(os.path.join(ROOT, "signoff", "misard.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    limit = rows["output_parked"]["min"] * 1e-3
    recorded = np.loadtxt(os.path.join(CASES, "parked_slow_hot.txt"))
    with tempfile.TemporaryDirectory() as work:
        transistor = os.path.join(work, "parked")
        os.makedirs(transistor)
        with open(os.path.join(transistor, "parked_settings.txt"), "w") as handle:
            handle.write("vdig = 1.2\n")
        columns = [recorded[:, 1], recorded[:, 2], recorded[:, 3], recorded[:, 4], 3.0 - 0.5 * recorded[:, 4]]
        np.savetxt(os.path.join(transistor, "parked_wave.txt"),
                   np.column_stack([value for column in columns for value in (recorded[:, 0], column)]))
        errors = {}
        for parameters in ("parked_two_level.params", "parked_single_level.params"):
            errors[parameters], at = model_bench.model_parked(os.path.join(CASES, parameters), work, transistor)
            print(f"test_model_bench.py: {parameters}: {1e3 * errors[parameters]:.2f} mV at {1e9 * at:.2f} ns", flush=True)
        check("two parked levels pass at slow_hot", errors["parked_two_level.params"] < limit,
              f"{1e3 * errors['parked_two_level.params']:.2f} mV, under {1e3 * limit:.0f} expected")
        check("single parked level fails at slow_hot", errors["parked_single_level.params"] > limit,
              f"{1e3 * errors['parked_single_level.params']:.2f} mV, over {1e3 * limit:.0f} expected")
        with open(os.path.join(transistor, "parked_wave.txt"), "a") as handle:
            handle.write("garbled\n")
        check("garbled parked wave refused",
              raises(model_bench.model_parked, os.path.join(CASES, "parked_two_level.params"), work, transistor),
              "a word in place of a row")

    # Build the sensitivity table from thresholds that fall with frequency, 20 GHz the last to divide
    thresholds = {8e9: 0.09, 11e9: 0.05, 14e9: 0.045, 17e9: 0.04, 20e9: 0.03}
    tried = []

    def divides(frequency, amplitude):
        tried.append(frequency)
        return frequency in thresholds and amplitude >= thresholds[frequency]

    table = model_bench.sensitivity_table(divides)
    frequencies = [frequency for frequency, _ in table]
    check("table ends where the cell stops dividing", frequencies == [8e9, 11e9, 14e9, 17e9, 20e9], f"{frequencies}")
    within = all(thresholds[frequency] <= amplitude <= 1.1 * thresholds[frequency] for frequency, amplitude in table)
    check("table within 10 percent above each threshold", within, f"{[(f / 1e9, round(1e3 * a, 2)) for f, a in table]}")
    check("table kept short", len(tried) == model_bench.STEPS + 5 * model_bench.NEIGHBOUR_STEPS,
          f"{len(tried)} runs, {model_bench.STEPS + 5 * model_bench.NEIGHBOUR_STEPS} expected")
    thresholds[14e9] = 1.0
    check("a band point that does not divide refused", raises(model_bench.sensitivity_table, divides), "14 GHz never divides")

    print(f"test_model_bench.py: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
