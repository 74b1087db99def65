#!/usr/bin/env python3
"""Input sensitivity of the extracted ecl_div2 against frequency at every locked corner."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "misard.limits.toml")
LOWEST = 0.002
HIGHEST = 0.6
BENCH_LEVEL = 0.3
STEPS = 6


class RunFailed(Exception):
    pass


def locked_corners():
    """The locked corners by name, in the order of the limits file."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


CORNERS = locked_corners()


def corner_options(corner):
    """run_bench.py options that set one locked corner."""
    settings = CORNERS[corner]
    options = ["--process", settings["process"], "--vcc", str(settings["vdd"]), "--temp", str(settings["temp"]),
               "--vdig", str(settings["params"]["vdig"])]
    for device in ("hbt", "res", "cap"):
        if device in settings:
            options += [f"--{device}", settings[device]]
    return options


def finished(folder):
    """An earlier run of the point that ngspice completed; an aborted run still writes its files."""
    log = os.path.join(folder, "run.log")
    if not all(os.path.isfile(os.path.join(folder, name)) for name in ("toggle_wave.txt", "toggle_settings.txt", "run.log")):
        return False
    with open(log, errors="replace") as handle:
        text = handle.read()
    return "simulation(s) aborted" not in text and "Timestep too small" not in text


def divides(corner, frequency, amplitude, work):
    """Run the toggle bench once, or measure an earlier run of the same point, and tell whether the cell divided by exactly 2."""
    folder = os.path.join(work, corner, f"{frequency / 1e9:g}GHz_{1e3 * amplitude:.2f}mV")
    if finished(folder):
        result = subprocess.run(["python3", os.path.join(ROOT, "scripts", "measure.py"), "toggle"], cwd=ROOT,
                                capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=folder))
        output = "\n".join(f"toggle.{line}" for line in result.stdout.splitlines())
    else:
        command = [os.path.join(ROOT, "scripts", "run_bench.py"), "toggle", "--config", "signoff/ecl_div2.toml",
                   "--extracted", *corner_options(corner), "--folder", folder,
                   f"fin={frequency:g}", f"amp={amplitude:.6g}"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output = result.stdout
    match = re.search(r"^toggle\.errors = (\d+)$", output, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise RunFailed(f"{1e3 * amplitude:.2f} mV (see {os.path.relpath(folder, ROOT)}/run.log)")
    return int(match.group(1)) == 0


def sensitivity(corner, frequency, work):
    """Smallest amplitude that divides, by bisection on a log scale, with the largest that fails."""
    # Fall back to the bench's own level where the largest input fails to divide or stops ngspice
    note = ""
    high = HIGHEST
    try:
        top = divides(corner, frequency, HIGHEST, work)
    except RunFailed as error:
        top, note = False, f"ngspice stopped at {error}"
    try:
        if not top:
            note = note or f"no division at {1e3 * HIGHEST:.0f} mV"
            if not divides(corner, frequency, BENCH_LEVEL, work):
                return corner, frequency, None, None, f"{note}, and no division at {1e3 * BENCH_LEVEL:.0f} mV"
            high = BENCH_LEVEL
        if divides(corner, frequency, LOWEST, work):
            return corner, frequency, LOWEST, None, "divides at the lowest amplitude"
    except RunFailed as error:
        return corner, frequency, None, None, f"ngspice stopped at {error}"
    low = LOWEST
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        try:
            found = divides(corner, frequency, middle, work)
        except RunFailed as error:
            return corner, frequency, high, low, f"bisection ended, ngspice stopped at {error}"
        if found:
            high = middle
        else:
            low = middle
    return corner, frequency, high, low, note


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "4")))
    parser.add_argument("--start", type=float, default=6e9)
    parser.add_argument("--stop", type=float, default=24e9)
    parser.add_argument("--step", type=float, default=2e9)
    arguments = parser.parse_args()
    work = os.path.join(ROOT, "build", "sens")
    os.makedirs(work, exist_ok=True)
    count = int(round((arguments.stop - arguments.start) / arguments.step)) + 1
    frequencies = [arguments.start + index * arguments.step for index in range(count)]
    points = [(corner, frequency) for corner in CORNERS for frequency in frequencies]
    print(f"sens.py: {len(points)} points, {arguments.jobs} at a time, in {work}", flush=True)

    # Bisect every point, several side by side
    results = []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(sensitivity, corner, frequency, work) for corner, frequency in points]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            corner, frequency, high, low, note = result
            shown = "none" if high is None else f"{1e3 * high:.1f} mV"
            print(f"sens.py: {corner} {frequency / 1e9:g} GHz: {shown} {note}".rstrip(), flush=True)

    # Write the table in corner and frequency order
    order = {corner: index for index, corner in enumerate(CORNERS)}
    results.sort(key=lambda item: (order[item[0]], item[1]))
    path = os.path.join(work, "sens.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "frequency_ghz", "divides_mv", "fails_mv", "note"])
        for corner, frequency, high, low, note in results:
            writer.writerow([corner, f"{frequency / 1e9:g}", "" if high is None else f"{1e3 * high:.2f}",
                             "" if low is None else f"{1e3 * low:.2f}", note])
    print(f"sens.py: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
