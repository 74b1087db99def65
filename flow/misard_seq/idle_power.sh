#!/usr/bin/env bash
# Idle power of the routed sequencer
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
if [[ $# -lt 2 ]]; then
  echo "usage: idle_power.sh FLOW_WORK OUT_DIR [EXTRA_SOURCE...]" >&2
  exit 2
fi
flow_work=$1
out=$2
shift 2
flow_home=${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}
results=$flow_work/results/ihp-sg13g2/misard_seq/base
models=${PDK_ROOT:?PDK_ROOT must point at the PDKs}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# Check the routed design
for file in 6_final.v 6_final.odb 6_final.sdc 6_final.spef; do
  [[ -s "$results/$file" ]] || { echo "idle_power.sh: $results/$file is missing" >&2; exit 1; }
done

# Find the flow's fast Liberty corner
liberty=$(make -s -C "$flow_home" DESIGN_CONFIG="$root/flow/misard_seq/config.mk" WORK_HOME="$flow_work" \
            MISARD_ROOT="$root" print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: *\([^ ]*\).*/\1/p')
[[ -s "$liberty" ]] || { echo "idle_power.sh: no fast Liberty file from the flow" >&2; exit 1; }

# Run the routed netlist through sleep twice, with rst_n high and held low
# Icarus answers the cell models' specify paths with "sorry" lines, so each
# compile log is kept apart and shown only when the compile fails.
for run in rst_n_high rst_n_low; do
  held=0
  [[ $run == rst_n_low ]] && held=1
  folder=$out/$run
  mkdir -p "$folder"
  rm -f "$folder/idle.vcd" "$folder/idle_power.rpt"

  echo "idle_power.sh: compiling the routed netlist with the kit's cell models, $run"
  if ! iverilog -g2012 -o "$folder/idle_tb.vvp" -P "idle_tb.VCD_FILE=\"$folder/idle.vcd\"" -P "idle_tb.RESET_HELD=$held" \
       "$results/6_final.v" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" \
       "$root/flow/misard_seq/idle_tb.sv" "$@" > "$folder/compile.log" 2>&1; then
    grep -v 'sorry: ifnone' "$folder/compile.log" >&2
    echo "idle_power.sh: the routed netlist did not compile" >&2
    exit 1
  fi

  echo "idle_power.sh: running the idle testbench, $run"
  vvp -n "$folder/idle_tb.vvp" > "$folder/idle_tb.log" 2>&1 || { cat "$folder/idle_tb.log" >&2; echo "idle_power.sh: the idle testbench stopped" >&2; exit 1; }
  cat "$folder/idle_tb.log"
  grep -q '^idle_tb: passed$' "$folder/idle_tb.log" || { echo "idle_power.sh: the idle testbench did not pass" >&2; exit 1; }
  [[ -s "$folder/idle.vcd" ]] || { echo "idle_power.sh: no activity file" >&2; exit 1; }

  # Report power with the run's activity
  echo "idle_power.sh: reporting power at $(basename "$liberty"), $run"
  POWER_LIBERTY=$liberty POWER_ODB=$results/6_final.odb POWER_SDC=$results/6_final.sdc \
  POWER_SPEF=$results/6_final.spef POWER_VCD=$folder/idle.vcd POWER_SCOPE=idle_tb/dut \
    openroad -no_init -no_splash -exit "$root/flow/misard_seq/idle_power.tcl" > "$folder/idle_power.rpt" 2>&1 || {
    cat "$folder/idle_power.rpt" >&2
    echo "idle_power.sh: OpenROAD failed" >&2
    exit 1
  }
  echo "idle_power.sh: report in $folder/idle_power.rpt"
done
