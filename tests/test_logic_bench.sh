#!/usr/bin/env bash
# Known answers of the logic benches
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/test_logic_bench
parameters=${MODEL_PARAMETERS:-$root/rtl/params}
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0
misses=()

# Run the logic benches on one copy of the sequencer and parameter directory
run() {
  local name=$1 rtl=$2 model_parameters=$3
  echo "test_logic_bench.sh: running $name"
  mkdir -p "$work/$name"
  if SIGNOFF_DIR=$work/$name SEQUENCER_RTL=$rtl MODEL_PARAMETERS=$model_parameters \
       "$root/scripts/logic_bench.sh" > "$work/$name.log" 2>&1; then
    echo "completed" > "$work/$name.status"
  else
    echo "failed" > "$work/$name.status"
  fi
}

# Compare one figure of a run, or its failure, with the known answer
# A wanted value of "some" stands for any count above zero. A run that must
# fail or count failures can also name a message that its log must hold, so
# that it cannot pass by failing for another reason.
expect() {
  local name=$1 figure=$2 wanted=$3 message=${4:-} value
  if [[ $(cat "$work/$name.status") == failed ]]; then
    value=failed
  else
    value=$(sed -n "s/^$figure = \([0-9]*\)\$/\1/p" "$work/$name.log")
  fi
  if [[ $wanted == failed && $value == failed ]] && grep -qF -- "$message" "$work/$name.log"; then
    echo "test_logic_bench.sh: $name fails with \"$message\", as it must"
    passed=$((passed + 1))
  elif [[ $wanted != failed ]] && { [[ "$value" == "$wanted" ]] || [[ $wanted == some && $value =~ ^[0-9]+$ && $value -gt 0 ]]; } \
       && grep -qF -- "$message" "$work/$name.log"; then
    echo "test_logic_bench.sh: $name gives $figure $value${message:+ with \"$message\"}, as it must"
    passed=$((passed + 1))
  else
    echo "test_logic_bench.sh: $name gives $figure ${value:-nothing}, expected $wanted ${message:+with \"$message\"}"
    cat "$work/$name.log"
    failed=$((failed + 1))
    misses+=("$name $figure")
  fi
}

# Write copies without some of the reset assignments
sed -e '/ready   <= 1.b0;/d' "$root/rtl/misard_seq.sv" > "$work/ready_not_reset.sv"
sed -e '/en_bias <= 1.b0;/d; /en_div  <= 1.b0;/d; /en_out  <= 1.b0;/d; /ready   <= 1.b0;/d' "$root/rtl/misard_seq.sv" > "$work/none_reset.sv"
[[ $(wc -l < "$work/ready_not_reset.sv") -eq $(( $(wc -l < "$root/rtl/misard_seq.sv") - 1 )) ]] || { echo "test_logic_bench.sh: could not remove ready's reset"; exit 1; }
[[ $(wc -l < "$work/none_reset.sv") -eq $(( $(wc -l < "$root/rtl/misard_seq.sv") - 4 )) ]] || { echo "test_logic_bench.sh: could not remove the output resets"; exit 1; }

# Write a copy whose step count is not reset
sed -e "/step    <= '0;/d" "$root/rtl/misard_seq.sv" > "$work/step_not_reset.sv"
[[ $(wc -l < "$work/step_not_reset.sv") -eq $(( $(wc -l < "$root/rtl/misard_seq.sv") - 1 )) ]] || { echo "test_logic_bench.sh: could not remove the step count's reset"; exit 1; }

# Apply the planted ready fault to a copy
mkdir -p "$work/ready_early_tree/rtl"
cp "$root/rtl/misard_seq.sv" "$work/ready_early_tree/rtl/"
patch -s -p1 -d "$work/ready_early_tree" < "$root/tests/faults/ready_early.patch" || { echo "test_logic_bench.sh: the ready_early patch does not apply"; exit 1; }

# Write a copy whose en_out never rises
sed -e 's/en_out  <= step_next >= OUT_STEP;/en_out  <= 1'"'"'b0;/' "$root/rtl/misard_seq.sv" > "$work/out_never.sv"
grep -q 'en_out  <= step_next' "$work/out_never.sv" && { echo "test_logic_bench.sh: could not hold en_out low"; exit 1; }

# Write a copy whose clock gate watches enable and the outputs alone
perl -0pe 's/assign idle = [^;]*;/assign idle = !enable && !en_bias && !en_div && !en_out && !ready;/' \
  "$root/rtl/misard_seq.sv" > "$work/outputs_gate.sv"
grep -q 'assign idle = !enable && !en_bias' "$work/outputs_gate.sv" || { echo "test_logic_bench.sh: could not narrow the clock gate"; exit 1; }

# Write a copy whose clock gate never closes
sed -e 's/gate_open = !idle;/gate_open = 1'"'"'b1;/' "$root/rtl/misard_seq.sv" > "$work/gate_open.sv"
grep -q 'gate_open = 1' "$work/gate_open.sv" || { echo "test_logic_bench.sh: could not hold the clock gate open"; exit 1; }

# Apply the case whose clock gate opens while rst_n is low to a copy
mkdir -p "$work/reset_gate_open_tree/rtl"
cp "$root/rtl/misard_seq.sv" "$work/reset_gate_open_tree/rtl/"
patch -s -p1 -d "$work/reset_gate_open_tree" < "$root/tests/cases/reset_gate_open.patch" || { echo "test_logic_bench.sh: the reset_gate_open patch does not apply"; exit 1; }

# Write an empty parameter directory and one with a garbled line
mkdir -p "$work/no_parameters" "$work/garbled_parameters"
cp "$parameters"/*.params "$work/garbled_parameters/" || { echo "test_logic_bench.sh: no parameter file in $parameters"; exit 1; }
garbled=$(ls "$work/garbled_parameters"/*.params | head -n 1)
sed -i -e 's/^settle_div_ns .*/settle_div_ns fast/' "$garbled"
grep -q '^settle_div_ns fast$' "$garbled" || { echo "test_logic_bench.sh: could not garble $garbled"; exit 1; }

run sequencer "$root/rtl/misard_seq.sv" "$parameters"
expect sequencer reset_unknowns 0
expect sequencer failures 0 "58 edges with rst_n held low, 42 of them with enable low, 0 reached the flops"
expect sequencer reset_unknowns 0 "reset_tb: 0 power-up states failed, 0 failed checks"
run ready_not_reset "$work/ready_not_reset.sv" "$parameters"
expect ready_not_reset reset_unknowns 1
run none_reset "$work/none_reset.sv" "$parameters"
expect none_reset reset_unknowns 4
expect none_reset failures some "reset_tb: FAIL from"
run step_not_reset "$work/step_not_reset.sv" "$parameters"
expect step_not_reset reset_unknowns 0
expect step_not_reset failures some "reset_tb: 448 power-up states failed"
run ready_early "$work/ready_early_tree/rtl/misard_seq.sv" "$parameters"
expect ready_early failures some
run out_never "$work/out_never.sv" "$parameters"
expect out_never failures some
run outputs_gate "$work/outputs_gate.sv" "$parameters"
expect outputs_gate failures some "en_bias rose on edge 3 after enable, expected 1"
expect outputs_gate failures some "ready rose on edge 1 after enable, expected 7"
run gate_open "$work/gate_open.sv" "$parameters"
expect gate_open failures some "the flops' clock ran while the sequencer was idle"
run reset_gate_open "$work/reset_gate_open_tree/rtl/misard_seq.sv" "$parameters"
expect reset_gate_open failures some "the flops' clock ran with rst_n held low and enable low"
expect reset_gate_open failures some "58 edges with rst_n held low, 42 of them with enable low, 58 reached the flops"
run missing_rtl "$work/no_such_file.sv" "$parameters"
expect missing_rtl failures failed "No such file or directory"
run missing_parameters "$root/rtl/misard_seq.sv" "$work/no_such_directory"
expect missing_parameters failures failed "no parameter file"
run no_parameters "$root/rtl/misard_seq.sv" "$work/no_parameters"
expect no_parameters failures failed "no parameter file"
run garbled_parameters "$root/rtl/misard_seq.sv" "$work/garbled_parameters"
expect garbled_parameters failures failed "unreadable line"

echo "$passed passed, $failed failed"
for miss in "${misses[@]}"; do
  echo "test_logic_bench.sh: missed $miss"
done
[[ $failed -eq 0 ]]
