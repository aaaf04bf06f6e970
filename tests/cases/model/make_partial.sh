#!/usr/bin/env bash
# Write partial parameter sets from known.txt, as the loop bench's block runs give them
set -euo pipefail
cd "$(dirname "$0")"

# Keep bands 27 to 29 and N = 20 only
{
    echo "# Bands 27 to 29 and N = 20 of known.txt, written by make_partial.sh. kick_unit_s is the"
    echo "# weight of one quarter-unit kick code step, as in known.txt"
    grep -v '^#' known.txt | awk '$1 != "band" && $1 != "divider_high" ||
        $1 == "band" && $2 >= 27 && $2 <= 29 || $1 == "divider_high" && $2 == 20'
} > partial.txt

# Inputs that must fail
grep -v '^band 28 ' partial.txt > partial_no_kick_band.txt
grep -v '^band ' partial.txt > partial_no_band.txt
echo "make_partial: wrote partial.txt, partial_no_kick_band.txt and partial_no_band.txt"
