#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

ROOT=$(pwd)
WORK="$ROOT/build/flow"
DESIGN=sky130hd/tdt_ctrl/base
FIGURES="$WORK/figures"
CORES=2

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=$CORES "$@"
}

# FLOW
# Synthesis to detailed route, from an empty work folder. The flow's lvs target
# is left out because it fails as installed.
rm -rf "$WORK"
mkdir -p "$FIGURES"
started=$SECONDS
orfs route >"$WORK/flow.log" 2>&1 || { tail -40 "$WORK/flow.log" >&2; fail "the flow stopped, see build/flow/flow.log"; }
[ -f "$WORK/results/$DESIGN/5_route.odb" ] || fail "the flow left no routed database"

# TIMING AND CHECKS OF THE ROUTED DESIGN
# Liberty comes from config.mk, and the RC rules are the kit's max and min sets.
setting() {
    orfs -s "print-$1" 2>/dev/null | sed -n "s/^$1: //p"
}
export SLOW_LIB_FILES FAST_LIB_FILES
SLOW_LIB_FILES=$(setting SLOW_LIB_FILES) || fail "can't read SLOW_LIB_FILES from flow/config.mk"
FAST_LIB_FILES=$(setting FAST_LIB_FILES) || fail "can't read FAST_LIB_FILES from flow/config.mk"
[ -n "$SLOW_LIB_FILES" ] && [ -n "$FAST_LIB_FILES" ] || fail "flow/config.mk names no slow or no fast Liberty"
for lib in $SLOW_LIB_FILES $FAST_LIB_FILES; do
    [ -f "$lib" ] || fail "no Liberty file $lib"
done
RULES="$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A"
[ -f "$RULES.max.calibre" ] && [ -f "$RULES.min.calibre" ] || fail "no RC rules at $RULES.*.calibre"

RESULTS_DIR="$WORK/results/$DESIGN" FIGURES_DIR="$FIGURES" SDC_PATH="$ROOT/flow/constraint.sdc" \
RCX_SLOW="$RULES.max.calibre" RCX_FAST="$RULES.min.calibre" \
    openroad -no_init -no_splash -exit -threads $CORES "$ROOT/flow/flow_report.tcl" >"$FIGURES/report.log" 2>&1 \
    || { tail -40 "$FIGURES/report.log" >&2; fail "the report on the routed design failed"; }

echo "flow: $(( (SECONDS - started) / 60 )) min $(( (SECONDS - started) % 60 )) s" >&2

python3 "$ROOT/flow/flow_figures.py" \
    --drc "$WORK/reports/$DESIGN/5_route_drc.rpt" --route-log "$WORK/logs/$DESIGN/5_2_route.log" \
    --report-log "$FIGURES/report.log" --sta "$FIGURES/sta_slow.rpt" "$FIGURES/sta_fast.rpt"
