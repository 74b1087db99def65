#!/usr/bin/env bash
# Build the sequencer library for d_cosim
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${COSIM_OUT:-$root/build/cosim}
work=$out/vlnggen
top=misard_seq_cosim
jobs=${JOBS:-2}

# Check the tools
for tool in ngspice verilator g++; do
  command -v "$tool" >/dev/null || { echo "build_cosim.sh: $tool not found" >&2; exit 1; }
done

# Start from an empty work folder
# A header left by an earlier failed run is picked up by vlnggen and breaks
# the next build, so the folder is cleared every time.
echo "build_cosim.sh: clearing $work"
rm -rf "$work" "$out/$top.so"
mkdir -p "$work"

# Stage the wrapper under a .v name
# vlnggen names the library after the first argument that ends in .v and
# ignores .sv for that purpose, so the wrapper is copied under that name.
echo "build_cosim.sh: staging rtl/$top.sv as $top.v"
cp "$root/rtl/$top.sv" "$work/$top.v"

# Verilate and link
echo "build_cosim.sh: ngspice vlnggen -- -j $jobs --top-module $top rtl/misard_seq.sv $top.v"
(
  cd "$work"
  ngspice -n vlnggen -- -j "$jobs" --top-module "$top" \
    "$root/rtl/misard_seq.sv" "$top.v"
) > "$work/vlnggen.log" 2>&1 || {
  cat "$work/vlnggen.log" >&2
  echo "build_cosim.sh: vlnggen failed, log in $work/vlnggen.log" >&2
  exit 1
}

# Check the library, since vlnggen quits with status 0 on its own errors
if [[ ! -s "$work/$top.so" ]]; then
  cat "$work/vlnggen.log" >&2
  echo "build_cosim.sh: $top.so was not built, log in $work/vlnggen.log" >&2
  exit 1
fi
if ! nm -D --defined-only "$work/$top.so" | grep ' Cosim_setup$' >/dev/null; then
  echo "build_cosim.sh: $top.so has no Cosim_setup entry" >&2
  exit 1
fi

# Install the library
cp "$work/$top.so" "$out/$top.so"
echo "build_cosim.sh: built $out/$top.so"
