#!/usr/bin/env bash
# The controller (rtl/wt_ctrl.sv, top wt_ctrl) through the kit's stock OpenROAD-flow-scripts
# flow (ORFS at $FLOW_HOME, platform ihp-sg13g2; settings in flow/config.mk), then its worst
# slack from the routed layout, one corner's Liberty at a time. Prints three figures:
#   route_violations = N   detailed routing's DRC violations after the final route
#   setup_slack_ns = X     worst setup slack, slow Liberty, 5% derate, the flow's 6_final.spef
#   hold_slack_ns = X      worst hold slack, fast Liberty, 5% derate, the flow's 6_final.spef
# Output goes to $SIGNOFF_DIR when set (signoff's command bench), else build/flow; ORFS's
# whole work tree lies under it (orfs/), never under $FLOW_HOME. Two threads.
# ORFS's 'make lvs' is left out: as installed it checks nothing on ihp-sg13g2 (the
# platform has no KLAYOUT_LVS_FILE; it writes 'LVS not supported on this platform' and
# ends with status 0), so it would pass with no comparison made (design note 77).
# Any failed step, missing report or unreadable number: exit non-zero, no figure printed.
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
OUT="${SIGNOFF_DIR:-$ROOT/build/flow}"
FLOW_HOME="${FLOW_HOME:?FLOW_HOME must point at ORFS}"
mkdir -p "$OUT"
OUT="$(cd "$OUT" && pwd)"
WORK="$OUT/orfs"
export TMPDIR=/tmp          # Yosys's abc hangs with a long TMPDIR and no TERM
export NUM_CORES=2          # CI shares its cores with the simulations

fail() { echo "flow: FAILED: $*" >&2; exit 1; }

# A fresh work tree: every figure comes from this run's flow.
rm -rf "$WORK"
mkdir -p "$WORK"
PLATFORM=ihp-sg13g2
RESULTS="$WORK/results/$PLATFORM/wt_ctrl/base"
REPORTS="$WORK/reports/$PLATFORM/wt_ctrl/base"
LOGS="$WORK/logs/$PLATFORM/wt_ctrl/base"

# ORFS from synthesis to the final report (6_final.odb, .spef, .gds). make runs in the work
# tree so that nothing the tools write beside themselves lands in $FLOW_HOME.
echo "flow: ORFS $FLOW_HOME, log $OUT/orfs.log"
if ! (cd "$WORK" && make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_VARIANT=base \
        NUM_CORES="$NUM_CORES" > "$OUT/orfs.log" 2>&1); then
  tail -n 40 "$OUT/orfs.log" >&2
  fail "ORFS (log $OUT/orfs.log)"
fi

# The router writes its DRC report empty when no violation is left.
[[ -f "$REPORTS/5_route_drc.rpt" ]] || fail "missing $REPORTS/5_route_drc.rpt"
for f in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$LOGS/5_2_route.json"; do
  [[ -s "$f" ]] || fail "missing $f"
done

# Worst slack on the final layout: one Liberty loaded at a time, the SDC, the 5% derate and
# the flow's extraction (6_final.spef).
LIBDIR="$FLOW_HOME/platforms/$PLATFORM/lib"
slack() {  # check (max|min), Liberty, log
  WT_ODB="$RESULTS/6_final.odb" WT_SPEF="$RESULTS/6_final.spef" WT_SDC="$ROOT/rtl/wt_ctrl.sdc" \
  WT_LIB="$2" WT_CHECK="$1" \
    openroad -no_init -no_splash -threads "$NUM_CORES" -exit "$ROOT/flow/report_slack.tcl" \
    > "$3" 2>&1 || { tail -n 20 "$3" >&2; fail "slack report ($3)"; }
}
slack max "$LIBDIR/sg13g2_stdcell_slow_1p08V_125C.lib" "$OUT/setup_slow.log"
slack min "$LIBDIR/sg13g2_stdcell_fast_1p32V_m40C.lib" "$OUT/hold_fast.log"

python3 "$ROOT/scripts/flow_figures.py" \
  --drc-report "$REPORTS/5_route_drc.rpt" --route-metrics "$LOGS/5_2_route.json" \
  --setup "$OUT/setup_slow.log" --hold "$OUT/hold_fast.log"
