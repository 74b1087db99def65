#!/usr/bin/env bash
# Sequencer idle current with the clock gate open under reset
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${FLOW_RESET_GATE_WORK:-$root/build/cases/flow_reset_gate}
tree=$work/tree
mkdir -p "$work"

# Copy the sequencer and its flow, then apply the case
# The copy keeps the flow scripts beside the patched RTL, because the flow
# takes the RTL from the tree that holds its scripts.
echo "flow_reset_gate.sh: copying the sequencer and its flow to $tree"
rm -rf "$tree"
mkdir -p "$tree/rtl" "$tree/flow" "$tree/scripts"
cp "$root/rtl/misard_seq.sv" "$tree/rtl/"
cp -r "$root/flow/misard_seq" "$tree/flow/"
cp "$root/scripts/flow.sh" "$root/scripts/flow_figures.py" "$tree/scripts/"
patch -s -p1 -d "$tree" < "$root/tests/cases/reset_gate_open.patch" || {
  echo "flow_reset_gate.sh: the reset_gate_open patch does not apply" >&2
  exit 1
}
grep -q '^  assign idle = !enable && reset_sync' "$tree/rtl/misard_seq.sv" || {
  echo "flow_reset_gate.sh: the copy's idle condition is not the one without rst_n" >&2
  exit 1
}

# Run the copy through the flow and both idle runs
echo "flow_reset_gate.sh: running the flow on the copy in $work/flow"
SIGNOFF_DIR=$work/flow "$tree/scripts/flow.sh" > "$work/flow.log" 2>&1 || {
  cat "$work/flow.log"
  echo "flow_reset_gate.sh: the flow failed on the copy" >&2
  exit 1
}

# Read the figures and the sequencer's idle limit
figure() {
  sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$work/flow.log"
}
high=$(figure sleep_current_rst_n_high_ua)
low=$(figure sleep_current_rst_n_low_ua)
worst=$(figure sleep_current_ua)
limit=$(python3 - "$root/signoff/misard.toml" <<'PYTHON'
import sys
import tomllib
with open(sys.argv[1], "rb") as handle:
    rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "sequencer_sleep_current"]
if len(rows) != 1 or "max" not in rows[0]:
    sys.exit("flow_reset_gate.sh: no max for sequencer_sleep_current")
print(rows[0]["max"])
PYTHON
)
if [[ -z "$high" || -z "$low" || -z "$worst" ]]; then
  cat "$work/flow.log"
  echo "flow_reset_gate.sh: the copy's flow printed no idle current for one of its runs" >&2
  exit 1
fi
echo "flow_reset_gate.sh: $high uA with rst_n high, $low uA with rst_n held low"
echo "sleep_current_ua = $worst"

# Judge the case
# The run with rst_n low must take the figure over the limit on its own,
# so that the case cannot pass through the run with rst_n high.
if python3 -c "import sys; h, l, w, m = map(float, sys.argv[1:]); sys.exit(0 if l > m and h <= m and w == l else 1)" \
     "$high" "$low" "$worst" "$limit"; then
  echo "flow_reset_gate.sh: $worst uA with the gate open under reset is over the $limit uA limit, as it must be"
else
  echo "flow_reset_gate.sh: expected only the run with rst_n low over the $limit uA limit and sleep_current_ua to be its figure" >&2
  exit 1
fi
