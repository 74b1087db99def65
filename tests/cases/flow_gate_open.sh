#!/usr/bin/env bash
# Sequencer idle current with its clock gate forced open
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
flow_work=${FLOW_WORK:-$root/build/flow}
out=$flow_work/gate_open
mkdir -p "$out"

# Bring the routed design up to date
# make reruns only the stages whose inputs changed, so a current routed
# design is reused as it stands.
echo "flow_gate_open.sh: routed design in $flow_work"
SIGNOFF_DIR=$flow_work "$root/scripts/flow.sh" > "$out/flow.log" 2>&1 || {
  cat "$out/flow.log"
  echo "flow_gate_open.sh: the flow failed" >&2
  exit 1
}
grep '^sleep_current_ua = ' "$out/flow.log" | sed 's/^/flow_gate_open.sh: gated, /'

# Hold the gate's latch output high in the idle run
cat > "$out/force_gate_open.sv" <<'VERILOG'
module force_gate_open;
  initial force idle_tb.dut.gate_open = 1'b1;
endmodule
VERILOG
echo "flow_gate_open.sh: idle run with gate_open held high"
"$root/flow/misard_seq/idle_power.sh" "$flow_work" "$out/power" "$out/force_gate_open.sv"

# Compare both runs with the sequencer's idle limit
# Each forced run must be over the limit on its own, so that neither can
# pass through the other.
python3 "$root/scripts/flow_figures.py" --power "$out/power/rst_n_high/idle_power.rpt" \
  --reset-power "$out/power/rst_n_low/idle_power.rpt" > "$out/figures.txt"
limit=$(python3 - "$root/signoff/misard.toml" <<'PYTHON'
import sys
import tomllib
with open(sys.argv[1], "rb") as handle:
    rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "sequencer_sleep_current"]
if len(rows) != 1 or "max" not in rows[0]:
    sys.exit("flow_gate_open.sh: no max for sequencer_sleep_current")
print(rows[0]["max"])
PYTHON
)
status=0
for run in rst_n_high rst_n_low; do
  figure=$(sed -n "s/^sleep_current_${run}_ua = //p" "$out/figures.txt")
  [[ -n "$figure" ]] || { echo "flow_gate_open.sh: no idle current from the forced run with $run" >&2; exit 1; }
  echo "sleep_current_${run}_ua = $figure"
  if python3 -c "import sys; sys.exit(0 if float(sys.argv[1]) > float(sys.argv[2]) else 1)" "$figure" "$limit"; then
    echo "flow_gate_open.sh: $figure uA with the gate open and $run is over the $limit uA limit, as it must be"
  else
    echo "flow_gate_open.sh: $figure uA with the gate open and $run is not over the $limit uA limit" >&2
    status=1
  fi
done
grep '^sleep_current_ua = ' "$out/figures.txt"
exit $status
