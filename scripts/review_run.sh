#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# review_run.sh       One review deck at one process, supply and temperature
# ----------------------------------------------------------------------------
# usage: scripts/review_run.sh DECK NAME PROCESS VDD VDDL TEMP [CAP [RES]]
# Runs outside signoff for the crossings that the lock's corners leave out.
# With REFCORE=extracted, refcore comes from build/extracted/refcore.spice
# (signoff extract) in place of its three schematic leaves.
set -euo pipefail

deck=$1 name=$2 process=$3 vdd=$4 vddl=$5 temp=$6 cap=${7:-} res=${8:-}
refcore=${REFCORE:-schematic}
root=$(pwd)
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models
stdcells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
dir=build/review/$name
mkdir -p "$dir"

case $process in
  tt) side=typ ;;
  ss|sf) side=wcs ;;
  ff|fs) side=bcs ;;
  *) echo "unknown process $process" >&2; exit 2 ;;
esac
cap=${cap:-$side}
res=${res:-$side}

# One netlist for each schematic in xschem/, so a stale netlist is never read.
leaves=$(for sch in xschem/*.sch; do echo "build/netlist/$(basename "$sch" .sch).spice"; done)
case $refcore in
  schematic) cells="spice/refcore.spice $leaves" ;;
  extracted) cells="build/extracted/refcore.spice $(echo "$leaves" | grep -vE '/(startup|ptat_core|vref_stage)\.spice$')" ;;
  *) echo "REFCORE must be schematic or extracted" >&2; exit 2 ;;
esac
for cell in $cells; do
  test -s "$cell" || { echo "missing netlist $cell" >&2; exit 1; }
done

# ---- header ------------------------------------------------------------------
{
  echo "* review run $name: $process, VDDH $vdd V, VDDL $vddl V, $temp C, cap $cap, res $res, $refcore refcore"
  echo ".lib $models/cornerMOSlv.lib mos_$process"
  echo ".lib $models/cornerMOShv.lib mos_$process"
  echo ".lib $models/cornerRES.lib res_$res"
  echo ".lib $models/cornerCAP.lib cap_$cap"
  echo ".option seed=1"
  echo ".option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 vntol=1e-9"
  echo ".temp $temp"
  echo ".param vdd=$vdd vddl=$vddl"
  echo ".include $stdcells"
  for cell in $cells build/sequencer/sequencer.spice; do
    echo ".include $root/$cell"
  done
  # The deck's own copy of refcore is dropped, as signoff does.
  sed -e '1d' -e "s|\$ROOT|$root|g" -e '/^\.include .*\/spice\/refcore\.spice/d' "$deck"
} > "$dir/run.sp"

# ---- run ---------------------------------------------------------------------
# The kit's PSP models are OSDI modules, which ngspice loads from .spiceinit.
osdi=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/osdi
printf "osdi '%s'\n" "$osdi/psp103.osdi" "$osdi/psp103_nqs.osdi" "$osdi/r3_cmc.osdi" "$osdi/mosvar.osdi" \
  > "$dir/.spiceinit"
echo "set num_threads=1" >> "$dir/.spiceinit"
export ROOT=$root
cd "$dir"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; echo "ngspice failed in $dir" >&2; exit 1; }
if grep -qiE '^(error|.*fatal)' run.log; then
  grep -iE 'error|fatal' run.log | head; exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || { echo "no figures printed in $dir/run.log" >&2; exit 1; }
