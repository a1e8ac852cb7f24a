#!/usr/bin/env bash
# ============================================================================
# counter_flow.sh   freq_counter through ORFS, timed at slow and fast
# ============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
cores=${COUNTER_FLOW_CORES:-3}
work=$root/build/counter_flow
config=$root/flow/freq_counter/config.mk
sdc=$root/flow/freq_counter/constraint.sdc
results=$work/results/ihp-sg13g2/freq_counter/base
reports=$work/reports/ihp-sg13g2/freq_counter/base
logs=$work/logs/ihp-sg13g2/freq_counter/base

# Every output, and the files that the flow leaves in its working folder,
# stay under build/, because FLOW_HOME may be read-only.
orfs() {
    make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

fail() {
    echo "error: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Stock flow from a clean folder
# ----------------------------------------------------------------------------

flow() {
    rm -rf "$work"
    mkdir -p "$work"
    if ! orfs finish > "$work/flow.log" 2>&1; then
        tail -n 25 "$work/flow.log" >&2
        fail "the flow stopped, see $work/flow.log"
    fi
}

# ----------------------------------------------------------------------------
# Timing, one corner loaded at a time
# ----------------------------------------------------------------------------

# With both corners in one session a generated clock's latency mixes them,
# so each corner gets its own session on the final layout and parasitics.
timing() {
    local corner variable liberty
    for corner in slow fast; do
        variable=${corner^^}_LIB_FILES
        liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: *//p")
        [ -n "$liberty" ] || fail "the platform names no $variable"

        if ! COUNTER_CORNER=$corner COUNTER_LIBERTY="$liberty" COUNTER_SDC=$sdc \
             COUNTER_RESULTS=$results COUNTER_PATHS=$work/timing_$corner.rpt \
             openroad -no_init -no_splash -threads "$cores" -exit flow/counter_sta.tcl \
             > "$work/timing_$corner.log" 2>&1; then
            tail -n 25 "$work/timing_$corner.log" >&2
            fail "timing at the $corner corner stopped, see $work/timing_$corner.log"
        fi
    done
}

TIMEFORMAT="time   %0R s wall, %0U s user, %0S s system"
time { flow; timing; }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 flow/counter_figures.py \
    --slow "$work/timing_slow.log" --fast "$work/timing_fast.log" \
    --drc "$reports/5_route_drc.rpt" --metrics "$logs/5_2_route.json" \
    --spef "$results/6_final.spef"
