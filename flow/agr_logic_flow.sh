#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:-${SIGNOFF_DIR:-build}/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/agr_logic/base
reports=$work/reports/ihp-sg13g2/agr_logic/base

fail() {
    echo "agr_logic_flow: $*" >&2
    exit 1
}

# stock flow, RTL to final layout
# Make runs from the work folder because some steps write scratch files
# into their current directory.
(
    cd "$work"
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" clean_all >/dev/null
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" finish
) >"$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
}

for file in 6_final.odb 6_final.spef; do
    [[ -s $results/$file ]] || fail "missing $results/$file"
done

# slack, one Liberty corner a session
setup=
hold=
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    log=$work/slack_$corner.log
    SLACK_LIBERTY=$platform_dir/lib/sg13g2_stdcell_$corner.lib \
    SLACK_ODB=$results/6_final.odb \
    SLACK_SPEF=$results/6_final.spef \
    SLACK_SDC=$flow_dir/agr_logic.sdc \
        openroad -no_init -no_splash -exit "$flow_dir/report_slack.tcl" >"$log" 2>&1 \
        || fail "the slack report failed at $corner, see $log"
    corner_setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    corner_hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    [[ -n $corner_setup && -n $corner_hold ]] || fail "no slack in $log"
    setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN { print (b < a) ? b : a }')
    hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN { print (b < a) ? b : a }')
done

# violations left by the detailed router
drc=$reports/5_route_drc.rpt
[[ -f $drc ]] || fail "missing $drc"
violations=$(grep -c '^ *violation type' "$drc" || true)
last_count=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' \
    "$work/logs/ihp-sg13g2/agr_logic/base/5_2_route.log" | tail -n 1)
[[ -n $last_count ]] || fail "no violation count in the detailed routing log"
[[ $violations == "$last_count" ]] \
    || fail "$drc lists $violations violations, the router's log $last_count"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
