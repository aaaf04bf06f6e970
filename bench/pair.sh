#!/usr/bin/env bash
# Feedback pair testbench

source bench/lib.sh

DECK=pair.sp
LOG=pair.log

echo "pair: both loops' switching points at $CORNER, sample seed ${SIGNOFF_SEED:-none}" >&2
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# Write the corner's models and cells for the deck
cp bench/$DECK "$RUN/$DECK"
{
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
} > "$RUN/pair_cells.inc"

# Run the search
echo "pair: running $DECK" >&2
run_deck "$DECK"
awk '$1 == "probe:" { printf "pair: run %d, REF %.2f ps after the DCO edge, early A %d, early B %d\n", $2, $3, $4, $5 }' \
    "$RUN/$LOG" >&2

# Refuse a search that did not close
if [ "$(read_value "$LOG" step_apart)" != 0 ]; then
    echo "pair: the dividers' first edges are whole DCO periods apart" >&2
    exit 1
fi
if [ "$(read_value "$LOG" found)" != 1 ] || [ "$(read_value "$LOG" inverted)" != 0 ]; then
    echo "pair: a loop did not flip within 150 ps of divider A's edge, or flipped both ways" >&2
    exit 1
fi
if [ "$(read_value "$LOG" unclear)" != 0 ]; then
    echo "pair: a detector was undecided 1.2 ns after REF" >&2
    exit 1
fi
for side in a b; do
    bracket=$(read_value "$LOG" bracket_${side}_s)
    if ! awk -v w="$bracket" 'BEGIN { exit !(w > 0 && w < 1e-12) }'; then
        echo "pair: loop $side's measured bracket is $bracket s" >&2
        exit 1
    fi
done

# Print the figures
# A switching point is REF's 50 % crossing after the DCO edge behind the feedback edge, at the
# flip; the lead is REF's crossing after the divider output's, as the loop's lock window counts it.
switch_a=$(read_value "$LOG" switch_a_s)
switch_b=$(read_value "$LOG" switch_b_s)
for side in a b; do
    awk -v d="$(read_value "$LOG" delay_${side}_s)" -v l="$(read_value "$LOG" lead_${side}_s)" -v s=$side \
        'BEGIN { printf "pair: loop %s, divider delay %.2f ps, REF %.2f ps after the feedback edge at the flip\n", s, d * 1e12, l * 1e12 }' >&2
done
echo "switch_a_ps = $(awk -v s="$switch_a" 'BEGIN { printf "%.2f", s * 1e12 }')"
echo "switch_b_ps = $(awk -v s="$switch_b" 'BEGIN { printf "%.2f", s * 1e12 }')"
echo "offset_ps = $(awk -v a="$switch_a" -v b="$switch_b" 'BEGIN { d = a - b; if (d < 0) d = -d; printf "%.2f", d * 1e12 }')"

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "pair: $(( (cpu_end - cpu_start) / $(getconf CLK_TCK) )) CPU-s at $CORNER" >&2
