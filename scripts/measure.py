#!/usr/bin/env python3
"""Output edge measurements of the Misard benches."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# read wrdata output
def read_wrdata(path, columns):
    """Return time and the given number of signals from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data[:, 0], [data[:, index] for index in range(1, columns + 1)]


# find zero crossings with hysteresis
def crossings(time, signal, hysteresis=0.02):
    """Rising and falling zero crossings, each counted once the signal has passed +-hysteresis."""
    rising, falling = [], []
    state = 0
    last_zero = None
    for index in range(1, len(signal)):
        before, after = signal[index - 1], signal[index]
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            last_zero = time[index - 1] + fraction * (time[index] - time[index - 1])
        if after > hysteresis and state <= 0:
            if state < 0 and last_zero is not None:
                rising.append(last_zero)
            state = 1
        elif after < -hysteresis and state >= 0:
            if state > 0 and last_zero is not None:
                falling.append(last_zero)
            state = -1
    return np.array(rising), np.array(falling)


# average phases on a periodic grid
def circular_mean(times, period):
    """Mean of the times modulo the period, in [0, period), taken on the circle so that wrap-around does not bias it."""
    angles = 2 * math.pi * (np.asarray(times) % period) / period
    return math.atan2(np.sin(angles).mean(), np.cos(angles).mean()) % (2 * math.pi) / (2 * math.pi) * period


def wrapped(offset, period):
    """Offset folded into [-period/2, period/2)."""
    return (np.asarray(offset) + period / 2) % period - period / 2


def span_peaks(time, signal, bounds):
    """Peak of |signal| between each pair of consecutive times in bounds (0 where no sample lies between)."""
    peaks = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        span = (time >= first) & (time <= last)
        peaks.append(float(np.abs(signal[span]).max()) if span.any() else 0.0)
    return peaks


# count grid errors of one edge set
def grid_errors(edges, start, stop, period, tolerance):
    """Count the slots of the ideal grid in [start, stop) that have no edge, plus the edges on no slot.

    The grid has the given period and the circular mean phase of the edges in the window.
    """
    slots = int(round((stop - start) / period))
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) == 0:
        return slots
    first_slot = start + circular_mean(inside - start, period)
    near = edges[(edges >= first_slot - period / 2) & (edges < first_slot + (slots - 0.5) * period)]
    used = set()
    stray = 0
    for edge in near:
        slot = int(round((edge - first_slot) / period))
        if abs(edge - (first_slot + slot * period)) > tolerance or slot in used:
            stray += 1
        else:
            used.add(slot)
    return (slots - len(used)) + stray


def division_errors(time, differential, start, input_frequency, periods, ratio=4):
    """Errors of a divide-by-ratio output against its input over the given output periods."""
    input_period = 1 / input_frequency
    output_period = ratio * input_period
    stop = start + periods * output_period
    rising, falling = crossings(time, differential)
    tolerance = input_period / 4
    errors = grid_errors(rising, start, stop, output_period, tolerance)
    errors += grid_errors(falling, start, stop, output_period, tolerance)
    return errors


def smallest_swing(time, differential, start, stop):
    """Smallest peak of |v| between consecutive output edges inside the window."""
    rising, falling = crossings(time, differential)
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        return 0.0
    return min(span_peaks(time, differential, edges))


def phase_delays(time, input_differential, output_differential, start, stop):
    """Time from each rising output crossing in the window back to the last rising input crossing."""
    input_rising, _ = crossings(time, input_differential, hysteresis=0.01)
    output_rising, _ = crossings(time, output_differential)
    output_rising = output_rising[(output_rising >= start) & (output_rising < stop)]
    delays = []
    for edge in output_rising:
        earlier = input_rising[input_rising <= edge]
        if len(earlier):
            delays.append(edge - earlier[-1])
    if not delays:
        raise MeasureError("no output edge follows an input edge")
    return np.array(delays)


def phase_delay(time, input_differential, output_differential, start, stop):
    """Mean time from each rising output crossing back to the last rising input crossing."""
    return float(np.mean(phase_delays(time, input_differential, output_differential, start, stop)))


# place crossings between time points
def polynomial_zero(time, signal, edge, side=3):
    """Zero of the polynomial through side points either side of the sign change at edge.

    edge is a linear estimate that lies in the interval of the sign change. Where
    fewer points are left at an end of the run, the polynomial is of lower order.
    """
    index = int(np.searchsorted(time, edge, side="right"))
    for candidate in (index, index - 1, index + 1):
        if 1 <= candidate < len(time) and (signal[candidate - 1] < 0) != (signal[candidate] < 0):
            index = candidate
            break
    else:
        return float(edge)
    first = max(index - side, 0)
    last = min(index + side, len(time))
    left, right = time[index - 1], time[index]
    scale = right - left

    # fit in local time
    local = (time[first:last] - left) / scale
    coefficients = np.polyfit(local, signal[first:last], len(local) - 1)

    # bisect on the bracket
    low, high = 0.0, 1.0
    low_value = np.polyval(coefficients, low)
    for _ in range(50):
        middle = (low + high) / 2
        value = np.polyval(coefficients, middle)
        if (value < 0) == (low_value < 0):
            low, low_value = middle, value
        else:
            high = middle
    return float(left + (low + high) / 2 * scale)


def fine_crossings(time, signal, hysteresis=0.02, side=3):
    """The crossings of crossings(), each placed by a polynomial through the points about it."""
    rising, falling = crossings(time, signal, hysteresis)
    return tuple(np.array([polynomial_zero(time, signal, edge, side) for edge in edges]) for edges in (rising, falling))


def edge_modulation(time_quiet, quiet, time_ripple, ripple, start, stop, input_frequency):
    """Largest deviation from its mean of the edge time shift between two runs.

    The two runs may lock to different input edges, and so with either output polarity.
    Each output crossing is paired with the nearest crossing of the other run, and each
    shift is taken modulo one input period.
    """
    input_period = 1 / input_frequency
    quiet_edges = np.sort(np.concatenate(fine_crossings(time_quiet, quiet)))
    ripple_edges = np.sort(np.concatenate(fine_crossings(time_ripple, ripple)))
    quiet_edges = quiet_edges[(quiet_edges >= start) & (quiet_edges <= stop)]
    if len(quiet_edges) < 2 or len(ripple_edges) == 0:
        raise MeasureError("fewer than two edges in the ripple window")
    spacing = np.median(np.diff(quiet_edges))
    shifts = []
    for edge in quiet_edges:
        nearest = ripple_edges[np.argmin(np.abs(ripple_edges - edge))]
        if abs(nearest - edge) > spacing:
            raise MeasureError(f"edge at {edge:.4e} s has no partner in the ripple run")
        shifts.append(nearest - edge)
    centre = circular_mean(shifts, input_period)
    deviations = wrapped(np.array(shifts) - centre, input_period)
    return float(np.abs(deviations - deviations.mean()).max())


def lock_offset(time_quiet, quiet, time_ripple, ripple, start, stop, output_period):
    """Mean offset of the ripple run's rising crossings from the quiet run's, folded into one output period about zero."""
    quiet_rising, _ = crossings(time_quiet, quiet)
    ripple_rising, _ = crossings(time_ripple, ripple)
    quiet_rising = quiet_rising[(quiet_rising >= start) & (quiet_rising <= stop)]
    ripple_rising = ripple_rising[(ripple_rising >= start) & (ripple_rising <= stop)]
    if len(quiet_rising) == 0 or len(ripple_rising) == 0:
        raise MeasureError("no rising edge in the ripple window")
    offset = circular_mean(ripple_rising, output_period) - circular_mean(quiet_rising, output_period)
    return float(wrapped(offset, output_period))


# find the first edge of a lasting valid output
def valid_from(time, differential, input_frequency, after, minimum_swing=0.3, reference_edges=8):
    """Time of the first output crossing after which every edge is on the divide-by-4 grid,
    no slot is missed, and every complete half period peaks above minimum_swing; None if there is none."""
    output_period = 4 / input_frequency
    tolerance = 1 / input_frequency / 4
    rising, falling = crossings(time, differential)
    edges = sorted([(edge, 1) for edge in rising if edge > after] + [(edge, -1) for edge in falling if edge > after])

    # Reject a missing last edge. A correct output crosses again within half an
    # output period, give or take the grid tolerance.
    if len(edges) < 2 * reference_edges or time[-1] - edges[-1][0] > output_period / 2 + tolerance:
        return None

    # check each edge against its own grid
    good = []
    for kind in (1, -1):
        own = np.array([edge for edge, sign in edges if sign == kind])
        tail = own[-reference_edges:]
        phase = circular_mean(tail, output_period)
        for index, edge in enumerate(own):
            deviation = wrapped(edge - phase, output_period)
            spaced = index + 1 == len(own) or round((own[index + 1] - edge) / output_period) == 1
            good.append((edge, abs(deviation) <= tolerance and spaced))
    good = dict(good)
    if not good[edges[-1][0]]:
        return None

    # Judge the swing of complete half periods only. The window's end cuts the
    # last one short, so its peak says nothing about the output.
    peaks = span_peaks(time, differential, [edge for edge, _ in edges])
    first = None
    for index in range(len(edges) - 2, -1, -1):
        edge, sign = edges[index]
        if not (good[edge] and edges[index + 1][1] == -sign and peaks[index] >= minimum_swing):
            break
        first = edge
    return first


def wake_times(time, enable, ready, differential, input_frequency, logic_high):
    """Enable to ready and enable to a lasting valid output; ready counts only where the output is already valid."""
    window = time[-1] - time[0]
    enable_rising, _ = crossings(time, enable - logic_high / 2, hysteresis=0.1 * logic_high)
    if len(enable_rising) == 0:
        raise MeasureError("enable never rises")
    start = enable_rising[0]
    ready_rising, _ = crossings(time, ready - logic_high / 2, hysteresis=0.1 * logic_high)
    ready_rising = ready_rising[ready_rising > start]
    valid = valid_from(time, differential, input_frequency, start)
    valid_ns = window if valid is None else valid - start
    if len(ready_rising) == 0 or valid is None or valid > ready_rising[0]:
        return window, valid_ns
    return ready_rising[0] - start, valid_ns


# read the parked output before en_out
PARKED_SIGN = 1  # outp above outn


def parked_level(time, en_bias, en_out, differential, common, logic_high, clock_period):
    """Smallest parked differential in the design's sign (outp above outn) and the mean common mode,
    over the clock period before en_out first rises after en_bias."""
    bias_rising, _ = crossings(time, en_bias - logic_high / 2, hysteresis=0.1 * logic_high)
    if len(bias_rising) == 0:
        raise MeasureError("en_bias never rises")
    out_rising, _ = crossings(time, en_out - logic_high / 2, hysteresis=0.1 * logic_high)
    out_rising = out_rising[out_rising > bias_rising[0]]
    if len(out_rising) == 0:
        raise MeasureError("en_out never rises after en_bias")

    # Take the clock period before en_out rises. en_out follows en_bias by four
    # clock periods, and the bias is budgeted to settle within two of them.
    stop = out_rising[0]
    start = stop - clock_period
    if start < bias_rising[0]:
        raise MeasureError(f"en_out rises {1e9 * (stop - bias_rising[0]):.3f} ns after en_bias, within one clock period")
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise MeasureError("fewer than two points in the parked interval")
    return float((PARKED_SIGN * differential[span]).min()), float(common[span].mean())


# read ngspice raw files and the expanded listing
def read_raw(path):
    """Vectors of the one real plot in an ngspice binary raw file, by lower-case name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = content[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header without sizes")
    if count != len(names):
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    data = np.frombuffer(content[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values for {count} x {points}")
    data = data.reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def npn_terminals(path, prefix):
    """Collector, base and emitter nodes of every npn13G2 under the instance prefix, from `listing e`."""
    devices = {device: terminals[:3] for device, (model, terminals) in listing_devices(path, prefix).items()
               if kind_of(model) == "npn13g2" and device.startswith("q.")}
    if not devices:
        raise MeasureError(f"{path}: no npn13G2 under {prefix}")
    return devices


def node_voltage(vectors, node, path):
    if node == "0":
        return 0.0
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise MeasureError(f"{path}: no vector for node {node}")


def stress(vectors, devices, mask, path):
    """Largest Vce over the masked points and largest Vcb over the whole run, with the devices where they occur."""
    worst_vce, worst_vcb = (-math.inf, None), (-math.inf, None)
    for device, (collector, base, emitter) in devices.items():
        vc = node_voltage(vectors, collector, path)
        vce = (vc - node_voltage(vectors, emitter, path)) * np.ones(len(mask))
        vcb = (vc - node_voltage(vectors, base, path)) * np.ones(len(mask))
        worst_vce = max(worst_vce, (float(vce[mask].max()), device))
        worst_vcb = max(worst_vcb, (float(vcb.max()), device))
    return worst_vce, worst_vcb


def stress_window(time, supply, bias_on, all_off):
    """From en_bias rising until the supply current is back within twice its power-down level,
    and at least 20 ns after en_bias falls."""
    before = (time > bias_on - 2e-9) & (time < bias_on - 0.1e-9)
    if not before.any():
        raise MeasureError("no power-down interval before en_bias rises")
    idle = np.abs(supply[before]).mean()
    if time[-1] < all_off + 20e-9:
        raise MeasureError(f"the run ends {1e9 * (all_off + 20e-9 - time[-1]):.3f} ns before the stress window can")
    high = np.where(np.abs(supply) > 2 * idle)[0]
    if len(high) and high[-1] + 1 >= len(time):
        raise MeasureError(f"the supply current never returns within twice its power-down level of {1e6 * idle:.3f} uA")
    back = time[high[-1] + 1] if len(high) else time[-1]
    end = max(all_off + 20e-9, back)
    return (time >= bias_on) & (time <= end), end, idle


# read the whole macro's stress from a listing and its saved nodes
def listing_devices(path, prefix):
    """Every device line under the instance prefix in `listing e`, as {device: (model, nodes)}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    devices = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 5 or fields[1] != ":" or fields[2].startswith("."):
                continue
            name = fields[2].lower()
            if not (name.startswith(f"{prefix}.") or name.partition(".")[2].startswith(f"{prefix}.")):
                continue
            # two-terminal devices name their model or value right after their nodes
            if name[0] in "rcldvib":
                model = 5
            else:
                model = next((index for index in range(3, len(fields)) if ":" in fields[index] or "=" in fields[index]), len(fields))
            devices[name] = (fields[model].lower() if model < len(fields) and ":" in fields[model] else "",
                             tuple(node.lower() for node in fields[3:model]))
    if not devices:
        raise MeasureError(f"{path}: no device under {prefix}")
    return devices


def circuit_nodes(devices, prefix):
    """Nodes of the macro's own cells and ports, leaving out ground and the kit devices' inner nodes."""
    nodes = set()
    for _, terminals in devices.values():
        for node in terminals:
            inner = node.startswith(f"{prefix}.") and node.count(".") > 2
            if node != "0" and "#" not in node and not inner:
                nodes.add(node)
    return sorted(nodes)


def save_cards(vectors):
    """.save cards for the vectors, a few to a line."""
    lines = []
    for index in range(0, len(vectors), 8):
        lines.append((".save " if index == 0 else "+ ") + " ".join(vectors[index:index + 8]))
    return "\n".join(lines) + "\n"


def kind_of(model):
    for kind in ("npn13g2", "hv_nmos", "hv_pmos"):
        if kind in model:
            return kind
    return None


def overstress(vectors, devices, prefix, mask, path):
    """Highest node above VCC, highest hv MOS drain or source to bulk reverse voltage, and highest
    npn13G2 emitter-base reverse voltage over the masked points, each with where it occurs."""
    supply = node_voltage(vectors, "vcc", path)

    # Judge nodes against VCC only once it is up, because VDIG and its own
    # nodes sit above a VCC that is still ramping.
    full = mask & (supply >= 0.99 * supply[mask].max())
    above = (-math.inf, None)
    for node in circuit_nodes(devices, prefix):
        above = max(above, (float((node_voltage(vectors, node, path) - supply)[full].max()), node))
    junction, reverse = (-math.inf, None), (-math.inf, None)
    for device, (model, terminals) in devices.items():
        kind = kind_of(model)
        if kind == "npn13g2":
            _, base, emitter = terminals[:3]
            value = node_voltage(vectors, emitter, path) - node_voltage(vectors, base, path)
            reverse = max(reverse, (float((value * np.ones(len(mask)))[mask].max()), device))
        elif kind in ("hv_nmos", "hv_pmos"):
            drain, _, source, bulk = terminals[:4]
            sign = 1 if kind == "hv_nmos" else -1
            for node in (drain, source):
                value = sign * (node_voltage(vectors, node, path) - node_voltage(vectors, bulk, path))
                junction = max(junction, (float((value * np.ones(len(mask)))[mask].max()), device))
    if above[1] is None or junction[1] is None or reverse[1] is None:
        raise MeasureError(f"{path}: the listing holds no node, hv MOS or npn13G2 to judge")
    return above, junction, reverse


def running_mean(time, signal, window):
    """Mean of signal over the window about each time point, from the trapezoid integral. Near the
    ends of the run the window keeps its length and moves inward."""
    if time[-1] - time[0] < window:
        raise MeasureError(f"the run is shorter than the {1e12 * window:.1f} ps averaging window")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    centre = np.clip(time, time[0] + window / 2, time[-1] - window / 2)
    return (np.interp(centre + window / 2, time, charge) - np.interp(centre - window / 2, time, charge)) / window


def biased_vce(vectors, devices, mask, minimum_current, window, path):
    """Largest Vce of any npn13G2 over the masked points at which the current out of its emitter, averaged
    over the window to cancel the charge currents of a running input, is at least minimum_current."""
    time = vectors["time"]
    worst = (-math.inf, None)
    for device, (model, terminals) in devices.items():
        if kind_of(model) != "npn13g2":
            continue
        collector, _, emitter = terminals[:3]
        current = next((-vectors[name] for name in (f"i(@{device}[ie])", f"@{device}[ie]") if name in vectors), None)
        if current is None:
            raise MeasureError(f"{path}: no emitter current for {device}")
        vce = node_voltage(vectors, collector, path) - node_voltage(vectors, emitter, path)
        biased = mask & (running_mean(time, current, window) >= minimum_current)
        if biased.any():
            worst = max(worst, (float(vce[biased].max()), device))
    if worst[1] is None:
        raise MeasureError(f"{path}: no npn13G2 carries {1e6 * minimum_current:g} uA")
    return worst


# print the bench figures
def parameters(path):
    """Read the name = value lines that a deck printed into a file."""
    values = {}
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}: unreadable line: {line.strip()}")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: not a number: {line.strip()}")
    return values


def require(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")


def divider_figures(time, reference, output, fin, start, periods, ratio):
    """Print the errors, swing and delay of a divide-by-ratio output over the given output periods."""
    stop = start + periods * ratio / fin
    errors = division_errors(time, output, start, fin, periods, ratio)
    if time[-1] < stop:
        print(f"note: the run ends {1e9 * (stop - time[-1]):.3f} ns before the window does")
    swing = smallest_swing(time, output, start, stop)
    try:
        delay = phase_delay(time, reference, output, start, stop)
    except MeasureError:
        delay = float("nan")
    print(f"errors = {errors}")
    print(f"swing_mv = {1000 * swing:.2f}")
    if math.isfinite(delay):
        print(f"delay_ps = {1e12 * delay:.3f}")


def sim_figures(folder):
    settings_path = os.path.join(folder, "sim_settings.txt")
    settings = parameters(settings_path)
    require(settings, ["fin", "start", "periods", "icc"], settings_path)
    time, (input_differential, output_differential) = read_wrdata(os.path.join(folder, "sim_wave.txt"), 2)
    divider_figures(time, input_differential, output_differential, settings["fin"], settings["start"],
                    int(settings["periods"]), 4)
    print(f"icc_ma = {1000 * abs(settings['icc']):.3f}")


def toggle_figures(folder):
    settings_path = os.path.join(folder, "toggle_settings.txt")
    settings = parameters(settings_path)
    require(settings, ["fin", "start", "periods"], settings_path)
    time, (clock, output) = read_wrdata(os.path.join(folder, "toggle_wave.txt"), 2)
    divider_figures(time, clock, output, settings["fin"], settings["start"], int(settings["periods"]), 2)


def ripple_figures(folder):
    settings_path = os.path.join(folder, "ripple_settings.txt")
    settings = parameters(settings_path)
    require(settings, ["fin", "start", "stop"], settings_path)
    time_quiet, (quiet,) = read_wrdata(os.path.join(folder, "ripple_quiet.txt"), 1)
    time_ripple, (ripple,) = read_wrdata(os.path.join(folder, "ripple_supply.txt"), 1)
    periods = int((settings["stop"] - settings["start"]) * settings["fin"] / 4)
    for label, times, signal in (("quiet", time_quiet, quiet), ("ripple", time_ripple, ripple)):
        if times[-1] < settings["stop"]:
            raise MeasureError(f"the {label} run ends before the ripple window does")
        errors = division_errors(times, signal, settings["start"], settings["fin"], periods)
        if errors:
            raise MeasureError(f"the {label} run shows {errors} division errors in the ripple window")

    # Refuse copies locked to different input edges. Their edges then sit at other
    # places between the shared time points, and the solver's error does not cancel.
    offset = lock_offset(time_quiet, quiet, time_ripple, ripple, settings["start"], settings["stop"], 4 / settings["fin"])
    print(f"note: the ripple copy's edges lie {1e12 * offset:.3f} ps from the quiet copy's")
    if abs(offset) > 0.25 / settings["fin"]:
        raise MeasureError(f"the copies lock {1e12 * offset:.1f} ps apart, on different input edges")
    modulation = edge_modulation(time_quiet, quiet, time_ripple, ripple, settings["start"], settings["stop"], settings["fin"])
    print(f"edge_mod_ps = {1e12 * modulation:.4f}")


def wake_figures(folder):
    settings_path = os.path.join(folder, "wake_settings.txt")
    settings = parameters(settings_path)
    require(settings, ["fin", "vdig", "clock_period"], settings_path)
    time, (enable, ready, en_bias, en_out, differential, common) = read_wrdata(os.path.join(folder, "wake_wave.txt"), 6)
    ready_time, valid_time = wake_times(time, enable, ready, differential, settings["fin"], settings["vdig"])
    print(f"ready_ns = {1e9 * ready_time:.3f}")
    print(f"valid_ns = {1e9 * valid_time:.3f}")

    # Print a parked level of the wrong sign, or one that changes sign, as 0 mV.
    parked, parked_common = parked_level(time, en_bias, en_out, differential, common, settings["vdig"],
                                         settings["clock_period"])
    if parked <= 0:
        print(f"note: the parked differential reaches {1000 * parked:.2f} mV in the design's sign (outp above outn)")
    print(f"parked_mv = {1000 * max(parked, 0.0):.2f}")
    print(f"parked_cm_v = {parked_common:.4f}")


def soa_figures(folder):
    """Highest Vce and Vcb of the macro's run (folder/macro) and of the swept output stage's run (folder/sweep)."""
    macro_folder = os.path.join(folder, "macro")
    sweep_folder = os.path.join(folder, "sweep")
    settings_path = os.path.join(macro_folder, "soa_settings.txt")
    settings = parameters(settings_path)
    require(settings, ["fin", "bias_on", "out_on", "all_off", "operate", "periods"], settings_path)
    sweep_path = os.path.join(sweep_folder, "sweep_settings.txt")
    sweep_settings = parameters(sweep_path)
    require(sweep_settings, ["sweep_from"], sweep_path)
    tran_path = os.path.join(macro_folder, "soa_tran.raw")
    tran = read_raw(tran_path)
    time = tran["time"]
    supply = node_voltage(tran, "vcc#branch", tran_path) if "vcc#branch" in tran else tran.get("i(vcc)")
    if supply is None:
        raise MeasureError(f"{tran_path}: no supply current")
    output = node_voltage(tran, "outp", tran_path) - node_voltage(tran, "outn", tran_path)
    errors = division_errors(time, output, settings["operate"], settings["fin"], int(settings["periods"]))
    print(f"errors = {errors}")
    if errors:
        raise MeasureError(f"the operating phase shows {errors} division errors, so the stress window is not trusted")
    window, end, idle = stress_window(time, supply, settings["bias_on"], settings["all_off"])
    macro = npn_terminals(os.path.join(macro_folder, "soa_listing.txt"), "xdut")
    (vce, vce_device), (vcb, vcb_device) = stress(tran, macro, window, tran_path)
    parked = (time >= settings["bias_on"]) & (time < settings["out_on"])
    (parked_vce, parked_device), _ = stress(tran, macro, parked, tran_path)
    sweep_tran_path = os.path.join(sweep_folder, "sweep_tran.raw")
    sweep_tran = read_raw(sweep_tran_path)
    swept = npn_terminals(os.path.join(sweep_folder, "sweep_listing.txt"), "xsweep")
    (sweep_vce, sweep_vce_device), (sweep_vcb, sweep_vcb_device) = stress(
        sweep_tran, swept, sweep_tran["time"] >= sweep_settings["sweep_from"], sweep_tran_path)
    if sweep_vce > vce:
        vce, vce_device = sweep_vce, sweep_vce_device
    if sweep_vcb > vcb:
        vcb, vcb_device = sweep_vcb, sweep_vcb_device
    print(f"note: {len(macro)} npn13G2 in the macro, {len(swept)} in the swept output stage; worst Vce {vce_device}, worst Vcb {vcb_device}")
    print(f"note: parked (en_bias high, en_out low) worst Vce {parked_vce:.4f} V at {parked_device}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"vcb_max_v = {vcb:.4f}")
    listing = listing_devices(os.path.join(macro_folder, "soa_listing.txt"), "xdut")
    print_overstress([macro_overstress(tran, listing, time >= 0, tran_path)])


def macro_overstress(vectors, devices, mask, path):
    """Overstress of one run of the macro, after checking that every node of the macro was saved."""
    missing = [node for node in circuit_nodes(devices, "xdut") if f"v({node})" not in vectors and node not in vectors]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} nodes of the macro were not saved, first {missing[0]}")
    return overstress(vectors, devices, "xdut", mask, path)


def print_overstress(runs):
    """The worst of each overstress figure over the runs, with where it occurs."""
    (above, node), (junction, mos), (reverse, npn) = (max(run[index] for run in runs) for index in range(3))
    print(f"note: highest node above VCC {node}, highest hv junction {mos}, highest npn13G2 reverse Vbe {npn}")
    print(f"node_above_vcc_v = {above:.4f}")
    print(f"hv_junction_v = {junction:.4f}")
    print(f"npn_veb_reverse_v = {reverse:.4f}")


# An npn13G2 counts as biased while the current out of its emitter, averaged over
# four input periods, is at least this. The emitter carries the collector current
# of a conducting device, but not the charge current of the collector-base
# junction, which leaves through the base: during a 1 ns VCC ramp the input pair's
# terminal collector current reached 2 uA with its base-emitter junction off.
BIASED_CURRENT = 1e-6


def all_on_figures(folder, labels):
    """Highest biased Vce and the overstress of the runs with every group enabled before VCC."""
    worst, stresses = None, []
    for label in labels:
        run = os.path.join(folder, label)
        settings_path = os.path.join(run, "all_on_settings.txt")
        settings = parameters(settings_path)
        require(settings, ["fin", "ramp"], settings_path)
        tran_path = os.path.join(run, "all_on_tran.raw")
        tran = read_raw(tran_path)
        time = tran["time"]
        devices = listing_devices(os.path.join(run, "all_on_listing.txt"), "xdut")
        vce, device = biased_vce(tran, devices, time >= 0, BIASED_CURRENT, 4 / settings["fin"], tran_path)
        print(f"note: {label} highest biased Vce {vce:.4f} V at {device}")
        stresses.append(macro_overstress(tran, devices, time >= 0, tran_path))
        worst = vce if worst is None else max(worst, vce)
    print(f"vce_max_v = {worst:.4f}")
    print_overstress(stresses)


def main(arguments):
    benches = {"sim": sim_figures, "toggle": toggle_figures, "ripple": ripple_figures, "wake": wake_figures,
               "soa": soa_figures}
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: measure.py {'|'.join(benches)}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        benches[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
