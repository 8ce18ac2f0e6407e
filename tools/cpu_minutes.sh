#!/bin/sh
# ============================================================================
# cpu_minutes.sh    CPU minutes of a process and its children
# ============================================================================
# A deck ends with `shell sh $ROOT/tools/cpu_minutes.sh $$`, for which ngspice
# puts its own pid; a script passes its shell's $$ once its children are done.
# CI sums the printed figure over each bench's runs.
[ -r "/proc/$1/stat" ] || { echo "cpu_minutes.sh: no process $1" >&2; exit 1; }
ticks=$(getconf CLK_TCK) || exit 1
awk -v ticks="$ticks" '{ sub(/^.*\) /, ""); printf "cpu_minutes = %.5f\n", ($12 + $13 + $14 + $15) / ticks / 60 }' "/proc/$1/stat"
