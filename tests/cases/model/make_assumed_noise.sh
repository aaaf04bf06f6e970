#!/usr/bin/env bash
# Write the typical parameter set with assumed noise figures for the model tests
set -euo pipefail
cd "$(dirname "$0")"
{
    echo "# typical.txt with noise, written by make_assumed_noise.sh. The two noise figures are"
    echo "# assumed (0.5 ps rms a DCO period, 1 ps rms a decision), not measured from device noise."
    grep -v '^dco_period_jitter_s\|^detector_noise_s' typical.txt
    echo "dco_period_jitter_s = 0.5e-12"
    echo "detector_noise_s = 1e-12"
} > typical_assumed_noise.txt
echo "make_assumed_noise: wrote typical_assumed_noise.txt"
