#!/usr/bin/env bash
# Loop deck profile
# Usage: tools/deck_profile.sh RUN_FOLDER STOP [REPEATS]

set -euo pipefail

RUN=${1:?give the folder of a loop bench run, the one that holds loop.sp}
STOP=${2:?give the time to stop at, for example 150n}
REPEATS=${3:-1}
BYPASS=${PROFILE_BYPASS:-1}
DCO=${PROFILE_DCO:-}

RUN=$(cd "$RUN" && pwd)
[ -f "$RUN/loop.sp" ] || { echo "profile: no loop.sp in $RUN" >&2; exit 1; }
[ -f "$RUN/cells.spice" ] || { echo "profile: no cells.spice in $RUN" >&2; exit 1; }
[ "$BYPASS" = 0 ] || [ "$BYPASS" = 1 ] || { echo "profile: PROFILE_BYPASS must be 0 or 1" >&2; exit 1; }
[[ "$REPEATS" =~ ^[1-9][0-9]*$ ]] || { echo "profile: REPEATS must be a positive count" >&2; exit 1; }
WORK=$(mktemp -d)
self=$BASHPID
trap 'rm -rf "$WORK"' EXIT

# Swap in another DCO netlist with the same ports
cells=$RUN/cells.spice
if [ -n "$DCO" ]; then
    [ -f "$DCO" ] || { echo "profile: no DCO netlist $DCO" >&2; exit 1; }
    grep -q '^\.subckt dco ' "$DCO" || { echo "profile: $DCO holds no dco subcircuit" >&2; exit 1; }
    awk '/^\.subckt dco / { skip = 1 } !skip { print } /^\.ends dco/ { skip = 0 }' "$RUN/cells.spice" > "$WORK/cells.spice"
    cat "$DCO" >> "$WORK/cells.spice"
    cells=$WORK/cells.spice
fi

# Cut the locked run at STOP and ask ngspice for its counts
# The deck's own writes and measures are dropped, because a cut run has no window to measure.
awk -v cells="$cells" -v stop="$STOP" -v bypass="$BYPASS" '
    /cells\.spice$/ { print ".include " cells; next }
    /^\.options / { sub(/bypass=[01]/, "bypass=" bypass) }
    /^tran / { $3 = stop; print; print "rusage all"; print "quit"; skip = 1; next }
    skip && /^\.endc/ { skip = 0 }
    skip { next }
    { print }' "$RUN/loop.sp" > "$WORK/cut.sp"
grep -q "bypass=$BYPASS" "$WORK/cut.sp" || { echo "profile: no bypass option in loop.sp" >&2; exit 1; }
cp "$RUN/.spiceinit" "$WORK/"

# Read one statistic from a run's log; fail if it is missing
statistic() {
    local log=$1 label=$2 value
    value=$(awk -v l="$label" 'index($0, l " = ") == 1 { v = substr($0, length(l) + 4) } END { print v + 0; if (v == "") exit 1 }' "$log") \
        || { echo "profile: no '$label' in $log" >&2; exit 1; }
    echo "$value"
}

# Run the cut deck, REPEATS times
# The counts repeat exactly from run to run. CPU time moves with the machine's load by up to a
# third, so the least CPU of the runs is taken as the deck's cost.
best=""
for ((k = 1; k <= REPEATS; k++)); do
    echo "profile: run $k of $REPEATS, to $STOP, bypass $BYPASS${DCO:+, DCO from $DCO}" >&2
    start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$self/stat)
    (cd "$WORK" && ngspice -b cut.sp > "cut_$k.log" 2>&1) || { tail -20 "$WORK/cut_$k.log" >&2; echo "profile: ngspice failed" >&2; exit 1; }
    end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$self/stat)
    log=$WORK/cut_$k.log
    if grep -qiE '^error|fatal|singular matrix|timestep too small' "$log"; then
        grep -iE '^error|fatal|singular matrix|timestep too small' "$log" | head -5 >&2
        echo "profile: ngspice reported an error" >&2
        exit 1
    fi
    cpu=$(awk -v a="$start" -v b="$end" -v t="$(getconf CLK_TCK)" 'BEGIN { printf "%.2f", (b - a) / t }')
    load=$(statistic "$log" "Transient load time")
    echo "profile: run $k took $cpu CPU-s, $load s of it in device loads" >&2
    if [ -z "$best" ] || awk -v c="$cpu" -v b="$best" 'BEGIN { exit !(c < b) }'; then
        best=$cpu
        best_log=$log
    fi
done

# Report the counts and the least CPU
points=$(statistic "$best_log" "Transient timepoints")
accepted=$(statistic "$best_log" "Accepted timepoints")
rejected=$(statistic "$best_log" "Rejected timepoints")
iterations=$(statistic "$best_log" "Transient iterations")
analysis=$(statistic "$best_log" "Transient analysis time")
echo "timepoints = $points"
echo "accepted_timepoints = $accepted"
echo "rejected_timepoints = $rejected"
echo "iterations = $iterations"
awk -v i="$iterations" -v p="$points" 'BEGIN { printf "iterations_per_timepoint = %.2f\n", i / p }'
for part in load factor solve trunc; do
    value=$(statistic "$best_log" "Transient $part time")
    awk -v v="$value" -v a="$analysis" -v p="$part" 'BEGIN { printf "%s_share_pct = %.1f\n", p, 100 * v / a }'
done
echo "cpu_s = $best"
