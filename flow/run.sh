#!/usr/bin/env bash
# Calibration logic flow
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
results=$work/results/ihp-sg13g2/cal_sar/base
reports=$work/reports/ihp-sg13g2/cal_sar/base
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
cores=${FLOW_CORES:-2}

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# run the stock flow to the final layout
# Its own output goes to a log, so that no line of it can be read as a figure.
echo "flow: ORFS on ihp-sg13g2 in build/flow, $cores threads"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: ORFS stopped, see build/flow/flow.log"
    exit 1
fi
echo "flow: routed and finished in $(( $(date +%s) - start )) s"

# time the final layout at each corner alone
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing the final layout at the $corner corner"
    if ! CAL_SAR_LIB=$lib CAL_SAR_ODB=$results/6_final.odb CAL_SAR_SPEF=$results/6_final.spef \
            CAL_SAR_SDC=$project/flow/constraint.sdc \
            openroad -no_init -no_splash -exit -threads 1 "$project/flow/timing.tcl" \
            > "$reports/final_timing_$corner.rpt" 2>&1; then
        tail -n 20 "$reports/final_timing_$corner.rpt"
        echo "flow: timing at the $corner corner stopped"
        exit 1
    fi
done

# report the CPU time of the flow and its children
times > "$work/times.txt"
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/);
    printf "flow: %.0f CPU seconds\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }' "$work/times.txt"
