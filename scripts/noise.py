#!/usr/bin/env python3
"""Estimate of the Misard additive noise floor from .noise."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, parameters, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "bench", "noise")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
OFFSET = 1e6
RATIO = 4
CHECK_TOLERANCE = 0.2
BALANCE_LIMIT = 1e-3
SUM_TOLERANCE = 0.01

# Switching stages in signal order: name, instance, devices (None for the
# rest of the instance), probed nodes, output frequency divisor, and whether
# the next stage takes the edges of one polarity only.
STAGES = [
    ("inbuf", "xinbuf", None, ("xdut.clock0_p", "xdut.clock0_n"), 1, True),
    ("div1", "xdiv1", None, ("xdut.clock1_p", "xdut.clock1_n"), 2, True),
    ("div2", "xdiv2", None, ("xdut.clock2_p", "xdut.clock2_n"), 4, False),
    ("predriver", "xoutbuf", ("xq1", "xq2", "xr1", "xr2", "xr3", "xm2"), ("xdut.xoutbuf.pdp", "xdut.xoutbuf.pdn"), 4, False),
    ("output", "xoutbuf", None, ("outp", "outn"), 4, False),
]
SHARED = ("xbias", "xshift_bias", "xshift_div", "xshift_out")
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|Undefined parameter|could not be simulated|Transient op started", re.M)


class NoiseError(Exception):
    pass


# read ngspice raw files
def read_raw(path, plot=None):
    """Vectors of the one real plot in an ngspice binary raw file, as a list of (name, values)."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: not a binary raw file")
    fields, names, in_variables = {}, [], False
    for line in content[:marker].decode("ascii", "replace").split("\n"):
        if in_variables and line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4 or not parts[1].isdigit():
                raise NoiseError(f"{path}: unreadable variable line: {line.strip()}")
            names.append(parts[2].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif key:
            fields[key.strip()] = value.strip()
    if plot and fields.get("Plotname") != plot:
        raise NoiseError(f"{path}: holds the plot '{fields.get('Plotname')}', not '{plot}'")
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path}: complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: header without sizes")
    if count != len(names) or points < 1:
        raise NoiseError(f"{path}: {len(names)} variable names for {count} variables and {points} points")
    data = np.frombuffer(content[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise NoiseError(f"{path}: {data.size} values for {count} x {points}")
    data = data.reshape(points, count)
    return [(name, data[:, index]) for index, name in enumerate(names)]


def one_vector(vectors, names, path):
    for name in names:
        found = [values for vector, values in vectors if vector == name]
        if found:
            return found[0]
    raise NoiseError(f"{path}: no vector {names[0]}")


def node_voltage(vectors, node, path):
    return one_vector(vectors, [f"v({node})", node], path)


# split the noise by device and stage
def spectra(path):
    """Frequency, total output density squared, and {device: density squared} of a noise1 plot."""
    vectors = read_raw(path, "Noise Spectral Density Curves")
    frequency = one_vector(vectors, ["frequency"], path)
    total = one_vector(vectors, ["onoise_spectrum"], path) ** 2
    names = {name for name, _ in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}

    def generator(name):
        return any(name[index] == "_" and name[:index] in names for index in range(len("onoise_") + 1, len(name)))

    devices = {}
    for name, values in vectors:
        if name in names and not generator(name):
            if name in devices:
                raise NoiseError(f"{path}: the device {name} appears twice")
            devices[name] = values ** 2
    if not devices:
        raise NoiseError(f"{path}: no device noise; give the noise analysis its points per summary")
    for name, values in [("onoise_spectrum", total), ("frequency", frequency), *devices.items()]:
        if not np.all(np.isfinite(values)):
            raise NoiseError(f"{path}: {name} is not finite, as a device with negative noise gives")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency does not rise")
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
        raise NoiseError(f"{path}: the devices' noise does not add up to the total")
    return frequency, total, devices, vectors


def place(device):
    """(stage index or None, shared, bench) of a device vector such as onoise_q.xdut.xdiv1.xq5.qnpn13g2."""
    parts = device[len("onoise_"):].split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        return None, False, True
    instance, inner = parts[2], parts[3] if len(parts) > 3 else ""
    if instance in SHARED:
        return None, True, False
    for index, (_, owner, members, _, _, _) in enumerate(STAGES):
        if owner == instance and (members is None or inner in members):
            return index, False, False
    raise NoiseError(f"{device}: no stage holds the instance {instance}")


def stage_density(devices, index, path):
    """Output noise of a stage from its own devices, those of later stages and the shared ones.

    Earlier stages are left out because a stage passes on their timing, which their own
    outputs already carry, and not their noise voltage. The test source and load are left out too.
    """
    density, own = 0.0, 0
    for device, values in devices.items():
        stage, shared, bench = place(device)
        if bench or stage is not None and stage < index:
            continue
        density = density + values
        own += stage == index
    if not own:
        raise NoiseError(f"{path}: no device of stage {STAGES[index][0]}")
    return density


def flicker_corners(vectors, frequency, devices, index):
    """Base-current flicker corners of a stage's own npn13G2, from the ratio of the 1/f to
    the shot generator of each, which share one transfer to the output."""
    values = dict(vectors)
    corners = []
    for device in devices:
        if device.startswith("onoise_q.") and place(device)[0] == index:
            flicker, shot = values.get(device + "_1overfbe"), values.get(device + "_ib")
            if flicker is None or shot is None or shot[0] <= 0:
                raise NoiseError(f"{device}: no base current generators")
            corners.append(frequency[0] * (flicker[0] / shot[0]) ** 2)
    if not corners:
        raise NoiseError(f"no npn13G2 in stage {STAGES[index][0]}")
    return corners


# fold the noise onto the offset
def interpolate(frequency, density, points):
    points = np.atleast_1d(points)
    if points.min() < frequency[0] * (1 - 1e-9) or points.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{points.min():.4g} to {points.max():.4g} Hz lies outside the sweep")
    if np.any(density <= 0):
        raise NoiseError("a density is zero or negative")
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def jitter_density(frequency, density, output_frequency, slew, single_polarity, offset=OFFSET):
    """One-sided density of the output edge times, s^2/Hz at the offset, from a stage's noise.

    The output has two edges a period, so the edges sample the stage's noise at
    2 * output_frequency. Where the next stage takes one polarity only, every sample
    has the same sign and the noise folds from the multiples of the sampling rate and
    from the offset itself. Where both polarities reach the output, the sign alternates
    and the noise folds from the odd multiples of output_frequency.
    """
    if slew <= 0 or output_frequency <= 0:
        raise NoiseError("the slew and the output frequency must be positive")
    top = frequency[-1] * (1 + 1e-9)
    if single_polarity:
        harmonics = 2 * output_frequency * np.arange(1, int(top / (2 * output_frequency)) + 1)
        folded = interpolate(frequency, density, offset)[0]
    else:
        harmonics = output_frequency * np.arange(1, int(top / output_frequency) + 1, 2)
        folded = 0.0
    if len(harmonics) == 0:
        raise NoiseError("the sweep ends below the first harmonic")
    folded += 2 * interpolate(frequency, density, harmonics).sum()
    return folded / slew ** 2


def phase_noise(output_frequency, edge_density):
    """L(f) in dBc/Hz from the one-sided edge time density."""
    if edge_density <= 0:
        raise NoiseError("the edge time density is zero or negative")
    return 10 * math.log10((2 * math.pi * output_frequency) ** 2 * edge_density / 2)


# measure the edge slews
def edge_slew(time, signal, start, stop):
    """Mean |dv/dt| at the zero crossings in [start, stop], and their number."""
    inside = (time[:-1] >= start) & (time[1:] <= stop)
    crossing = inside & ((signal[:-1] < 0) != (signal[1:] < 0))
    index = np.nonzero(crossing)[0]
    if len(index) == 0:
        raise NoiseError("no zero crossing in the edge window")
    slopes = np.abs((signal[index + 1] - signal[index]) / (time[index + 1] - time[index]))
    return float(slopes.mean()), len(index)


# check the kit's devices
def resistor_ratio(op_path, spectrum_path, temperature, current=1e-6):
    vectors = read_raw(op_path)
    resistance = node_voltage(vectors, "resistor", op_path)[0] / current
    frequency, total, _, _ = spectra(spectrum_path)
    if resistance <= 0:
        raise NoiseError(f"{op_path}: the resistor reads {resistance:.4g} ohm")
    return interpolate(frequency, total, OFFSET)[0] / (4 * BOLTZMANN * (temperature + 273.15) * resistance)


def shot_ratio(op_path, spectrum_path):
    vectors = read_raw(op_path)
    collector = abs(one_vector(vectors, ["i(vsense)", "vsense#branch"], op_path)[0])
    frequency, _, devices, spectrum = spectra(spectrum_path)
    shot = [values for name, values in spectrum if name.endswith("_ic") and name[:-3] in devices]
    if len(shot) != 1 or collector <= 0:
        raise NoiseError(f"{spectrum_path}: no single collector shot generator")
    return interpolate(frequency, shot[0] ** 2, OFFSET)[0] / (2 * CHARGE * collector)


def require_ratio(name, ratio):
    if not abs(ratio - 1) <= CHECK_TOLERANCE:
        raise NoiseError(f"the {name} check reads {ratio:.3f} of the expected noise, outside 1 +- {CHECK_TOLERANCE}")


# estimate the floor from the decks' files
def figures(folder, temperature):
    """Check the devices, then estimate the floor from the balanced point and the edges. Returns the figures."""
    found = {}
    found["resistor_ratio"] = resistor_ratio(os.path.join(folder, "checks_op.raw"), os.path.join(folder, "checks_resistor.raw"), temperature)
    found["shot_ratio"] = shot_ratio(os.path.join(folder, "checks_op.raw"), os.path.join(folder, "checks_npn.raw"))
    require_ratio("rppd thermal noise", found["resistor_ratio"])
    require_ratio("npn13G2 collector shot noise", found["shot_ratio"])

    settings_path = os.path.join(folder, "edges_settings.txt")
    try:
        settings = parameters(settings_path)
        time, waves = read_wrdata(os.path.join(folder, "edges_wave.txt"), len(STAGES))
    except MeasureError as error:
        raise NoiseError(str(error))
    missing = [name for name in ("fin", "start", "stop") if name not in settings]
    if missing:
        raise NoiseError(f"{settings_path}: missing {', '.join(missing)}")
    input_frequency, start, stop = settings["fin"], settings["start"], settings["stop"]
    output_frequency = input_frequency / RATIO
    if time[-1] < stop:
        raise NoiseError("the edge run ends before its window does")

    op_path = os.path.join(folder, "balance_op.raw")
    operating = read_raw(op_path)
    total_density, corners = 0.0, []
    for index, (name, _, _, (positive, negative), divisor, single_polarity) in enumerate(STAGES):
        imbalance = node_voltage(operating, positive, op_path)[0] - node_voltage(operating, negative, op_path)[0]
        if abs(imbalance) > BALANCE_LIMIT:
            raise NoiseError(f"the operating point is not balanced: {name} sits at {1000 * imbalance:.3f} mV")
        slew, edges = edge_slew(time, waves[index], start, stop)
        expected = round(2 * input_frequency / divisor * (stop - start))
        if abs(edges - expected) > 1:
            raise NoiseError(f"{name} crosses zero {edges} times in the edge window, not {expected}")
        path = os.path.join(folder, f"noise_{name}.raw")
        frequency, _, devices, vectors = spectra(path)
        density = stage_density(devices, index, path)
        edge_density = jitter_density(frequency, density, output_frequency, slew, single_polarity)
        total_density += edge_density
        found[f"{name}_jitter_fs"] = 1e15 * math.sqrt(edge_density * output_frequency)
        print(f"noise.py: {name}: {slew / 1e9:.2f} V/ns over {edges} edges, "
              f"{1e9 * math.sqrt(interpolate(frequency, density, OFFSET)[0]):.2f} nV/rtHz at the offset")
        corners += flicker_corners(vectors, frequency, devices, index)

    found["flicker_corner_mhz"] = max(corners) / 1e6
    found["jitter_fs"] = 1e15 * math.sqrt(total_density * output_frequency)
    found["floor_dbc_hz"] = phase_noise(output_frequency, total_density)
    return found


# run the decks
def run_deck(name, folder, netlist, header):
    """Copy a deck from bench/noise with its includes filled in, and run it."""
    with open(os.path.join(DECKS, name)) as handle:
        text = handle.read()
    for variable, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", ROOT)):
        text = re.sub(rf"(?m)^(\.include\s+){re.escape(variable)}", lambda match: match[1] + value, text)
    deck = os.path.join(folder, name)
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    print(f"noise.py: running {name}")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        problem = ERRORS.search(handle.read())
    if done.returncode or problem:
        reason = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise NoiseError(f"ngspice failed on {name} ({reason}); see {log}")


def write_nodesets(powerup, path):
    """Set every node of the balance deck to the last point of the power-up run."""
    lines = []
    for name, values in read_raw(powerup, "Transient Analysis"):
        node = re.fullmatch(r"v\(([^()#]+)\)", name)
        if node:
            lines.append(f".nodeset v({node[1]})={values[-1]:.9g}")
    if not lines:
        raise NoiseError(f"{powerup}: no node voltages")
    with open(path, "w") as handle:
        handle.write("* last point of the power-up run\n" + "\n".join(lines) + "\n")


def main():
    try:
        folder, netlist, header = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"noise.py: needs SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_TEMP ({error})", file=sys.stderr)
        return 2
    try:
        run_deck("checks.sp", folder, netlist, header)
        run_deck("powerup.sp", folder, netlist, header)
        write_nodesets(os.path.join(folder, "powerup.raw"), os.path.join(folder, "nodeset.spice"))
        run_deck("balance.sp", folder, netlist, header)
        found = figures(folder, temperature)
    except NoiseError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
