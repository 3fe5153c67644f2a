#!/usr/bin/env bash
# bb_ctrl place and route

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ $# -gt 0 ]]; then
    out=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
    out=$SIGNOFF_DIR/flow
else
    out=$root/build/flow
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=2
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is a long path, so keep TMPDIR short.
export TMPDIR=/tmp
# Give the tools a home of their own, so that no user's KLayout or Qt settings reach the run and nothing
# is written to / when HOME is empty.
export HOME=$out/home
# Keep the make flags of a calling make away from the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL

kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_rules=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules
results=$out/results
logs=$out/logs

fail() {
    echo "flow: FAILED: $*" >&2
    exit 1
}

# Check the tools and the kit
for tool in make yosys openroad klayout python3 timeout; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD flow at $FLOW_HOME"
[[ -d $kit_lib ]] || fail "no sky130_fd_sc_hd Liberty in $kit_lib"

# Clear the last run
rm -rf "$results" "$logs" "$out/reports" "$out/objects" "$HOME"
mkdir -p "$logs" "$HOME"

# Run the stock flow stage by stage
run_stage() {
    local stage=$1 log=$out/$1.log start=$SECONDS
    echo "flow: $stage"
    if ! (cd "$out" && timeout 900 make -f "$FLOW_HOME/Makefile" --no-print-directory \
            DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
            RESULTS_DIR="$results" LOG_DIR="$logs" REPORTS_DIR="$out/reports" OBJECTS_DIR="$out/objects" \
            "$stage") >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "stage $stage, see $log"
    fi
    echo "flow: $stage done in $((SECONDS - start)) s"
}

for stage in synth floorplan place cts route finish; do
    run_stage "$stage"
done

for file in 6_final.odb 6_final.gds 1_2_yosys.v; do
    [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Check that the pump clock gate survived
grep -q '^ *sky130_fd_sc_hd__dlclkp_1 pump_gate ' "$results/6_final.v" \
    || fail "pump_gate is no longer the kit's dlclkp_1 in $results/6_final.v"

# Count routing violations
echo "flow: routing violations"
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "unreadable DRC count '$drc'"
CTRL_ODB=$results/6_final.odb openroad -no_init -no_splash -exit -threads 1 "$root/flow/antenna.tcl" \
    >"$out/antenna.log" 2>&1 || fail "antenna check, see $out/antenna.log"
antenna=$(sed -n 's/^antenna_nets \([0-9][0-9]*\)$/\1/p' "$out/antenna.log")
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $out/antenna.log"

# Time each corner alone
# Each corner gets a fresh session with its own Liberty and parasitics extracted from the routed layout.
declare -A slack
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    echo "flow: timing at the $name corner"
    log=$out/timing_$name.log
    CTRL_LIB=$kit_lib/sky130_fd_sc_hd__${corner#*:}.lib CTRL_ODB=$results/6_final.odb \
        CTRL_SDC_FILE=$root/flow/constraint.sdc CTRL_RCX_RULES=$rcx_rules \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/slack.tcl" >"$log" 2>&1 \
        || fail "timing at the $name corner, see $log"
    for check in max:setup min:hold; do
        value=$(sed -n "s/^worst slack ${check%%:*} \(\S*\)$/\1/p" "$log")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no ${check#*:} slack in $log"
        slack[${check#*:}_$name]=$value
    done
done

# Report
echo "route_violations = $((drc + antenna))"
echo "setup_slack_slow = ${slack[setup_slow]}"
echo "hold_slack_slow = ${slack[hold_slow]}"
echo "setup_slack_fast = ${slack[setup_fast]}"
echo "hold_slack_fast = ${slack[hold_fast]}"
