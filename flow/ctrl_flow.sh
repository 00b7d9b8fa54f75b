#!/bin/bash
# Control logic flow and timing
set -u

root=$(pwd)
work=$root/build/ctrl_flow
config=$root/flow/emmlox_ctrl/config.mk
sdc=$root/flow/emmlox_ctrl/constraint.sdc
platform=${FLOW_HOME:-}/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/emmlox_ctrl/base
reports=$work/reports/ihp-sg13g2/emmlox_ctrl/base
logs=$work/logs/ihp-sg13g2/emmlox_ctrl/base

fail() {
    echo "ctrl_flow: $*"
    exit 1
}

# check the tools and the flow
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make python3 time stdbuf yosys openroad sta klayout; do
    type -P "$tool" > /dev/null || fail "$tool not found"
done
for file in "$config" "$sdc" rtl/emmlox_ctrl.sv; do
    [ -f "$file" ] || fail "$file not found"
done

# run the flow from an empty folder, so that nothing is written into FLOW_HOME
rm -rf "$work"
mkdir -p "$work"
echo "ctrl_flow: running the flow in build/ctrl_flow (log flow.log)"
start=$(date +%s)
( cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
      NUM_CORES=2 finish ) 2>&1 | tee "$work/flow.log" \
    | grep --line-buffered -E "^Running [a-z_]+\.tcl, stage " | sed -u 's/^Running /ctrl_flow: /'
status=${PIPESTATUS[0]}
[ $status -eq 0 ] || { tail -20 "$work/flow.log"; fail "the flow stopped with $status"; }
echo "ctrl_flow: flow done in $(( $(date +%s) - start )) s"
for file in 6_final.v 6_final.spef 6_final.odb; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# time the routed block at each corner in a session of its own
setup=""
hold=""
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/sta_$corner.log
    echo "ctrl_flow: timing the $corner corner (log sta_$corner.log)"
    CTRL_CORNER=$corner CTRL_LIB=$lib CTRL_RESULTS=$results CTRL_SDC=$sdc \
        sta -no_splash -exit "$root/flow/ctrl_sta.tcl" > "$log" 2>&1 \
        || { tail -20 "$log"; fail "sta failed at $corner"; }
    grep -q "^Error" "$log" && { grep "^Error" "$log"; fail "sta reported an error at $corner"; }
    grep -q "^Warning: There" "$log" && { grep -A6 "^Warning: There" "$log"; fail "unconstrained or unclocked paths at $corner"; }
    grep -qE "^Found [1-9][0-9]* (partially )?unannotated drivers" "$log" && fail "nets without parasitics at $corner"
    line=$(grep -E "^ctrl_sta: $corner setup -?[0-9.]+ hold -?[0-9.]+$" "$log") || fail "no slack read at $corner"
    echo "ctrl_flow: $corner setup slack $(echo "$line" | awk '{print $4}') ns, hold slack $(echo "$line" | awk '{print $6}') ns"
    setup="$setup $(echo "$line" | awk '{print $4}')"
    hold="$hold $(echo "$line" | awk '{print $6}')"
done

# count what the detailed router left
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no report of the detailed router"
last=$(grep -oE "Number of violations = [0-9]+" "$logs/5_2_route.log" | tail -1 | awk '{print $5}')
[ -n "$last" ] || fail "the detailed router's log has no violation count"
violations=$(grep -c "violation type" "$drc")
[ "$last" -gt "$violations" ] && violations=$last

echo "setup_slack_ns = $(printf '%s\n' $setup | sort -g | head -1)"
echo "hold_slack_ns = $(printf '%s\n' $hold | sort -g | head -1)"
echo "route_violations = $violations"
