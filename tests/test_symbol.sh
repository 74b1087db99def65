#!/usr/bin/env bash
# Port order of the macro's symbol against its netlist
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/test_symbol
symbol=${SYMBOL:-$root/xschem/misard.sym}
rcfile=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/xschem/xschemrc
rm -rf "$work"
mkdir -p "$work" "$HOME/.xschem"

# Place the symbol with a port on every pin
echo "test_symbol.sh: placing $symbol in a test schematic"
{
  echo 'v {xschem version=3.4.5 file_version=1.2}'
  echo "C {$symbol} 0 0 0 0 {name=x1}"
  index=0
  while read -r pin x y; do
    echo "C {iopin.sym} $x $y 0 0 {name=p$index lab=net_$pin}"
    index=$((index + 1))
  done <<'PINS'
inp -140 -100
inn -140 -60
en_bias -140 -20
en_div -140 20
en_out -140 60
outp 140 -20
outn 140 20
vcc -40 -160
vdig 40 -160
vss 0 160
PINS
} > "$work/misard_instance.sch"

# Netlist it and compare the instance with the subcircuit's ports
echo "test_symbol.sh: netlisting the test schematic"
xschem -n -s -q -x --rcfile "$rcfile" -o "$work" -N misard_instance.spice "$work/misard_instance.sch" > "$work/xschem.log" 2>&1
ports=$(sed -n 's/^\.subckt misard //p' "$root/netlist/misard.spice")
[[ -n "$ports" ]] || { echo "test_symbol.sh: netlist/misard.spice has no .subckt misard"; exit 1; }
expected="x1 $(for port in $ports; do printf 'net_%s ' "$port"; done)misard"
actual=$(grep -i '^x1 ' "$work/misard_instance.spice" | tr -s ' ' | sed 's/ $//')
if [[ "$actual" == "$expected" ]]; then
  echo "test_symbol.sh: the symbol's port order matches .subckt misard"
else
  echo "test_symbol.sh: instance line '$actual', expected '$expected'"
  exit 1
fi
