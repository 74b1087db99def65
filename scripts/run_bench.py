#!/usr/bin/env python3
"""Run one bench of signoff/misard.toml at one corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDIG = {"tt": 1.2, "ss": 1.08, "ff": 1.32}


def configuration(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def bench_entry(name, path):
    for bench in configuration(path).get("bench", []):
        if bench["name"] == name and "deck" in bench:
            return bench
    sys.exit(f"run_bench.py: no deck bench named {name} in {path}")


def drawn_cells(path):
    """Extracted netlist of each cell that the configuration gives a layout, through [library] or its own [[cell]]."""
    settings = configuration(path)
    library = settings.get("library", {})
    cells = {cell: library.get("extracted", "build/extracted/{cell}.spice").format(cell=cell)
             for cell in library.get("cells", []) if library.get("layout")}
    for cell in settings.get("cell", []):
        if cell.get("layout"):
            cells[cell["name"]] = cell.get("extracted", f"build/extracted/{cell['name']}.spice")
        elif "layout" in cell:
            cells.pop(cell["name"], None)
    return cells


def absolute_includes(line, drawn):
    match = re.match(r"(\s*\.include\s+)(\S+)", line, re.IGNORECASE)
    if not match or os.path.isabs(match.group(2)):
        return line
    path = match.group(2)
    cell = re.fullmatch(r"build/netlist/(\w+)\.spice", path)
    if cell and cell.group(1) in drawn:
        path = drawn[cell.group(1)]
        if not os.path.isfile(os.path.join(ROOT, path)):
            sys.exit(f"run_bench.py: {path} is missing; run make pex first")
    return f"{match.group(1)}{os.path.join(ROOT, path)}\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--config", default="signoff/misard.toml", help="configuration that holds the bench")
    parser.add_argument("--extracted", action="store_true",
                        help="take each drawn cell from build/extracted in place of its schematic netlist")
    parser.add_argument("--process", default="tt", choices=sorted(VDIG))
    parser.add_argument("--vcc", default="3.3")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--vdig")
    for device, choices in (("mos", ["tt", "ss", "ff", "sf", "fs"]), ("hbt", ["typ", "wcs", "bcs"]),
                            ("res", ["typ", "wcs", "bcs"]), ("cap", ["typ", "wcs", "bcs"])):
        parser.add_argument(f"--{device}", choices=choices, help=f"cross the {device} corner against the process")
    parser.add_argument("--deck", help="another deck in place of the configured one")
    parser.add_argument("--folder", help="run folder (default under build/runs)")
    parser.add_argument("values", nargs="*", help="deck parameters as name=value")
    arguments = parser.parse_intermixed_args()

    bench = bench_entry(arguments.bench, arguments.config)
    drawn = drawn_cells(arguments.config) if arguments.extracted else {}
    deck = arguments.deck or os.path.join(ROOT, bench["deck"])
    vdig = arguments.vdig or str(VDIG[arguments.process])
    overrides = [value.split("=", 1) for value in arguments.values]
    if any(len(pair) != 2 for pair in overrides):
        sys.exit("run_bench.py: deck parameters are name=value")
    crossed = {device.upper(): getattr(arguments, device) for device in ("mos", "hbt", "res", "cap") if getattr(arguments, device)}
    label = "_".join([arguments.bench] + (["extracted"] if arguments.extracted else []) + [arguments.process, arguments.vcc, arguments.temp]
                     + [f"{d.lower()}{v}" for d, v in crossed.items()] + [f"{n}{v}" for n, v in overrides])
    folder = os.path.abspath(arguments.folder or os.path.join(ROOT, "build", "runs", label))
    os.makedirs(folder, exist_ok=True)

    # write the run deck: title, corner, parameters, the deck, parameters again
    with open(deck) as handle:
        lines = handle.readlines()
    header = subprocess.run([os.path.join(ROOT, "scripts", "corner_header.sh"), arguments.process,
                             arguments.vcc, arguments.temp, vdig], check=True, capture_output=True, text=True,
                            env=dict(os.environ, **crossed)).stdout
    parameters = "".join(f".param {name}={value}\n" for name, value in overrides)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(lines[0])
        handle.write(header + parameters)
        handle.writelines(absolute_includes(line, drawn).replace("$ROOT", ROOT) for line in lines[1:] if line.strip().lower() != ".end")
        handle.write(parameters + ".end\n")
    shutil.copy(os.path.join(ROOT, ".spiceinit"), folder)

    # simulate, then measure
    corner = " ".join([arguments.process] + [f"{device.lower()}_{value}" for device, value in crossed.items()])
    print(f"run_bench.py: {arguments.bench} at {corner} {arguments.vcc} V {arguments.temp} C in {folder}", flush=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        figures = [line.strip() for line in log if re.match(r"^\s*[a-z_][a-z_0-9]*\s*=\s*[-+0-9.eE]+\s*$", line)]
    if simulation.returncode != 0:
        print("\n".join(figures))
        sys.exit(f"run_bench.py: ngspice failed, see {folder}/run.log")
    if "post" in bench:
        post = subprocess.run(bench["post"], shell=True, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))
        figures += [line for line in post.stdout.splitlines() if line.strip()]
        if post.returncode != 0:
            print("\n".join(figures))
            sys.exit(f"run_bench.py: {bench['post']} failed: {post.stderr.strip()}")
    print("\n".join(f"{arguments.bench}.{line.split('=')[0].strip()} = {line.split('=', 1)[1].strip()}" if "=" in line else line for line in figures))


if __name__ == "__main__":
    main()
