#!/usr/bin/env bash
# Divide-by-2 duty testbench

source bench/lib.sh

MEAS=${MEAS:-$ROOT/build/cmake/meas/bosun-meas}
DECK=div2_duty.sp
WAVES=div2_duty.txt
# The first 19 ns hold the divide-by-2's start-up and are left out.
FROM=19n
OUTPUT_PERIOD=2e-9

[ -e "$MEAS" ] || { echo "div2_duty: $MEAS is missing; run make first" >&2; exit 1; }

echo "div2_duty: divide-by-2 and output buffer at 500 MHz, $CORNER" >&2
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# Write the corner's models and cells for the deck
cp bench/$DECK "$RUN/$DECK"
{
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
} > "$RUN/div2_duty_cells.inc"

# Run the deck
echo "div2_duty: running $DECK" >&2
run_deck "$DECK"
[ -s "$RUN/$WAVES" ] || { echo "div2_duty: the deck wrote no $WAVES" >&2; exit 1; }

# Run one bosun-meas command on a column and keep its output
measure() {
    local command=$1 column=$2
    "$MEAS" "$command" "$RUN/$WAVES" "$column" --level "$half" --from "$FROM" \
        || { echo "div2_duty: bosun-meas $command failed on $column" >&2; exit 1; }
}

# Read one figure from a kept output
value() {
    local found
    found=$(awk -v k="$2:" '$1 == k { print $2 }' <<< "$1")
    [ -n "$found" ] || { echo "div2_duty: bosun-meas gave no $2" >&2; exit 1; }
    echo "$found"
}

half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
root_period=$(measure period "v(root)")
root_duty=$(measure duty "v(root)")
half_duty=$(measure duty "v(half)")

# Check that the root runs at half the clock
period=$(value "$root_period" period_mean)
cycles=$(value "$root_duty" cycles)
echo "div2_duty: root period $(awk -v p="$period" 'BEGIN { printf "%.2f", p * 1e12 }') ps over $cycles cycles" >&2
if ! awk -v p="$period" -v t=$OUTPUT_PERIOD 'BEGIN { d = p - t; if (d < 0) d = -d; exit !(d < 0.01 * t) }'; then
    echo "div2_duty: the root period is $period s, not $OUTPUT_PERIOD s" >&2
    exit 1
fi
if [ "$cycles" -lt 19 ]; then
    echo "div2_duty: only $cycles root cycles after $FROM" >&2
    exit 1
fi

# Log the divide-by-2's own duty
half_mean=$(value "$half_duty" duty_mean)
echo "div2_duty: divide-by-2 output alone $(awk -v d="$half_mean" 'BEGIN { printf "%.2f", 100 * d }') %" >&2

# Print the figures
mean=$(value "$root_duty" duty_mean)
low=$(value "$root_duty" duty_min)
high=$(value "$root_duty" duty_max)
awk -v m="$mean" -v a="$low" -v b="$high" 'BEGIN {
    e = a < 0.5 ? 0.5 - a : a - 0.5
    f = b < 0.5 ? 0.5 - b : b - 0.5
    if (f > e) e = f
    printf "duty_mean_pct = %.2f\n", 100 * m
    printf "duty_min_pct = %.2f\n", 100 * a
    printf "duty_max_pct = %.2f\n", 100 * b
    printf "duty_error_pct = %.2f\n", 100 * e
}'

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "div2_duty: $(( (cpu_end - cpu_start) / $(getconf CLK_TCK) )) CPU-s at $CORNER" >&2
