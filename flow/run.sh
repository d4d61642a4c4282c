#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
rcx_rules=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/openlane/rules.openrcx.sky130A
results=$work/results/sky130hd/ravdrive_seq/base
export PROJECT_ROOT=$root

rm -rf "$work"
mkdir -p "$work"

flow_make() {
    make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# a stage with its CPU time, its output in build/flow/STAGE.log
# The CPU times go to build/flow/stages.log, since signoff keeps standard output and error together in the bench's
# log, which must hold figure lines only.
run_stage() {
    local stage=$1
    shift
    local log=$work/$stage.log
    local status=0 TIMEFORMAT="%U %S"
    { time "$@" >"$log" 2>&1 || status=$?; } 2>"$work/$stage.time"
    if [ "$status" -ne 0 ]; then
        tail -n 30 "$log" >&2
        echo "flow: stage $stage failed, log in ${log#"$root"/}" >&2
        exit 1
    fi
    read -r user system <"$work/$stage.time"
    awk -v stage="$stage" -v user="$user" -v kernel="$system" 'BEGIN { printf "stage %-10s cpu %5.1f s\n", stage, user + kernel }' \
        >>"$work/stages.log"
}

# the flow, without GDS
# Floorplan and placement run in one OpenROAD session, and the stock copies make their results the placement's.
run_stage synth flow_make synth
run_stage place flow_make floorplan_to_place do-2_floorplan.sdc do-3_place do-3_place.sdc
run_stage cts flow_make do-cts
run_stage route flow_make do-route
run_stage finish flow_make do-6_1_fill do-6_1_fill.sdc do-6_final.sdc do-6_report

# one Liberty and one extraction a session
# The off state is also estimated with the fast Liberty at 100 C, the kit's nearest to the off current's 85 C,
# on the wires of the slow extraction.
slow_lib=$(flow_make -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: *//p')
fast_lib=$(flow_make -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: *//p')
hot_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
figures() {
    FLOW_PART=$1 FLOW_CORNER=${2:-} FLOW_LIB=${3:-} FLOW_SPEF=$work/6_final_${4:-}.spef FLOW_RCX=${5:-} \
        FLOW_RESULTS=$results FLOW_WORK=$work FLOW_FIGURES=$work/figures_$1_${2:-}.txt \
        SEQUENCER_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/figures.tcl"
}
run_stage layout figures layout
run_stage sta_slow figures timing slow "$slow_lib" slow "$rcx_rules.max.calibre"
run_stage sta_fast figures timing fast "$fast_lib" fast "$rcx_rules.min.calibre"
run_stage power_slow figures power slow "$slow_lib" slow
run_stage power_fast figures power fast "$fast_lib" fast
run_stage power_hot figures power hot "$hot_lib" slow

# figures
get() {
    local value
    value=$(sed -n "s/^$1 = //p" "$work"/figures_*.txt)
    if [ -z "$value" ]; then
        echo "flow: $1 was not printed" >&2
        exit 1
    fi
    echo "$1 = $value"
}
for name in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns route_violations \
    cells core_area_um2 off_power_slow_uw off_current_slow_ua leakage_slow_nw \
    off_power_fast_uw off_current_fast_ua leakage_fast_nw off_power_hot_uw off_current_hot_ua leakage_hot_nw; do
    get "$name"
done
