#!/usr/bin/env python3
"""Misard datasheet."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCK_NS = 5.0
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SWING_FREQUENCIES = (11e9, 14e9, 17e9)
CURRENT_FREQUENCY = 14e9

# A bisection that ends further apart than this is an open point, not a threshold
OPEN_RATIO = 1.2

# Figures that the model bench prints at every corner
MODEL_FIGURES = ["settle_bias_ns", "settle_div_ns", "settle_out_ns", "delay_ps", "swing_mv", "free_run_ghz",
                 "free_run_swing_mv", "sensitivity_11ghz_mv", "sensitivity_14ghz_mv", "sensitivity_17ghz_mv",
                 "transistor_wake_ns", "wake_ns", "wake_error_pct", "sequencer_failures", "common_mode_v",
                 "sleep_level_v", "parked_mv", "parked_common_mode_v", "icc_sequencer_ua", "delay_error_ps", "icc_off_ua"]

PORTS = {
    "inp": ("in", "VCC", "LO input, positive side, AC-coupled and high impedance"),
    "inn": ("in", "VCC", "LO input, negative side"),
    "outp": ("out", "VCC", "quarter-rate CML output, positive side, 50 ohm back termination to VCC"),
    "outn": ("out", "VCC", "quarter-rate CML output, negative side"),
    "en_bias": ("in", "VDIG", "starts the reference and charges the gate lines"),
    "en_div": ("in", "VDIG", "steers the input buffer and divider tails from their dumps"),
    "en_out": ("in", "VDIG", "steers the output tail from its dump into the output pair"),
    "vcc": ("supply", "VCC", "3.0 to 3.6 V analog supply"),
    "vdig": ("supply", "VDIG", "1.2 V control supply of the enable level shifters"),
    "vss": ("supply", "ground", "ground"),
}

SEQUENCER_PORTS = {
    "clk": "200 MHz clock",
    "rst_n": "reset, asserted low at once and released through two flops, low while VDIG rises",
    "enable": "wake request, synchronous to clk",
    "en_bias": "to the macro's en_bias",
    "en_div": "to the macro's en_div",
    "en_out": "to the macro's en_out",
    "ready": "the output is valid",
}

SOURCES = {"logic": "RTL in Icarus", "flow": "stock OpenROAD flow"}


class DatasheetError(Exception):
    pass


def relative(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def read_text(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"{relative(path)} is missing ({what})")
    with open(path, errors="replace") as handle:
        return handle.read()


def series(items):
    """Join words as a sentence lists them: a, b and c."""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def number(value):
    """A figure as the tables print it, four significant digits and no exponent."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


# Sign-off configuration

def read_configuration(path):
    """Corners and specification rows of a sign-off configuration and the files it includes."""
    try:
        settings = tomllib.loads(read_text(path, "sign-off configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{relative(path)} is not TOML ({error})")
    corners, rows = [], []
    include = settings.get("include")
    if include:
        corners, rows = read_configuration(os.path.join(ROOT, include) if not os.path.isabs(include) else include)
    corners += settings.get("corner", [])
    rows += settings.get("spec", [])
    return corners, rows


def corner_names(corners):
    return [corner["name"] for corner in corners]


# Sign-off table and values

def read_table(path):
    """Rows of spec/table.md, each a dictionary keyed by its column."""
    lines = [line.strip() for line in read_text(path, "the sign-off table, run make signoff").splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{relative(path)} has no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{relative(path)} has the columns {header}, not {TABLE_COLUMNS}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise DatasheetError(f"{relative(path)} has no separator line under its header")
    rows = []
    for count, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{relative(path)} line {count} has {len(cells)} cells, not {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def parse_where(where):
    """Corner, conditions and mismatch sample of a values.csv 'where' field."""
    words = where.split()
    if not words:
        raise DatasheetError("an empty 'where' in values.csv")
    corner, conditions, sample = words[0], {}, None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        name, equals, value = word.partition("=")
        if not equals:
            raise DatasheetError(f"cannot read '{where}' in values.csv")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise DatasheetError(f"cannot read '{where}' in values.csv")
        index += 1
    return corner, conditions, sample


def read_values(path):
    """Every figure of spec/values.csv as (row, corner, conditions, sample, value, unit, netlist)."""
    text = read_text(path, "the sign-off values, run make signoff")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise DatasheetError(f"{relative(path)} has the columns {header}, not {VALUE_COLUMNS}")
    values = []
    for count, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{relative(path)} line {count} has {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = fields
        try:
            figure = float(value)
        except ValueError:
            raise DatasheetError(f"{relative(path)} line {count}: '{value}' is not a number")
        if not math.isfinite(figure):
            raise DatasheetError(f"{relative(path)} line {count}: {value} is not a finite number")
        corner, conditions, sample = parse_where(where)
        values.append({"row": row, "corner": corner, "conditions": conditions, "sample": sample,
                       "value": figure, "unit": unit, "netlist": netlist})
    if not values:
        raise DatasheetError(f"{relative(path)} has no values")
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    if not parts:
        raise DatasheetError(f"specification row {row['name']} has neither min nor max")
    return " and ".join(parts)


def worst(row, figures):
    """The figure that lies nearest the limit: the least under a min, the greatest under a max."""
    return min(figures) if "min" in row and "max" not in row else max(figures)


def results(rows, table, values, corners):
    """One result per specification row, with its worst figure at each corner."""
    by_about = {}
    for line in table:
        by_about.setdefault(line["Row"], line)
    found = []
    for row in rows:
        line = by_about.get(row.get("about", ""))
        if line is None:
            raise DatasheetError(f"the sign-off table has no line for row {row['name']} ('{row.get('about', '')}')")
        if line["Limit"] != limit_text(row) and not same_limit(line["Limit"], row):
            raise DatasheetError(f"row {row['name']}: the table's limit '{line['Limit']}' is not the configured {limit_text(row)}")
        figures = [value for value in values if value["row"] == row["name"]]
        measured = not line["Status"].startswith("not measured")
        result = {"name": row["name"], "about": row["about"], "limit": limit_text(row), "unit": row.get("unit", line["Unit"]),
                  "bench": row["figure"].split(".")[0], "stretch": bool(row.get("stretch")), "measured": measured,
                  "status": line["Status"], "corners": {}, "min": row.get("min"), "max": row.get("max")}

        # Keep an unmeasured row empty, and insist on figures for a measured one
        if not measured:
            if figures:
                raise DatasheetError(f"row {row['name']} is not measured in the table but has figures in values.csv")
            found.append(result)
            continue
        if not figures:
            raise DatasheetError(f"row {row['name']} is {line['Status']} in the table but has no figures in values.csv")

        # Take the worst figure of each corner
        for corner in corners:
            at_corner = [value for value in figures if value["corner"] == corner]
            if at_corner:
                samples = {value["sample"] for value in at_corner if value["sample"] is not None}
                result["corners"][corner] = {"value": worst(row, [value["value"] for value in at_corner]),
                                             "samples": len(at_corner) if samples else 0}
        unknown = {value["corner"] for value in figures} - set(corners)
        if unknown:
            raise DatasheetError(f"row {row['name']} has figures at unknown corners {sorted(unknown)}")

        # Check the worst against the table's own
        overall = worst(row, [value["value"] for value in figures])
        try:
            printed = float(line["Worst"])
        except ValueError:
            raise DatasheetError(f"row {row['name']}: the table's worst '{line['Worst']}' is not a number")
        if not math.isclose(overall, printed, rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"row {row['name']}: the worst of values.csv is {overall}, the table says {printed}")
        result["worst"] = overall
        found.append(result)
    return found


def same_limit(text, row):
    """Compare a limit such as 'at most 4' with the configured 4.0."""
    match = re.fullmatch(r"at (most|least) (-?[0-9.eE+]+)", text)
    if not match:
        return False
    key = "max" if match.group(1) == "most" else "min"
    return key in row and math.isclose(float(match.group(2)), row[key]) and len([k for k in ("min", "max") if k in row]) == 1


# Run files

def read_figures(path, names):
    """Named figures of a run's log, printed as 'name = number'."""
    text = read_text(path, "a sign-off run's log")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found:
            raise DatasheetError(f"{relative(path)} has no figure {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise DatasheetError(f"{relative(path)}: {name} = {found[-1]} is not a number")
    return figures


def netlist_source(folder):
    """What a run simulated: schematic leaf cells, and the extracted ecl_div2 where its cell file says so."""
    text = read_text(os.path.join(folder, "cells.spice"), "the cells of a sign-off run")
    if not text.startswith("* The cells of bench"):
        raise DatasheetError(f"{relative(folder)}/cells.spice does not begin as a sign-off cell file")
    if "* ecl_div2, extracted" in text:
        return "schematic leaf cells with the extracted ecl_div2"
    if re.search(r"^\.subckt\s+ecl_div2\b", text, re.MULTILINE):
        return "schematic leaf cells with the schematic ecl_div2"
    return "schematic leaf cells"


def model_band(path):
    """The sensitivity table that the model bench printed, as (GHz, mV) pairs in frequency order."""
    text = read_text(path, "a sign-off run's log")
    found = re.findall(r"^sensitivity_([0-9.]+)ghz_mv\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) < 2:
        raise DatasheetError(f"{relative(path)} has fewer than two sensitivity points")
    try:
        return sorted((float(frequency), float(value)) for frequency, value in found)
    except ValueError:
        raise DatasheetError(f"{relative(path)} has a sensitivity point that is not a number")


def powerdown_total(transistors_ua, sequencer_ua):
    """The macro's power-down current: the transistors' VCC plus VDIG figure and the sequencer's idle VDIG current."""
    if transistors_ua < 0 or sequencer_ua < 0:
        raise DatasheetError(f"a power-down current is negative ({transistors_ua} and {sequencer_ua} uA)")
    return transistors_ua + sequencer_ua


def sim_folder(signoff, corner, frequency):
    return os.path.join(signoff, "spec", "sim", f"{corner}_fin_{frequency:.1f}")


def read_wave(path, columns):
    """Columns of a wrdata file, which repeats the time before each vector."""
    text = read_text(path, "a sign-off run's wave file")
    data = []
    for count, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise DatasheetError(f"{relative(path)} line {count} is not numbers")
        if len(fields) != 2 * columns:
            raise DatasheetError(f"{relative(path)} line {count} has {len(fields)} numbers, not {2 * columns}")
        data.append(fields)
    if len(data) < 2:
        raise DatasheetError(f"{relative(path)} has no waveform")
    times = [fields[0] for fields in data]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise DatasheetError(f"{relative(path)} runs backwards in time")
    return times, [[fields[2 * index + 1] for fields in data] for index in range(columns)]


def first_crossing(times, signal, level):
    for index in range(1, len(signal)):
        if signal[index - 1] < level <= signal[index]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def sensitivity(path, corners):
    """Points of make sens as {corner: [(GHz, divides_mv, fails_mv, bounded)]}."""
    text = read_text(path, "the input sensitivity, run make sens")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["corner", "frequency_ghz", "divides_mv", "fails_mv", "note"]:
        raise DatasheetError(f"{relative(path)} has the columns {reader.fieldnames}")
    points = {}
    for count, line in enumerate(reader, start=2):
        try:
            frequency = float(line["frequency_ghz"])
            divides = float(line["divides_mv"]) if line["divides_mv"] else None
            fails = float(line["fails_mv"]) if line["fails_mv"] else None
        except (TypeError, ValueError):
            raise DatasheetError(f"{relative(path)} line {count} is garbled")
        if line["corner"] not in corners:
            raise DatasheetError(f"{relative(path)} line {count} names an unknown corner {line['corner']}")
        bounded = divides is not None and fails is not None and 0 < fails < divides <= OPEN_RATIO * fails
        points.setdefault(line["corner"], []).append((frequency, divides, fails, bounded))
    missing = [corner for corner in corners if corner not in points]
    if missing:
        raise DatasheetError(f"{relative(path)} has no points at {', '.join(missing)}")
    return points


def sequencer(path):
    """Ports and step edges of misard_seq."""
    text = read_text(path, "the sequencer RTL")
    ports = re.findall(r"^\s*(input|output)\s+logic\s+(\w+)", text, re.MULTILINE)
    edges = {name.lower(): int(value) for name, value in re.findall(r"parameter\s+int\s+unsigned\s+(\w+)_EDGE\s*=\s*(\d+)", text)}
    if not ports or set(edges) != {"div", "out", "ready"}:
        raise DatasheetError(f"{relative(path)} has no ports or step parameters that this script can read")
    return [(name, direction) for direction, name in ports], {"en_bias": 1, "en_div": edges["div"], "en_out": edges["out"], "ready": edges["ready"]}


def macro_ports(path):
    """Pins of .subckt misard in their order."""
    text = read_text(path, "the macro netlist")
    match = re.search(r"^\.subckt\s+misard\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{relative(path)} has no .subckt misard")
    pins = match.group(1).split()
    if set(pins) != set(PORTS):
        raise DatasheetError(f"the pins of {relative(path)} ({' '.join(pins)}) are not those this script describes")
    return pins


def changed_inputs(report_path):
    """Committed inputs of the sign-off run that differ from this tree."""
    try:
        report = json.loads(read_text(report_path, "the sign-off report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{relative(report_path)} is not JSON ({error})")
    changed = []
    for path, digest in sorted(report.get("inputs", {}).items()):
        if path.startswith("build/"):
            continue
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full):
            changed.append(path)
            continue
        with open(full, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(path)
    return report.get("verdict", "unknown"), report.get("version", "unknown"), changed


# Collect everything the datasheet shows

def collect(signoff, sens_path, configuration):
    corners_settings, rows = read_configuration(configuration)
    corners = corner_names(corners_settings)
    if not corners or not rows:
        raise DatasheetError(f"{relative(configuration)} gives no corners or no rows")
    data = {"corners": corners_settings, "names": corners}

    # Read the sign-off's own table and values
    print("datasheet.py: reading the sign-off table and values", flush=True)
    table = read_table(os.path.join(signoff, "spec", "table.md"))
    values = read_values(os.path.join(signoff, "spec", "values.csv"))
    data["results"] = results(rows, table, values, corners)
    data["verdict"], data["version"], data["changed"] = changed_inputs(os.path.join(signoff, "report.json"))

    # Check what each bench simulated
    sources, runs = {}, {}
    for result in data["results"]:
        bench = result["bench"]
        if bench in sources or not result["measured"]:
            continue
        folder = os.path.join(signoff, "spec", bench)
        if not os.path.isdir(folder):
            raise DatasheetError(f"{relative(folder)} is missing, though row {result['name']} has figures")
        names = sorted(os.listdir(folder))
        runs[bench] = len(names)
        sources[bench] = SOURCES.get(bench) or " and ".join(sorted({netlist_source(os.path.join(folder, name)) for name in names}))
    data["sources"], data["runs"] = sources, runs

    # Read the sim runs behind the swing and current curves
    print("datasheet.py: reading the sim, sleep and wake runs", flush=True)
    data["sim"] = {}
    for corner in corners:
        for frequency in SWING_FREQUENCIES:
            folder = sim_folder(signoff, corner, frequency)
            data["sim"][(corner, frequency)] = read_figures(os.path.join(folder, "post.log"), ["errors", "swing_mv", "icc_ma", "delay_ps"])
            data["sim"][(corner, frequency)]["periods"] = read_figures(os.path.join(folder, "sim_settings.txt"), ["periods"])["periods"]
    periods = {figures["periods"] for figures in data["sim"].values()}
    if len(periods) != 1:
        raise DatasheetError(f"the sim runs take their figures over different numbers of output periods: {sorted(periods)}")
    data["sim_periods"] = int(periods.pop())
    stretch = sim_folder(signoff, corners[0], 20e9)
    data["sim_20ghz"] = read_figures(os.path.join(stretch, "post.log"), ["errors", "swing_mv"]) if os.path.isdir(stretch) else None

    # Read the sleep and wake runs, and check the wake wave against its log
    data["sleep"] = {corner: read_figures(os.path.join(signoff, "spec", "sleep", corner, "run.log"), ["icc_ua", "awake_ma"]) for corner in corners}
    data["wake"] = {corner: read_figures(os.path.join(signoff, "spec", "wake", corner, "post.log"), ["ready_ns", "valid_ns"]) for corner in corners}
    wake_folder = os.path.join(signoff, "spec", "wake", corners[0])
    data["wake_source"] = netlist_source(wake_folder)
    data["wake_fin"] = read_figures(os.path.join(wake_folder, "wake_settings.txt"), ["fin"])["fin"]
    times, (enable, ready, _, _, output, _) = read_wave(os.path.join(wake_folder, "wake_wave.txt"), 6)
    data["wave"] = (times, enable, ready, output)
    vdig = read_figures(os.path.join(wake_folder, "wake_settings.txt"), ["vdig"])["vdig"]
    enable_at, ready_at = first_crossing(times, enable, vdig / 2), first_crossing(times, ready, vdig / 2)
    if enable_at is None or ready_at is None:
        raise DatasheetError(f"{relative(wake_folder)}/wake_wave.txt has no rising enable or ready")
    if not math.isclose((ready_at - enable_at) * 1e9, data["wake"][corners[0]]["ready_ns"], abs_tol=0.1):
        raise DatasheetError(f"{relative(wake_folder)}: ready follows enable by {(ready_at - enable_at) * 1e9:.3f} ns in the wave, "
                             f"not the {data['wake'][corners[0]]['ready_ns']} ns of post.log")
    data["enable_at"], data["ready_at"] = enable_at, ready_at

    # Read the model bench's runs
    print("datasheet.py: reading the model runs", flush=True)
    data["model"] = {corner: read_figures(os.path.join(signoff, "spec", "model", corner, "command.log"), MODEL_FIGURES)
                     for corner in corners}
    data["band"] = {corner: model_band(os.path.join(signoff, "spec", "model", corner, "command.log")) for corner in corners}

    # Read the sensitivity sweep, the ports and the sequencer
    print("datasheet.py: reading make sens, the ports and the sequencer", flush=True)
    data["sens"] = sensitivity(sens_path, corners)
    data["pins"] = macro_ports(os.path.join(ROOT, "netlist", "misard.spice"))
    data["sequencer_ports"], data["edges"] = sequencer(os.path.join(ROOT, "rtl", "misard_seq.sv"))
    missing = [name for name, _ in data["sequencer_ports"] if name not in SEQUENCER_PORTS]
    if missing:
        raise DatasheetError(f"rtl/misard_seq.sv has ports this script does not describe: {', '.join(missing)}")
    if not os.path.isfile(os.path.join(ROOT, "doc", "ecl_div2_layout.png")):
        raise DatasheetError("doc/ecl_div2_layout.png is missing")
    return data


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (make datasheet installs it with pip)")
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return matplotlib.pyplot


def save(figure, plt, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"datasheet.py: wrote {relative(path)} ({os.path.getsize(path) // 1024} kB)", flush=True)


def plot_all(data, folder):
    plt = pyplot()
    names = data["names"]

    # Plot the sensitivity of the cell
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.axvspan(11, 17, color="tab:blue", alpha=0.08)
    axes.axvspan(5.5, 8.5, color="tab:orange", alpha=0.08)
    axes.text(14, 2.2, "first divider", ha="center", fontsize=7, color="tab:blue")
    axes.text(7, 2.2, "second divider", ha="center", fontsize=7, color="tab:orange")

    # Draw an open point as a bar, offset per corner so that bars at one frequency stay apart
    for offset, corner in enumerate(names):
        points = sorted(data["sens"][corner])
        bounded = [(frequency, divides) for frequency, divides, _, ok in points if ok]
        line, = axes.plot([p[0] for p in bounded], [p[1] for p in bounded], "o-", markersize=3, label=corner)
        for frequency, divides, fails, ok in points:
            if not ok and divides and fails:
                shifted = frequency + 0.15 * (offset - (len(names) - 1) / 2)
                axes.plot([shifted, shifted], [fails, divides], color=line.get_color(), linewidth=3, alpha=0.5)
    axes.set_yscale("log")
    axes.set_xlabel("Clock frequency at L1 (GHz)")
    axes.set_ylabel("Smallest amplitude that divides (mV)")
    axes.set_title("ecl_div2 alone, extracted, make sens (toggle bench)")
    axes.legend(ncol=4, loc="upper right")
    save(figure, plt, os.path.join(folder, "datasheet_sensitivity.png"))

    # Plot the output swing
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in names:
        axes.plot([f / 1e9 for f in SWING_FREQUENCIES], [data["sim"][(corner, f)]["swing_mv"] for f in SWING_FREQUENCIES],
                  "o-", markersize=3, label=corner)
    if data["sim_20ghz"]:
        axes.plot([20], [data["sim_20ghz"]["swing_mv"]], "k^", markersize=4, label=f"{names[0]}, 20 GHz (stretch)")
    limit = next(result for result in data["results"] if result["name"] == "output_swing")["min"]
    axes.plot([17], [limit], "r_", markersize=14, label="limit at 17 GHz")
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Smallest output peak (mV, differential)")
    axes.set_title("Whole macro, sim bench of the sign-off, 250 mV input")
    axes.set_ylim(250, 600)
    axes.legend(ncol=3, loc="center", bbox_to_anchor=(0.45, 0.74))
    save(figure, plt, os.path.join(folder, "datasheet_swing.png"))

    # Plot the supply currents
    figure, (awake, asleep) = plt.subplots(1, 2, figsize=(6, 2.8))
    for corner in data["corners"]:
        name = corner["name"]
        label = f"{name}\n{corner['process']}, {corner['vdd']:.1f} V"
        awake.plot(corner["temp"], data["sim"][(name, CURRENT_FREQUENCY)]["icc_ma"], "o", label=label)
        asleep.plot(corner["temp"], data["sleep"][name]["icc_ua"], "o", label=label)
    awake.set_xlabel("Temperature (C)")
    awake.set_ylabel("VCC current (mA)")
    awake.set_title("Enabled, 14 GHz (sim)")
    asleep.set_xlabel("Temperature (C)")
    asleep.set_ylabel("VCC plus VDIG current (uA)")
    asleep.set_title("Power-down (sleep)")
    awake.legend(fontsize=6, loc="best")
    save(figure, plt, os.path.join(folder, "datasheet_current.png"))

    # Plot the wake-up
    times, enable, ready, output = data["wave"]
    scale = [t * 1e9 for t in times]
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(scale, enable, label="enable")
    logic.plot(scale, ready, label="ready")
    for name, edge in data["edges"].items():
        if name != "ready":
            at = data["ready_at"] * 1e9 - (data["edges"]["ready"] - edge) * CLOCK_NS
            logic.axvline(at, color="gray", linestyle=":", linewidth=0.8)
            logic.text(at, 0.6, f" {name}", fontsize=6, color="gray")
    logic.set_ylabel("V")
    logic.legend(loc="upper left", fontsize=6)
    analog.plot(scale, [v * 1e3 for v in output], linewidth=0.5)
    valid = data["enable_at"] * 1e9 + data["wake"][names[0]]["valid_ns"]
    analog.axvline(valid, color="tab:green", linestyle="--", linewidth=0.8)
    analog.text(valid, 0, " valid", fontsize=6, color="tab:green")
    analog.set_ylabel("outp - outn (mV)")
    analog.set_xlabel("Time (ns)")
    logic.set_title(f"Wake-up at {names[0]}, {number(data['wake_fin'] / 1e9)} GHz input (wake bench, d_cosim)")
    save(figure, plt, os.path.join(folder, "datasheet_wake.png"))


# Document

def table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = str(cell)
            if not text.strip():
                raise DatasheetError(f"a blank cell in the table '{title}', row {row}")
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return "\n".join(lines) + "\n"


def corner_cell(result, corner):
    if not result["measured"]:
        return "not measured"
    figure = result["corners"].get(corner)
    if figure is None:
        return "not run"
    if figure["samples"]:
        return f"{number(figure['value'])}, worst of {figure['samples']} samples"
    return number(figure["value"])


def status_text(result):
    text = "met" if result["status"].startswith("met") else result["status"]
    if not result["measured"]:
        text = "not measured"
    return f"{text} (stretch)" if result["stretch"] else text


def describe_corner(corner):
    devices = ", ".join(f"{kind.upper() if kind == 'hbt' else kind} {corner[kind]}" for kind in ("hbt", "res", "cap") if kind in corner)
    return [corner["name"], corner["process"], devices or "typ", f"{corner['vdd']:.1f}",
            number(corner.get("params", {}).get("vdig", 1.2)), number(corner["temp"])]


def render(data):
    names = data["names"]
    typical = names[0]
    corners = {corner["name"]: corner for corner in data["corners"]}
    by_name = {result["name"]: result for result in data["results"]}
    transistor = [r for r in data["results"] if r["bench"] not in ("logic", "flow")]
    logic = [r for r in data["results"] if r["bench"] in ("logic", "flow")]
    vccs = [corner["vdd"] for corner in data["corners"]]
    temps = [corner["temp"] for corner in data["corners"]]
    vdigs = [corner.get("params", {}).get("vdig", 1.2) for corner in data["corners"]]
    frequencies = sorted({f / 1e9 for f in SWING_FREQUENCIES})
    out = []

    # Describe the macro
    out.append(".. Generated by scripts/datasheet.py (make datasheet). Edit the script, not this file.\n")
    out.append("Misard datasheet\n================\n")
    out.append("Misard is a divide-by-4 prescaler hard macro on IHP SG13G2. It takes the 11 to 17 GHz LO of a "
               "240 GHz FMCW radar transceiver at a high-impedance, AC-coupled CML input and hands a quarter-rate "
               "CML clock, 2.75 to 4.25 GHz, to an off-chip PLL. A CML input buffer drives two static ECL "
               "divide-by-2 stages (ecl_div2) and a back-terminated output buffer, all biased from a dVbe PTAT "
               "reference with power-down switches. The macro runs from one 3.0 to 3.6 V supply between -20 and "
               "85 C with no trim. Between radar frames it sleeps at "
               f"{number(max(powerdown_total(data['sleep'][name]['icc_ua'], by_name['sequencer_sleep_current']['worst']) for name in names))} uA "
               "or less, most of it the idle current of the wake-up sequencer misard_seq, whose clock is gated off, "
               "and the sequencer switches the groups on in steps and asserts ready once the output is correct.\n")

    # List the ports
    out.append("Ports\n-----\n")
    out.append("You place the macro as .subckt misard (netlist/misard.spice), whose pins are listed below in their "
               "order. The enables come from misard_seq, which runs from VDIG.\n")
    out.append(table("Macro pins", ["Pin", "Direction", "Domain", "Description"],
                     [[pin, PORTS[pin][0], PORTS[pin][1], PORTS[pin][2]] for pin in data["pins"]], [12, 12, 12, 64]))
    out.append("")
    out.append(table("Sequencer ports (misard_seq)", ["Port", "Direction", "Description"],
                     [[name, "in" if direction == "input" else "out", SEQUENCER_PORTS[name]] for name, direction in data["sequencer_ports"]],
                     [12, 12, 76]))
    out.append("")

    # Give the operating conditions
    out.append("Operating conditions\n--------------------\n")
    out.append(table("", ["Quantity", "Range"], [
        ["VCC", f"{min(vccs):.1f} to {max(vccs):.1f} V"],
        ["VDIG", f"{number(min(vdigs))} to {number(max(vdigs))} V"],
        ["Temperature", f"{number(min(temps))} to {number(max(temps))} C"],
        ["Input frequency", f"{number(frequencies[0])} to {number(frequencies[-1])} GHz"],
        ["Input amplitude", "250 mV peak differential, open-circuit, from a 100 ohm differential source"],
        ["Output load", "100 ohm differential and 200 fF per side"],
        ["Sequencer clock", f"{number(1e3 / CLOCK_NS)} MHz"],
    ], [30, 70]))
    out.append("")
    out.append("Every result below is taken at the corners of the sign-off. The SOA rows run each corner at 3.6 V.\n")
    out.append(table("Corners", ["Corner", "MOS", "HBT, resistor, capacitor", "VCC (V)", "VDIG (V)", "Temperature (C)"],
                     [describe_corner(corners[name]) for name in names]))
    out.append("")

    # Give the results by corner
    out.append("Results by corner\n-----------------\n")
    benches = {}
    for bench in sorted({r["bench"] for r in transistor if r["bench"] in data["runs"]}):
        benches.setdefault(data["sources"][bench], []).append(f"{bench} ({data['runs'][bench]} run{'' if data['runs'][bench] == 1 else 's'})")
    simulated = ", and ".join(f"the {series(listed)} benches simulate {source}" for source, listed in benches.items())
    sentences = [f"The figures come from {data['run_name']} (signoff {data['version']}, verdict {data['verdict']}).",
                 f"In it {simulated}, as each run's cell file shows.",
                 "The sign-off's own table calls these rows met on the schematic, because the macro's configuration is of kind models.",
                 "Each cell gives the worst figure at that corner, over the input frequencies and samples that the row names."]
    if data["changed"]:
        sentences.append(f"Note that these files of the tree differ from those of that run: {', '.join(data['changed'])}.")
    else:
        sentences.append("The bench decks, the top netlist and the fault patches of that run are those of this tree.")
    out.append(" ".join(sentences) + "\n")
    out.append(table("Results at the sign-off corners", ["Row", "Limit"] + names + ["Unit", "Bench", "Status"],
                     [[r["about"], r["limit"]] + [corner_cell(r, name) for name in names] + [r["unit"], r["bench"], status_text(r)]
                      for r in transistor], [30, 8] + [8] * len(names) + [6, 6, 10]))
    out.append("")
    unmeasured = [r for r in data["results"] if not r["measured"]]
    if unmeasured:
        out.append(f"The rows {series(r['name'] for r in unmeasured)} are not measured yet, so they have no figure here "
                   "(the sequencer's rows are listed under Sequencer). They stand in signoff/pending.\n")
    narrow = [r for r in transistor if r["measured"] and len(r["corners"]) < len(names)]
    if narrow:
        out.append("A row that its limits confine to fewer corners reads not run at the others ("
                   + series(r["name"] for r in narrow) + ").\n")

    # Show the output swing
    swing = by_name["output_swing"]
    out.append("Output swing\n~~~~~~~~~~~~\n")
    out.append(f"The output swing is the smallest peak of outp - outn over the {data['sim_periods']} output periods of each sim run. "
               f"The row's limit ({swing['limit']} {swing['unit']}) applies at 17 GHz, where it is marked. "
               f"The sim runs at {series(number(f) for f in frequencies)} GHz at each corner divide with "
               f"{'no' if all(v['errors'] == 0 for v in data['sim'].values()) else 'some'} errors.")
    if data["sim_20ghz"]:
        out[-1] += (f" The stretch run at 20 GHz ({typical}) gives {number(data['sim_20ghz']['swing_mv'])} mV with "
                    f"{int(data['sim_20ghz']['errors'])} errors.")
    out[-1] += "\n"
    out.append(f".. figure:: datasheet_swing.png\n\n   Output swing against input frequency, from the sign-off's sim runs "
               f"(spec/sim/CORNER_fin_FREQUENCY), {data['sources'].get('sim', 'schematic cells')}.\n")
    out.append(table("Smallest output peak (mV)", ["Input (GHz)"] + names,
                     [[number(f / 1e9)] + [number(data["sim"][(name, f)]["swing_mv"]) for name in names] for f in SWING_FREQUENCIES]))
    out.append("")

    # Show the supply current
    out.append("Supply current\n~~~~~~~~~~~~~~\n")
    out.append("No temperature sweep at fixed process and supply was run. Each point below is one sign-off corner, so "
               "process and VCC change along with temperature. The enabled current is the VCC current that the sim bench "
               f"averages over its window at {number(CURRENT_FREQUENCY / 1e9)} GHz, and the power-down current is the VCC "
               "plus VDIG current that the sleep bench averages from 100 to 120 ns after every enable falls.\n")
    out.append(f".. figure:: datasheet_current.png\n\n   Supply current against temperature, from the sim runs at "
               f"{number(CURRENT_FREQUENCY / 1e9)} GHz and the sleep runs of the sign-off, "
               f"{data['sources'].get('sim', 'schematic cells')}.\n")
    sequencer_ua = by_name["sequencer_sleep_current"]["worst"]
    out.append("The macro's power-down current is the sum of the transistors' figure and the sequencer's idle VDIG current. "
               "The sequencer's clock is gated at its root while it is idle and while rst_n is low, so the sequencer draws "
               "the same idle current whether it sleeps with rst_n high or held low. Its figure is the worse of two sleep "
               "runs, one with rst_n high and one with rst_n held low, each taken from OpenROAD's power report of the "
               "routed sequencer at the fast Liberty corner (1.32 V, -40 C), with the activity of a gate-level run of the "
               "routed netlist in Icarus at 200 MHz (flow bench, one figure for every corner).\n")
    out.append(table("Supply current", ["Corner", "Temperature (C)", "VCC (V)", "Enabled, VCC (mA)",
                                        "Power-down, transistors, VCC plus VDIG (uA)", "Sequencer idle, VDIG (uA)",
                                        "Power-down, macro (uA)"],
                     [[name, number(corners[name]["temp"]), f"{corners[name]['vdd']:.1f}",
                       number(data["sim"][(name, CURRENT_FREQUENCY)]["icc_ma"]), number(data["sleep"][name]["icc_ua"]),
                       number(sequencer_ua), number(powerdown_total(data["sleep"][name]["icc_ua"], sequencer_ua))]
                      for name in names]))
    out.append("")

    # Show the input sensitivity
    out.append("Input sensitivity\n~~~~~~~~~~~~~~~~~\n")
    open_points = [(corner, frequency) for corner in names for frequency, _, _, ok in data["sens"][corner] if not ok]
    out.append("The sign-off drives the macro at 250 mV only. The curves below are the smallest sine that the extracted "
               "ecl_div2 alone divides by exactly 2, from make sens (build/sens/sens.csv). The cell is clocked at L1 from "
               "50 ohm per side, so these are figures of the cell, not of the macro's input, which the input buffer "
               "amplifies. The shaded bands are the clocks of the first divider (11 to 17 GHz) and of the second "
               "(5.5 to 8.5 GHz). Each point lies at most about 9% above the true threshold.")
    if open_points:
        out[-1] += (" A bar marks a point whose bisection stopped early, where the threshold lies somewhere along it ("
                   + series(f"{corner} at {number(frequency)} GHz" for corner, frequency in open_points) + ").")
    out[-1] += "\n"
    out.append(".. figure:: datasheet_sensitivity.png\n\n   Input sensitivity of ecl_div2 against frequency, make sens, "
               "extracted layout of the cell alone.\n")

    # Give the power-down and wake-up timing
    edges = data["edges"]
    wake = by_name["wake_ready"]
    out.append("Power-down and wake-up\n----------------------\n")
    out.append("While enable is low, misard_seq holds every group enable low, its clock is gated off at its root once "
               "every flop has returned to its reset value, and the macro draws only its power-down current (Supply current). "
               "A rising enable opens the clock gate at once and starts a count of clock edges, and each output rises on the edge given below. "
               "A falling enable clears all four outputs on the next edge, and a new enable starts the count again. "
               "rst_n clears every flop at once and closes the clock gate. It is released through two flops, so the "
               "third clock edge after release is the first to count enable.\n")
    out.append(table("Sequencer steps", ["Output", "Clock edge after enable", f"Latest time after enable (ns, {number(1e3 / CLOCK_NS)} MHz)"],
                     [[name, str(edge), number(edge * CLOCK_NS)] for name, edge in edges.items()]))
    out.append("")
    out.append(f"The wake bench runs misard_seq in d_cosim beside the macro at each corner, with an "
               f"{number(data['wake_fin'] / 1e9)} GHz input and enable just after a clock edge, the latest phase. "
               "The output is valid once every period divides correctly and every half period exceeds 300 mV. The "
               "bias start-up row is the worst of a start from en_bias, a 10 ns VCC step and a 1 us VCC ramp.\n")
    out.append(table("Wake-up timing", ["Corner", "Output valid (ns)", "ready (ns)", "Bias start-up (ns)"],
                     [[name, number(data["wake"][name]["valid_ns"]), number(data["wake"][name]["ready_ns"]),
                       corner_cell(by_name["bias_startup"], name)] for name in names]))
    out.append("")
    out.append(f"The row's limit for enable to ready is {wake['limit']} {wake['unit']}. The power-down current is measured "
               "only as a level 100 ns after the enables fall, and the time the currents take to decay is not a row.\n")
    # Give the output's levels in each power state
    model = data["model"]
    out.append("Output levels before ready\n~~~~~~~~~~~~~~~~~~~~~~~~~~\n")
    out.append("In sleep no current flows in the output loads, so both outputs sit at VCC with no differential. Once the "
               "bias runs and while en_out is low, the output tail is dumped unequally into the two output loads, so the "
               "output is parked at a static differential about a common mode near the running one. From en_out on, the "
               "output carries the divided clock, or the free-running one with no LO. The step from sleep to parked, and "
               "the first periods after en_out, are edges that the PLL must not count: count edges only after ready.\n")
    parked = by_name["output_parked"]
    out.append(table("Output levels by state (V, and mV differential)", ["Corner", "Sleep, common mode", "Parked, common mode",
                                                                      "Parked, differential (mV)", "Parked, smallest (mV)",
                                                                      "Running, common mode", "Running, swing (mV)"],
                     [[name, number(model[name]["sleep_level_v"]), number(model[name]["parked_common_mode_v"]),
                       number(model[name]["parked_mv"]), corner_cell(parked, name), number(model[name]["common_mode_v"]),
                       number(model[name]["swing_mv"])] for name in names]))
    out.append("")
    out.append(f"The levels come from the model bench's block runs (sleep at the power-down operating point, parked as the "
               f"mean over the 3 ns before en_out, running at 11 GHz), and the smallest parked differential from the wake "
               f"bench, over the clock period before en_out rises. The row's limit for the parked differential is "
               f"{parked['limit']} {parked['unit']}.\n")

    # Give the VDIG-absent states
    absent, release = by_name["powerdown_no_vdig"], by_name["vdig_release"]
    out.append("VDIG absent\n~~~~~~~~~~~\n")
    out.append("Each level shifter holds its group off while VDIG is absent, however VCC comes up, and turns an enabled group "
               "off when VDIG is lost while VCC stays. The no_vdig bench powers VCC up from zero at 3.6 V with VDIG at 0 and "
               "no LO, on a 10 ns and a 1 us ramp, then wakes the groups with VDIG present and ramps VDIG to 0.\n")
    out.append(table("VDIG absent, VCC 3.6 V", ["Corner", f"VCC current, worst ({absent['unit']})",
                                                 f"Release after VDIG falls ({release['unit']})"],
                     [[name, corner_cell(absent, name), corner_cell(release, name)] for name in names]))
    out.append("")
    out.append(f"The limits are {absent['limit']} {absent['unit']} and {release['limit']} {release['unit']}.\n")

    out.append(f".. figure:: datasheet_wake.png\n\n   Wake-up at {typical}, {number(data['wake_fin'] / 1e9)} GHz input, from the "
               f"sign-off's wake run (spec/wake/{typical}), {data['wake_source']}. The dotted lines are the sequencer's "
               f"edges, counted back from ready at {number(CLOCK_NS)} ns a clock.\n")

    # Give the power-up order and the reset rule
    transistor_wake = [model[name]["transistor_wake_ns"] for name in names]
    out.append("Power-up and reset\n~~~~~~~~~~~~~~~~~~\n")
    out.append("The flops of misard_seq come up in any state when VDIG rises, and only rst_n clears them. You must hold "
               "rst_n low while VDIG rises and until clk runs. The supported order is:\n")
    out.append("1. Hold rst_n low while VDIG is off.\n"
               "2. Bring VDIG up with rst_n still low. enable can be at either level, because every output stays low "
               "while rst_n is low.\n"
               "3. Start clk.\n"
               "4. Release rst_n. The third clock edge after release is the first to count enable, so with enable "
               "already high en_bias rises on that edge and ready on the ninth.\n"
               "5. Raise enable to wake the macro and drop it to put the macro to sleep. You can also hold rst_n low "
               "through sleep, where the sequencer draws the same idle current (Supply current).\n"
               "6. Assert rst_n before VDIG is removed, so that it is low when VDIG returns.\n")
    out.append("VCC and VDIG can come up in either order. While VDIG is absent the level shifters hold every group off, "
               "whatever VCC does (VDIG-absent rows). Keep enable low, or rst_n low, until VCC has settled within its range, so that "
               "the sequencer wakes the groups in its own order. Enabling the macro while VCC ramps, so that the bias, the "
               "dividers and the output start at once, is not supported: it drives npn13G2 devices above their 1.6 V "
               "collector-emitter limit while they conduct (all_on bench, design review W2). Even with every enable low, a fast "
               "VCC ramp makes inbuf's input pair conduct briefly above 1.6 V collector-emitter while its tail charges "
               "(the soa bench's 1 ns ramp at every corner, and a 10 ns ramp at the typical and slow corners, at 3.6 V), "
               "and the Vce row counts only enabled states.\n")
    out.append("If VDIG rises with rst_n high, the flops keep the state they came up in. The group enables and ready can "
               "then be high before the first clock edge, and with enable high a stale step count can raise ready on the "
               "first edge, although the transistors need "
               f"{number(min(transistor_wake))} to {number(max(transistor_wake))} ns to a valid output even with every "
               "group enabled at once (Real-number model). No logic in the sequencer can tell such a state from a "
               "real one.\n")
    out.append("The reset test of the logic bench powers misard_seq up from each of the 512 states of its nine flops with "
               "rst_n low, once with enable high and once with enable low. It checks that every output stays low while "
               "rst_n is low, with and without the clock, and that after release each output rises on the edge of its step.\n")

    # Give the sequencer rows
    out.append("Sequencer\n---------\n")
    out.append("misard_seq has its own rows, which stand at one corner because no transistor corner bears on them.\n")
    out.append(table("Sequencer results", ["Row", "Limit", "Result", "Unit", "Source", "Status"],
                     [[r["about"], r["limit"], number(r["worst"]) if r["measured"] else "not measured", r["unit"],
                       SOURCES[r["bench"]], status_text(r)] for r in logic], [40, 10, 10, 8, 16, 16]))
    out.append("")

    # Give the model's figures
    model = data["model"]
    out.append("Real-number model\n-----------------\n")
    out.append("rtl/misard_model.sv models the macro for the radar chip's simulations, with one parameter file a corner in "
               "rtl/params (make model). The model bench of the sign-off makes the parameters from block runs at each corner "
               "and compares the model's wake-up with a transistor run of the whole macro in which the three enables rise "
               "together, 11 GHz input. The sensitivity is that of the extracted ecl_div2 alone, referred to the input "
               "through the input buffer's small-signal gain.\n")
    out.append(table("Model parameters and wake-up", ["Figure"] + names, [
        ["Table span (GHz)"] + [f"{number(data['band'][n][0][0])} to {number(data['band'][n][-1][0])}" for n in names],
        ["Sensitivity over the table (mV)"] + [" / ".join(number(value) for _, value in data["band"][n]) for n in names],
        ["Bias settles (ns)"] + [number(model[n]["settle_bias_ns"]) for n in names],
        ["Divider group settles (ns)"] + [number(model[n]["settle_div_ns"]) for n in names],
        ["Buffer settles (ns)"] + [number(model[n]["settle_out_ns"]) for n in names],
        ["Delay, 11 GHz (ps)"] + [number(model[n]["delay_ps"]) for n in names],
        ["Delay against the transistors, 11 GHz (ps)"] + [number(model[n]["delay_error_ps"]) for n in names],
        ["Swing, 11 GHz (mV)"] + [number(model[n]["swing_mv"]) for n in names],
        ["Power-down current with the sequencer (uA)"] + [number(powerdown_total(model[n]["icc_off_ua"], model[n]["icc_sequencer_ua"]))
                                                          for n in names],
        ["Transistor wake-up (ns)"] + [number(model[n]["transistor_wake_ns"]) for n in names],
        ["Model wake-up (ns)"] + [number(model[n]["wake_ns"]) for n in names],
        ["Wake-up error (%)"] + [number(model[n]["wake_error_pct"]) for n in names],
    ]))
    out.append("")

    # Describe the free-running case
    free = [n for n in names if model[n]["free_run_ghz"] > 0]
    out.append("Behaviour with no LO\n--------------------\n")
    out.append("With no LO and the macro enabled, the dividers free-run and the PLL will see that clock. If the PLL must "
               "not see it, keep enable low while the LO is off. The model bench lets the input fade out after its "
               "staged run and reads the output that remains (schematic leaf cells with the extracted ecl_div2). The "
               "schematic divider stays balanced in the same case, because nothing breaks its symmetry in simulation, so "
               "these figures come from the extracted layout only.\n")
    out.append(table("Output with no LO", ["Corner", "Frequency (GHz)", "Smallest half-period peak (mV)"],
                     [[n, number(model[n]["free_run_ghz"]), number(model[n]["free_run_swing_mv"])] for n in names]))
    out.append("")
    if len(free) < len(names):
        out.append("At " + series(n for n in names if n not in free) + " the chain does not oscillate with no input.\n")

    # Show the layout
    out.append("Layout of ecl_div2\n------------------\n")
    out.append("Both dividers place the same drawn ecl_div2 (layout/ecl_div2.py). Each pair is placed side by side "
               "and mirrored with one emitter line, each clock pair is centred under its latch, and the four load "
               "resistors are interleaved. The other cells are not drawn yet.\n")
    out.append(".. figure:: ecl_div2_layout.png\n\n   The drawn ecl_div2, from layout/ecl_div2.py.\n")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff", "misard"), help="sign-off output folder")
    parser.add_argument("--sens", default=os.path.join(ROOT, "build", "sens", "sens.csv"), help="make sens results")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "misard.toml"), help="sign-off configuration")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    parser.add_argument("--run-name", default="the sign-off output in build/signoff/misard",
                        help="how the datasheet names the sign-off run, for example the CI run of a commit")
    arguments = parser.parse_args()
    try:
        data = collect(arguments.signoff, arguments.sens, arguments.config)
        data["run_name"] = arguments.run_name
        text = render(data)
        plot_all(data, os.path.dirname(arguments.output))
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    # Write the document last, so a failure leaves the old one
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"datasheet.py: wrote {relative(arguments.output)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
