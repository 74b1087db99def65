#!/usr/bin/env python3
"""Router violations and worst slack from the stock flow's metrics."""

import json
import os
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


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_figures.py LOG_FOLDER", file=sys.stderr)
        return 2
    try:
        print("\n".join(figures(arguments[0])))
    except FlowError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
