#!/usr/bin/env bash
# Sequencer logic benches in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
rtl=${SEQUENCER_RTL:-$root/rtl/misard_seq.sv}
mkdir -p "$work"

# Find the model's parameter files
# The folder also holds the sequencer's own idle figure, which is not a corner.
parameters=${MODEL_PARAMETERS:-$root/rtl/params}
shopt -s nullglob
files=("$parameters"/misard_model_*.params)
shopt -u nullglob
if [[ ${#files[@]} -eq 0 ]]; then
  echo "logic_bench.sh: no parameter file in $parameters" >&2
  exit 1
fi

# Compile the reset test
echo "logic_bench.sh: compiling the reset test against $rtl"
iverilog -g2012 -Wall -o "$work/reset_tb.vvp" "$rtl" "$root/bench/logic/reset_tb.sv"

# Run it and pass its figure on
echo "logic_bench.sh: running the reset test"
vvp -n "$work/reset_tb.vvp" | tee "$work/reset_tb.log"
grep -Eq '^reset_unknowns = [0-9]+$' "$work/reset_tb.log" || { echo "logic_bench.sh: the reset test printed no reset_unknowns" >&2; exit 1; }
total=$(sed -n 's/^reset_failures = \([0-9][0-9]*\)$/\1/p' "$work/reset_tb.log")
[[ -n "$total" ]] || { echo "logic_bench.sh: the reset test printed no failure count" >&2; exit 1; }
echo "logic_bench.sh: $total failed checks in the reset test"

# Run the sequencer testbench once for each parameter file
# The file name is a parameter of the model, so each file needs its own compile.
for file in "${files[@]}"; do
  corner=$(basename "$file" .params)
  corner=${corner#misard_model_}
  echo "logic_bench.sh: compiling the sequencer testbench for $corner"
  iverilog -g2012 -Wall -P "sequencer_tb.PARAMETERS=\"$file\"" -o "$work/sequencer_tb_$corner.vvp" \
    "$rtl" "$root/rtl/misard_model.sv" "$root/bench/logic/sequencer_tb.sv"

  echo "logic_bench.sh: running the sequencer testbench for $corner"
  status=0
  vvp -n "$work/sequencer_tb_$corner.vvp" > "$work/sequencer_tb_$corner.log" 2>&1 || status=$?
  grep -v '^failures = ' "$work/sequencer_tb_$corner.log" || true
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/sequencer_tb_$corner.log")
  if [[ $status -ne 0 ]]; then
    echo "logic_bench.sh: the sequencer testbench stopped with status $status for $corner" >&2
    exit 1
  fi
  if [[ -z "$count" ]]; then
    echo "logic_bench.sh: the sequencer testbench printed no failure count for $corner" >&2
    exit 1
  fi
  echo "logic_bench.sh: $count failed checks for $corner"
  total=$((total + count))
done

echo "failures = $total"
