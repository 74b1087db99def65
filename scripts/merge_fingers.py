#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist."""

import argparse
import re
import sys

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KNOWN = {"w", "l", "ng", "ad", "as", "pd", "ps", "pre_layout", "m"}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined(lines):
    """Lines with SPICE continuations folded into the line they continue."""
    result = []
    for line in lines:
        if line.startswith("+"):
            if not result:
                raise MergeError("a continuation line opens the netlist")
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line.rstrip("\n"))
    return result


def finger(fields):
    """Terminals, model and sizes of one MOS instance line of the PDK's sg13 subcircuits."""
    if len(fields) < 6:
        raise MergeError(f"MOS line too short: {' '.join(fields)}")
    drain, gate, source, bulk, model = fields[1:6]
    sizes = {}
    for item in fields[6:]:
        name, equals, value = item.partition("=")
        if not equals or name.lower() not in KNOWN:
            raise MergeError(f"unknown MOS parameter '{item}' in {fields[0]}")
        sizes[name.lower()] = value
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in sizes:
            raise MergeError(f"{fields[0]} has no {name}")
    if number(sizes.get("m", "1")) != 1:
        raise MergeError(f"{fields[0]} has a multiplier, which this merge does not take")
    return drain, gate, source, bulk, model, sizes


def merge(lines):
    """The netlist with every set of parallel fingers (same gate, bulk, model and length, drain and source
    in either order) as one instance with the summed width, finger count and junction areas."""
    lines = joined(lines)
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise MergeError("no .subckt line")
    groups = {}
    kept = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower().startswith("sg13_") and "mos" in fields[5].lower():
            drain, gate, source, bulk, model, sizes = finger(fields)
            key = (frozenset((drain, source)), gate, bulk, model.lower(), number(sizes["l"]))
            groups.setdefault(key, []).append((drain, source, model, sizes))
        else:
            kept.append(line)
    merged = []
    for index, ((_, gate, bulk, _, length), fingers) in enumerate(groups.items()):
        drain, source, model, _ = fingers[0]
        totals = {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger_drain, _, _, sizes in fingers:
            facing = finger_drain == drain
            totals["w"] += number(sizes["w"])
            totals["ng"] += int(number(sizes.get("ng", "1")))
            totals["ad"] += number(sizes["ad" if facing else "as"])
            totals["as"] += number(sizes["as" if facing else "ad"])
            totals["pd"] += number(sizes["pd" if facing else "ps"])
            totals["ps"] += number(sizes["ps" if facing else "pd"])
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={totals['w']:.6g} l={length:.6g} "
                      f"ng={totals['ng']} ad={totals['ad']:.6g} as={totals['as']:.6g} pd={totals['pd']:.6g} "
                      f"ps={totals['ps']:.6g} pre_layout=0")
    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt"))
    return kept[:start + 1] + merged + kept[start + 1:], sum(len(fingers) for fingers in groups.values()), len(merged)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    options = parser.parse_args(arguments)
    try:
        with open(options.extracted) as handle:
            lines, fingers, devices = merge(handle.readlines())
    except (OSError, MergeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(options.merged, "w") as handle:
        handle.write(f"* written by scripts/merge_fingers.py from {options.extracted}\n")
        handle.write("\n".join(lines) + "\n")
    print(f"merge_fingers.py: {fingers} MOS fingers of {options.extracted} merged into {devices} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
