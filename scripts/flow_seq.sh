#!/usr/bin/env bash
# ==============================================================================
# flow_seq.sh    Sequencer through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# Environment
# Yosys's abc hangs on a long TMPDIR when no terminal is set.
export TMPDIR=/tmp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-$(nproc)}

work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
log=$work/flow.log

fail() {
    echo "flow_seq: $1, see $log" >&2
    exit 1
}

case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*)
        echo "flow_seq: work folder $work is inside FLOW_HOME" >&2
        exit 1 ;;
esac

mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results,sta}
mkdir -p "$work/sta"
: > "$log"

# Flow
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    >> "$log" 2>&1 || fail "flow failed"

# Timing
results=$work/results/ihp-sg13g2/mocir_seq/base
libraries=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

for corner in slow fast; do
    case $corner in
        slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "== timing at the $corner corner" >> "$log"
    STA_LIBERTY=$liberty \
    STA_ODB=$results/6_final.odb \
    STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/mocir_seq.sdc \
    STA_SETUP_REPORT=$work/sta/${corner}_setup.rpt \
    STA_HOLD_REPORT=$work/sta/${corner}_hold.rpt \
        openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/sta.tcl" \
        >> "$log" 2>&1 || fail "timing at the $corner corner failed"
done

# Figures
reports=$work/reports/ihp-sg13g2/mocir_seq/base
python3 scripts/flow_figures.py \
    --route-log "$work/logs/ihp-sg13g2/mocir_seq/base/5_2_route.log" \
    --drc-report "$reports/5_route_drc.rpt" \
    --setup "$work/sta/slow_setup.rpt" "$work/sta/fast_setup.rpt" \
    --hold "$work/sta/slow_hold.rpt" "$work/sta/fast_hold.rpt" \
    2>> "$log" || fail "figures not read"
