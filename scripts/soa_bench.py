#!/usr/bin/env python3
"""Misard soa bench: the macro's npn13G2 stress through power-down, wake-up and
operation (bench/soa.sp), and a separate output stage with its tail current
swept (bench/soa_sweep.sp), each in its own run, then the highest Vce and Vcb
of both."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
from spice_run import RunFailed, simulate  # noqa: E402


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        sys.exit(f"soa_bench.py: {', '.join(missing)} not set; run it through signoff")
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        simulate(os.path.join(ROOT, "bench", "soa.sp"), os.path.join(work, "macro"), header, netlist)
        simulate(os.path.join(ROOT, "bench", "soa_sweep.sp"), os.path.join(work, "sweep"), header, netlist)
        measure.soa_figures(work)
    except (RunFailed, measure.MeasureError) as error:
        print(f"soa_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
