#!/usr/bin/env bash
# ==============================================================================
# logic_bench.sh    Sequencer logic bench and reset test in Icarus
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# Environment
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
udp=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
cells=$root/build/rtl/sg13g2_cells.v
netlist=$root/build/rtl/mocir_seq.v

work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Only figure lines go to stdout, as the harness reads every NAME = N there.
fail() {
    echo "logic_bench: $1" >&2
    exit 1
}

figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

for file in "$udp" "$cells" "$netlist"; do
    [ -s "$file" ] || fail "missing $file, run make seq logic"
done

# Logic bench on the RTL
log=$work/logic_tb.log
iverilog -g2012 -s logic_tb -o "$work/logic_tb.vvp" \
    model/mocir_model.sv model/bench_clock.sv rtl/mocir_seq.sv model/logic_tb.sv "$udp" "$cells" \
    > "$work/logic_tb_compile.log" 2>&1 || fail "logic bench did not compile, see $work/logic_tb_compile.log"
vvp -n "$work/logic_tb.vvp" > "$log" 2>&1 || fail "logic bench stopped, see $log"
cases=$(figure cases "$log")
failures=$(figure failures "$log")
[ -n "$cases" ] && [ -n "$failures" ] || fail "logic bench did not reach its end, see $log"
[ "$cases" -gt 0 ] || fail "logic bench ran no case, see $log"

# Reset test on the RTL and the netlist
unknowns=0
for view in rtl gate; do
    case $view in
        rtl)  design=rtl/mocir_seq.sv ;;
        gate) design=$netlist ;;
    esac
    log=$work/reset_tb_$view.log
    iverilog -g2012 -s reset_tb -o "$work/reset_tb_$view.vvp" \
        model/reset_tb.sv model/bench_clock.sv "$design" "$udp" "$cells" \
        > "$work/reset_tb_${view}_compile.log" 2>&1 || fail "reset test ($view) did not compile, see $work/reset_tb_${view}_compile.log"
    vvp -n "$work/reset_tb_$view.vvp" > "$log" 2>&1 || fail "reset test ($view) stopped, see $log"
    count=$(figure reset_unknowns "$log")
    [ -n "$count" ] || fail "reset test ($view) did not reach its end, see $log"
    unknowns=$((unknowns + count))
done

# Figures
echo "cases = $cases"
echo "reset_unknowns = $unknowns"
echo "failures = $((failures + unknowns))"
