#!/bin/sh
# ============================================================================
# logic_test.sh    self-checking testbenches of rx_logic in Icarus
# ============================================================================
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# PRBS7 known answers
iverilog -g2012 -o "$work/prbs7_checker_tb.vvp" -s prbs7_checker_tb \
    "$root/rtl/prbs7_generator.sv" "$root/rtl/prbs7_checker.sv" "$root/tests/logic/prbs7_checker_tb.sv"
vvp -n "$work/prbs7_checker_tb.vvp" | tee "$work/prbs7_checker_tb.log"

# whole block on a behavioural slice
iverilog -g2012 -o "$work/rx_logic_tb.vvp" -s rx_logic_tb "$root"/rtl/*.sv "$root/tests/logic/rx_logic_tb.sv"
vvp -n "$work/rx_logic_tb.vvp" | tee "$work/rx_logic_tb.log"

grep -q '^failures = 0$' "$work/prbs7_checker_tb.log"
grep -q '^failures = 0$' "$work/rx_logic_tb.log"
