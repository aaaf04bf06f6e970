#!/usr/bin/env bash
# Write the synthetic parameter set of the model tests
set -euo pipefail
cd "$(dirname "$0")"

{
    echo "# Synthetic loop model parameters with round figures, written by make_known.sh"
    echo "corner = synthetic"
    echo "ref_period_s = 20e-9"
    echo "logic_delay_s = 400e-12"
    echo "start_delay_s = 200e-12"
    echo "# kick_unit_s is the weight of one quarter-unit kick code step, scaled by 1/4 from this set's"
    echo "# earlier whole-unit figure of 0.5e-12 s"
    echo "kick_unit_s = 0.125e-12"
    echo "kick_band = 28"
    echo "divider_rise_delay_s = 250e-12"
    echo "divider_fall_delay_s = 200e-12"
    echo "switch_a_s = 10e-12"
    echo "switch_b_s = 10e-12"
    # bands 10 ps apart at fine 0, each 40 ps wide
    for code in $(seq 0 63); do
        awk -v c="$code" 'BEGIN { printf "band %d %.4e %.4e\n", c, 0.7e-9 + c * 10e-12, 0.74e-9 + c * 10e-12 }'
    done
    # high for half the modulus, rounded down
    for modulus in $(seq 10 20); do
        echo "divider_high $modulus $((modulus / 2))"
    done
} > known.txt

# Inputs that must fail
grep -v '^band 17 ' known.txt > missing_band.txt
sed 's/^kick_unit_s = 0.125e-12/kick_unit_s = 0.125e-1x/' known.txt > garbled_number.txt
head -30 known.txt | sed '$ s/ [^ ]*$//' > cut_mid_row.txt
grep -v '^divider_high 15 ' known.txt > missing_modulus.txt
grep -v '^switch_b_s' known.txt > missing_key.txt
{ cat known.txt; echo "band 5 1e-9 1.1e-9"; } > repeated_band.txt
: > empty.txt

# Noise figures: both read, one alone or a zero must fail
{ cat known.txt; echo "dco_period_jitter_s = 0.5e-12"; echo "detector_noise_s = 1e-12"; } > known_noise.txt
{ cat known.txt; echo "dco_period_jitter_s = 0.5e-12"; } > noise_one_key.txt
{ cat known.txt; echo "dco_period_jitter_s = 0"; echo "detector_noise_s = 1e-12"; } > noise_zero.txt

# Kick bits weighed one by one: bit 5 of the slow half weighs 30 codes and of the fast half 31
{
    cat known.txt
    for bit in 0 1 2 3 4 5 6 7; do
        awk -v b="$bit" 'BEGIN { w = 2 ^ b; if (b == 5) w = 30; printf "kick_bit slow %d %.6e\n", b, w * 0.125e-12 }'
        awk -v b="$bit" 'BEGIN { w = 2 ^ b; if (b == 5) w = 31; printf "kick_bit fast %d %.6e\n", b, w * 0.125e-12 }'
    done
} > known_kick_bits.txt
grep -v '^kick_bit fast 7 ' known_kick_bits.txt > kick_bits_one_short.txt
{ cat known_kick_bits.txt; echo "kick_bit slow 3 1e-12"; } > kick_bit_repeated.txt

# Kick line glitches against the DCO phase: -0.1 ps a code at 0.1 of the period, +0.1 ps at 0.6
{ cat known.txt; echo "kick_glitch 0.1 -0.1e-12"; echo "kick_glitch 0.6 0.1e-12"; } > known_glitch.txt
{ cat known.txt; echo "kick_glitch 0.1 -0.1e-12"; } > glitch_one_phase.txt
{ cat known.txt; echo "kick_glitch 0.6 0.1e-12"; echo "kick_glitch 0.1 -0.1e-12"; } > glitch_out_of_order.txt
