#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# seq_flow.sh  sequencer through ORFS on sg13g2_stdcell
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

# ============================================================================
# Run folder and tools
# ============================================================================

run=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$run"
run=$(cd "$run" && pwd)

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${NUM_CORES:=1}"
export FLOW_HOME NUM_CORES

for tool in make yosys openroad sta python3; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "missing ORFS: $FLOW_HOME" >&2; exit 1; }

# yosys-abc hangs with a long TMPDIR or without a terminal type
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

# ============================================================================
# Flow
# ============================================================================

rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects" "$run/sta"

# from the run folder, where yosys-abc leaves its history file
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" NUM_CORES="$NUM_CORES" finish) > "$run/flow.log" 2>&1; then
    tail -30 "$run/flow.log" >&2
    echo "flow failed, log in $run/flow.log" >&2
    exit 1
fi

results=$run/results/ihp-sg13g2/athwart_seq/base
logs=$run/logs/ihp-sg13g2/athwart_seq/base
reports=$run/reports/ihp-sg13g2/athwart_seq/base
for file in "$results/6_final.v" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
            "$logs/5_2_route.json" "$logs/6_report.json"; do
    test -f "$file" || { echo "missing flow output: $file" >&2; exit 1; }
done

# ============================================================================
# Sign-off timing, one corner at a time
# ============================================================================

libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A liberty=(
    [slow]=$libs/sg13g2_stdcell_slow_1p08V_125C.lib
    [typ]=$libs/sg13g2_stdcell_typ_1p20V_25C.lib
    [fast]=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib
)

timing=()
for corner in slow typ fast; do
    if ! SEQ_LIBERTY=${liberty[$corner]} SEQ_NETLIST=$results/6_final.v \
         SEQ_SPEF=$results/6_final.spef SEQ_SDC=$root/flow/athwart_seq.sdc \
         SEQ_OUT=$run/sta/$corner \
         sta -no_init -exit "$root/flow/seq_sta.tcl" > "$run/sta_$corner.log" 2>&1; then
        tail -20 "$run/sta_$corner.log" >&2
        echo "timing failed at $corner, log in $run/sta_$corner.log" >&2
        exit 1
    fi
    timing+=(--timing "$corner=$run/sta/$corner")
done

# ============================================================================
# Figures
# ============================================================================

python3 "$root/scripts/flow_report.py" --drc "$reports/5_route_drc.rpt" \
    --route-metrics "$logs/5_2_route.json" --final-metrics "$logs/6_report.json" \
    "${timing[@]}"
