#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  ORFS flow of the test-mode sequencer
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# ---- Inputs ------------------------------------------------------------------
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold ORFS"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]]    || fail "PDK_ROOT does not hold sky130A"
[[ -f rtl/sequencer.sv ]]                        || fail "rtl/sequencer.sv is missing"

# ---- Flow --------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"

# The final report saves images through Qt, which would otherwise make its
# runtime folder in /tmp
export XDG_RUNTIME_DIR=$work/runtime
mkdir -m 700 "$XDG_RUNTIME_DIR"

if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed (build/flow/flow.log)"
fi

# ---- Figures -----------------------------------------------------------------
# The slacks are only derated if the SDC that the final report read kept the derates
for side in early late; do
    grep -q "^set_timing_derate -$side " "$results/6_1_fill.sdc" \
        || fail "the final SDC has no $side derate"
done

slack() {
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p" "$reports/figures.rpt" 2>/dev/null || true)
    [[ $(wc -l <<< "$value") -eq 1 && -n $value ]] || fail "no $1 in the final report"

    # An unconstrained corner reports an infinite slack
    awk -v x="$value" 'BEGIN { exit !(x > -1000 && x < 1000) }' || fail "$1 = $value is no path's slack"
    echo "$1 = $value"
}

slack setup_slack_ns
slack hold_slack_ns

violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json" 2>/dev/null) || fail "no detailed-route violation count"
echo "route_violations = $violations"

# ---- CPU time of the run, for the bench table ------------------------------------
# times must run in this shell, not in a pipeline's subshell
cpu_file=$(mktemp)
times > "$cpu_file"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$cpu_file"
rm -f "$cpu_file"
