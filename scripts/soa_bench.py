#!/usr/bin/env python3
"""Misard stress benches: soa, the macro's npn13G2 stress through power-down,
wake-up and operation (bench/soa.sp) beside a separate output stage with its
tail current swept (bench/soa_sweep.sp); and all_on, VCC ramped in 1 ns and in
10 ns with VDIG and every enable already high (bench/all_on.sp)."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
from spice_run import RunFailed, simulate  # noqa: E402

RAMPS = {"ramp_1ns": "1n", "ramp_10ns": "10n"}


def node_saves(work, header, netlist, currents=False):
    """.save cards for every node of the macro, and the emitter current of every npn13G2 where asked."""
    folder = simulate(os.path.join(ROOT, "bench", "macro_nodes.sp"), os.path.join(work, "nodes"), header, netlist)
    devices = measure.listing_devices(os.path.join(folder, "nodes_listing.txt"), "xdut")
    vectors = [f"v({node})" for node in measure.circuit_nodes(devices, "xdut")]
    if currents:
        vectors += [f"@{device}[ie]" for device, (model, _) in sorted(devices.items()) if measure.kind_of(model) == "npn13g2"]
    print(f"soa_bench.py: saving {len(vectors)} vectors of the macro", flush=True)
    return measure.save_cards(vectors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", nargs="?", default="soa", choices=["soa", "all_on"])
    arguments = parser.parse_args()
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        sys.exit(f"soa_bench.py: {', '.join(missing)} not set; run it through signoff")
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        if arguments.case == "soa":
            saves = node_saves(work, header, netlist)
            simulate(os.path.join(ROOT, "bench", "soa.sp"), os.path.join(work, "macro"), header, netlist, extra=saves)
            simulate(os.path.join(ROOT, "bench", "soa_sweep.sp"), os.path.join(work, "sweep"), header, netlist)
            measure.soa_figures(work)
        else:
            saves = node_saves(work, header, netlist, currents=True)
            for label, ramp in RAMPS.items():
                print(f"soa_bench.py: every group enabled, VCC ramped in {ramp}s", flush=True)
                simulate(os.path.join(ROOT, "bench", "all_on.sp"), os.path.join(work, label), header, netlist,
                         extra=saves, ramp=ramp)
            measure.all_on_figures(work, list(RAMPS))
    except (RunFailed, measure.MeasureError) as error:
        print(f"soa_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
