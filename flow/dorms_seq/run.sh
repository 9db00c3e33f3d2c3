#!/usr/bin/env bash
# ==========================================================================
# run.sh  dorms_seq through the stock OpenROAD flow
# ==========================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
cd "$root"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
platform=$FLOW_HOME/platforms/ihp-sg13g2

out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
results=$work/results/ihp-sg13g2/dorms_seq/base
reports=$work/reports/ihp-sg13g2/dorms_seq/base

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# --------------------------------------------------------------------------
# Clean work area
# --------------------------------------------------------------------------
# KLayout and Qt keep their settings under HOME and XDG_RUNTIME_DIR, which
# are empty in CI, so both are pointed into the work area. A make that calls
# this script would hand its own flags down to the flow, so they are dropped.

rm -rf "$work"
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"
export HOME=$work/home
export XDG_RUNTIME_DIR=$work/runtime
unset MAKEFLAGS MFLAGS MAKELEVEL

# --------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------

if ! ( cd "$work" && make -f "$FLOW_HOME/Makefile" \
         DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 finish ) \
       > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow failed, its log is $out/flow.log"
fi

for file in 6_final.odb 6_final.spef 6_final.gds; do
  test -s "$results/$file" || fail "the flow left no $file"
done

# --------------------------------------------------------------------------
# Kit DRC
# --------------------------------------------------------------------------
# Fillers go in after detailed routing, so the router's markers cannot cover
# them. The kit's KLayout decks check the final GDS as it is written.

rm -rf "$out/drc"
if ! python3 "$here/drc.py" "$results/6_final.gds" dorms_seq "$out/drc" \
       > "$out/drc.log" 2>&1; then
  tail -n 20 "$out/drc.log" >&2
  fail "the kit's DRC did not finish, its log is $out/drc.log"
fi
grep -Eqx "drc_violations = [0-9]+" "$out/drc/drc_violations.txt" \
  || fail "drc.py wrote no drc_violations figure"

# --------------------------------------------------------------------------
# Measurement
# --------------------------------------------------------------------------
# Each Liberty corner is timed in an openroad run of its own, so no corner borrows
# another's clock latency.

measure() {
  local script=$1 name=$2
  rm -f "$out/$name.txt"
  if ! openroad -no_init -exit -threads 2 "$here/$script" > "$out/$name.log" 2>&1; then
    tail -n 20 "$out/$name.log" >&2
    fail "$script failed for $name, its log is $out/$name.log"
  fi
  grep -Eqx "$name = -?[0-9]+(\.[0-9]+)?" "$out/$name.txt" \
    || fail "$script wrote no $name figure"
}

export SEQ_ODB=$results/6_final.odb
export SEQ_SPEF=$results/6_final.spef
export SEQ_SDC=$here/constraint.sdc

SEQ_DRC_REPORT=$reports/5_route_drc.rpt SEQ_FIGURE=router_violations \
  SEQ_FIGURES=$out/router_violations.txt measure route.tcl router_violations

SEQ_LIBERTY=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib SEQ_FIGURE=slack_slow_ns \
  SEQ_FIGURES=$out/slack_slow_ns.txt SEQ_REPORT=$out/timing_slow.rpt \
  measure slack.tcl slack_slow_ns

SEQ_LIBERTY=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib SEQ_FIGURE=slack_fast_ns \
  SEQ_FIGURES=$out/slack_fast_ns.txt SEQ_REPORT=$out/timing_fast.rpt \
  measure slack.tcl slack_fast_ns

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

router=$(sed -n 's/^router_violations = //p' "$out/router_violations.txt")
drc=$(sed -n 's/^drc_violations = //p' "$out/drc/drc_violations.txt")

echo "route_violations = $((router + drc))"
cat "$out/drc/drc_violations.txt" "$out/slack_slow_ns.txt" "$out/slack_fast_ns.txt"
