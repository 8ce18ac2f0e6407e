#!/bin/sh
# ============================================================================
# reset_test.sh    Icarus reset test of rx_logic
# ============================================================================
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb "$root"/rtl/*.sv "$root/tests/logic/reset_tb.sv"
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"

# a run that never reached its count fails
result=$(grep '^unknown_outputs = [0-9][0-9]*$' "$work/reset_tb.log") || {
    cat "$work/reset_tb.log" >&2
    echo "reset test did not finish" >&2
    exit 1
}
echo "$result"
sh "$root/tools/cpu_minutes.sh" $$
