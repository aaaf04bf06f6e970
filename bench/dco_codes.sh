#!/usr/bin/env bash
# DCO codes for a target frequency
# Usage: bash bench/dco_codes.sh TARGET_MHZ, under signoff; prints coarse, fine, lsb_ps, kick_ps and
# the band step in fine LSB between the two codes nearest the target

source bench/lib.sh
source bench/dco_lib.sh

TARGET_MHZ=${1:?usage: dco_codes.sh TARGET_MHZ}
DECK=dco_codes.sp
LOG=dco_codes.log
target_period=$(awk -v f="$TARGET_MHZ" 'BEGIN { print 1e-6 / f }')

{
    dco_circuit "DCO codes for $TARGET_MHZ MHz at $CORNER"
    dco_control_begin
    echo "let target = $target_period"

    # bisect the coarse code at mid fine code
    # These runs allow periods up to three target periods, at about 17 steps a cycle near the
    # target, which ranks the codes but measures nothing finer.
    cat <<'DECK'
let fine = 128
let low = 0
let high = 63
while high - low gt 1
let code = floor((low + high)/2)
let tp = 3*target
DECK
    dco_measure
    cat <<'DECK'
if per lt target
let low = code
else
let high = code
end
end
DECK

    # measure both neighbours properly and keep the one nearer the target
    echo "let code = low"
    echo "let tp = 1.2*target"
    dco_measure
    echo "let period_low = per"
    echo "let code = high"
    dco_measure
    echo "let period_high = per"
    cat <<'DECK'
let code = low
if abs(period_high - target) lt abs(period_low - target)
let code = high
end
echo "coarse: $&code"
DECK

    # measure the fine gain from a 128-LSB step, then find the fine code and refine it once
    echo "let fine = 64"
    dco_measure
    echo "let period_64 = per"
    echo "let fine = 192"
    dco_measure
    echo "let lsb = (per - period_64)/128"
    echo "let fine = floor(64 + (target - period_64)/lsb + 0.5)"
    echo "let fine = fine*(fine ge 0) - (fine gt 255)*(fine - 255)"
    dco_measure
    echo "let fine = floor(fine + (target - per)/lsb + 0.5)"
    echo "let fine = fine*(fine ge 0) - (fine gt 255)*(fine - 255)"
    dco_measure
    echo "let period_fine = per"
    echo 'echo "fine: $&fine"'
    echo 'echo "period_s: $&per"'
    echo 'echo "lsb_s: $&lsb"'

    # give the band step between the two neighbours in fine LSB, as a fine search learns it
    echo "let band_step = (period_high - period_low)/lsb"
    echo 'echo "band_step_lsb: $&band_step"'
    echo 'echo "band_step_low: $&low"'

    # measure the kick gain per code with the slow half at full scale
    echo "let kick_slow = 255"
    dco_measure
    echo "let kick = (per - period_fine)/255"
    echo 'echo "kick_s: $&kick"'
    dco_control_end
} > "$RUN/$DECK"

echo "dco_codes: searching the codes for $TARGET_MHZ MHz at $CORNER" >&2
run_deck "$DECK"

coarse=$(read_value "$LOG" coarse)
fine=$(read_value "$LOG" fine)
period=$(read_value "$LOG" period_s)
lsb=$(read_value "$LOG" lsb_s)
kick=$(read_value "$LOG" kick_s)
band_step=$(read_value "$LOG" band_step_lsb)
band_low=$(read_value "$LOG" band_step_low)

# Check the result and report it
awk -v c="$coarse" -v f="$fine" -v p="$period" -v l="$lsb" -v k="$kick" -v t="$TARGET_MHZ" \
    -v s="$band_step" -v b="$band_low" 'BEGIN {
    mhz = 1e-6 / p
    printf "dco_codes: coarse %d, fine %d gives %.2f MHz\n", c, f, mhz > "/dev/stderr"
    if (l <= 0 || k <= 0) { print "dco_codes: the fine or kick gain is not positive" > "/dev/stderr"; exit 1 }
    if (f <= 0 || f >= 255 || (mhz - t) / t > 0.002 || (t - mhz) / t > 0.002) {
        print "dco_codes: the target is outside the chosen band" > "/dev/stderr"; exit 1
    }
    # one REF cycle is target / 50 MHz DCO periods
    n = t / 50
    if (!(s > 0)) { print "dco_codes: the band step is not positive" > "/dev/stderr"; exit 1 }
    printf "coarse: %d\nfine: %d\nlsb_ps: %.3f\nkick_ps: %.3f\n", c, f, n * l * 1e12, n * k * 1e12
    printf "band_step_lsb: %.2f\nband_step_low: %d\n", s, b
}'
