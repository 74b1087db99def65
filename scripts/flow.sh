#!/usr/bin/env bash
# misard_seq through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}
mkdir -p "$work"

# Run every stage from synthesis to the final report
echo "flow.sh: running the stock flow for misard_seq in $work"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/misard_seq/config.mk" WORK_HOME="$work" \
     MISARD_ROOT="$root" NUM_CORES=1 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Report the idle power of the routed design
echo "flow.sh: idle power of the routed sequencer"
"$root/flow/misard_seq/idle_power.sh" "$work" "$work/idle_power"

# Read violations, slack and idle current
# The current is the idle power at the flow's fast Liberty corner divided
# by the nominal supply of that Liberty file, the worse of the two runs.
echo "flow.sh: reading the metrics"
python3 "$root/scripts/flow_figures.py" "$work/logs/ihp-sg13g2/misard_seq/base" \
  --power "$work/idle_power/rst_n_high/idle_power.rpt" --reset-power "$work/idle_power/rst_n_low/idle_power.rpt"
