#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=${1:-${SIGNOFF_DIR:?give a build folder or set SIGNOFF_DIR}}
mkdir -p "$out"
cd "$out"
out=$(pwd)

# KIT CELLS
# The cells that the RTL instantiates are cut out of the kit's Verilog, because Icarus
# cannot compile the whole file (edge-sensitive ifnone paths).
cells=(sg13g2_lgcp_1 sg13g2_nand2_1 sg13g2_and2_1)
{
    echo '`timescale 1ns/10ps'
    for cell in "${cells[@]}"; do sed -n "/^module $cell /,/^endmodule/p" "$kit/sg13g2_stdcell.v"; done
} > kit_cells.v
for cell in "${cells[@]}"; do
    grep -q "^module $cell " kit_cells.v || { echo "no $cell in $kit/sg13g2_stdcell.v" >&2; exit 1; }
done

# BUILD
sources=("$root/rtl/sequencer.sv" kit_cells.v "$kit/sg13g2_udp.v")
iverilog -g2012 -o sequencer_tb.vvp "${sources[@]}" "$root/tests/rtl/sequencer_tb.sv"
iverilog -g2012 -o sequencer_reset_tb.vvp "${sources[@]}" "$root/tests/rtl/sequencer_reset_tb.sv"

# RUNS
simulate() {
    local log=$1
    shift
    vvp -n "$@" > "$log" || { tail -n 5 "$log" >&2; exit 1; }
}
simulate sequencer_tb.log sequencer_tb.vvp
simulate reset_enable_low.log sequencer_reset_tb.vvp +enable=0
simulate reset_enable_high.log sequencer_reset_tb.vvp +enable=1

# FIGURES
# Each log must hold exactly one count, or the bench fails.
count() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log" || true)
    if ! [[ $lines =~ ^$name\ =\ [0-9]+$ ]]; then
        echo "no count of $name in $out/$log" >&2
        exit 1
    fi
    echo "${lines##* }"
}
failures=$(count failures sequencer_tb.log)
unknown_low=$(count unknown_outputs reset_enable_low.log)
unknown_high=$(count unknown_outputs reset_enable_high.log)

grep -h -m 20 -E '^(FAIL|UNKNOWN) ' sequencer_tb.log reset_enable_low.log reset_enable_high.log >&2 || true
echo "failures = $failures"
echo "unknown_outputs = $((unknown_low + unknown_high))"
