#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh        Block runs at the crossings of the specified ranges
# ----------------------------------------------------------------------------
# usage: scripts/crossings.sh [JOBS [PATTERN]]
# PATTERN, an extended regular expression, picks runs by name.
# Each run takes one core and the extracted refcore. Runs at a lock corner go
# through signoff sim, the rest (sf, fs, passives against transistors, the
# long ramp and the slow enable fall) through review_run.sh.
set -euo pipefail

jobs=${1:-8}
pattern=${2:-.}
config=signoff/trickle_refclock.toml
out=build/crossings
mkdir -p "$out"
test -s build/extracted/refcore.spice || { echo "run signoff extract signoff/refcore.toml first" >&2; exit 1; }

# ---- runs ----------------------------------------------------------------------
# name, then the command that makes it
runs=$(cat <<EOF
slow_70c_startup  signoff sim $config startup --corner slow --at temp=70 --samples 0 -j 1 --out $out/slow_70c_startup
slow_70c_line     signoff sim $config line    --corner slow --at temp=70 --samples 0 -j 1 --out $out/slow_70c_line
slow_70c_vco      signoff sim $config vco     --corner slow --at temp=70 --samples 0 -j 1 --out $out/slow_70c_vco
slow_70c_wakeup   signoff sim $config wakeup  --corner slow --at temp=70 -j 1 --out $out/slow_70c_wakeup
fast_0c_startup   signoff sim $config startup --corner fast --at temp=0 --at vdd=1.6 --samples 0 -j 1 --out $out/fast_0c_startup
fast_0c_line      signoff sim $config line    --corner fast --at temp=0 --samples 0 -j 1 --out $out/fast_0c_line
fast_0c_vco       signoff sim $config vco     --corner fast --at temp=0 --at vdd=1.6 --samples 0 -j 1 --out $out/fast_0c_vco
fast_0c_wakeup    signoff sim $config wakeup  --corner fast --at temp=0 --at vdd=1.6 -j 1 --out $out/fast_0c_wakeup
slow_vddl_vco     signoff sim $config vco     --corner slow --at vddl=1.32 --samples 0 -j 1 --out $out/slow_vddl_vco
slow_vddl_wakeup  signoff sim $config wakeup  --corner slow --at vddl=1.32 -j 1 --out $out/slow_vddl_wakeup
fast_vddl_vco     signoff sim $config vco     --corner fast --at vddl=1.08 --samples 0 -j 1 --out $out/fast_vddl_vco
fast_vddl_wakeup  signoff sim $config wakeup  --corner fast --at vddl=1.08 -j 1 --out $out/fast_vddl_wakeup
sf_0c_ls_up       scripts/review_run.sh benches/review/ls_up_r4.sp x_sf_0c_ls_up   sf 3.3 1.08 0
sf_70c_ls_up      scripts/review_run.sh benches/review/ls_up_r4.sp x_sf_70c_ls_up  sf 3.3 1.08 70
fs_0c_ls_up       scripts/review_run.sh benches/review/ls_up_r4.sp x_fs_0c_ls_up   fs 3.3 1.08 0
fs_70c_ls_up      scripts/review_run.sh benches/review/ls_up_r4.sp x_fs_70c_ls_up  fs 3.3 1.08 70
sf_0c_wakeup      scripts/review_run.sh benches/wakeup.sp x_sf_0c_wakeup  sf 3.3 1.08 0
sf_70c_wakeup     scripts/review_run.sh benches/wakeup.sp x_sf_70c_wakeup sf 3.3 1.08 70
fs_0c_wakeup      scripts/review_run.sh benches/wakeup.sp x_fs_0c_wakeup  fs 3.3 1.08 0
fs_70c_wakeup     scripts/review_run.sh benches/wakeup.sp x_fs_70c_wakeup fs 3.3 1.08 70
ss_bcs_vco        scripts/review_run.sh benches/vco.sp    x_ss_bcs_vco    ss 1.6 1.08 0 bcs bcs
ss_bcs_wakeup     scripts/review_run.sh benches/wakeup.sp x_ss_bcs_wakeup ss 1.6 1.08 0 bcs bcs
ff_wcs_vco        scripts/review_run.sh benches/vco.sp    x_ff_wcs_vco    ff 3.3 1.32 70 wcs wcs
ff_wcs_wakeup     scripts/review_run.sh benches/wakeup.sp x_ff_wcs_wakeup ff 3.3 1.32 70 wcs wcs
r2_slow_ramp      scripts/review_run.sh benches/review/r2_slow_ramp.sp x_r2_slow_ramp ss 1.6 1.08 0
r3_en_slow_fall   scripts/review_run.sh benches/review/r3_en_slow_fall.sp x_r3_en_slow_fall ff 3.3 1.32 70
EOF
)

# ---- run them, longest first -----------------------------------------------------
# A failed run is kept and reported, never dropped.
export REFCORE=extracted
picked=$(echo "$runs" | grep -E "^[^ ]*($pattern)[^ ]* ")
order=$( (echo "$picked" | grep -E '^r2_' || true; echo "$picked" | grep -E '_wakeup|^r3_' || true; echo "$picked" | grep -vE '^r2_|_wakeup|^r3_' || true) )
run_one() {
  local name=$1
  shift
  if "$@" > "$out/$name.log" 2>&1; then echo "done   $name"; else echo "FAILED $name, see $out/$name.log"; fi
}
export -f run_one
export out
echo "$order" | grep -v "^$" | xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' run_one

# ---- summary ---------------------------------------------------------------------
{
  echo "$runs" | while read -r name command; do
    [ -n "$name" ] || continue
    [ -f "$out/$name.log" ] || continue
    echo "== $name"
    grep -aE '^(row |[a-z_]+ (slow|fast|tt)|[A-Za-z_][A-Za-z0-9_]* += )' "$out/$name.log" | cut -c1-600 || echo "no figures"
  done
} > "$out/summary.txt"
echo "figures of every run in $out/summary.txt"
