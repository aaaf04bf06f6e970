#!/usr/bin/env bash
# Loop model bench: block fits at the corner, then the model's runs

source bench/lib.sh
source bench/dco_lib.sh

MEAS=${MEAS:-build/cmake/meas/bosun-meas}
MODEL=${MODEL:-build/cmake/model/bosun-model}
TREF=20e-9
# the logic's own delay, a sky130hd flop's clock-to-output as in the loop deck
LOGIC_DELAY=400e-12
MODULI=(10 11 12 13 14 15 16 17 18 19 20)
# six cycles a band are enough for the table and keep the sweep within its CPU share
DCO_CYCLES=6
HALF=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')

for need in "$MEAS" "$MODEL"; do
    [ -e "$need" ] || { echo "model: $need is missing; run make first" >&2; exit 1; }
done
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
tick=$(getconf CLK_TCK)

# Write the DCO deck: every band at both fine ends, then the kick and start-up in the band of 1 GHz
{
    dco_circuit "DCO bands for the loop model at $CORNER"
    dco_control_begin 1e-9
    dco_measure
    echo "let period_fine0 = vector(64)"
    echo "let period_fine255 = vector(64)"
    for fine in 0 255; do
        echo "let fine = $fine"
        if [ "$fine" = 255 ]; then echo "let tp = period_fine0[0]*1.2"; fi
        echo "let k = 0"
        echo "while k lt 64"
        echo "let code = k"
        dco_measure
        echo "let const.period_fine$fine[k] = per"
        echo "echo \"sweep: \$&k $fine \$&per\""
        echo "let k = k + 1"
        echo "end"
    done
    cat <<'DECK'
let best = -1
let best_distance = 1e9
let k = 0
while k lt 64
let f_max = 1/period_fine0[k]
let f_min = 1/period_fine255[k]
if f_max ge 1e9
if f_min le 1e9
let distance = abs(1e9 - (f_max + f_min)/2)/(f_max - f_min)
if distance lt best_distance
let best_distance = distance
let best = k
end
end
end
let k = k + 1
end
echo "kick_band: $&best"
if best lt 0
echo "no band holds 1 GHz"
quit 1
end
let code = best
let fine = 128
let tp = 1.2e-9
DECK
    dco_measure
    echo 'echo "kick_hold_s: $&per"'
    echo "let kick_slow = 63"
    dco_measure
    echo 'echo "kick_slow_s: $&per"'
    echo "let kick_slow = 0"
    echo "let kick_fast = 0"
    dco_measure
    echo 'echo "kick_fast_s: $&per"'
    echo "let kick_fast = 63"
    echo 'echo "start_max_s: $&t_start_max"'
    dco_control_end
} > "$RUN/model_dco.sp"

echo "model: sweeping 64 DCO bands at fine 0 and 255 at $CORNER" >&2
run_deck model_dco.sp
awk '$1 == "sweep:" { print $2 + 0, $3, $4 }' "$RUN/model_dco.log" > "$RUN/model_bands.txt"
rows=$(wc -l < "$RUN/model_bands.txt")
[ "$rows" -eq 128 ] || { echo "model: the sweep gave $rows of 128 periods" >&2; exit 1; }
kick_band=$(read_value model_dco.log kick_band)
kick_hold=$(read_value model_dco.log kick_hold_s)
kick_slow=$(read_value model_dco.log kick_slow_s)
kick_fast=$(read_value model_dco.log kick_fast_s)
start_max=$(read_value model_dco.log start_max_s)
kick_band=$(awk -v b="$kick_band" 'BEGIN { printf "%d", b }')

# Find the fine code for 1 GHz in that band from the two ends
fine_1g=$(awk -v band="$kick_band" '$1 == band && $2 == 0 { p0 = $3 } $1 == band && $2 == 255 { p1 = $3 }
    END { f = int(255 * (1e-9 - p0) / (p1 - p0) + 0.5); if (f < 0 || f > 255) exit 1; print f }' "$RUN/model_bands.txt") \
    || { echo "model: band $kick_band does not hold 1 GHz" >&2; exit 1; }
echo "model: 1 GHz in band $kick_band near fine $fine_1g; kick $(awk -v h="$kick_hold" -v s="$kick_slow" -v f="$kick_fast" \
    'BEGIN { printf "%.3f ps slow and %.3f ps fast per DCO period over 63 units", (s - h) * 1e12, (h - f) * 1e12 }')" >&2

# Emit a PWL source for modulus bit $1, stepping through MODULI at the span starts
n_source() {
    local bit=$1 k value previous
    previous=$(( (MODULI[0] >> bit) & 1 ))
    printf 'Vn%s n%s_source 0 pwl(0 {%s*vdd}' "$bit" "$bit" "$previous"
    for ((k = 1; k < ${#MODULI[@]}; k++)); do
        value=$(( (MODULI[k] >> bit) & 1 ))
        printf ' %sn {%s*vdd} %sn {%s*vdd}' "${SPAN_START[k]}" "$previous" "$(awk -v t="${SPAN_START[k]}" 'BEGIN { print t + 0.1 }')" "$value"
        previous=$value
    done
    printf ')\n'
}

# Spans of 2N + 6 ns at 1 GHz, each ending with one whole output period at its modulus
SPAN_START=(4)
for ((k = 1; k <= ${#MODULI[@]}; k++)); do
    SPAN_START+=($(( SPAN_START[k - 1] + 2 * MODULI[k - 1] + 6 )))
done
STOP=${SPAN_START[${#MODULI[@]}]}

# Write the divider deck: the DCO near 1 GHz drives divider A as in the loop
{
    cat <<EOF
* divider timing for the loop model at $CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.options method=trap bypass=1 klu

.subckt load_inverter vdd vss a y wn=0.42 wp=0.84
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* DCO enable from a logic-like source, 50 ps edges through 1 kohm
Ven en_source 0 pulse(0 {vdd} 100p 50p 50p 1 2)
Ren en_source en 1k

* DCO control lines at DC levels through the bit driver's resistance
EOF
    dco_control_sources
    cat <<EOF
Xdco vdd vss en ${DCO_CONTROLS[*]} dco_out dco

* the DCO's other loads: compare and divide-by-2 clock inputs
Xclock_compare vdd vss dco_out clock_compare load_inverter wn=1 wp=2
Xclock_half vdd vss dco_out clock_half load_inverter wn=1 wp=2

* modulus lines from logic-like sources through 1 kohm
EOF
    for bit in 0 1 2 3 4; do
        n_source $bit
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
let kick_fast = 63
let code = $kick_band
let fine = $fine_1g
EOF
    dco_apply_codes
    cat <<EOF
save dco_out fb_a
tran 20p ${STOP}n
wrdata model_divider.txt v(dco_out) v(fb_a)
.endc
.end
EOF
} > "$RUN/model_divider.sp"

echo "model: divider A at 1 GHz through every modulus, ${STOP} ns" >&2
run_deck model_divider.sp
for slope in rising falling; do
    "$MEAS" edges "$RUN/model_divider.txt" "v(fb_a)" --level "$HALF" --slope $slope |
        awk '$1 ~ /_[0-9]+:$/ { print $2 }' > "$RUN/model_fb_$slope.txt"
done
"$MEAS" edges "$RUN/model_divider.txt" "v(dco_out)" --level "$HALF" --slope rising |
    awk '$1 ~ /_[0-9]+:$/ { print $2 }' > "$RUN/model_dco_edges.txt"

# Take the last whole output period of each span: its DCO count, high time and delays
# A delay is taken from the last DCO rising edge before the output edge.
awk -v starts="${SPAN_START[*]}" -v moduli="${MODULI[*]}" '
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
            if (last < 2 || rise[last - 1] < s[k] * 1e-9) { printf "model: N = %d, no whole output period\n", n[k] > "/dev/stderr"; bad = 1; continue }
            first_edge = behind(rise[last - 1]); last_edge = behind(rise[last])
            high = -1
            for (i = 1; i <= nfall; i++) if (fall[i] > rise[last - 1] && fall[i] < rise[last]) { high = fall[i]; break }
            if (high < 0 || first_edge == 0) { printf "model: N = %d, no falling edge\n", n[k] > "/dev/stderr"; bad = 1; continue }
            if (last_edge - first_edge != n[k]) { printf "model: N = %d, a period of %d DCO periods\n", n[k], last_edge - first_edge > "/dev/stderr"; bad = 1; continue }
            fall_edge = behind(high)
            printf "divider_high %d %d\n", n[k], fall_edge - first_edge
            rise_delay += (rise[last - 1] - dco[first_edge]) / count
            fall_delay += (high - dco[fall_edge]) / count
        }
        if (bad) exit 1
        printf "divider_rise_delay_s = %.6e\ndivider_fall_delay_s = %.6e\n", rise_delay, fall_delay
    }' "$RUN/model_dco_edges.txt" "$RUN/model_fb_rising.txt" "$RUN/model_fb_falling.txt" > "$RUN/model_divider.result" \
    || { echo "model: the divider run is incomplete" >&2; exit 1; }

# Find the detector's switching point, REF 50 % against the feedback 50 %
{
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
} > "$RUN/model_cells.inc"
cp bench/model_detector.sp "$RUN/model_detector.sp"
echo "model: bisecting the detector's switching point" >&2
run_deck model_detector.sp
switching=$(read_value model_detector.log switch_s)
bracket=$(read_value model_detector.log bracket_s)
awk -v b="$bracket" 'BEGIN { exit !(b > 0 && b < 1e-12) }' \
    || { echo "model: the switching point search ended with a bracket of $bracket s" >&2; exit 1; }

cpu_blocks=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "model: block runs $(( (cpu_blocks - cpu_start) / tick )) CPU-s at $CORNER" >&2

# Write the parameter file
PARAMETERS=$RUN/model_parameters.txt
{
    echo "# Loop model parameters from the block runs of bench/model.sh at $CORNER (schematic)"
    echo "corner = $CORNER"
    echo "ref_period_s = $TREF"
    echo "logic_delay_s = $LOGIC_DELAY"
    echo "start_delay_s = $start_max"
    awk -v s="$kick_slow" -v f="$kick_fast" 'BEGIN { printf "kick_unit_s = %.6e\n", (s - f) / 126 }'
    echo "kick_band = $kick_band"
    awk '{ p[$1, $2] = $3 } END { for (k = 0; k < 64; k++) printf "band %d %.6e %.6e\n", k, p[k, 0], p[k, 255] }' "$RUN/model_bands.txt"
    cat "$RUN/model_divider.result"
    echo "switch_a_s = $switching"
    echo "switch_b_s = $switching"
} > "$PARAMETERS"
awk '/divider_high|delay|switch/' "$PARAMETERS" | sed 's/^/model: /' >&2

# Read one figure that a model run printed as "key = value"; fail if it is missing
figure() {
    local file=$1 key=$2 value
    value=$(awk -v k="$key" '$1 == k && $2 == "=" { v = $3 } END { if (v != "") print v }' "$RUN/$file")
    [ -n "$value" ] || { echo "model: no $key in $RUN/$file" >&2; exit 1; }
    echo "$value"
}

# Run the model
model_run() {
    local output=$1 name=$2
    shift 2
    if ! "$MODEL" "$name" "$PARAMETERS" "$@" > "$RUN/model_$output.out" 2> "$RUN/model_$output.log"; then
        cat "$RUN/model_$output.log" >&2
        echo "model: the $output run failed" >&2
        exit 1
    fi
    cat "$RUN/model_$output.log" >&2
}
model_run step step
model_run transfer transfer --seed 1
model_run locked locked
model_run residual residual
model_run strike strike
model_run cold cold
# the pair's switching points 15 ps apart, as the acquisition must tolerate
model_run cold_offset cold --pair-offset 15

step=$(figure model_step.out step_recovery_us)
bandwidth=$(figure model_transfer.out bandwidth_mhz)
spur=$(figure model_locked.out spur_dbc)
dj=$(figure model_locked.out dj_worst_window_ps)
kept=$(figure model_residual.out residual_lock_kept)
cases=$(figure model_residual.out residual_cases)
resync=$(figure model_strike.out strike_resync_cycles)
strike_phase=$(figure model_strike.out strike_phase_ps)
strike_losses=$(figure model_strike.out strike_lock_losses)
cold=$(figure model_cold.out cold_lock_us)
cold_offset=$(figure model_cold_offset.out cold_lock_us)

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "model: $(( (cpu_end - cpu_start) / tick )) CPU-s at $CORNER" >&2
echo "model: worst DJ over every 16-cycle window of 2100 locked cycles $dj ps; lock kept for $kept of $cases preset residuals" >&2

echo "model: slowest cold start with the switching points 15 ps apart $cold_offset us" >&2
echo "model: divider A upsets: restart within $resync REF cycles, DCO phase within $strike_phase ps, $strike_losses losses of lock" >&2

echo "cold_lock_us = $cold"
echo "step_recovery_us = $step"
echo "bandwidth_mhz = $bandwidth"
echo "spur_dbc = $spur"
