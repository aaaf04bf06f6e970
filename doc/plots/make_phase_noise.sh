#!/usr/bin/env bash
# Generates doc/plots/phase_noise_tt.png: the model bench at typical, then the plot
set -euo pipefail
python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
data=build/plots
mkdir -p "$data"

echo "plots: model bench at tt_25C_1v80 for the phase noise" >&2
signoff sim signoff/bosun.toml model --corner tt_25C_1v80 --out "$data/model" > /dev/null
cp "$data/model/spec/model/tt_25C_1v80/model_jitter_spectra.txt" "$data/"
python3 doc/plots/phase_noise.py "$data/model_jitter_spectra.txt"
