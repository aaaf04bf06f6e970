#!/usr/bin/env bash
# Datasheet plots: run the benches they need, then draw
set -euo pipefail
python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
data=build/plots
mkdir -p "$data"

# Keep each run's tables, since every sim empties its folder
for corner in tt_25C_1v80 ss_125C_1v71 ff_m55C_1v89; do
    echo "plots: DCO bench at $corner" >&2
    signoff sim signoff/bosun.toml dco --corner "$corner" --out "$data/dco_$corner" > /dev/null
    cp "$data/dco_$corner/spec/dco/$corner/dco_sweep.csv" "$data/dco_sweep_$corner.csv"
done
echo "plots: loop bench at tt_25C_1v80" >&2
signoff sim signoff/bosun.toml loop --corner tt_25C_1v80 --out "$data/loop" > /dev/null
cp "$data"/loop/spec/loop/tt_25C_1v80/phase_?.txt "$data/"
python3 doc/plots/plot.py "$data"
