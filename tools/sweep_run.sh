#!/bin/sh
# ============================================================================
# sweep_run.sh    one bench at one point of a sweep
# ============================================================================
# Usage: sweep_run.sh FOLDER CONFIG NAME BENCH CORNER [signoff sim options].
# Writes FOLDER/BENCH/NAME.log and adds "BENCH/NAME" to FOLDER/failed when
# the run fails, leaves a figure unread or misses a row.
folder=$1 config=$2 name=$3 bench=$4 corner=$5
shift 5
mkdir -p "$folder/$bench"
log=$folder/$bench/$name.log
echo "sweep: $bench at $corner $*"
( echo "commit $(git rev-parse --short HEAD), blocks at $(git log -1 --format=%h -- blocks)"
  RXBENCH_JOBS=1 /usr/bin/time -f "cpu_s = %U user %S system" \
    signoff sim "$config" "$bench" --corner "$corner" "$@" -j 1 --out "$folder/$bench/$name" ) > "$log" 2>&1
status=$?
grep -E "^($bench |row |cpu_s)" "$log"
if [ $status -gt 1 ] || grep -q -E "^$bench .*(; see |runs failed|no line|=none)|^row [^,]*, (missed|not measured)" "$log"; then
  echo "$bench/$name" >> "$folder/failed"
fi
exit 0
