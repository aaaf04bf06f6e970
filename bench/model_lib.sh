# Loop model parameters from block runs at the corner

source bench/dco_lib.sh

# Emit a sweep of the bands around 1 GHz at both fine ends, then set code to the one that holds
# 1 GHz nearest its middle and print it under the label $1, as dco_sweep_bands does over all 64
dco_sweep_near() {
    local label=$1 fine
    cat <<'DECK'
let fine = 128
let low = 0
let high = 63
while high - low gt 1
let code = floor((low + high)/2)
let tp = 3e-9
DECK
    dco_measure
    cat <<'DECK'
if per lt 1e-9
let low = code
else
let high = code
end
end
let first = low - 1 + (low eq 0)
let last = high + 1 - (high eq 63)
let period_fine0 = vector(64)
let period_fine255 = vector(64)
DECK
    for fine in 0 255; do
        echo "let fine = $fine"
        echo "let tp = 1.2e-9"
        echo "let k = first"
        echo "while k le last"
        echo "let code = k"
        dco_measure
        echo "let const.period_fine$fine[k] = per"
        echo "echo \"sweep: \$&k $fine \$&per\""
        echo "let k = k + 1"
        echo "end"
    done
    dco_pick_band "$label"
}

# Run the DCO, divider and detector decks and write $RUN/model_parameters.txt
# Messages go to standard error under the tag given as $1. With "scenario" as $2 the runs cover only
# the locked run at 1 GHz: the bands next to it, the divider at N = 20 and the detector. Every file
# this writes starts with model_, so a bench can run it beside its own decks in the same folder.
model_parameters() {
    local tag=$1 scope=${2:-full}
    local tref=20e-9
    # the logic's own delay, a sky130hd flop's clock-to-output as in the loop deck
    local logic_delay=400e-12
    local moduli=(10 11 12 13 14 15 16 17 18 19 20)
    [ "$scope" = full ] || [ "$scope" = scenario ] || { echo "$tag: unknown scope $scope" >&2; exit 1; }
    [ "$scope" = full ] || moduli=(20)
    # six cycles a band are enough for the table and keep the sweep within its CPU share
    local DCO_CYCLES=6
    local half cpu_start cpu_blocks tick fine rows kick_band kick_slow kick_fast start_max run name slow fast
    local fine_1g span_start stop bit k value previous slope switch_a switch_b bracket side
    # the shell that runs this, which is a subshell when it runs in the background
    local shell=$BASHPID
    half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
    cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$shell/stat)
    tick=$(getconf CLK_TCK)

    # Bisect both detectors' switching points beside the DCO and divider runs
    # The deck runs both loops' dividers, splits and detectors behind the REF buffer, as in the loop.
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$ROOT/bench/load_inverter.spice\""
    } > "$RUN/model_cells.inc"
    cp bench/model_detector.sp "$RUN/model_detector.sp"
    echo "$tag: bisecting both detectors' switching points behind the dividers and the REF buffer" >&2
    run_deck model_detector.sp &
    local detector_job=$!

    # Write the DCO deck: the bands at both fine ends, then the kick and start-up in the band of 1 GHz
    {
        dco_circuit "DCO bands for the loop model at $CORNER"
        dco_control_begin 1e-9
        dco_measure
        if [ "$scope" = full ]; then dco_sweep_bands kick_band; else dco_sweep_near kick_band; fi
        # weigh each kick bit alone at the fine code for 1 GHz in that band
        cat <<'DECK'
let fine = floor(255*(1e-9 - period_fine0[code])/(period_fine255[code] - period_fine0[code]) + 0.5)
echo "kick_fine: $&fine"
let fine = fine*(fine ge 0) - (fine gt 255)*(fine - 255)
let tp = 1.2e-9
DECK
        dco_measure
        echo "let period_1g = per"
        for run in hold:0:255 $(for bit in 0 1 2 3 4 5 6 7; do
            echo "slow$bit:$((1 << bit)):255 fast$bit:0:$((255 - (1 << bit)))"; done); do
            IFS=: read -r name slow fast <<< "$run"
            echo "let kick_slow = $slow"
            echo "let kick_fast = $fast"
            dco_weigh
            echo "let kick_weight_$name = per"
            echo "print kick_weight_$name"
        done
        echo "let kick_slow = 0"
        echo "let kick_fast = 255"
        echo 'echo "start_max_s: $&t_start_max"'
        dco_control_end
    } > "$RUN/model_dco.sp"

    if [ "$scope" = full ]; then
        echo "$tag: sweeping 64 DCO bands at fine 0 and 255 at $CORNER" >&2
    else
        echo "$tag: sweeping the DCO bands next to 1 GHz at fine 0 and 255 at $CORNER" >&2
    fi
    run_deck model_dco.sp
    awk '$1 == "sweep:" { print $2 + 0, $3, $4 }' "$RUN/model_dco.log" > "$RUN/model_bands.txt"

    # Check that every swept band has both ends, and all 64 in a full sweep
    # A window is three or four bands, fewer only at a coarse rail.
    rows=$(awk '{ ends[$1] += ($2 == 0) + 2 * ($2 == 255) } END { for (b in ends) if (ends[b] == 3) n++; print n + 0 }' "$RUN/model_bands.txt")
    if [ "$scope" = full ]; then
        [ "$rows" -eq 64 ] && [ "$(wc -l < "$RUN/model_bands.txt")" -eq 128 ] \
            || { echo "$tag: the sweep gave $rows of 64 bands" >&2; exit 1; }
    else
        [ "$rows" -ge 2 ] && [ "$(wc -l < "$RUN/model_bands.txt")" -eq $((2 * rows)) ] \
            || { echo "$tag: the sweep gave $rows whole bands near 1 GHz" >&2; exit 1; }
    fi
    kick_band=$(read_value model_dco.log kick_band)
    # Take each kick bit's weight from hold, seconds a DCO period
    awk '$1 ~ /^kick_weight_/ && $2 == "=" { p[substr($1, 13)] = $3 }
        END {
            if (!(p["hold"] > 0)) exit 1
            for (bit = 0; bit < 8; bit++) {
                if (!(p["slow" bit] > 0) || !(p["fast" bit] > 0)) exit 1
                printf "kick_bit slow %d %.6e\n", bit, p["slow" bit] - p["hold"]
                printf "kick_bit fast %d %.6e\n", bit, p["hold"] - p["fast" bit]
            }
        }' "$RUN/model_dco.log" > "$RUN/model_kick_bits.txt" \
        || { echo "$tag: the kick weighing runs are incomplete" >&2; exit 1; }
    kick_slow=$(awk '$2 == "slow" { s += $4 } END { printf "%.6e", s }' "$RUN/model_kick_bits.txt")
    kick_fast=$(awk '$2 == "fast" { s += $4 } END { printf "%.6e", s }' "$RUN/model_kick_bits.txt")
    start_max=$(read_value model_dco.log start_max_s)
    kick_band=$(awk -v b="$kick_band" 'BEGIN { printf "%d", b }')

    # Take the fine code for 1 GHz in that band, where the deck weighed the kick bits
    fine_1g=$(read_value model_dco.log kick_fine)
    fine_1g=$(awk -v f="$fine_1g" 'BEGIN { if (f < 0 || f > 255 || f != int(f)) exit 1; printf "%d", f }') \
        || { echo "$tag: band $kick_band does not hold 1 GHz" >&2; exit 1; }
    echo "$tag: 1 GHz in band $kick_band near fine $fine_1g; kick bits sum to $(awk -v s="$kick_slow" -v f="$kick_fast" \
        'BEGIN { printf "%.3f ps slow and %.3f ps fast per DCO period", s * 1e12, f * 1e12 }')" >&2

    # Toggle a 12K boost's two slow kick lines at 17 phases of the DCO period beside the divider run
    # A line's edge injects charge into the ring, which moves the next edge by up to several
    # picoseconds with a sign that depends on where in the period the edge falls.
    local period_hold toggle_first toggle_interval glitch_job
    period_hold=$(awk '$1 == "kick_weight_hold" && $2 == "=" { print $3 }' "$RUN/model_dco.log")
    [ -n "$period_hold" ] || { echo "$tag: no period at hold" >&2; exit 1; }
    toggle_first=30e-9
    toggle_interval=$(awk -v p="$period_hold" 'BEGIN { printf "%.6e", (6 + 1 / 17) * p }')
    {
        dco_toggle_circuit "DCO kick line toggles at $CORNER" "$kick_band" "$fine_1g" "$toggle_first" "$toggle_interval" 17
        awk -v t="$toggle_first" -v d="$toggle_interval" -v p="$period_hold" 'BEGIN {
            printf ".control\nset num_threads=1\ntran %.6e %.6e 0 %.6e\n", p / 200, t + 18 * d + 2e-9, p / 200 }'
        cat <<EOF
set wr_singlescale
set wr_vecnames
wrdata model_glitch.txt v(out)
quit
.endc
.end
EOF
    } > "$RUN/model_glitch.sp"
    awk -v t="$toggle_first" -v d="$toggle_interval" 'BEGIN { for (k = 0; k < 17; k++) printf "%.6e\n", t + k * d }' \
        > "$RUN/model_glitch_switches.txt"
    echo "$tag: toggling the 12K kick lines at 17 phases in band $kick_band" >&2
    run_deck model_glitch.sp &
    glitch_job=$!

    # Spans of 2N + 6 ns at 1 GHz, each ending with one whole output period at its modulus
    span_start=(4)
    for ((k = 1; k <= ${#moduli[@]}; k++)); do
        span_start+=($(( span_start[k - 1] + 2 * moduli[k - 1] + 6 )))
    done
    stop=${span_start[${#moduli[@]}]}

    # Write the divider deck: the DCO near 1 GHz drives divider A as in the loop
    {
        cat <<EOF
* divider timing for the loop model at $CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.options method=trap bypass=1 klu

.include "$ROOT/bench/load_inverter.spice"

EOF
        dco_driven
        cat <<EOF

* the DCO's other loads: compare and divide-by-2 clock inputs
Xclock_compare vdd vss dco_out clock_compare load_inverter wn=1 wp=2
Xclock_half vdd vss dco_out clock_half load_inverter wn=1 wp=2

* modulus lines from logic-like sources through 1 kohm
EOF
        for bit in 0 1 2 3 4; do
            previous=$(( (moduli[0] >> bit) & 1 ))
            printf 'Vn%s n%s_source 0 pwl(0 {%s*vdd}' "$bit" "$bit" "$previous"
            for ((k = 1; k < ${#moduli[@]}; k++)); do
                value=$(( (moduli[k] >> bit) & 1 ))
                printf ' %sn {%s*vdd} %sn {%s*vdd}' "${span_start[k]}" "$previous" "$(awk -v t="${span_start[k]}" 'BEGIN { print t + 0.1 }')" "$value"
                previous=$value
            done
            printf ')\n'
            echo "Rn$bit n${bit}_source n$bit 1k"
        done
        cat <<EOF

* REF pin held low through 50 ohm and arm low through 1 kohm, so the dividers only count
Vref ref_source 0 0
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin refb refbuf
Varm arm_source 0 0
Rarm arm_source arm 1k

* Divider A is simulated. Divider B only loads the DCO here, through its clock input inverter
* (1.68 um PMOS and 0.84 um NMOS), which saves a third of the run.
Xdiva vdd vss dco_out refb arm n0 n1 n2 n3 n4 fb_a divider
Xclock_divider_b vdd vss dco_out clock_divider_b load_inverter wn=0.84 wp=1.68

* divider A's output: its true and complement split and detector, and the compare input
Xfbsplit_a vdd vss fb_a fbt_a fbb_a fbsplit
Xdetector_a vdd vss refb fbt_a fbb_a early_a late_a detector
Xcompare_a vdd vss fb_a compare_a load_inverter

.control
set wr_singlescale
set wr_vecnames
setplot const
let vdd_level = $VDD
let kick_slow = 0
let kick_fast = 255
let code = $kick_band
let fine = $fine_1g
EOF
        dco_apply_codes
        cat <<EOF
save dco_out fb_a
tran 20p ${stop}n
wrdata model_divider.txt v(dco_out) v(fb_a)
.endc
.end
EOF
    } > "$RUN/model_divider.sp"

    echo "$tag: divider A at 1 GHz at N = ${moduli[*]}, ${stop} ns" >&2
    run_deck model_divider.sp
    for slope in rising falling; do
        "$MEAS" edges "$RUN/model_divider.txt" "v(fb_a)" --level "$half" --slope $slope |
            awk '$1 ~ /_[0-9]+:$/ { print $2 }' > "$RUN/model_fb_$slope.txt"
    done
    "$MEAS" edges "$RUN/model_divider.txt" "v(dco_out)" --level "$half" --slope rising |
        awk '$1 ~ /_[0-9]+:$/ { print $2 }' > "$RUN/model_dco_edges.txt"

    # Take the last whole output period of each span: its DCO count, high time and delays
    # A delay is taken from the last DCO rising edge before the output edge.
    awk -v tag="$tag" -v starts="${span_start[*]}" -v moduli="${moduli[*]}" '
        FILENAME ~ /dco_edges/ { dco[++ndco] = $1; next }
        FILENAME ~ /rising/ { rise[++nrise] = $1; next }
        FILENAME ~ /falling/ { fall[++nfall] = $1; next }
        function behind(t,   i, last) {
            last = 0
            for (i = 1; i <= ndco && dco[i] < t; i++) last = i
            return last
        }
        END {
            count = split(moduli, n, " "); split(starts, s, " ")
            bad = 0
            for (k = 1; k <= count; k++) {
                stop = s[k + 1] * 1e-9
                last = 0
                for (i = 1; i <= nrise; i++) if (rise[i] < stop) last = i
                if (last < 2 || rise[last - 1] < s[k] * 1e-9) { printf "%s: N = %d, no whole output period\n", tag, n[k] > "/dev/stderr"; bad = 1; continue }
                first_edge = behind(rise[last - 1]); last_edge = behind(rise[last])
                high = -1
                for (i = 1; i <= nfall; i++) if (fall[i] > rise[last - 1] && fall[i] < rise[last]) { high = fall[i]; break }
                if (high < 0 || first_edge == 0) { printf "%s: N = %d, no falling edge\n", tag, n[k] > "/dev/stderr"; bad = 1; continue }
                if (last_edge - first_edge != n[k]) { printf "%s: N = %d, a period of %d DCO periods\n", tag, n[k], last_edge - first_edge > "/dev/stderr"; bad = 1; continue }
                fall_edge = behind(high)
                printf "divider_high %d %d\n", n[k], fall_edge - first_edge
                rise_delay += (rise[last - 1] - dco[first_edge]) / count
                fall_delay += (high - dco[fall_edge]) / count
            }
            if (bad) exit 1
            printf "divider_rise_delay_s = %.6e\ndivider_fall_delay_s = %.6e\n", rise_delay, fall_delay
        }' "$RUN/model_dco_edges.txt" "$RUN/model_fb_rising.txt" "$RUN/model_fb_falling.txt" > "$RUN/model_divider.result" \
        || { echo "$tag: the divider run is incomplete" >&2; exit 1; }

    # Take each toggle's edge shift per code of lines that rise, 48 codes up at even toggles
    wait "$glitch_job" || { echo "$tag: the kick toggle run failed" >&2; exit 1; }
    "$MEAS" glitch "$RUN/model_glitch.txt" "v(out)" "$RUN/model_glitch_switches.txt" --level "$half" \
        --out "$RUN/model_glitch_table.txt" > /dev/null || { echo "$tag: the kick toggles could not be measured" >&2; exit 1; }
    awk 'NR > 1 { printf "kick_glitch %.4f %.6e\n", $3, $4 / ($1 % 2 == 0 ? 48 : -48) }' "$RUN/model_glitch_table.txt" \
        | sort -g -k2 > "$RUN/model_glitch_lines.txt"
    [ "$(wc -l < "$RUN/model_glitch_lines.txt")" -eq 17 ] || { echo "$tag: the kick toggles gave no 17 shifts" >&2; exit 1; }
    echo "$tag: a 48-code kick line edge shifts the output by $(awk '{ g = $3 * 48e12; if (NR == 1 || g < lo) lo = g
        if (NR == 1 || g > hi) hi = g } END { printf "%.2f to %.2f", lo, hi }' "$RUN/model_glitch_lines.txt") ps over the period" >&2

    # Take each loop's switching point, the feedback's 50 % after REF's 50 % at the detectors
    wait "$detector_job" || { echo "$tag: the switching point search failed" >&2; exit 1; }
    awk -v tag="$tag" '$1 == "probe:" { printf "%s: switching run %d, feedback A %.2f ps after REF, early %d; B %.2f ps, early %d\n", tag, $2, $3, $4, $5, $6 }' \
        "$RUN/model_detector.log" >&2
    [ "$(read_value model_detector.log step_apart)" = 0 ] \
        || { echo "$tag: the dividers' first edges are whole DCO periods apart" >&2; exit 1; }
    [ "$(read_value model_detector.log found)" = 1 ] && [ "$(read_value model_detector.log inverted)" = 0 ] \
        || { echo "$tag: a detector did not flip within 150 ps of divider A's edge, or flipped both ways" >&2; exit 1; }
    [ "$(read_value model_detector.log unclear)" = 0 ] \
        || { echo "$tag: a detector was undecided 1.5 ns after REF" >&2; exit 1; }
    for side in a b; do
        bracket=$(read_value model_detector.log bracket_${side}_s)
        awk -v b="$bracket" 'BEGIN { exit !(b > 0 && b < 1e-12) }' \
            || { echo "$tag: loop $side's switching point search ended with a bracket of $bracket s" >&2; exit 1; }
    done
    switch_a=$(read_value model_detector.log switch_a_s)
    switch_b=$(read_value model_detector.log switch_b_s)

    cpu_blocks=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$shell/stat)
    echo "$tag: block runs $(( (cpu_blocks - cpu_start) / tick )) CPU-s at $CORNER" >&2

    # Write the parameter file
    {
        echo "# Loop model parameters from the block runs at $CORNER (schematic)"
        [ "$scope" = full ] || echo "# Only the bands next to 1 GHz and N = 20, for the loop bench's locked run"
        echo "corner = $CORNER"
        echo "ref_period_s = $tref"
        echo "logic_delay_s = $logic_delay"
        echo "start_delay_s = $start_max"
        awk -v s="$kick_slow" -v f="$kick_fast" 'BEGIN { printf "kick_unit_s = %.6e\n", (s + f) / 510 }'
        echo "kick_band = $kick_band"
        cat "$RUN/model_kick_bits.txt"
        cat "$RUN/model_glitch_lines.txt"
        awk '{ p[$1, $2] = $3 } END { for (k = 0; k < 64; k++) if ((k, 0) in p) printf "band %d %.6e %.6e\n", k, p[k, 0], p[k, 255] }' "$RUN/model_bands.txt"
        cat "$RUN/model_divider.result"
        echo "switch_a_s = $switch_a"
        echo "switch_b_s = $switch_b"
    } > "$RUN/model_parameters.txt"
    awk '/divider_high|delay|switch/' "$RUN/model_parameters.txt" | sed "s/^/$tag: /" >&2
}
