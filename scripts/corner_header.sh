#!/usr/bin/env bash
# Corner header for the project's own runs
set -euo pipefail

corner=${1:?usage: corner_header.sh CORNER VCC TEMP [VDIG]  (MOS, HBT, RES and CAP override the device corners)}
vcc=${2:?}
temp=${3:?}
vdig=${4:-1.2}

# map process to device corners
case "$corner" in
  tt|typ) mos=mos_tt; other=typ ;;
  ss) mos=mos_ss; other=wcs ;;
  ff) mos=mos_ff; other=bcs ;;
  *) echo "corner_header.sh: unknown corner '$corner' (tt, ss or ff)" >&2; exit 1 ;;
esac

# cross the device corners where asked
mos=mos_${MOS:-${mos#mos_}}
hbt=hbt_${HBT:-$other}
res=res_${RES:-$other}
cap=cap_${CAP:-$other}
for pair in "$mos:tt ss ff sf fs" "$hbt:typ wcs bcs" "$res:typ wcs bcs" "$cap:typ wcs bcs"; do
  value=${pair%%:*}
  allowed=" ${pair#*:} "
  [[ "$allowed" == *" ${value#*_} "* ]] || { echo "corner_header.sh: unknown device corner '$value'" >&2; exit 1; }
done

cat <<HEADER
* corner $corner ($mos $hbt $res $cap), vcc $vcc V, $temp C, written by scripts/corner_header.sh
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerHBT.lib $hbt
.lib cornerRES.lib $res
.lib cornerCAP.lib $cap
.param vdd=$vcc vdig=$vdig
.temp $temp
.options method=gear reltol=1e-4 gmin=1e-10 trtol=3
HEADER
