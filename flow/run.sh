#!/usr/bin/env bash
set -euo pipefail
: "${1:?usage: flow/run.sh OUT}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
mkdir -p "$1"
out=$(cd "$1" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/cal_search/base

fail() {
    tail -n 30 "$1"
    echo "$2 failed: see $1" >&2
    exit 1
}

# LAYOUT
# The flow writes its results, logs, reports and objects under OUT and its scratch files into the working folder.
cd "$out"
rm -rf logs objects reports results runtime
mkdir -m 700 runtime
export XDG_RUNTIME_DIR=$out/runtime
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=2 finish \
    > flow.log 2>&1 || fail flow.log "the flow"

# GDS DRC
# Density is judged on the whole chip after fill, so the block is checked without those rules.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$out/drc.lyrdb" -rd densityRules=false \
    -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc" > drc.log 2>&1 || fail drc.log "KLayout DRC"

# TIMING
# Each corner alone, with the flow's SPEF scaled by the spread of the kit's extraction rules (+/-12%).
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.12 ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.88 ;;
    esac
    sed "s/^\*C_UNIT 1 PF$/*C_UNIT $scale PF/" "$results/6_final.spef" > "$corner.spef"
    grep -q "^\*C_UNIT $scale PF$" "$corner.spef" || { echo "no capacitance unit in the SPEF" >&2; exit 1; }
    LIBERTY="$platform/lib/$lib" ODB="$results/6_final.odb" SPEF="$out/$corner.spef" SDC="$here/cal_search.sdc" \
        CORNER=$corner openroad -no_init -no_splash -threads 1 -exit "$here/corner.tcl" \
        > "timing_$corner.log" 2>&1 || fail "timing_$corner.log" "timing at $corner"
done

# FIGURES
python3 "$root/meas/flow_figures.py" "$out"
