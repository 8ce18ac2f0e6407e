#!/bin/sh
# ============================================================================
# bench_cpu.sh    CPU and wall minutes of each bench of a sign-off run
# ============================================================================
# Every run folder of a bench (spec/BENCH/RUN, and the same under each fault's
# copy) holds the run's log, run.log for a deck and command.log for a
# command, and every log ends with the figure cpu_minutes. A run without it
# fails the summary. Wall minutes span the first run's start to the last
# run's end, so benches that ran side by side overlap.
set -eu
out=${1:?usage: bench_cpu.sh SIGNOFF_OUT_FOLDER}
[ -d "$out/spec" ] || { echo "bench_cpu.sh: no run folders in $out/spec" >&2; exit 1; }

list=$(mktemp)
trap 'rm -f "$list"' EXIT
for run in "$out"/spec/*/* "$out"/faults/*/run/spec/*/*; do
    [ -d "$run" ] || continue
    case "$run" in
        "$out"/faults/*) group="fault:$(echo "$run" | sed 's|.*/faults/\([^/]*\)/run/spec/\([^/]*\)/.*|\1/\2|')" ;;
        *) group=$(basename "$(dirname "$run")") ;;
    esac
    if [ -f "$run/run.log" ]; then log="$run/run.log"; else log="$run/command.log"; fi
    [ -f "$log" ] || { echo "bench_cpu.sh: $run has no log" >&2; exit 1; }
    cpu=$(sed -n 's/^cpu_minutes = \([0-9.eE+-]*\)$/\1/p' "$log" | tail -n 1)
    [ -n "$cpu" ] || { echo "bench_cpu.sh: $log prints no cpu_minutes" >&2; exit 1; }
    start=$(stat -c %Y "$run"/*.cmd | sort -n | head -n 1)
    end=$(find "$run" -type f -printf '%T@\n' | sort -n | tail -n 1)
    echo "$group $cpu $start $end" >> "$list"
done
[ -s "$list" ] || { echo "bench_cpu.sh: no runs under $out" >&2; exit 1; }

awk '
{ runs[$1]++; cpu[$1] += $2
  if (!($1 in first) || $3 < first[$1]) first[$1] = $3
  if (!($1 in last) || $4 > last[$1]) last[$1] = $4
  total += $2; count++ }
END {
  printf "%-40s %5s %9s %9s\n", "bench", "runs", "cpu_min", "wall_min"
  for (b in runs) printf "%-40s %5d %9.2f %9.2f\n", b, runs[b], cpu[b], (last[b] - first[b]) / 60 | "sort"
  close("sort")
  printf "%-40s %5d %9.2f\n", "all benches", count, total
}' "$list"
