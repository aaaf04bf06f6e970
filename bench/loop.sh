#!/usr/bin/env bash
# Locked loop run at 1 GHz

source bench/lib.sh
source bench/model_lib.sh

MEAS=${MEAS:-build/cmake/meas/bosun-meas}
MODEL=${MODEL:-build/cmake/model/bosun-model}
COSIM=$ROOT/build/cosim/bosun_cosim.so
N=20
TREF=20e-9
CYCLES=50
LEAD_PS=300
STRIKE_CYCLE=20
# blocks to run as behavioural models while the loop is brought up (none in sign-off)
BEHAVIOURAL=${LOOP_BEHAVIOURAL:-}

for need in "$MEAS" "$MODEL" "$COSIM"; do
    [ -e "$need" ] || { echo "loop: $need is missing; run make first" >&2; exit 1; }
done
HALF=$(awk -v v="$VDD" 'BEGIN{print v/2}')
cpu_start=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
tick=$(getconf CLK_TCK)

# Stop any run still in the background when the bench stops early
trap 'kill $(jobs -p) 2> /dev/null || true' EXIT

# Measure the blocks for the model's run of this scenario beside the code search and the locked run
model_parameters loop scenario &
blocks_job=$!

# Find the codes for 1 GHz at this corner
if [[ " $BEHAVIOURAL " == *" dco "* ]]; then
    coarse=13; fine=13; lsb_ps=8; band_step=83; band_low=12
else
    echo "loop: searching the DCO codes for 1 GHz" >&2
    codes=$(bash bench/dco_codes.sh 1000)
    coarse=$(awk '$1 == "coarse:" {print $2}' <<< "$codes")
    fine=$(awk '$1 == "fine:" {print $2}' <<< "$codes")
    lsb_ps=$(awk '$1 == "lsb_ps:" {print $2}' <<< "$codes")
    band_step=$(awk '$1 == "band_step_lsb:" {print $2}' <<< "$codes")
    band_low=$(awk '$1 == "band_step_low:" {print $2}' <<< "$codes")
    [ -n "$coarse" ] && [ -n "$fine" ] && [ -n "$lsb_ps" ] && [ -n "$band_step" ] && [ -n "$band_low" ] \
        || { echo "loop: no codes for 1 GHz" >&2; exit 1; }
fi

# Restore the kick step as a previous lock would have learned it
# The logic takes the carry excess of the lower band's trailing ones off a step it learns, and a
# register write is taken as it stands, so the excess comes off here.
excess=$(kick_carry_excess | awk -F: -v low="$band_low" '{
    for (ones = 0; ones < 5 && int(low / 2 ^ ones) % 2; ones++) ;
    print $(ones + 1) }')
[[ "$excess" =~ ^[0-9]+$ ]] || { echo "loop: no KICK_CARRY_EXCESS in rtl/bosun_kick_table.svh" >&2; exit 1; }
kick_step=$(awk -v s="$band_step" -v e="$excess" 'BEGIN { print int(s - e + 0.5) * 256 }')
echo "loop: coarse $coarse, fine $fine, fine LSB $lsb_ps ps a REF cycle; band step $band_step LSB above band $band_low, kick step $((kick_step / 256)) LSB restored" >&2

# Write the warm-start register sequence
# REF runs eight 2 ns cycles first: the first falling edge sees reset, the next two release the logic's
# reset synchroniser, one is idle, and four carry BAND, INTEGRAL, KICK_STEP and CONTROL. The DCO then
# starts at a known instant, and the 50 MHz stream can be placed freely against the feedback edge.
write_regs() {
    python3 - "$RUN/regs.txt" "$coarse" "$1" "$N" "$kick_step" <<'PY'
import sys
path, coarse, integral, n, kick_step = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4]), int(sys.argv[5])
writes = [(2, coarse), (3, integral), (9, kick_step), (0, 1 | 2 | (n << 2))]
def row(t, rst, we, addr, data):
    bits = [rst, we] + [(addr >> i) & 1 for i in range(4)] + [(data >> i) & 1 for i in range(16)]
    return f"{t:.4e} " + " ".join(f"{b}s" for b in bits)
lines = [row(0, 0, 0, 0, 0), row(2.5e-9, 1, 0, 0, 0)]
for k, (addr, data) in enumerate(writes):
    lines.append(row(9.5e-9 + 2e-9 * k, 1, 1, addr, data))
lines.append(row(9.5e-9 + 2e-9 * len(writes), 1, 0, 0, 0))
open(path, "w").write("\n".join(lines) + "\n")
PY
}

# List the d_cosim pins
# d_cosim takes each vector most significant bit first, and the 57-bit output arrives as a low word
# (bits 31..0) followed by a high word (bits 56..32).
inputs=(ref_d rst_n slow_d fast_d disagree_d mismatch_d fb_a_d fb_b_d reg_we)
for i in 0 1 2 3; do inputs+=("reg_addr$i"); done
for i in $(seq 0 15); do inputs+=("reg_wdata$i"); done
outputs=(en_d)
for i in $(seq 0 5); do outputs+=("coarse_d$i"); done
for i in $(seq 0 14); do outputs+=("fine_therm_d$i"); done
for i in $(seq 0 3); do outputs+=("fine_bin_d$i"); done
for i in $(seq 0 7); do outputs+=("kick_slow_d$i"); done
for i in $(seq 0 7); do outputs+=("kick_fast_d$i"); done
for i in $(seq 0 4); do outputs+=("n_a_d$i"); done
for i in $(seq 0 4); do outputs+=("n_b_d$i"); done
outputs+=(arm_a_d arm_b_d clear_d lock_d cal_fail_d)
[ ${#inputs[@]} -eq 29 ] && [ ${#outputs[@]} -eq 57 ] || { echo "loop: wrong co-simulation vector widths" >&2; exit 1; }
cosim_in=""
for ((i = 28; i >= 0; i--)); do cosim_in+=" ${inputs[i]}"; done
cosim_out=""
for ((i = 31; i >= 0; i--)); do cosim_out+=" ${outputs[i]}"; done
for ((i = 56; i >= 32; i--)); do cosim_out+=" ${outputs[i]}"; done

# Build the loop deck
deck_body() {
    local stop=$1 ref_pwl=$2 EXTRA=${3:-}
    cat <<EOF
bosun-clock locked loop, $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
EOF
    for block in $BEHAVIOURAL; do echo ".include $ROOT/bench/behav/$block.spice"; done
    local analog=$RUN/bosun_analog.spice
    cp "$ROOT/ip/bosun_analog.spice" "$analog"
    for block in $BEHAVIOURAL; do sed -i -E "s/ ($block)\$/ \1_behav/" "$analog"; done
    echo ".include $analog"
    cat <<EOF

* supplies: the IP, and the bench's own drivers apart
vdd vdd 0 {vdd}
vss vss 0 0

* REF through the reference source's 50 ohm
vref ref_src 0 pwl($ref_pwl)
rref ref_src ref_pin 50

* IP
xip vdd vss ref_pin en_n
+ $(printf 'coarse_n%d ' $(seq 0 5))
+ $(printf 'fine_therm_n%d ' $(seq 0 14))
+ $(printf 'fine_bin_n%d ' $(seq 0 3))
+ $(printf 'kick_slow_n%d ' $(seq 0 7))
+ $(printf 'kick_fast_n%d ' $(seq 0 7))
+ $(printf 'n_a_n%d ' $(seq 0 4)) arm_a_n $(printf 'n_b_n%d ' $(seq 0 4)) arm_b_n
+ clear_n slow fast disagree mismatch refb fb_a fb_b dco_out clk_out bosun_analog

* spine root: 1 mm of met4/met5 and the first spine buffer's input
cspine clk_out 0 250f
* logic inputs, one standard-cell input each
clogic_slow slow 0 3f
clogic_fast fast 0 3f
clogic_dis disagree 0 3f
clogic_ref refb 0 3f
clogic_fba fb_a 0 3f
clogic_fbb fb_b 0 3f
clogic_mismatch mismatch 0 3f

* logic, co-simulated; its outputs reach the bit drivers inverted
aregs [rst_n reg_we $(printf 'reg_addr%d ' $(seq 0 3)) $(printf 'reg_wdata%d ' $(seq 0 15))] regsource
.model regsource d_source input_file="$RUN/regs.txt"
ain [refb slow fast disagree mismatch fb_a fb_b] [ref_d slow_d fast_d disagree_d mismatch_d fb_a_d fb_b_d] sense
.model sense adc_bridge in_low=$HALF in_high=$HALF rise_delay=1e-12 fall_delay=1e-12
acosim [$cosim_in] [$cosim_out] logic
* a sky130hd flop's clock-to-output stands in for the logic's own delay
.model logic d_cosim simulation="$COSIM" delay=400e-12
aout [en_d $(printf 'coarse_d%d ' $(seq 0 5))
+ $(printf 'fine_therm_d%d ' $(seq 0 14))
+ $(printf 'fine_bin_d%d ' $(seq 0 3))
+ $(printf 'kick_slow_d%d ' $(seq 0 7))
+ $(printf 'kick_fast_d%d ' $(seq 0 7))
+ $(printf 'n_a_d%d ' $(seq 0 4)) arm_a_d $(printf 'n_b_d%d ' $(seq 0 4)) arm_b_d clear_d]
+ [en_n $(printf 'coarse_n%d ' $(seq 0 5))
+ $(printf 'fine_therm_n%d ' $(seq 0 14))
+ $(printf 'fine_bin_n%d ' $(seq 0 3))
+ $(printf 'kick_slow_n%d ' $(seq 0 7))
+ $(printf 'kick_fast_n%d ' $(seq 0 7))
+ $(printf 'n_a_n%d ' $(seq 0 4)) arm_a_n $(printf 'n_b_n%d ' $(seq 0 4)) arm_b_n clear_n] flop_out
* a standard-cell flop output, inverted: high level for a 0
.model flop_out dac_bridge out_low=$VDD out_high=0 out_undef=$HALF t_rise=80p t_fall=80p
alock [lock_d] [lock] lock_view
.model lock_view dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.save v(refb) v(fb_a) v(fb_b) v(dco_out) v(lock) v(slow) v(fast) v(disagree) v(mismatch) v(xip.arm_a) v(xip.arm_b) v(xip.early_b) v(xip.late_b) i(vdd)
$EXTRA
* KLU cuts the run by a fifth against the default sparse solver at this size. Device bypass is on
* now that every coarse bottom plate has a DC path. Before that it left the ff -55 C DCO 1.7 ps a
* period fast and drifting, because it skipped the slow charging of the floating plates.
.options method=trap klu bypass=$BYPASS
.control
tran 1p $stop 0 $TMAX
EOF
}

# REF's burst and stream
# 100 steps a DCO cycle; 200 doubles the CPU time (see doc/failures.md for the step's effect on dj_pp_ps)
TMAX=${LOOP_TMAX:-10p}
# device bypass, which LOOP_BYPASS=0 turns off to check what it moves
BYPASS=${LOOP_BYPASS:-1}
[ "$BYPASS" = 0 ] || [ "$BYPASS" = 1 ] || { echo "loop: LOOP_BYPASS must be 0 or 1" >&2; exit 1; }
burst_pwl() {
    # eight 2 ns cycles: rising at 1, 3, ... 15 ns, falling 1 ns later
    local s="0 0"
    for k in 0 1 2 3 4 5 6 7; do
        local r=$((1 + 2 * k))
        s="$s ${r}n 0 ${r}.1n {vdd} $((r + 1))n {vdd} $((r + 1)).1n 0"
    done
    echo "$s"
}
stream_pwl() {
    local t0=$1
    awk -v t0="$t0" -v tref="$TREF" -v n="$((CYCLES + 2))" 'BEGIN {
        for (k = 0; k < n; k++) {
            r = t0 + k * tref
            printf " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", r - 50e-12, r + 50e-12, r + tref / 2 - 50e-12, r + tref / 2 + 50e-12
        }
    }'
}

# Run the deck with REF's burst alone, so the loop is open and the DCO holds its preset codes
calibration_run() {
    local name=$1 stop=$2
    {
        deck_body "$stop" "$(burst_pwl)"
        cat <<EOF
set wr_singlescale
set wr_vecnames
wrdata $RUN/$name.txt v(refb) v(fb_a) v(fb_b) v(dco_out)
quit
.endc
.end
EOF
    } > "$RUN/$name.sp"
    run_deck "$name.sp"
}
half=$HALF
dco_period() {
    "$MEAS" period "$RUN/$1.txt" "v(dco_out)" --level "$half" --from 72e-9 | awk '$1 == "period_mean:" {print $2}'
}

# Find the locked codes in the deck's own conditions
# The DCO-only search runs without the dividers, detectors, bit drivers and this deck's step, which
# moves its frequency by about one kick. One open-loop run of this deck at the search's fine code
# gives the period, and the integral takes the rest at the search's fine step, with its fraction.
# The period is read from 72 ns, nearly 60 ns after the DCO starts. At ss it still falls by 0.35 ps
# (0.7 fine LSB a REF cycle) between 30 ns and 100 ns while its start-up settles, and a period
# read from 30 ns left the locked run slewing.
# A second run at the preset's own whole code takes the fine bank's carries out of the preset. At tt
# the step from fine 159 to 160 is 0.36 ps a period against 0.41 ps for its neighbours, and a preset
# taken across it left the DCO 0.13 LSB fast.
preset_from() {
    awk -v f="$1" -v p="$2" -v t="$TREF" -v n="$N" -v l="$lsb_ps" 'BEGIN {
        step = l * 1e-12 / n
        if (step <= 0) exit 1
        v = int((f + (t / n - p) / step) * 256 + 0.5)
        if (v < 0 || v > 65535) exit 1
        print v, int(v / 256), step
    }'
}
for pass in search whole; do
    echo "loop: calibration run at fine $fine" >&2
    write_regs $((fine * 256))
    calibration_run cal 110n
    period_cal=$(dco_period cal)
    [ -n "$period_cal" ] || { echo "loop: no DCO period in the calibration run" >&2; exit 1; }
    read -r integral idle step_s < <(preset_from "$fine" "$period_cal") \
        || { echo "loop: the fine step is not positive or the code leaves the fine range" >&2; exit 1; }
    echo "loop: DCO period $period_cal s at fine $fine; integral preset to $integral/256" >&2
    [ "$idle" -ne "$fine" ] || break
    [ "$pass" = whole ] || fine=$idle
done
write_regs "$integral"

# Place REF against the first feedback edge after the DCO has settled
# The locked run's DCO idles at the integral's whole part until REF's stream starts, so the feedback
# edge moves from where the calibration run saw it by that code's step over every period since the start.
# The DCO's period still falls by 0.6 ps between 27 and 77 ns at tt, so the stream starts after 72 ns,
# where the calibration period is read. From 36 ns the first cycle ran 5 ps slow against the model.
fb_seen=$("$MEAS" edges "$RUN/cal.txt" "v(fb_a)" --level "$half" --slope rising --from 72e-9 | awk '$1 == "rising_0:" {print $2}')
ref_delay=$("$MEAS" edges "$RUN/cal.txt" "v(refb)" --level "$half" --slope rising --from 0.5e-9 | awk '$1 == "rising_0:" {print $2 - 1.05e-9}')
dco_start=$("$MEAS" edges "$RUN/cal.txt" "v(dco_out)" --level "$half" --slope rising --from 0.5e-9 | awk '$1 == "rising_0:" {print $2}')
[ -n "$fb_seen" ] && [ -n "$ref_delay" ] && [ -n "$dco_start" ] || { echo "loop: calibration found no feedback, REF or DCO edge" >&2; exit 1; }
fb_edge=$(awk -v f="$fb_seen" -v s="$dco_start" -v p="$period_cal" -v d="$((idle - fine))" -v st="$step_s" \
    'BEGIN { printf "%.6e", f + (f - s) / p * d * st }')
t0=$(awk -v f="$fb_edge" -v d="$ref_delay" -v l="$LEAD_PS" 'BEGIN { printf "%.6e", f + l * 1e-12 - d }')
stop=$(awk -v t0="$t0" -v tref="$TREF" -v c="$CYCLES" 'BEGIN { printf "%.6e", t0 + c * tref + tref / 2 }')
echo "loop: first feedback edge $fb_edge s, REF buffer delay $ref_delay s, REF stream from $t0 s" >&2

# Strike one TSPC flip-flop of divider A: bit 0's precharged node, mid-cycle in REF cycle 20
# A double exponential of 10 ps rise and 90 ps fall carries 16.25 mA x 80 ps = 1.3 pC to ground.
t_strike=$(awk -v t0="$t0" -v tref="$TREF" -v k="$STRIKE_CYCLE" 'BEGIN { printf "%.6e", t0 + k * tref + 5e-9 }')
strike="* ion strike, a stimulus outside the IP
istrike xip.xdiva.s0b 0 exp(0 16.25m $t_strike 10p $t_strike 90p)"


echo "loop: locked run, $CYCLES REF cycles, strike at $t_strike s" >&2
window_from=$(awk -v t0="$t0" -v tref="$TREF" -v c="$CYCLES" 'BEGIN { printf "%.6e", t0 + (c - 16) * tref - tref / 4 }')
{
    deck_body "$stop" "$(burst_pwl) $(stream_pwl "$t0")" "$strike"
    cat <<EOF
let arm_a = v(xip.arm_a)
let arm_b = v(xip.arm_b)
let early_b = v(xip.early_b)
let late_b = v(xip.late_b)
meas tran supply_current avg i(vdd) from=$window_from to=$stop
echo "supply_current: \$&supply_current"
set wr_singlescale
set wr_vecnames
wrdata $RUN/loop.txt v(refb) v(fb_a) v(fb_b) v(dco_out) v(lock) v(slow) v(fast) v(disagree) v(mismatch) arm_a arm_b early_b late_b
quit
.endc
.end
EOF
} > "$RUN/loop.sp"
run_deck loop.sp
wait "$blocks_job" || { echo "loop: the model's block runs failed" >&2; exit 1; }

# Figures
lock_out=$("$MEAS" lock "$RUN/loop.txt" "v(refb)" "v(fb_a)" "v(fb_b)" --level "$half" \
    --from "$t0" --cycles 16 --tolerance 100e-12 --ps)
tie_out=$("$MEAS" tie "$RUN/loop.txt" "v(dco_out)" --level "$half" --period "$(awk -v t="$TREF" -v n="$N" 'BEGIN{print t / n}')" \
    --from "$window_from" --to "$stop" --ps)
"$MEAS" phase "$RUN/loop.txt" "v(refb)" "v(fb_a)" --level "$half" --from "$t0" --out "$RUN/phase_a.txt" > /dev/null
"$MEAS" phase "$RUN/loop.txt" "v(refb)" "v(fb_b)" --level "$half" --from "$t0" --out "$RUN/phase_b.txt" > /dev/null
# Find divider B's own switching point from its detector's decisions over the settled run
# Divider B is not struck, so every one of its cycles shows where its detector flips in this deck.
# The strike figures judge divider B's error against it, and the model never reads it.
settled_from=$(awk -v t0="$t0" -v tref="$TREF" 'BEGIN { printf "%.6e", t0 + 15 * tref - tref / 4 }')
switch_out=$("$MEAS" switch "$RUN/loop.txt" "v(refb)" "v(fb_b)" early_b late_b --level "$half" --from "$settled_from" --ps) \
    || { echo "loop: divider B's switching point could not be found" >&2; exit 1; }
echo "$switch_out" | sed 's/^/loop: divider B /' >&2
switch_b=$(awk '$1 == "switch_point_ps:" {print $2}' <<< "$switch_out")
strike_out=$("$MEAS" strike "$RUN/loop.txt" "v(refb)" "v(fb_b)" "v(dco_out)" "v(lock)" "v(slow)" "v(fast)" "v(mismatch)" arm_a arm_b \
    --level "$half" --strike "$t_strike" --dco-period "$(awk -v t="$TREF" -v n="$N" 'BEGIN{print t / n}')" \
    --switch-b "${switch_b}p" --ps) || { echo "loop: the strike could not be measured" >&2; exit 1; }
echo "$strike_out" | sed 's/^/loop: strike /' >&2
held=$(awk '$1 == "lock_held:" {print $2}' <<< "$lock_out")
flag_low=$(awk -v from="$t0" 'NR > 1 && $1 >= from && $6 < 0.5 { n++ } END { print n + 0 }' "$RUN/loop.txt")
dj=$(awk '$1 == "tie_pp_ps:" {print $2}' <<< "$tie_out")
current=$(read_value loop.log supply_current)
[ -n "$held" ] && [ -n "$dj" ] || { echo "loop: a figure could not be measured" >&2; echo "$lock_out $tie_out" >&2; exit 1; }
[ "$flag_low" -eq 0 ] || held=0

# Measure the transistors' settling and locked peak to peak on divider A
dco_period=$(awk -v t="$TREF" -v n="$N" 'BEGIN { print t / n }')
settle_out=$("$MEAS" settle "$RUN/phase_a.txt" --strike-cycle "$STRIKE_CYCLE" --band 30p --last 16 \
    --dco-period "$dco_period" --ps) || { echo "loop: divider A's settling could not be measured" >&2; exit 1; }
echo "$settle_out" | sed 's/^/loop: transistors /' >&2
transistor_settle=$(awk '$1 == "settle_cycles:" {print $2}' <<< "$settle_out")
transistor_pp=$(awk '$1 == "pp_ps:" {print $2}' <<< "$settle_out")
divider_shift=$(awk '$1 == "divider_shift:" {print $2}' <<< "$settle_out")

# Move every band of a model parameter file by $1 seconds, to standard output
shift_bands() {
    awk -v d="$1" '$1 == "band" { printf "band %d %.6e %.6e\n", $2, $3 + d, $4 + d; next } { print }' "$2"
}

# Move the model's bands onto this deck's DCO at the last calibration code
# The block runs drive the DCO alone, whose period differs from this deck's at the same codes by up
# to about 1 ps (0.05 to 0.96 ps at the three corners). Left there, the model locks at another
# fraction of the fine LSB than the transistors, and its delta-sigma pattern and locked peak to peak
# follow that fraction.
anchor=$(awk -v band="$coarse" -v f="$fine" -v p="$period_cal" '$1 == "band" && $2 == band {
    printf "%.6e", p - ($3 + ($4 - $3) * f / 255); found = 1 } END { exit !found }' "$RUN/model_parameters.txt") \
    || { echo "loop: the model's bands lack band $coarse, where the deck was calibrated" >&2; exit 1; }
shift_bands "$anchor" "$RUN/model_parameters.txt" > "$RUN/model_anchored.txt"
echo "loop: the model's bands moved by $(awk -v d="$anchor" 'BEGIN { printf "%.3f", d * 1e12 }') ps onto the deck's DCO at coarse $coarse, fine $fine" >&2

# Show the model's switching points from the block run beside divider B's in this deck
# The model keeps the block run's, so that none of its parameters is fitted on the run it is judged
# against. Divider B's serves only the strike measurement above.
awk -v b="$switch_b" '$1 == "switch_a_s" { a = $3 * 1e12 } $1 == "switch_b_s" { m = $3 * 1e12 }
    END { printf "loop: switching points, block run A %.2f ps and B %.2f ps, divider B in the deck %.2f ps, B block run less deck %.2f ps\n", a, m, b, m - b }' \
    "$RUN/model_anchored.txt" >&2

# Start the model from the transistors' own initial phase error
# The model places REF from its fitted delays, which left its first phase 1.5 to 5.9 ps off the
# deck's at the three corners. A first run at the nominal lag gives that offset, and the phase of
# the first cycle moves one for one with the lag.
deck_first=$(awk 'NR == 2 { printf "%.3f", $2 * 1e12 }' "$RUN/phase_a.txt")
model_first=$("$MODEL" loop "$RUN/model_anchored.txt" --kick-step "$kick_step" --lag "$LEAD_PS" --cycles "$CYCLES" \
    --strike-cycle "$STRIKE_CYCLE" --shift "$divider_shift" 2>&1 > /dev/null | awk '$2 == "cycle" && $3 == 0 { print $6 }')
[ -n "$deck_first" ] && [ -n "$model_first" ] || { echo "loop: no first phase error from the deck or the model" >&2; exit 1; }
model_lag=$(awk -v l="$LEAD_PS" -v m="$model_first" -v d="$deck_first" 'BEGIN { printf "%.3f", l + m - d }')
echo "loop: first phase error $deck_first ps in the transistors and $model_first ps in the model at a $LEAD_PS ps lag; the model runs at $model_lag ps" >&2

# Run the model on the same scenario, with divider A moved as the strike moved it here
if ! "$MODEL" loop "$RUN/model_anchored.txt" --kick-step "$kick_step" --lag "$model_lag" --cycles "$CYCLES" --strike-cycle "$STRIKE_CYCLE" \
    --shift "$divider_shift" > "$RUN/model_loop.out" 2> "$RUN/model_loop.log"; then
    cat "$RUN/model_loop.log" >&2
    echo "loop: the model's run failed" >&2
    exit 1
fi
grep -v ' phase error ' "$RUN/model_loop.log" | sed 's/^model: /loop: model /' >&2
model_settle=$(read_figure model_loop.out settle_cycles)
model_pp=$(read_figure model_loop.out pp_phase_ps)

# Rerun the model with every band moved by -0.1 to +0.1 ps, to show how far the locked peak to
# peak of one 16-cycle window moves with the fine code's delta-sigma carries
for step in $(seq -10 10); do
    shift_bands "${step}e-14" "$RUN/model_anchored.txt" > "$RUN/model_offset.txt"
    "$MODEL" loop "$RUN/model_offset.txt" --kick-step "$kick_step" --lag "$model_lag" --cycles "$CYCLES" --strike-cycle "$STRIKE_CYCLE" \
        --shift "$divider_shift" 2> /dev/null | awk '$1 == "pp_phase_ps" { print $3 }'
done > "$RUN/model_pp_spread.txt"
[ "$(wc -l < "$RUN/model_pp_spread.txt")" -eq 21 ] || { echo "loop: a model run with moved bands failed" >&2; exit 1; }
sort -g "$RUN/model_pp_spread.txt" | awk '{ v[NR] = $1 } END {
    printf "loop: model locked peak to peak with every band moved by -0.1 to +0.1 ps: %.2f to %.2f ps, median %.2f ps\n", v[1], v[NR], v[11] }' >&2

# Compare each figure with the transistors'
mismatch() {
    awk -v m="$1" -v t="$2" 'BEGIN { if (m == "" || !(t > 0)) exit 1; d = m - t; printf "%.1f", 100 * (d < 0 ? -d : d) / t }'
}
settle_mismatch=$(mismatch "$model_settle" "$transistor_settle") \
    || { echo "loop: no settling comparison (model '$model_settle', transistors '$transistor_settle' cycles)" >&2; exit 1; }
pp_mismatch=$(mismatch "$model_pp" "$transistor_pp") \
    || { echo "loop: no peak-to-peak comparison (model '$model_pp', transistors '$transistor_pp' ps)" >&2; exit 1; }
echo "loop: settled at cycle $model_settle in the model and $transistor_settle in the transistors" >&2
echo "loop: locked peak to peak $model_pp ps in the model and $transistor_pp ps in the transistors" >&2
cpu_end=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

echo "lock_held = $held"
echo "dj_pp_ps = $dj"
for figure in strike_unlocked_cycles strike_wrong_sign resync_cycles strike_phase_ps prestrike_wrong_sign; do
    value=$(awk -v f="$figure:" '$1 == f {print $2}' <<< "$strike_out")
    [ -n "$value" ] || { echo "loop: no $figure from the strike measurement" >&2; exit 1; }
    echo "$figure = $value"
done
awk -v i="$current" -v v="$VDD" 'BEGIN { printf "analog_power_mw = %.3f\n", -i * v * 1e3 }'
echo "settle_mismatch_pct = $settle_mismatch"
echo "pp_mismatch_pct = $pp_mismatch"
awk -v a="$cpu_start" -v b="$cpu_end" -v t="$tick" 'BEGIN { printf "loop_cpu_min = %.2f\n", (b - a) / t / 60 }'
echo "loop: $(( (${cpu_end%.*} - ${cpu_start%.*}) / tick )) CPU-s at $CORNER" >&2
