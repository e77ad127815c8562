#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  OpenROAD flow and final checks for seslog_ctrl
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
flow=$root/scripts/flow
flow_limit=600
sta_limit=120

fail() {
    echo "run_flow.sh: $*" >&2
    exit 1
}

# Tools and inputs
for tool in make openroad sta yosys klayout python3 timeout; do
    command -v "$tool" > /dev/null || fail "$tool not found in PATH"
done
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
[[ -r $FLOW_HOME/Makefile ]] || fail "no flow Makefile in $FLOW_HOME"

liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A liberty=(
    [slow]=$liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for path in "$root/rtl/seslog_ctrl.sv" "$root/scripts/ctrl/dont_use.txt" \
        "$flow/config.mk" "$flow/constraint.sdc" "$flow/final_sta.tcl" \
        "${liberty[@]}"; do
    [[ -r $path ]] || fail "cannot read $path"
done

# Work folder
# The flow does not track its configuration, so every run starts from an
# empty folder to avoid reusing results of an older setup.
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow/seslog_ctrl
fi
rm -rf "$work"
mkdir -p "$work"

results=$work/results/sky130hd/seslog_ctrl/base
reports=$work/reports/sky130hd/seslog_ctrl/base
logs=$work/logs/sky130hd/seslog_ctrl/base

# Flow
# abc hangs when TERM is unset or dumb and TMPDIR is a long path, so TMPDIR
# is forced to /tmp.
export TMPDIR=/tmp
if ! (cd "$work" && timeout "$flow_limit" make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$flow/config.mk" \
        FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" \
        OPENROAD_EXE="$(command -v openroad)" \
        OPENSTA_EXE="$(command -v sta)" \
        YOSYS_EXE="$(command -v yosys)" \
        finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "flow failed or timed out (log in $work/flow.log)"
fi
for path in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
    [[ -s $results/$path ]] || fail "flow did not write $results/$path"
done

# Timing per corner
worst=
for corner in slow fast; do
    sta_log=$work/sta_$corner.log
    if ! SESLOG_LIBERTY=${liberty[$corner]} SESLOG_RESULTS=$results \
            timeout "$sta_limit" openroad -exit -no_init -no_splash \
            "$flow/final_sta.tcl" > "$sta_log" 2>&1; then
        tail -n 20 "$sta_log" >&2
        fail "timing run for $corner failed (log in $sta_log)"
    fi
    for check in max min; do
        value=$(sed -nE "s/^worst slack $check (-?[0-9]+\.[0-9]+)\$/\1/p" "$sta_log")
        [[ $(grep -c . <<< "$value") -eq 1 ]] \
            || fail "no single worst $check slack in $sta_log"
        echo "$corner $check slack $value ns" >&2
        if [[ -z $worst ]] || awk -v a="$value" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
            worst=$value
        fi
    done
done

# Routing and antenna violations
# The marker count of the DRC report must agree with the router's own last
# count, so an unreadable report cannot pass as clean.
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[[ -r $route_log ]] || fail "cannot read $route_log"
[[ -e $drc_report ]] || fail "no DRC report $drc_report"
[[ -e $reports/drt_antennas.log ]] || fail "no antenna report in $reports"

router_count=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$route_log" | tail -n 1)
[[ -n $router_count ]] || fail "no violation count in $route_log"
drc_count=$(grep -c 'violation type' "$drc_report" || true)
[[ $drc_count -eq $router_count ]] \
    || fail "$drc_report lists $drc_count markers, router reports $router_count"

antenna_count=$(sed -nE 's/^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$/\1/p' "$route_log" | tail -n 1)
[[ -n $antenna_count ]] || fail "no antenna count in $route_log"
echo "routing DRC $drc_count, antenna nets $antenna_count" >&2

# Figures
echo "worst_slack_ns = $worst"
echo "violations = $((drc_count + antenna_count))"
