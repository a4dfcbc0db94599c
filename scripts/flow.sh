#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh             Stock OpenROAD flow of the sequencer
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
libraries=$flow_home/platforms/ihp-sg13g2/lib

fail() {
  echo "flow: error: $*" >&2
  exit 1
}

[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts at $flow_home (set FLOW_HOME)"
command -v openroad > /dev/null || fail "openroad is not on PATH"

# ---- netlist of scripts/synth.tcl -------------------------------------------------

make -C "$root" -s --no-print-directory build/sequencer/sequencer.v

# ---- place and route ------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" SEQUENCER_ROOT="$root" NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || {
  tail -20 "$work/flow.log" >&2
  fail "ORFS stopped, see build/flow/flow.log"
}

# ---- timing, one corner at a time -------------------------------------------------------

reports=()
for corner in slow:sg13g2_stdcell_slow_1p08V_125C.lib fast:sg13g2_stdcell_fast_1p32V_m40C.lib; do
  name=${corner%%:*}
  FLOW_CORNER=$name FLOW_LIBERTY=$libraries/${corner#*:} FLOW_RESULTS=$results \
  FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$name.rpt" 2>&1 \
    || fail "timing at the $name corner stopped, see build/flow/timing_$name.rpt"
  reports+=("$work/timing_$name.rpt")
done

# ---- figures ----------------------------------------------------------------------------

python3 "$root/scripts/flow_report.py" --timing "${reports[@]}" --corners slow fast \
  --route "$logs/5_2_route.json" \
  --synthesised "$root/build/sequencer/sequencer.v" --routed "$results/6_final.v"
