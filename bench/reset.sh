#!/usr/bin/env bash
# Reset test of the loop logic in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

OUT=${SIGNOFF_DIR:-build/reset_tb}
mkdir -p "$OUT"
SOURCES="tb/reset_tb.sv rtl/bosun_logic.sv rtl/bosun_regs.sv rtl/bosun_sequencer.sv rtl/bosun_counter.sv
         rtl/bosun_gears.sv rtl/bosun_mover.sv rtl/bosun_kick.sv rtl/bosun_filter.sv rtl/bosun_resync.sv"

echo "reset: compiling" >&2
# The RTL inherits the testbench's timescale, so that warning is off.
iverilog -g2012 -Wall -Wno-timescale -Irtl -s reset_tb -o "$OUT/reset_tb.vvp" $SOURCES

echo "reset: running" >&2
if ! vvp -n "$OUT/reset_tb.vvp" > "$OUT/reset_tb.log" 2>&1; then
    tail -20 "$OUT/reset_tb.log" >&2
    echo "reset: simulation failed" >&2
    exit 1
fi
grep '^reset_tb:' "$OUT/reset_tb.log" >&2 || true

# Print the count, which must come from the simulation
count=$(awk '$1 == "unknown_outputs" && $2 == "=" { v = $3 } END { print v }' "$OUT/reset_tb.log")
if ! [[ "$count" =~ ^[0-9]+$ ]]; then
    echo "reset: no unknown_outputs line in $OUT/reset_tb.log" >&2
    exit 1
fi
echo "unknown_outputs = $count"
