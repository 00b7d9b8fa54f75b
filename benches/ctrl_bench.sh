#!/bin/bash
# Control logic benches
set -u

model=${EMMLOX_MODEL:-model/emmlox_model.sv}
out=${SIGNOFF_DIR:-build/ctrl_bench}
mkdir -p "$out"

# check the tools and sources
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "ctrl_bench: $tool not found"; exit 1; }
done
for source in rtl/emmlox_ctrl.sv "$model" benches/ctrl_tb.sv benches/ctrl_reset_tb.sv; do
    [ -f "$source" ] || { echo "ctrl_bench: $source not found"; exit 1; }
done

# compile and run one testbench, and read one figure from its log
run() {
    local top=$1 figure=$2
    shift 2
    echo "ctrl_bench: compiling $top"
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s "$top" "$@" > "$out/$top.compile.log" 2>&1 \
        || { cat "$out/$top.compile.log"; echo "ctrl_bench: $top does not compile"; exit 1; }
    echo "ctrl_bench: running $top"
    vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1
    local status=$?
    grep -v "^$figure = " "$out/$top.log"
    [ $status -eq 0 ] || { echo "ctrl_bench: $top exited with $status"; exit 1; }
    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$out/$top.log")
    [ "$lines" -eq 1 ] || { echo "ctrl_bench: $top printed $figure $lines times"; exit 1; }
    grep -E "^$figure = [0-9]+$" "$out/$top.log"
}

run ctrl_tb failures benches/ctrl_tb.sv "$model" rtl/emmlox_ctrl.sv
run ctrl_reset_tb unknown_outputs benches/ctrl_reset_tb.sv rtl/emmlox_ctrl.sv
