#!/bin/sh
# ============================================================================
# logic_test.sh    self-checking testbench of rx_logic in Icarus
# ============================================================================
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -o "$work/rx_logic_tb.vvp" -s rx_logic_tb "$root"/rtl/*.sv "$root/tests/logic/rx_logic_tb.sv"
vvp -n "$work/rx_logic_tb.vvp" | tee "$work/rx_logic_tb.log"

grep -q '^failures = 0$' "$work/rx_logic_tb.log"
