#!/usr/bin/env bash
# Known answers of the reset test
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/test_logic_bench
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

# Run the reset test on one copy of the sequencer and compare its count
expect() {
  local name=$1 rtl=$2 wanted=$3 value
  mkdir -p "$work/$name"
  if SIGNOFF_DIR=$work/$name SEQUENCER_RTL=$rtl "$root/scripts/logic_bench.sh" > "$work/$name.log" 2>&1; then
    value=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$work/$name.log")
  else
    value=failed
  fi
  if [[ "$value" == "$wanted" ]]; then
    echo "test_logic_bench.sh: $name gives $value, as it must"
    passed=$((passed + 1))
  else
    echo "test_logic_bench.sh: $name gives ${value:-nothing}, expected $wanted"
    cat "$work/$name.log"
    failed=$((failed + 1))
  fi
}

# Write copies without some of the reset assignments
sed -e '/ready   <= 1.b0;/d' "$root/rtl/misard_seq.sv" > "$work/ready_not_reset.sv"
sed -e '/en_bias <= 1.b0;/d; /en_div  <= 1.b0;/d; /en_out  <= 1.b0;/d; /ready   <= 1.b0;/d' "$root/rtl/misard_seq.sv" > "$work/none_reset.sv"
[[ $(wc -l < "$work/ready_not_reset.sv") -eq $(( $(wc -l < "$root/rtl/misard_seq.sv") - 1 )) ]] || { echo "test_logic_bench.sh: could not remove ready's reset"; exit 1; }
[[ $(wc -l < "$work/none_reset.sv") -eq $(( $(wc -l < "$root/rtl/misard_seq.sv") - 4 )) ]] || { echo "test_logic_bench.sh: could not remove the output resets"; exit 1; }

expect sequencer "$root/rtl/misard_seq.sv" 0
expect ready_not_reset "$work/ready_not_reset.sv" 1
expect none_reset "$work/none_reset.sv" 4
expect missing_rtl "$work/no_such_file.sv" failed
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
