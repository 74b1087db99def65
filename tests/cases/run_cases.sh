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

mkdir -p "$work/no_vdig_old_shifter"
grep -v '^XMNPULL \|^XMPPULL ' build/netlist/lvlshift.spice > "$work/no_vdig_old_shifter/lvlshift.spice"
[[ $(wc -l < "$work/no_vdig_old_shifter/lvlshift.spice") -eq $(( $(wc -l < build/netlist/lvlshift.spice) - 2 )) ]] || { echo "run_cases.sh: could not remove both shifter pulls"; exit 1; }
sed -e "s#^\.include build/netlist/lvlshift.spice#.include $work/no_vdig_old_shifter/lvlshift.spice#" bench/no_vdig.sp > "$work/no_vdig_old_shifter/no_vdig.sp"
grep -q "^\.include $work/no_vdig_old_shifter/lvlshift.spice" "$work/no_vdig_old_shifter/no_vdig.sp" || { echo "run_cases.sh: could not point no_vdig at the old shifter"; exit 1; }

mkdir -p "$work/no_vdig_weak_pull"
sed -e '/^XMPPULL /d' -e 's/^\(XMNPULL reset vcc vss vss sg13_hv_nmos\) w=[^ ]* l=[^ ]*/\1 w=0.3u l=5u/' build/netlist/lvlshift.spice > "$work/no_vdig_weak_pull/lvlshift.spice"
grep -q '^XMNPULL reset vcc vss vss sg13_hv_nmos w=0.3u l=5u ' "$work/no_vdig_weak_pull/lvlshift.spice" && ! grep -q '^XMPPULL ' "$work/no_vdig_weak_pull/lvlshift.spice" || { echo "run_cases.sh: could not leave the weak pull alone"; exit 1; }
sed -e "s#^\.include build/netlist/lvlshift.spice#.include $work/no_vdig_weak_pull/lvlshift.spice#" bench/no_vdig.sp > "$work/no_vdig_weak_pull/no_vdig.sp"
grep -q "^\.include $work/no_vdig_weak_pull/lvlshift.spice" "$work/no_vdig_weak_pull/no_vdig.sp" || { echo "run_cases.sh: could not point no_vdig at the weak pull"; exit 1; }

mkdir -p "$work/no_keep_alive"
for cell in inbuf ecl_div2; do
  grep -v '^XMKA' "build/netlist/$cell.spice" > "$work/no_keep_alive/$cell.spice"
  removed=$(( $(wc -l < "build/netlist/$cell.spice") - $(wc -l < "$work/no_keep_alive/$cell.spice") ))
  [[ $removed -ge 3 ]] || { echo "run_cases.sh: could not remove the keep-alives of $cell"; exit 1; }
done
{
  for cell in lvlshift bias outbuf; do echo ".include $root/build/netlist/$cell.spice"; done
  for cell in inbuf ecl_div2; do echo ".include $work/no_keep_alive/$cell.spice"; done
} > "$work/no_keep_alive/cells.spice"
scripts/corner_header.sh ff 3.6 85 1.32 > "$work/no_keep_alive/header.spice"

mkdir -p "$work/div_line_compensation"
sed -e 's/^\(XCZ_DIV xz_div vss cap_cmim\) w=[^ ]* l=[^ ]*/\1 w=10u l=10u/' build/netlist/bias.spice > "$work/div_line_compensation/bias.spice"
grep -q '^XCZ_DIV xz_div vss cap_cmim w=10u l=10u ' "$work/div_line_compensation/bias.spice" || { echo "run_cases.sh: could not shrink CZ_DIV"; exit 1; }
sed -e "s#^\.include build/netlist/bias.spice#.include $work/div_line_compensation/bias.spice#" bench/loop.sp > "$work/div_line_compensation/loop.sp"
grep -q "^\.include $work/div_line_compensation/bias.spice" "$work/div_line_compensation/loop.sp" || { echo "run_cases.sh: could not point loop at the changed bias"; exit 1; }

mkdir -p "$work/former_order"
rm -rf "$work/former_order/tree" && mkdir -p "$work/former_order/tree" && cp -r scripts bench netlist .spiceinit "$work/former_order/tree/"
sed -i -e 's/^\(\.param fin=17e9 amp=0.25 bias_on=10n\) div_on=[^ ]* out_on=[^ ]* operate=[^ ]* periods=12 all_off=[^ ]* finish=[^ ]*/\1 div_on=20n out_on=25n operate=29n periods=12 all_off=32n finish=54n/' "$work/former_order/tree/bench/soa.sp"
grep -q '^\.param fin=17e9 amp=0.25 bias_on=10n div_on=20n out_on=25n ' "$work/former_order/tree/bench/soa.sp" || { echo "run_cases.sh: could not move en_div back to 10 ns after en_bias"; exit 1; }
{
  for cell in lvlshift bias inbuf outbuf; do echo ".include $root/build/netlist/$cell.spice"; done
  echo ".include $root/build/extracted/ecl_div2_merged.spice"
} > "$work/former_order/cells.spice"
scripts/corner_header.sh ss 3.6 85 1.08 > "$work/former_order/header.spice"

# run the cases side by side
echo "run_cases.sh: zero-amplitude input"
scripts/run_bench.py sim --folder "$work/zero_input" amp=0 > "$work/zero_input.log" 2>&1 &
echo "run_cases.sh: no differential clock at the first divider"
scripts/run_bench.py sim --folder "$work/no_clock" --deck "$work/no_clock/sim.sp" > "$work/no_clock.log" 2>&1 &
echo "run_cases.sh: out gate line left charged after a wake (no MOFFL_OUT)"
scripts/run_bench.py sleep --folder "$work/line_held" --deck "$work/line_held/sleep.sp" > "$work/line_held.log" 2>&1 &
echo "run_cases.sh: switched tails and followers without keep-alives (soa at fast_hot)"
mkdir -p "$work/no_keep_alive/run"
SIGNOFF_DIR="$work/no_keep_alive/run" SIGNOFF_HEADER="$work/no_keep_alive/header.spice" \
  SIGNOFF_NETLIST="$work/no_keep_alive/cells.spice" python3 scripts/soa_bench.py > "$work/no_keep_alive.log" 2>&1 &
echo "run_cases.sh: en_div 10 ns after en_bias, the former sequencer step (soa at slow_hot)"
mkdir -p "$work/former_order/run"
SIGNOFF_DIR="$work/former_order/run" SIGNOFF_HEADER="$work/former_order/header.spice" \
  SIGNOFF_NETLIST="$work/former_order/cells.spice" python3 "$work/former_order/tree/scripts/soa_bench.py" > "$work/former_order.log" 2>&1 &
echo "run_cases.sh: div line driver with its former 10 by 10 um CZ_DIV (loop at fast_hot)"
scripts/run_bench.py loop --process ff --vcc 3.6 --temp 85 --extracted --folder "$work/div_line_compensation/run" \
  --deck "$work/div_line_compensation/loop.sp" > "$work/div_line_compensation.log" 2>&1 &
wait

# run the shifter cases two at a time
# The old shifter runs at the conditions of every corner, because its row holds at every corner.
shifter_cases=(
  "no_vdig_old_shifter_typ no_vdig_old_shifter tt 27"
  "no_vdig_old_shifter_slow_cold no_vdig_old_shifter ss -20"
  "no_vdig_old_shifter_slow_hot no_vdig_old_shifter ss 85"
  "no_vdig_old_shifter_fast_hot no_vdig_old_shifter ff 85"
  "no_vdig_weak_pull no_vdig_weak_pull ss -20"
)
count=0
for entry in "${shifter_cases[@]}"; do
  read -r name deck process temp <<< "$entry"
  echo "run_cases.sh: $name, $process at 3.6 V and $temp C"
  scripts/run_bench.py no_vdig --process "$process" --vcc 3.6 --temp "$temp" --folder "$work/$name" \
    --deck "$work/$deck/no_vdig.sp" > "$work/$name.log" 2>&1 &
  count=$((count + 1))
  (( count % 2 )) || wait
done
wait

# judge each case: its figure must pass the limit that the bench guards
# A bench that prints a figure more than once is judged on its largest value
# against a max, and on its smallest against a min.
passed=0
failed=0
judge() {
  local name=$1 figure=$2 limit=$3 side=${4:-over} pick=tail value
  [[ $side == over ]] || pick=head
  value=$(sed -n "s/^${figure/./\\.} = \([-+0-9.eE]*\)$/\1/p" "$work/$name.log" | sort -g | $pick -n 1)
  if [[ -n "$value" ]] && awk -v value="$value" -v limit="$limit" -v side="$side" \
      'BEGIN { exit !(side == "over" ? value > limit : value < limit) }'; then
    echo "run_cases.sh: $name gives $figure = $value, $side $limit, as it must"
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
for corner in typ slow_cold slow_hot fast_hot; do
  judge "no_vdig_old_shifter_$corner" no_vdig.icc_ua 20
done
judge no_vdig_weak_pull no_vdig.release_ns 1000
judge no_keep_alive node_above_vcc_v 0.3
judge div_line_compensation loop.line_margin_deg 45 under
judge former_order node_above_vcc_v 0.3
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
