#!/bin/sh
# ============================================================================
# crossed_run.sh    one bench at one crossed corner (make crossed)
# ============================================================================
# Usage: crossed_run.sh FOLDER BENCH CORNER. Writes FOLDER/BENCH/CORNER.log
# through sweep_run.sh.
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
exec sh tools/sweep_run.sh "$folder" sweeps/crossed.toml "$corner" "$bench" "$corner" $extra
