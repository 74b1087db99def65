#!/usr/bin/env bash
# Sequencer logic bench in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
rtl=${SEQUENCER_RTL:-$root/rtl/misard_seq.sv}
mkdir -p "$work"

# Compile the reset test
echo "logic_bench.sh: compiling the reset test against $rtl"
iverilog -g2012 -Wall -o "$work/reset_tb.vvp" "$rtl" "$root/bench/logic/reset_tb.sv"

# Run it and pass its figure on
echo "logic_bench.sh: running the reset test"
vvp -n "$work/reset_tb.vvp" | tee "$work/reset_tb.log"
grep -Eq '^reset_unknowns = [0-9]+$' "$work/reset_tb.log" || { echo "logic_bench.sh: the reset test printed no reset_unknowns" >&2; exit 1; }
