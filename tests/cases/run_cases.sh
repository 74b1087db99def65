#!/usr/bin/env bash
# Bench cases that the benches must catch
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/cases
mkdir -p "$work"
cd "$root"

# build the deck of each case
mkdir -p "$work/no_clock"
sed -e 's/^\(xdiv1 vcc vss \)clock0_p clock0_n /\1clock0_p clock0_p /' netlist/misard.spice > "$work/no_clock/misard.spice"
grep -q '^xdiv1 vcc vss clock0_p clock0_p ' "$work/no_clock/misard.spice" || { echo "run_cases.sh: could not rewire xdiv1"; exit 1; }
sed -e "s#^\.include netlist/misard.spice#.include $work/no_clock/misard.spice#" bench/sim.sp > "$work/no_clock/sim.sp"

mkdir -p "$work/line_held"
grep -v '^XMOFFL_OUT ' build/netlist/bias.spice > "$work/line_held/bias.spice"
[[ $(wc -l < "$work/line_held/bias.spice") -eq $(( $(wc -l < build/netlist/bias.spice) - 1 )) ]] || { echo "run_cases.sh: could not remove MOFFL_OUT"; exit 1; }
sed -e "s#^\.include build/netlist/bias.spice#.include $work/line_held/bias.spice#" bench/sleep.sp > "$work/line_held/sleep.sp"
grep -q "^\.include $work/line_held/bias.spice" "$work/line_held/sleep.sp" || { echo "run_cases.sh: could not point sleep at the changed bias"; exit 1; }

# run the cases side by side
echo "run_cases.sh: zero-amplitude input"
scripts/run_bench.py sim --folder "$work/zero_input" amp=0 > "$work/zero_input.log" 2>&1 &
echo "run_cases.sh: no differential clock at the first divider"
scripts/run_bench.py sim --folder "$work/no_clock" --deck "$work/no_clock/sim.sp" > "$work/no_clock.log" 2>&1 &
echo "run_cases.sh: out gate line left charged after a wake (no MOFFL_OUT)"
scripts/run_bench.py sleep --folder "$work/line_held" --deck "$work/line_held/sleep.sp" > "$work/line_held.log" 2>&1 &
wait

# judge each case: its figure must exceed the limit that the bench guards
passed=0
failed=0
judge() {
  local name=$1 figure=$2 limit=$3 value
  value=$(sed -n "s/^${figure/./\\.} = \([-+0-9.eE]*\)$/\1/p" "$work/$name.log")
  if [[ -n "$value" ]] && awk -v value="$value" -v limit="$limit" 'BEGIN { exit !(value > limit) }'; then
    echo "run_cases.sh: $name gives $figure = $value, over $limit, as it must"
    passed=$((passed + 1))
  else
    echo "run_cases.sh: $name gives $figure = '${value:-no figure}', so the bench missed it"
    cat "$work/$name.log"
    failed=$((failed + 1))
  fi
}
judge zero_input sim.errors 0
judge no_clock sim.errors 0
judge line_held sleep.icc_ua 20
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
