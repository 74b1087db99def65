#!/usr/bin/env python3
"""Misard model bench."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice_run import RunFailed, simulate  # noqa: E402

DECKS = os.path.join(ROOT, "bench", "model")
BAND = (11e9, 14e9, 17e9)
BELOW = (8e9,)
ABOVE = (20e9, 24e9)
LOWEST = 0.010
HIGHEST = 0.400
STEPS = 6
NEIGHBOUR_STEPS = 4
SEQUENCER = os.path.join(ROOT, "rtl", "params", "misard_seq_sleep.params")
WAKE_FREQUENCY = 11e9
SETTLE_BAND = 0.02
LINE_BAND = 0.1
DIVIDER_SHARE = 0.9
PARK_GRID = 10e-12
PARK_FOUND = 0.1
PARK_PLATEAU = (0.5e-9, 1.5e-9)
TAIL_STEP = 0.1
TAIL_START = 0.1
TAIL_CONSTANT = 1 - math.exp(-1)
PARKED_TOLERANCE = 0.25e-9


def progress(text):
    print(f"model_bench.py: {text}", flush=True)


def cpu_since(start):
    """CPU-seconds that the finished child processes have used since start, and the new start."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    now = usage.ru_utime + usage.ru_stime
    return now - start, now


def settings(folder, name, keys):
    path = os.path.join(folder, f"{name}_settings.txt")
    values = measure.parameters(path)
    measure.require(values, keys, path)
    return values


# Settle and average
def settle_time(time, signal, origin, band=SETTLE_BAND):
    """Time from origin until the signal stays within band of its final value.

    The signal must then stay in the band for the last quarter of the run at
    least, so that a signal still drifting at the end is not taken as settled.
    """
    final = signal[-1]
    outside = np.abs(signal - final) > band * abs(final)
    if not outside.any():
        return 0.0
    settled = time[np.nonzero(outside)[0][-1] + 1] if outside[-1] == 0 else time[-1]
    if time[-1] - settled < (time[-1] - origin) / 4:
        raise MeasureError("the signal has not settled by the last quarter of the run")
    return max(0.0, settled - origin)


def average(time, signal, start, stop):
    """Time average of a signal between start and stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def rising_edge(time, signal, logic_high):
    edges, _ = measure.crossings(time, signal - logic_high / 2, hysteresis=0.1 * logic_high)
    if len(edges) == 0:
        raise MeasureError("the enable never rises")
    return edges[0]


def final_swing(time, differential, edges=8):
    """Median half-period peak over the last edges of a run."""
    rising, falling = measure.crossings(time, differential)
    crossings = np.sort(np.concatenate([rising, falling]))
    if len(crossings) < edges + 1:
        raise MeasureError("too few edges to take the final swing")
    return float(np.median(measure.span_peaks(time, differential, crossings[-edges - 1:])))


def chain_delay(time, stages, start, stop):
    """Input to output delay as the sum of each stage's lag behind the last crossing of its driver."""
    total = 0.0
    for driver, driven in zip(stages, stages[1:]):
        driver_edges = np.sort(np.concatenate(measure.crossings(time, driver, hysteresis=0.01)))
        driven_edges = np.sort(np.concatenate(measure.crossings(time, driven)))
        driven_edges = driven_edges[(driven_edges >= start) & (driven_edges <= stop)]
        lags = []
        for edge in driven_edges:
            earlier = driver_edges[driver_edges < edge]
            if len(earlier):
                lags.append(edge - earlier[-1])
        if not lags:
            raise MeasureError("a stage has no edge after its driver's")
        total += float(np.median(lags))
    return total


def circular_delay(time, source, output, start, stop, frequency):
    """Delay from each rising output crossing back to the last rising input crossing, averaged on the circle of
    one input period, so that edges on both sides of an input crossing do not average to half a period."""
    return measure.circular_mean(measure.phase_delays(time, source, output, start, stop), 1 / frequency)


def delay_difference(first, second, frequency):
    """Size of the difference of two delays taken modulo one input period."""
    return abs(float(measure.wrapped(first - second, 1 / frequency)))


def free_run_frequency(time, differential, start):
    """Output frequency of the chain with no input, zero if it does not oscillate."""
    rising, _ = measure.crossings(time, differential)
    rising = rising[rising >= start]
    if len(rising) < 4:
        return 0.0
    return float(1 / np.median(np.diff(rising)))


# Bisect the divider's sensitivity
def toggle_divides(header, netlist, work, frequency, amplitude):
    """Run the ecl_div2 toggle bench once and tell whether the cell divided by exactly 2."""
    folder = os.path.join(work, "toggle", f"{frequency / 1e9:g}GHz_{1e3 * amplitude:.2f}mV")
    simulate(os.path.join(ROOT, "bench", "toggle.sp"), folder, header, netlist, fin=f"{frequency:g}", amp=f"{amplitude:.6g}")
    values = settings(folder, "toggle", ["fin", "start", "periods"])
    time, (_, output) = measure.read_wrdata(os.path.join(folder, "toggle_wave.txt"), 2)
    return measure.division_errors(time, output, values["start"], values["fin"], int(values["periods"]), 2) == 0


def bisect(divides, lowest=LOWEST, highest=HIGHEST, steps=STEPS):
    """Smallest amplitude found to divide, on a log scale between lowest and highest."""
    low, high = lowest, highest
    found = False
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if divides(middle):
            high, found = middle, True
        else:
            low = middle
    if not found:
        raise MeasureError(f"no division at any amplitude tried, up to {1e3 * low:.1f} mV")
    return high


def sensitivity_table(divides):
    """Smallest dividing amplitude at each frequency of the band and beyond it, where the cell still divides.

    The first point of the band is bisected over the whole range. Every other point
    starts from its neighbour's figure, within a factor of 2 either way, in fewer
    steps. A point beyond the band where the cell does not divide ends the table on
    that side; inside the band it is an error.
    """
    found = {BAND[0]: bisect(lambda amplitude: divides(BAND[0], amplitude))}
    for side, previous in ((BAND[1:], BAND[0]), (ABOVE, BAND[-1]), (sorted(BELOW, reverse=True), BAND[0])):
        for frequency in side:
            neighbour = found[previous]
            try:
                found[frequency] = bisect(lambda amplitude: divides(frequency, amplitude), neighbour / 2, neighbour * 2,
                                          NEIGHBOUR_STEPS)
            except MeasureError:
                if frequency in BAND:
                    raise
                progress(f"ecl_div2 does not divide at {frequency / 1e9:g} GHz up to {2e3 * neighbour:.1f} mV, "
                         f"so the table ends at {previous / 1e9:g} GHz")
                break
            previous = frequency
    return sorted(found.items())


def inbuf_gain(folder, frequencies):
    """Differential gain of the input buffer at each frequency, from its .ac run."""
    frequency, (gain,) = measure.read_wrdata(os.path.join(folder, "inbuf_gain.txt"), 1)
    if min(frequencies) < frequency[0] or max(frequencies) > frequency[-1]:
        raise MeasureError("the input buffer's .ac run does not span the table")
    return [float(np.interp(point, frequency, gain)) for point in frequencies]


# Settle the groups and measure the running macro
def bias_settle(folder):
    """Time for both gate lines to come within 10 percent of their final value, and for the core current to settle.

    The groups work once their gate lines are up, well before the last few
    percent of the core current arrive, so the model takes the lines. The core's
    2 percent time, as in the startup bench, only places the staged run's enables.
    """
    values = settings(folder, "bias", ["enable_at"])
    time, (_, core, vg_div, vg_out) = measure.read_wrdata(os.path.join(folder, "bias_wave.txt"), 4)
    if abs(core[-1]) < 10e-3:
        raise MeasureError("the bias core never starts")
    origin = values["enable_at"] + 50e-12
    lines = max(settle_time(time, line, origin, LINE_BAND) for line in (vg_div, vg_out))
    return lines, settle_time(time, core, origin)


# Park the output
def first_crossing(time, signal, level, start, upward=True):
    """First time after start at which the signal passes level in the given direction, interpolated."""
    after = time >= start
    time, signal = time[after], signal[after] - level
    if not upward:
        signal = -signal
    above = np.nonzero(signal >= 0)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    return float(time[index - 1] + (time[index] - time[index - 1]) * -signal[index - 1] / (signal[index] - signal[index - 1]))


def parked_phases(time, differential, common, bias_on, stop, final):
    """The park resistor's level and common mode, and the times from en_bias to the park and to the tail.

    The park is found where outp - outn first reaches 10 percent of the final
    parked level, and its level is the mean from 0.5 to 1.5 ns after that. The
    tail's rise is fitted with the exponential through its 10 and 63 percent
    points, so parked_tail_ns is where that exponential leaves the park level
    and parked_rise_ns is its time constant. Levels within 10 percent of the
    final one count as one level, with no rise.
    """
    if abs(final) == 0:
        raise MeasureError("the final parked level is zero")
    sign = 1.0 if final > 0 else -1.0
    grid = np.arange(bias_on, stop, PARK_GRID)
    level = sign * np.interp(grid, time, differential)
    middle = np.interp(grid, time, common)
    final = abs(final)

    # Find the park and read its level
    found = first_crossing(grid, level, PARK_FOUND * final, bias_on)
    if found is None:
        raise MeasureError("the output never parks before en_div")
    plateau = (grid >= found + PARK_PLATEAU[0]) & (grid <= found + PARK_PLATEAU[1])
    if not plateau.any():
        raise MeasureError("the park starts within 1.5 ns of en_div")
    park = float(level[plateau].mean())
    park_common = float(middle[plateau].mean())
    park_at = first_crossing(grid, level, park / 2, bias_on)
    if park <= 0 or park_at is None:
        raise MeasureError(f"the park level reads {1e3 * sign * park:.1f} mV, against {1e3 * sign * final:.1f} mV later")
    figures = {"parked_resistor_mv": 1e3 * sign * park, "parked_resistor_common_mode_v": park_common,
               "parked_delay_ns": 1e9 * (park_at - bias_on)}

    # Fit the tail's rise, or take one level
    step = final - park
    if abs(step) < TAIL_STEP * final:
        figures.update(parked_tail_ns=figures["parked_delay_ns"], parked_rise_ns=0.0)
        return figures
    upward = step > 0
    start = first_crossing(grid, level, park + TAIL_START * step, found + PARK_PLATEAU[0], upward)
    constant = None if start is None else first_crossing(grid, level, park + TAIL_CONSTANT * step, start, upward)
    if constant is None:
        raise MeasureError("the output tail has not risen to 63 percent of its step by en_div")
    rise = (constant - start) / (1 + math.log(1 - TAIL_START))
    tail = max(constant - rise, park_at)
    figures.update(parked_tail_ns=1e9 * (tail - bias_on), parked_rise_ns=1e9 * rise)
    return figures


def parked_error(transistor_time, transistor_output, transistor_start, model_time, model_output, model_start, length,
                 tolerance=PARKED_TOLERANCE):
    """Largest difference between the model's and the transistors' outp - outn over length from each one's en_bias.

    Each transistor value is compared with the range of the model's values
    within tolerance of its time, so an edge placed a little early or late is
    not counted as a level error. Returns the difference and its time from en_bias.
    """
    for time, start in ((transistor_time, transistor_start), (model_time, model_start)):
        if start < time[0] or start + length > time[-1]:
            raise MeasureError("a run does not span the parked interval")
    grid = np.arange(0.0, length, PARK_GRID)
    transistor = np.interp(transistor_start + grid, transistor_time, transistor_output)
    model = np.interp(model_start + grid, model_time, model_output)
    reach = int(round(tolerance / PARK_GRID))
    padded = np.concatenate([np.full(reach, model[0]), model, np.full(reach, model[-1])])
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * reach + 1)
    error = np.maximum(np.maximum(transistor - windows.max(axis=1), windows.min(axis=1) - transistor), 0.0)
    worst = int(np.argmax(error))
    return float(error[worst]), float(grid[worst])


def staged_figures(folder):
    """Divider and buffer settle times, delay, swing, currents and free-running frequency of the staged run."""
    values = settings(folder, "staged", ["fin", "vdig", "measure_from", "fade_at"])
    time, signals = measure.read_wrdata(os.path.join(folder, "staged_wave.txt"), 10)
    bias_source, div_source, out_source, source, clock0, clock1, clock2, output, common_mode, supply = signals
    supply = -supply
    fin, fade_at, measure_from = values["fin"], values["fade_at"], values["measure_from"]
    bias_on = rising_edge(time, bias_source, values["vdig"])
    div_on = rising_edge(time, div_source, values["vdig"])
    out_on = rising_edge(time, out_source, values["vdig"])
    figures = {}

    # Settle the divider to 90 percent of its own swing before the buffer starts
    before = time <= out_on
    reference = final_swing(time[before], clock2[before])
    divider_valid = measure.valid_from(time[before], clock2[before], fin, div_on, minimum_swing=DIVIDER_SHARE * reference)
    if divider_valid is None:
        raise MeasureError("the dividers never settle before the buffer is enabled")
    figures["settle_div_ns"] = 1e9 * (divider_valid - div_on)

    # Settle the buffer to a valid output
    running = time <= fade_at
    buffer_valid = measure.valid_from(time[running], output[running], fin, out_on)
    if buffer_valid is None or buffer_valid > measure_from:
        raise MeasureError("the output is not valid by the start of the measurement window")
    figures["settle_out_ns"] = 1e9 * (buffer_valid - out_on)

    # Read the output's parked levels
    figures["parked_mv"] = 1e3 * average(time, output, out_on - 3e-9, out_on - 0.1e-9)
    figures["parked_common_mode_v"] = average(time, common_mode, out_on - 3e-9, out_on - 0.1e-9)
    figures.update(parked_phases(time, output, common_mode, bias_on, div_on, 1e-3 * figures["parked_mv"]))

    # Measure the running macro
    figures["delay_ps"] = 1e12 * chain_delay(time, [source, clock0, clock1, clock2, output], measure_from, fade_at)
    figures["phase_delay_ps"] = 1e12 * circular_delay(time, source, output, measure_from, fade_at, fin)
    figures["swing_mv"] = 1e3 * measure.smallest_swing(time, output, measure_from, fade_at)
    figures["common_mode_v"] = average(time, common_mode, measure_from, fade_at)
    bias_current = average(time, supply, div_on - 3e-9, div_on - 0.1e-9)
    divider_current = average(time, supply, out_on - 3e-9, out_on - 0.1e-9)
    total_current = average(time, supply, measure_from, fade_at)
    figures["icc_bias_ma"] = 1e3 * bias_current
    figures["icc_div_ma"] = 1e3 * (divider_current - bias_current)
    figures["icc_out_ma"] = 1e3 * (total_current - divider_current)

    # Let the chain run free once the input has faded
    figures["free_run_ghz"] = 1e-9 * free_run_frequency(time, output, fade_at + 2e-9)
    free = figures["free_run_ghz"] > 0
    figures["free_run_swing_mv"] = 1e3 * measure.smallest_swing(time, output, fade_at + 2e-9, time[-1]) if free else 0.0
    return figures


def staged_timing(core_settle_ns):
    """Enable times of the staged run, late enough that each group starts from a settled one.

    The divider group starts at least 10 ns after the core current has settled,
    and every later event moves with it.
    """
    shift = max(0.0, 2.0 + core_settle_ns + 10.0 - 30.0)
    events = {"div_on": 30.0, "out_on": 38.0, "measure_from": 44.0, "fade_at": 47.0, "window": 54.0}
    return {name: f"{time + shift:.2f}n" for name, time in events.items()}


def transistor_wake(folder):
    values = settings(folder, "wake_all", ["fin", "vdig", "icc_off", "sleep_level"])
    time, (enable, output) = measure.read_wrdata(os.path.join(folder, "wake_all_wave.txt"), 2)
    start = rising_edge(time, enable, values["vdig"])
    valid = measure.valid_from(time, output, values["fin"], start)
    window = time[-1] - start
    return (window if valid is None else valid - start), abs(values["icc_off"]), values["sleep_level"]


# Write the parameters and wake the model
NAMES = ("delay_ps", "swing_mv", "common_mode_v", "free_run_ghz", "icc_off_ua", "icc_bias_ma", "icc_div_ma",
         "icc_out_ma", "settle_bias_ns", "settle_div_ns", "settle_out_ns", "sleep_level_v", "parked_mv",
         "parked_common_mode_v", "parked_resistor_mv", "parked_resistor_common_mode_v", "parked_delay_ns",
         "parked_tail_ns", "parked_rise_ns", "icc_sequencer_ua")


def sequencer_sleep(path=SEQUENCER):
    """The routed sequencer's idle current, from the file that make flow writes in the model's own format."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file, run make flow")
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                if len(fields) != 2 or fields[0] != "icc_sequencer_ua":
                    raise ValueError
                found.append(float(fields[1]))
            except ValueError:
                raise MeasureError(f"{path}: unreadable line: {line.strip()}")
    if len(found) != 1:
        raise MeasureError(f"{path}: needs exactly one icc_sequencer_ua line, has {len(found)}")
    return found[0]


def write_parameters(path, corner, figures, table):
    with open(path, "w") as handle:
        handle.write(f"# Misard model parameters, corner {corner}, written by scripts/model_bench.py from its block runs\n")
        for frequency, amplitude in table:
            handle.write(f"sensitivity {frequency / 1e9:g} {1e3 * amplitude:.3f}\n")
        for name in NAMES:
            handle.write(f"{name} {figures[name]:.6g}\n")


def read_model_wave(path):
    """Time, enable and differential output that the model testbench wrote, beside its supply current and common mode."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if len(fields) != 5:
                    raise ValueError
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def run_icarus(top, sources, overrides, work):
    """Compile a testbench with Icarus, run it in work, keep its log as TOP.log, and return what it printed."""
    program = os.path.join(work, f"{top}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", program,
                               *(f"-P{top}.{name}={value}" for name, value in overrides.items()), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunFailed(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", program], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, f"{top}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunFailed(f"{top} failed, see {work}/{top}.log")
    return run.stdout


def model_run(parameters, work, window_ns, frequency, div_after_ns=0.0, out_after_ns=0.0):
    """Time, en_bias and differential output of the model in Icarus, with en_div and en_out after en_bias as given."""
    wave = os.path.join(work, "model_wave.txt")
    printed = run_icarus("model_wake_tb", [os.path.join(ROOT, "rtl", "misard_model.sv"), os.path.join(DECKS, "model_wake_tb.sv")],
                         {"PARAMETERS": f'"{parameters}"', "WAVE": f'"{wave}"', "FREQUENCY_GHZ": f"{frequency / 1e9:g}",
                          "WINDOW_NS": f"{window_ns:g}", "DIV_AFTER_NS": f"{div_after_ns:.6g}",
                          "OUT_AFTER_NS": f"{out_after_ns:.6g}"}, work)
    if "model_wake_tb: done" not in printed:
        raise RunFailed(f"the model testbench did not finish, see {work}/model_wake_tb.log")
    return read_model_wave(wave)


def model_wake(parameters, work, window_ns, frequency=WAKE_FREQUENCY):
    """Enable to a lasting valid output of the model."""
    time, enable, output = model_run(parameters, work, window_ns, frequency)
    start = time[np.nonzero(enable > 0.5)[0][0]]
    valid = measure.valid_from(time, output, frequency, start)
    return (time[-1] - start) if valid is None else valid - start


def model_phase_delay(parameters, work, window_ns, frequency):
    """The model's delay measured as the transistors' is, over the second half of a run with a valid output.

    The testbench's input is a sine that rises through zero at whole input periods.
    """
    time, _, output = model_run(parameters, work, window_ns, frequency)
    source = np.sin(2 * np.pi * frequency * time)
    return circular_delay(time, source, output, time[-1] / 2, time[-1], frequency)


def transistor_parked(folder):
    """Time, differential output and the en_bias and en_out edges of the sequenced parked run."""
    values = settings(folder, "parked", ["vdig"])
    time, (bias_source, div_source, out_source, output, _) = measure.read_wrdata(os.path.join(folder, "parked_wave.txt"), 5)
    edges = [rising_edge(time, source, values["vdig"]) for source in (bias_source, div_source, out_source)]
    return time, output, edges


def model_parked(parameters, work, transistor_folder):
    """Largest difference of the model's parked output from the transistors', en_bias to en_out in the sequencer's order."""
    time, output, (bias_on, div_on, out_on) = transistor_parked(transistor_folder)
    model_time, enable, model_output = model_run(parameters, work, 1e9 * (out_on - bias_on) + 1.0, WAKE_FREQUENCY,
                                                 1e9 * (div_on - bias_on), 1e9 * (out_on - bias_on))
    model_start = model_time[np.nonzero(enable > 0.5)[0][0]]
    return parked_error(time, output, bias_on, model_time, model_output, model_start, out_on - bias_on)


def sequencer_failures(parameters, work):
    """Failed checks of the sequencer's testbench around the model with these parameters."""
    printed = run_icarus("sequencer_tb", [os.path.join(ROOT, "rtl", "misard_seq.sv"), os.path.join(ROOT, "rtl", "misard_model.sv"),
                                          os.path.join(ROOT, "bench", "logic", "sequencer_tb.sv")],
                         {"PARAMETERS": f'"{parameters}"'}, work)
    count = re.findall(r"^failures = (\d+)$", printed, re.MULTILINE)
    if len(count) != 1:
        raise RunFailed(f"the sequencer testbench printed no failure count, see {work}/sequencer_tb.log")
    for line in printed.splitlines():
        if "FAIL" in line:
            progress(line)
    return int(count[0])


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        sys.exit(f"model_bench.py: {', '.join(missing)} not set; run it through signoff or make model")
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]

    clock = cpu_since(0.0)[1]
    try:
        # Bisect the divider's sensitivity and refer it to the input
        frequencies = sorted(BELOW + BAND + ABOVE)
        progress(f"{corner}: sensitivity of ecl_div2 alone at {', '.join(f'{f / 1e9:g}' for f in frequencies)} GHz")
        simulate(os.path.join(DECKS, "inbuf_gain.sp"), os.path.join(work, "inbuf_gain"), header, netlist)
        cell = sensitivity_table(lambda frequency, amplitude: toggle_divides(header, netlist, work, frequency, amplitude))
        gains = inbuf_gain(os.path.join(work, "inbuf_gain"), [frequency for frequency, _ in cell])
        table = []
        for (frequency, divider), gain in zip(cell, gains):
            table.append((frequency, divider / gain))
            progress(f"{corner}: {frequency / 1e9:g} GHz: ecl_div2 divides from {1e3 * divider:.1f} mV, "
                     f"input buffer gain {gain:.2f}, {1e3 * divider / gain:.2f} mV at the input")
        spent, clock = cpu_since(clock)
        progress(f"{corner}: sensitivity runs took {spent:.0f} CPU-seconds")

        # Settle each group and measure the running macro
        progress(f"{corner}: bias alone from its enable")
        simulate(os.path.join(DECKS, "bias.sp"), os.path.join(work, "bias"), header, netlist)
        lines, core = bias_settle(os.path.join(work, "bias"))
        spent, clock = cpu_since(clock)
        progress(f"{corner}: bias run took {spent:.0f} CPU-seconds")
        figures = {"settle_bias_ns": 1e9 * lines}
        progress(f"{corner}: gate lines within {100 * LINE_BAND:.0f} percent after {1e9 * lines:.2f} ns, "
                 f"core current within {100 * SETTLE_BAND:.0f} percent after {1e9 * core:.2f} ns")
        progress(f"{corner}: groups enabled one after another")
        simulate(os.path.join(DECKS, "staged.sp"), os.path.join(work, "staged"), header, netlist,
                 **staged_timing(1e9 * core))
        figures.update(staged_figures(os.path.join(work, "staged")))
        spent, clock = cpu_since(clock)
        progress(f"{corner}: staged run took {spent:.0f} CPU-seconds")

        # Wake the transistors with the three enables together
        progress(f"{corner}: transistor wake-up, three enables together")
        simulate(os.path.join(DECKS, "wake_all.sp"), os.path.join(work, "wake_all"), header, netlist,
                 window=f"{max(30.0, 1e9 * core + 20.0):.1f}n")
        transistor_ns, off_current, figures["sleep_level_v"] = transistor_wake(os.path.join(work, "wake_all"))
        figures["icc_off_ua"] = 1e6 * off_current
        spent, clock = cpu_since(clock)
        progress(f"{corner}: wake-up run took {spent:.0f} CPU-seconds")
        figures["icc_sequencer_ua"] = sequencer_sleep()

        # Write the parameters and wake the model
        parameters = os.path.join(work, "misard_model.params")
        write_parameters(parameters, corner, figures, table)
        progress(f"{corner}: model wake-up in Icarus")
        window = max(30.0, figures["settle_bias_ns"] + max(figures["settle_div_ns"], figures["settle_out_ns"]) + 20.0)
        model_ns = model_wake(parameters, work, window)

        # Compare the model's delay with the transistors' at the staged run's frequency
        staged_fin = float(measure.parameters(os.path.join(work, "staged", "staged_settings.txt"))["fin"])
        progress(f"{corner}: model delay at {staged_fin / 1e9:g} GHz in Icarus")
        model_delay = model_phase_delay(parameters, work, window, staged_fin)
        delay_error = delay_difference(model_delay, 1e-12 * figures["phase_delay_ps"], staged_fin)

        # Compare the parked output with the transistors' in the sequencer's order
        progress(f"{corner}: transistor parked output, enables in the sequencer's order")
        clock = cpu_since(clock)[1]
        simulate(os.path.join(DECKS, "parked.sp"), os.path.join(work, "parked"), header, netlist)
        spent, clock = cpu_since(clock)
        progress(f"{corner}: parked run took {spent:.0f} CPU-seconds")
        progress(f"{corner}: model parked output in Icarus")
        parked_error, parked_error_at = model_parked(parameters, work, os.path.join(work, "parked"))

        # Run the sequencer's testbench on these parameters
        progress(f"{corner}: sequencer testbench around the model")
        sequencer = sequencer_failures(parameters, work)
    except (RunFailed, MeasureError) as error:
        sys.exit(f"model_bench.py: {corner}: {error}")

    # Print the figures
    for name in NAMES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"free_run_swing_mv = {figures['free_run_swing_mv']:.2f}")
    print(f"transistor_phase_delay_ps = {figures['phase_delay_ps']:.3f}")
    print(f"model_phase_delay_ps = {1e12 * model_delay:.3f}")
    print(f"delay_error_ps = {1e12 * delay_error:.3f}")
    for frequency, amplitude in table:
        print(f"sensitivity_{frequency / 1e9:g}ghz_mv = {1e3 * amplitude:.3f}")
    print(f"transistor_wake_ns = {1e9 * transistor_ns:.3f}")
    print(f"wake_ns = {1e9 * model_ns:.3f}")
    print(f"wake_error_pct = {100 * abs(model_ns - transistor_ns) / transistor_ns:.2f}")
    print(f"parked_error_at_ns = {1e9 * parked_error_at:.2f}")
    print(f"parked_error_mv = {1e3 * parked_error:.2f}")
    print(f"sequencer_failures = {sequencer}")


if __name__ == "__main__":
    main()
