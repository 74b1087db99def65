"""Run a bench deck through the corner's header and cells, for the command benches (model, soa)."""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class RunFailed(Exception):
    pass


def simulate(deck, folder, header, netlist, extra="", **parameters):
    """Write a run deck from a bench deck, with the corner's header and cells in place of its own, and run ngspice.
    extra holds further card lines for the end of the deck, such as .save lines made from a listing."""
    os.makedirs(folder, exist_ok=True)
    with open(deck) as handle:
        lines = handle.readlines()
    values = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and include.group(1).startswith("build/netlist/"):
            continue
        if include:
            line = f".include {os.path.join(ROOT, include.group(1))}\n"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(lines[0])
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write(values)
        handle.writelines(body)
        handle.write(extra + values + ".end\n")
    shutil.copy(os.path.join(ROOT, ".spiceinit"), folder)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        text = log.read()
    stopped = [marker for marker in ("simulation(s) aborted", "Timestep too small", "Error") if marker in text]
    if result.returncode != 0 or stopped:
        raise RunFailed(f"ngspice stopped in {os.path.relpath(folder)} ({', '.join(stopped) or result.returncode})")
    return folder
