#!/usr/bin/env python3
"""Router violations, worst slack and idle current from the stock flow."""

import argparse
import json
import math
import os
import re
import sys

FIGURES = (
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors", "{:d}"),
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws", "{:.4f}"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws", "{:.4f}"),
)


class FlowError(Exception):
    pass


def metric(folder, name, key):
    """One number from a metrics file of the flow."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})")
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number: {value!r}")
    return value


def figures(folder):
    lines = []
    for figure, name, key, form in FIGURES:
        value = metric(folder, name, key)
        if form == "{:d}":
            if value != int(value):
                raise FlowError(f"{name}: {key} is not a count: {value}")
            value = int(value)
        lines.append(f"{figure} = {form.format(value)}")
    return lines


def supply_voltage(liberty):
    """The nominal supply voltage of a Liberty file."""
    if not os.path.isfile(liberty):
        raise FlowError(f"{liberty}: no such file")
    with open(liberty) as handle:
        for line in handle:
            match = re.match(r"\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", line)
            if match:
                voltage = float(match.group(1))
                if voltage <= 0:
                    raise FlowError(f"{liberty}: nom_voltage is {voltage}")
                return voltage
    raise FlowError(f"{liberty}: no nom_voltage")


def report_sections(report):
    """The lines of each section of an idle power report, by section name."""
    if not os.path.isfile(report):
        raise FlowError(f"{report}: no such file")
    sections = {}
    current = None
    with open(report) as handle:
        for line in handle:
            line = line.rstrip("\n")
            match = re.match(r"idle_power: (annotation|power|done)$", line)
            liberty = re.match(r"idle_power: liberty (\S+)$", line)
            if match:
                current = match.group(1)
                sections[current] = []
            elif liberty:
                sections["liberty"] = os.path.join(os.path.dirname(report), liberty.group(1))
            elif current:
                sections[current].append(line)
    for name in ("liberty", "annotation", "power", "done"):
        if name not in sections:
            raise FlowError(f"{report}: no {name} line or section")
    return sections


def check_annotation(report, lines):
    """Fail unless every pin of the design took its activity from the run."""
    counts = {}
    unannotated = []
    listing = False
    for line in lines:
        match = re.match(r"(vcd|unannotated)\s+(\d+)$", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
        elif line.strip() == "Unannotated pins:":
            listing = True
        elif listing and line.strip():
            unannotated.append(line.strip())
        elif line.strip():
            raise FlowError(f"{report}: unreadable annotation line {line!r}")
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError(f"{report}: no annotation counts")
    if counts["vcd"] == 0:
        raise FlowError(f"{report}: no pin took its activity from the run")
    if counts["unannotated"] or unannotated:
        shown = ", ".join(unannotated[:5])
        raise FlowError(f"{report}: {max(counts['unannotated'], len(unannotated))} pins without activity ({shown})")
    return counts["vcd"]


def total_power(report, lines):
    """Total power in watts, checked against the sum of its groups."""
    groups = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"):
            try:
                value = float(fields[4])
            except (IndexError, ValueError):
                raise FlowError(f"{report}: unreadable power line {line!r}")
            if not math.isfinite(value) or value < 0:
                raise FlowError(f"{report}: {fields[0]} power is {value}")
            groups[fields[0]] = value
    if "Total" not in groups or len(groups) != 6:
        raise FlowError(f"{report}: power table incomplete")
    if groups["Total"] == 0:
        raise FlowError(f"{report}: total power is zero, not even leakage")
    parts = sum(value for name, value in groups.items() if name != "Total")
    if abs(parts - groups["Total"]) > 1e-3 * groups["Total"] + 1e-12:
        raise FlowError(f"{report}: groups sum to {parts:g} W, total is {groups['Total']:g} W")
    return groups["Total"]


def sleep_current(report):
    """Idle supply current in uA: the report's total power over its Liberty supply."""
    sections = report_sections(report)
    pins = check_annotation(report, sections["annotation"])
    power = total_power(report, sections["power"])
    liberty = sections["liberty"]
    voltage = supply_voltage(liberty)
    print(f"flow_figures.py: {pins} pins annotated, {power * 1e6:.3f} uW at {voltage:g} V "
          f"({os.path.basename(liberty)})", file=sys.stderr)
    return power / voltage * 1e6


def main(arguments):
    parser = argparse.ArgumentParser(description="Print the flow's figures.")
    parser.add_argument("log_folder", nargs="?", help="the flow's log folder, for violations and slack")
    parser.add_argument("--power", help="idle power report of the routed design with rst_n high")
    parser.add_argument("--reset-power", help="idle power report with rst_n held low; needs --power")
    options = parser.parse_args(arguments)
    if not options.log_folder and not options.power:
        parser.error("give a log folder, a power report or both")
    if options.reset_power and not options.power:
        parser.error("--reset-power needs --power")
    try:
        lines = figures(options.log_folder) if options.log_folder else []
        if options.reset_power:
            high, low = sleep_current(options.power), sleep_current(options.reset_power)
            lines.append(f"sleep_current_rst_n_high_ua = {high:.2f}")
            lines.append(f"sleep_current_rst_n_low_ua = {low:.2f}")
            lines.append(f"sleep_current_ua = {max(high, low):.2f}")
        elif options.power:
            lines.append(f"sleep_current_ua = {sleep_current(options.power):.2f}")
        print("\n".join(lines))
    except FlowError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
