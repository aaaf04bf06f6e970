#!/usr/bin/env bash
# Control-line strike testbench

source bench/lib.sh
source bench/dco_lib.sh

MEAS=${MEAS:-build/cmake/meas/bosun-meas}
DECK=strike_arm.sp
LOG=strike_arm.log
HALF=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
# 1.3 pC in a double exponential of 15 ps rise and 90 ps fall constants
CHARGE=1.3e-12
TAU_RISE=15e-12
TAU_FALL=90e-12
PEAK=$(awk -v q="$CHARGE" -v r="$TAU_RISE" -v f="$TAU_FALL" 'BEGIN { print q / (f - r) }')
# modulus 20 on both dividers
N=20
N_BITS=(0 0 1 0 1)
# REF source edges: 1 restarts both dividers, the strike comes 4 ns after 2
TREF1=3e-9
TREF_PERIOD=20e-9
STRIKE_DELAY=4e-9
STOP=66e-9
# runs as target and delay after the strike time in ps; the modulus-bit strike is stepped over one
# DCO period, because bit 4 only matters while the count could cover the modulus without it
RUNS=(arm:0 n:0 n:250 n:500 n:750)

[ -e "$MEAS" ] || { echo "strike_arm: $MEAS is missing; run make first" >&2; exit 1; }
cpu_start=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
tick=$(getconf CLK_TCK)

# Find the DCO codes for 1 GHz
echo "strike_arm: searching the DCO codes for 1 GHz at $CORNER" >&2
codes=$(bash bench/dco_codes.sh 1000)
coarse_1g=$(awk '$1 == "coarse:" { print $2 }' <<< "$codes")
fine_1g=$(awk '$1 == "fine:" { print $2 }' <<< "$codes")
[ -n "$coarse_1g" ] && [ -n "$fine_1g" ] || { echo "strike_arm: no DCO codes for 1 GHz" >&2; exit 1; }
echo "strike_arm: 1 GHz at coarse $coarse_1g, fine $fine_1g" >&2

# Emit the REF source, high for 10 ns from each edge
ref_source() {
    local k
    printf 'Vref ref_source 0 pwl(0 0'
    for k in 0 1 2 3; do
        awk -v t="$TREF1" -v p="$TREF_PERIOD" -v k=$k 'BEGIN {
            r = t + k * p
            printf "\n+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", r, r + 100e-12, r + 10e-9, r + 10.1e-9 }'
    done
    printf ')\n'
}

# Emit the compare block's clear, inverted 500 ps after each REF fall at the source
clear_source() {
    local k level=0
    printf 'Vclear clear_source 0 pwl(0 0'
    for k in 0 1 2 3; do
        awk -v t="$TREF1" -v p="$TREF_PERIOD" -v k=$k -v l=$level 'BEGIN {
            r = t + k * p + 10.5e-9
            printf "\n+ %.6e {%d*vdd} %.6e {%d*vdd}", r, l, r + 80e-12, 1 - l }'
        level=$((1 - level))
    done
    printf ')\n'
}

# Write the circuit
{
    cat <<EOF
* control-line strike testbench at $CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.options method=trap bypass=1 klu

.param arm_charge=0 n_charge=0

EOF
    dco_driven
    cat <<EOF
Cclock_half dco_out 0 3f

* REF pin, 100 ps edges through 50 ohm
EOF
    ref_source
    cat <<EOF
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin refb refbuf
EOF
    for side in a b; do
        cat <<EOF

* divider $side: its own arm and modulus bit drivers, fed inverted bits by the logic through 1 kohm
* arm is high until 500 ps after REF's first fall, for the restart that aligns the dividers
Varm_$side arm_${side}_source 0 pwl(0 0 13.5n 0 13.58n {vdd})
Rarm_$side arm_${side}_source arm_n_$side 1k
Xdrv_arm_$side vdd vss arm_n_$side arm_$side bitdrv
EOF
        for bit in 0 1 2 3 4; do
            echo "Vn_$side$bit n_n_$side${bit}_source 0 {$((1 - N_BITS[bit]))*vdd}"
            echo "Rn_$side$bit n_n_$side${bit}_source n_n_$side$bit 1k"
            echo "Xdrv_n_$side$bit vdd vss n_n_$side$bit n_$side$bit bitdrv"
            echo "Cw_n_$side$bit n_$side$bit 0 10f"
        done
        cat <<EOF
Cw_arm_$side arm_$side 0 10f
Xdiv$side vdd vss dco_out refb arm_$side n_${side}0 n_${side}1 n_${side}2 n_${side}3 n_${side}4 fb_$side divider
Xfbsplit_$side vdd vss fb_$side fbt_$side fbb_$side fbsplit
Xdetector_$side vdd vss refb fbt_$side fbb_$side early_$side late_$side detector
EOF
    done
    cat <<EOF

* compare block, clear from a logic-like source through 1 kohm
EOF
    clear_source
    cat <<EOF
Rclear clear_source clear 1k
Xcompare vdd vss dco_out fb_a fb_b clear mismatch compare
Cmismatch_logic mismatch 0 3f

* strikes, a stimulus outside the IP: arm_a is low, so charge lifts it; n_a4 is high, so charge
* pulls it down
Istrike_arm 0 arm_a exp(0 {arm_charge} {tstrike} $TAU_RISE {tstrike} $TAU_FALL)
Istrike_n n_a4 0 exp(0 {n_charge} {tstrike} $TAU_RISE {tstrike} $TAU_FALL)
.param tstrike=1
EOF
} > "$RUN/$DECK"

# Write the control section
# The strike time follows REF's second edge at refb, which the first run measures.
{
    cat <<EOF

.control
set wr_singlescale
set wr_vecnames
setplot const
let vdd_level = $VDD
let half = $HALF
let strike = 0
let kick_slow = 0
let kick_fast = 255
let code = $coarse_1g
let fine = $fine_1g
EOF
    dco_apply_codes
    cat <<EOF
save refb
tran 20p 25n
meas tran ref_edge when v(refb)=\$&half rise=2
let const.strike = ref_edge + $STRIKE_DELAY
destroy all
EOF
    for entry in "${RUNS[@]}"; do
        target=${entry%%:*}
        delay=${entry#*:}
        label=${target}_$delay
        if [ "$target" = arm ]; then
            echo "alterparam arm_charge = $PEAK"
            echo "alterparam n_charge = 0"
            net=arm_a
        else
            echo "alterparam arm_charge = 0"
            echo "alterparam n_charge = $PEAK"
            net=n_a4
        fi
        echo "let t = strike + ${delay}p"
        echo "alterparam tstrike = \$&t"
        echo "reset"
        dco_apply_codes
        cat <<EOF
save dco_out fb_a fb_b refb mismatch $net
tran 20p $STOP
wrdata strike_$label.txt v(fb_a) v(fb_b) v(refb) v(mismatch) v($net)
let from = t
let to = t + 2n
meas tran peak_high max v($net) from=\$&from to=\$&to
meas tran peak_low min v($net) from=\$&from to=\$&to
echo "${label}_strike_s: \$&t"
echo "${label}_peak_high_v: \$&peak_high"
echo "${label}_peak_low_v: \$&peak_low"
destroy all
EOF
    done
    cat <<EOF
.endc
.end
EOF
} >> "$RUN/$DECK"

echo "strike_arm: 1.3 pC on divider A's arm line 4 ns after REF, then on its modulus bit 4 from 4 ns" >&2
run_deck "$DECK"

# Judge each run
# A divider restarted or miscounted if an output edge after the strike lies more than a quarter of a
# DCO period from the place that its own edges before the strike and the REF period set. The pulse
# width is taken at half the supply.
failed=0
for entry in "${RUNS[@]}"; do
    target=${entry%%:*}
    label=${target}_${entry#*:}
    if [ "$target" = arm ]; then net=arm_a; else net=n_a4; fi
    strike=$(read_value "$LOG" "${label}_strike_s")
    for side in a b; do
        "$MEAS" edges "$RUN/strike_$label.txt" "v(fb_$side)" --level "$HALF" --slope both |
            awk '$1 ~ /^rising_[0-9]+:$/ { print $2, 1 } $1 ~ /^falling_[0-9]+:$/ { print $2, 0 }' > "$RUN/strike_${label}_$side.txt"
    done
    "$MEAS" edges "$RUN/strike_$label.txt" "v(refb)" --level "$HALF" --slope falling |
        awk '$1 ~ /^falling_[0-9]+:$/ { print $2 }' > "$RUN/strike_${label}_ref_fall.txt"
    "$MEAS" edges "$RUN/strike_$label.txt" "v($net)" --level "$HALF" --slope both --from "$strike" |
        awk '$1 ~ /^(rising|falling)_[0-9]+:$/ { print $2 }' > "$RUN/strike_${label}_pulse.txt"
    column=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(mismatch)") print i; exit }' "$RUN/strike_$label.txt")
    [ -n "$column" ] || { echo "strike_arm: no mismatch column in strike_$label.txt" >&2; exit 1; }
    awk -v column="$column" -v strike="$strike" '
        FILENAME ~ /_ref_fall/ { if ($1 > strike) read[++nread] = $1; next }
        FNR > 1 && k <= nread { while (k <= nread && $1 >= read[k]) { print read[k], $column; k++ } }
        BEGIN { k = 1 }' "$RUN/strike_${label}_ref_fall.txt" "$RUN/strike_$label.txt" > "$RUN/strike_${label}_flag.txt"

    result=$(awk -v strike="$strike" -v n=$N -v period="$TREF_PERIOD" -v half="$HALF" -v stop="$STOP" '
        FILENAME ~ /_a.txt$/ { t["a", ++count["a"]] = $1; l["a", count["a"]] = $2; next }
        FILENAME ~ /_b.txt$/ { t["b", ++count["b"]] = $1; l["b", count["b"]] = $2; next }
        FILENAME ~ /_pulse/ { pulse[++npulse] = $1; next }
        FILENAME ~ /_flag/ { flagged = flagged || ($2 > half); nflag++; next }
        function upset(side,   i, rise, fall, m, nexp, expect, nobs, r) {
            rise = -1; fall = -1
            for (i = 1; i <= count[side]; i++)
                if (l[side, i] == 1 && t[side, i] < strike) rise = t[side, i]
            for (i = 1; i <= count[side]; i++)
                if (l[side, i] == 0 && t[side, i] > rise) { fall = t[side, i]; break }
            if (rise < 0 || fall < 0) return -1
            nexp = 0
            for (m = 0; m <= 3; m++) {
                if (rise + m * period > strike && rise + m * period < stop) expect[++nexp] = rise + m * period
                if (fall + m * period > strike && fall + m * period < stop) expect[++nexp] = fall + m * period
            }
            nobs = 0
            for (i = 1; i <= count[side]; i++)
                if (t[side, i] > strike) {
                    nobs++
                    r = t[side, i] - expect[nobs]
                    if (nobs > nexp || r > period / (4 * n) || r < -period / (4 * n)) return 1
                }
            return (nobs == nexp) ? 0 : 1
        }
        END {
            a = upset("a"); b = upset("b")
            if (a < 0 || b < 0 || nflag < 2) { print "fail: output edges or flag reads missing"; exit }
            width = (npulse >= 2) ? 1e12 * (pulse[2] - pulse[1]) : 0
            printf "upset_a: %d\nupset_b: %d\nflagged: %d\nwidth_ps: %.1f\n", a, b, flagged, width
        }' "$RUN/strike_${label}_a.txt" "$RUN/strike_${label}_b.txt" "$RUN/strike_${label}_pulse.txt" \
           "$RUN/strike_${label}_flag.txt")
    if grep -q '^fail' <<< "$result"; then
        echo "strike_arm: $label run incomplete ($result)" >&2
        exit 1
    fi
    if [ "$target" = arm ]; then
        peak=$(read_value "$LOG" "${label}_peak_high_v")
    else
        peak=$(read_value "$LOG" "${label}_peak_low_v")
    fi
    echo "${label}_peak_v = $peak"
    echo "${label}_width_ps = $(awk '$1 == "width_ps:" { print $2 }' <<< "$result")"
    echo "${label}_upset_a = $(awk '$1 == "upset_a:" { print $2 }' <<< "$result")"
    echo "${label}_upset_b = $(awk '$1 == "upset_b:" { print $2 }' <<< "$result")"
    echo "${label}_mismatch_flagged = $(awk '$1 == "flagged:" { print $2 }' <<< "$result")"

    # Count a run as failed if a strike on arm moved either divider, if a strike on divider A's line
    # moved divider B, or if an upset of divider A went unflagged
    failed=$((failed + $(awk -v target="$target" '
        $1 == "upset_a:" { a = $2 } $1 == "upset_b:" { b = $2 } $1 == "flagged:" { f = $2 }
        END { print (b || (target == "arm" && a) || (a && !f)) ? 1 : 0 }' <<< "$result")))
done

cpu_end=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
echo "strike_arm: $(( (cpu_end - cpu_start) / tick )) CPU-s at $CORNER" >&2

if [ "$failed" -ne 0 ]; then
    echo "strike_arm: $failed of ${#RUNS[@]} strikes moved a divider they must not move" >&2
    exit 1
fi
echo "strike_arm: no strike moved a divider it must not move" >&2
