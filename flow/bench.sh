#!/bin/sh
# ============================================================================
# bench.sh    demux delays, then the flow, then its figures
# ============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
export ROOT="$root"

# ----------------------------------------------------------------------------
# Demux bench at the slow and fast corners
# ----------------------------------------------------------------------------

# The kit's process section alone stands for each corner, since the deck
# holds no kit resistor or capacitor whose high or low corner would apply.
demux_run() {
    corner=$1 process=$2 temp=$3 vdd=$4
    run="$work/demux_$corner"
    rm -rf "$run"
    mkdir -p "$run"
    printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n' > "$run/.spiceinit"
    {
        sed -n 1p "$root/benches/demux.sp"
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        sed -e 1d -e "s|\.\./blocks/|$root/blocks/|" "$root/benches/demux.sp"
    } > "$run/demux.sp"
    (cd "$run" && ngspice -b demux.sp > run.log 2>&1)
}

figure() {
    value=$(sed -n "s/^$1 = \([-0-9.eE+]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || { echo "bench.sh: no $1 in $2" >&2; exit 1; }
    echo "$value"
}

demux_run ss_125C_1v71 ss 125 1.71 & slow=$!
demux_run ff_n40C_1v89 ff -40 1.89 & fast=$!
wait $slow || { echo "bench.sh: demux bench failed at ss_125C_1v71" >&2; exit 1; }
wait $fast || { echo "bench.sh: demux bench failed at ff_n40C_1v89" >&2; exit 1; }

slow_min=$(figure demux_delay_min_ns "$work/demux_ss_125C_1v71/run.log")
slow_max=$(figure demux_delay_max_ns "$work/demux_ss_125C_1v71/run.log")
fast_min=$(figure demux_delay_min_ns "$work/demux_ff_n40C_1v89/run.log")
fast_max=$(figure demux_delay_max_ns "$work/demux_ff_n40C_1v89/run.log")
echo "demux_delay_min_slow_ns = $slow_min"
echo "demux_delay_max_slow_ns = $slow_max"
echo "demux_delay_min_fast_ns = $fast_min"
echo "demux_delay_max_fast_ns = $fast_max"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# The flow runs three threads, so it holds three of the machine's tokens
# (build/ngspice_slots, shared with the bench program's ngspice runs) for its
# whole run. Without them thirteen processes shared eight cores and every
# bench's CPU time rose by about a third.
take_token() {
    descriptor=$1
    while :; do
        k=0
        while [ "$k" -lt "$tokens" ]; do
            eval "exec $descriptor>\"$root/build/ngspice_slots/slot_$k\""
            if flock -n "$descriptor"; then return 0; fi
            k=$((k + 1))
        done
        sleep 2
    done
}

mkdir -p "$root/build/ngspice_slots"
tokens=$("$root/build/rxbench" machine_jobs)
take_token 7
if [ "$tokens" -ge 2 ]; then take_token 8; fi
if [ "$tokens" -ge 3 ]; then take_token 9; fi

# The latest edge at ss bounds setup and the earliest at ff bounds hold.
export DEMUX_DELAY_MAX_NS="$slow_max" DEMUX_DELAY_MIN_NS="$fast_min"
FLOW_WORK="$work" "$root/flow/run.sh" > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "bench.sh: the flow failed, log in $work/flow.log" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Figures from the flow's reports
# ----------------------------------------------------------------------------

logs="$work/orfs/logs/sky130hd/rx_logic/base"
reports="$work/orfs/reports/sky130hd/rx_logic/base"

route=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json" | tail -n 1)
[ -n "$route" ] || { echo "bench.sh: no violation count in $logs/5_2_route.json" >&2; exit 1; }
echo "route_violations = $route"

for corner in slow fast; do
    for check in setup hold; do
        rpt="$reports/6_${check}_${corner}.rpt"
        [ -f "$rpt" ] || { echo "bench.sh: no report $rpt" >&2; exit 1; }
        slack=$(awk '$2 == "slack" && $3 ~ /^\((MET|VIOLATED)\)$/ { if (n++ == 0 || $1 < worst) worst = $1 }
                     END { if (n) printf "%.4f\n", worst }' "$rpt")
        [ -n "$slack" ] || { echo "bench.sh: no slack in $rpt" >&2; exit 1; }
        echo "${check}_slack_${corner}_ns = $slack"
    done
done

sh "$root/tools/cpu_minutes.sh" $$
