#!/bin/sh
# ============================================================================
# crossed_run.sh    one bench at one crossed corner (make crossed)
# ============================================================================
# Usage: crossed_run.sh FOLDER BENCH CORNER. Writes FOLDER/BENCH/CORNER.log
# and adds "BENCH/CORNER" to FOLDER/failed when the run fails or leaves a
# figure unread.
folder=$1 bench=$2 corner=$3
extra=""
case $corner in
  *_n40C_*) extra="--at temp=-40" ;;
  *_125C_*) extra="--at temp=125" ;;
  *_27C_*)  extra="--at temp=27" ;;
esac
case $bench in
  dll)    extra="$extra --at fref_mhz=500 --at duty_pct=50" ;;
  slicer) extra="$extra --samples 0" ;;
esac
mkdir -p "$folder/$bench"
log=$folder/$bench/$corner.log
echo "crossed: $bench at $corner"
( echo "commit $(git rev-parse --short HEAD), blocks at $(git log -1 --format=%h -- blocks), $bench.sp at $(git log -1 --format=%h -- blocks/$bench.sp)"
  RXBENCH_JOBS=1 /usr/bin/time -f "cpu_s = %U user %S system" \
    signoff sim sweeps/crossed.toml "$bench" --corner "$corner" $extra -j 1 --out "$folder/$bench/$corner" ) > "$log" 2>&1
status=$?
grep -E "^($bench |row |cpu_s)" "$log"
if [ $status -gt 1 ] || grep -q -E "^$bench .*(; see |runs failed|no line|=none)" "$log"; then
  echo "$bench/$corner" >> "$folder/failed"
fi
exit 0
