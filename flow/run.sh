#!/bin/sh
# Jerlo sequencer through the kit's OpenROAD flow
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/jerlo_seq/base
export JERLO_ROOT="$root"
export JERLO_SDC="$root/flow/constraint.sdc"
export JERLO_RESULTS="$results"
start=$(date +%s)

# Run the stock flow in the work folder
# WORK_HOME keeps every result, log and report out of FLOW_HOME.
echo "flow: running OpenROAD-flow-scripts in $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow: OpenROAD-flow-scripts failed, see $work/flow.log" >&2
    exit 1
}
cd "$root"
echo "flow: routed in $(($(date +%s) - start)) s"

# Time each corner in a session of its own
for corner in slow fast; do
    case $corner in
        slow) export JERLO_LIBERTY="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) export JERLO_LIBERTY="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    echo "flow: timing at $corner"
    JERLO_CORNER=$corner openroad -no_init -no_splash -exit "$root/flow/timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log"
        echo "flow: timing at $corner failed" >&2
        exit 1
    }
done

# Report slacks and routing violations
python3 -m jerlo.flow_report --timing "$work/timing_slow.log" "$work/timing_fast.log" \
    --drc "$work/reports/ihp-sg13g2/jerlo_seq/base/5_route_drc.rpt" \
    --route-metrics "$work/logs/ihp-sg13g2/jerlo_seq/base/5_2_route.json"
echo "flow: finished in $(($(date +%s) - start)) s"
