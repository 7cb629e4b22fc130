#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ctrl_flow.sh -- fq_ctrl through the stock OpenROAD flow, slack and violations
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_flow}/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
platform=$FLOW_HOME/platforms/ihp-sg13g2

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    NUM_CORES=2 > flow.log 2>&1 || { tail -30 flow.log; echo "ctrl_flow: flow failed"; exit 1; }

results=$work/results/ihp-sg13g2/fq_ctrl/base
route_json=$work/logs/ihp-sg13g2/fq_ctrl/base/5_2_route.json
[ -f "$results/6_final.odb" ] || { echo "ctrl_flow: no 6_final.odb"; exit 1; }

# setup at the slow corner, hold at the fast one
setup=$(PLATFORM_DIR=$platform RESULTS=$results CHECK=max \
    LIBERTY=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" 2>&1 | tee sta_slow.log | sed -n 's/^worst slack max //p')
hold=$(PLATFORM_DIR=$platform RESULTS=$results CHECK=min \
    LIBERTY=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" 2>&1 | tee sta_fast.log | sed -n 's/^worst slack min //p')
violations=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" "$route_json")

[ -n "$setup" ] || { cat sta_slow.log; echo "ctrl_flow: no setup slack"; exit 1; }
[ -n "$hold" ] || { cat sta_fast.log; echo "ctrl_flow: no hold slack"; exit 1; }
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
