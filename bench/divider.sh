#!/usr/bin/env bash
# Feedback divider testbench

source bench/lib.sh
source bench/dco_lib.sh

MEAS=${MEAS:-build/cmake/meas/bosun-meas}
DECK=divider.sp
LOG=divider.log
MODULI=(10 11 12 13 14 15 16 17 18 19 20)
# whole output periods counted for each modulus and divider after its restart
PERIODS=2
HALF=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')

[ -e "$MEAS" ] || { echo "divider: $MEAS is missing; run make first" >&2; exit 1; }
cpu_start=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
tick=$(getconf CLK_TCK)

# Find the DCO codes for 1 GHz
echo "divider: searching the DCO codes for 1 GHz at $CORNER" >&2
codes=$(bash bench/dco_codes.sh 1000)
coarse_1g=$(awk '$1 == "coarse:" { print $2 }' <<< "$codes")
fine_1g=$(awk '$1 == "fine:" { print $2 }' <<< "$codes")
[ -n "$coarse_1g" ] && [ -n "$fine_1g" ] || { echo "divider: no DCO codes for 1 GHz" >&2; exit 1; }
echo "divider: 1 GHz at coarse $coarse_1g, fine $fine_1g" >&2

# Emit a PWL source for modulus bit $1, with a 100 ps step at each switch time tsw1..tsw10
# Bits that rise switch first and bits that fall 300 ps later, so that the modulus only passes
# through values above the new one while it changes.
n_source() {
    local bit=$1 k value previous delay
    previous=$(( (MODULI[0] >> bit) & 1 ))
    printf 'Vn%s n%s_source 0 pwl(0 {%s*vdd}' "$bit" "$bit" "$previous"
    for ((k = 1; k < ${#MODULI[@]}; k++)); do
        value=$(( (MODULI[k] >> bit) & 1 ))
        delay=$(( value < previous ? 300 : 0 ))
        printf ' {tsw%d+%dp} {%s*vdd} {tsw%d+%dp} {%s*vdd}' $k $delay "$previous" $k $((delay + 100)) "$value"
        previous=$value
    done
    printf ')\n'
}

# Emit the REF source: one rising edge at each of tref1..tref12, high for thigh
ref_source() {
    local k
    printf 'Vref ref_source 0 pwl(0 0'
    for k in $(seq 1 12); do
        printf '\n+ {tref%d} 0 {tref%d+100p} {vdd} {tref%d+thigh} {vdd} {tref%d+thigh+100p} 0' $k $k $k $k
    done
    printf ')\n'
}

# Emit the lines that move REF edges $1..12 far past the end of any run
ref_idle() {
    local k
    for k in $(seq "$1" 12); do
        echo "alterparam tref$k = $k"
    done
}

# Write the circuit
{
    cat <<EOF
* divider testbench at $CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* The KLU solver and device bypass halve the run time here and move the DCO period by under 0.01 %.
.options method=trap bypass=1 klu

.subckt load_inverter vdd vss a y wn=0.42 wp=0.84
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.param tsw1=1 tsw2=2 tsw3=3 tsw4=4 tsw5=5 tsw6=6 tsw7=7 tsw8=8 tsw9=9 tsw10=10
.param tref1=1 tref2=2 tref3=3 tref4=4 tref5=5 tref6=6 tref7=7 tref8=8 tref9=9 tref10=10
.param tref11=11 tref12=12 thigh=10n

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
    echo
    echo "* REF pin, 100 ps edges through 50 ohm"
    ref_source
    cat <<EOF
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin refb refbuf

* the logic's REF input; the detectors below load REF themselves
Xref_logic vdd vss refb ref_load_logic load_inverter wn=0.65 wp=1

* arm from a logic-like source through 1 kohm
Varm arm_source 0 0
Rarm arm_source arm 1k

Xdiva vdd vss dco_out refb arm n0 n1 n2 n3 n4 fb_a divider
Xdivb vdd vss dco_out refb arm n0 n1 n2 n3 n4 fb_b divider
EOF
    for side in a b; do
        cat <<EOF

* divider $side output: its complement inverter and detector, as in the loop, and the compare input
Xfbinv_$side vdd vss fb_$side fbb_$side fbinv
Xdetector_$side vdd vss refb fb_$side fbb_$side early_$side late_$side detector
Xcompare_$side vdd vss fb_$side compare_$side load_inverter
EOF
    done
} > "$RUN/$DECK"

# Write the control section
# A reset reloads the circuit and its sources, so the code levels and arm are set after each one.
{
    cat <<EOF

.control
set wr_singlescale
set wr_vecnames
setplot const
let vdd_level = $VDD
let half = $HALF
let kick_slow = 0
let kick_fast = 63
let top = 0
let ref_delay = 0
let out_edge = 0
let period = 0

* DCO at its top code, REF idle, arm low
let code = 0
let fine = 0
EOF
    dco_apply_codes
    cat <<EOF
save dco_out
tran 20p 12n
meas tran top_a when v(dco_out)=\$&half rise=3
meas tran top_b when v(dco_out)=\$&half rise=13
let const.top = (top_b - top_a)/10
destroy all
echo "top_period_s: \$&top"

* one span for each modulus: the modulus switches, REF restarts both dividers 1 ns later, and
* the span holds the first edge and PERIODS whole periods after the restart
let t = 1.5n
alterparam tref1 = 2.5n
EOF
    for ((k = 1; k < ${#MODULI[@]}; k++)); do
        echo "let t = t + 3*${MODULI[k-1]}*top + 2.5n"
        echo "alterparam tsw$k = \$&t"
        echo "let edge = t + 1n"
        echo "alterparam tref$((k + 1)) = \$&edge"
    done
    cat <<EOF
let tstop = t + 3*${MODULI[-1]}*top + 2.5n
echo "count_stop_s: \$&tstop"
alterparam thigh = 3n
reset
EOF
    dco_apply_codes
    cat <<EOF
alter Varm dc = $VDD
save dco_out fb_a fb_b
tran 20p \$&tstop
wrdata count.txt v(dco_out) v(fb_a) v(fb_b)
destroy all

* DCO at 1 GHz, modulus 20, arm high; REF's first edge restarts both dividers
let code = $coarse_1g
let fine = $fine_1g
EOF
    for ((k = 1; k < ${#MODULI[@]}; k++)); do
        echo "alterparam tsw$k = $((k * 500))p"
    done
    echo "alterparam tref1 = 3n"
    ref_idle 2
    cat <<EOF
alterparam thigh = 10n
reset
EOF
    dco_apply_codes
    cat <<EOF
alter Varm dc = $VDD
save dco_out fb_a refb
tran 20p 27n
meas tran ref_edge when v(refb)=\$&half rise=1
meas tran out_edge when v(fb_a)=\$&half rise=1 td=10n
meas tran lock_a when v(dco_out)=\$&half rise=4
meas tran lock_b when v(dco_out)=\$&half rise=14
let const.ref_delay = ref_edge - 3.05n
let const.out_edge = out_edge
let const.period = (lock_b - lock_a)/10
destroy all
echo "period_1g_s: \$&period"

* REF's second edge at the detectors on divider A's output edge, as in lock
let t = out_edge - ref_delay - 50p
alterparam tref2 = \$&t
let tstop = out_edge + 21*period
reset
EOF
    dco_apply_codes
    cat <<EOF
alter Varm dc = $VDD
save dco_out fb_a fb_b refb xdiva.ck xdivb.ck
tran 20p \$&tstop
wrdata restart.txt v(dco_out) v(fb_a) v(fb_b) v(refb) v(xdiva.ck) v(xdivb.ck)
echo "restart_stop_s: \$&tstop"
.endc
.end
EOF
} >> "$RUN/$DECK"

echo "divider: every modulus 10-20 at the DCO's top code, then a restart at 1 GHz" >&2
run_deck "$DECK"
top_period=$(read_value "$LOG" top_period_s)
period_1g=$(read_value "$LOG" period_1g_s)
count_stop=$(read_value "$LOG" count_stop_s)
echo "divider: top period $top_period s, 1 GHz period $period_1g s" >&2

# Read the edges
edges() {
    local file=$1 column=$2 slope=$3
    "$MEAS" edges "$RUN/$file" "$column" --level "$HALF" --slope "$slope" |
        awk '$1 ~ /^(rising|falling)_[0-9]+:$/ { print $2 }'
}
edges count.txt "v(dco_out)" rising > "$RUN/count_dco.txt"
for side in a b; do
    edges count.txt "v(fb_$side)" rising > "$RUN/count_rise_$side.txt"
    edges count.txt "v(fb_$side)" falling > "$RUN/count_fall_$side.txt"
    edges restart.txt "v(fb_$side)" rising > "$RUN/restart_out_$side.txt"
    edges restart.txt "v(xdiv$side.ck)" rising > "$RUN/restart_clock_$side.txt"
done
edges restart.txt "v(refb)" rising > "$RUN/restart_ref.txt"

# Count DCO periods in every output period
# Each span starts 2.5 ns after its switch, when both dividers have restarted. A period is
# counted from the DCO edge behind one output edge to the one behind the next, and each divider
# must show PERIODS whole periods in each span, or the missing ones count as errors.
for side in a b; do
    awk -v side=$side -v periods=$PERIODS -v moduli="${MODULI[*]}" -v top="$top_period" \
        -v stop="$count_stop" '
        FILENAME ~ /_dco/ { dco[++ndco] = $1; next }
        FILENAME ~ /_rise_/ { rise[++nrise] = $1; next }
        FILENAME ~ /_fall_/ { fall[++nfall] = $1; next }
        function behind(t,   i, last) {
            last = 0
            for (i = 1; i <= ndco && dco[i] < t; i++)
                last = i
            return last
        }
        END {
            count = split(moduli, n, " ")
            switch = 1.5e-9
            errors = 0
            for (k = 1; k <= count; k++) {
                finish = (k < count) ? switch + 3 * n[k] * top + 2.5e-9 : stop
                m = 0
                for (i = 1; i <= nrise; i++)
                    if (rise[i] > switch + 2.5e-9 && rise[i] < finish)
                        edge[++m] = rise[i]
                good = 0
                for (j = 1; j < m; j++) {
                    cycles = behind(edge[j + 1]) - behind(edge[j])
                    high = -1
                    for (i = 1; i <= nfall; i++)
                        if (fall[i] > edge[j] && fall[i] < edge[j + 1]) { high = fall[i] - edge[j]; break }
                    if (cycles != n[k] || high < 0) {
                        errors++
                        printf "divider: %s, N = %d, a period of %d DCO periods\n", side, n[k], cycles > "/dev/stderr"
                        continue
                    }
                    duty = 100 * high / (edge[j + 1] - edge[j])
                    if (duty_min == "" || duty < duty_min) duty_min = duty
                    if (duty_max == "" || duty > duty_max) duty_max = duty
                    good++
                }
                if (good < periods) {
                    errors += periods - good
                    printf "divider: %s, N = %d, %d whole periods of %d\n", side, n[k], good, periods > "/dev/stderr"
                }
                switch = finish
            }
            printf "errors: %d\n", errors
            if (duty_min != "") printf "duty_min: %.3f\nduty_max: %.3f\n", duty_min, duty_max
        }' "$RUN/count_dco.txt" "$RUN/count_rise_$side.txt" "$RUN/count_fall_$side.txt" > "$RUN/count_$side.result"
done
errors_a=$(read_value count_a.result errors)
errors_b=$(read_value count_b.result errors)
duty_min=$(awk '$1 == "duty_min:" { print $2 }' "$RUN/count_a.result" "$RUN/count_b.result" | sort -g | head -1)
duty_max=$(awk '$1 == "duty_max:" { print $2 }' "$RUN/count_a.result" "$RUN/count_b.result" | sort -g | tail -1)
[ -n "$duty_min" ] && [ -n "$duty_max" ] || { echo "divider: no whole output period to take the duty from" >&2; exit 1; }

# Measure the restart
# REF's first edge restarts both dividers; its second reaches the detectors with divider A's output
# edge, as in lock, and must be captured clear of both clock edges around it at each capture flop.
# After it, divider A's next edge must keep its place and divider B's must fall with it.
restart=$(awk -v period="$period_1g" -v n=20 '
    FILENAME ~ /_ref/ { ref[++nref] = $1; next }
    FILENAME ~ /_out_a/ { a[++na] = $1; next }
    FILENAME ~ /_out_b/ { b[++nb] = $1; next }
    FILENAME ~ /_clock_a/ { ca[++nca] = $1; next }
    FILENAME ~ /_clock_b/ { cb[++ncb] = $1; next }
    function after(list, size, t,   i) {
        for (i = 1; i <= size; i++) if (list[i] > t) return list[i]
        return -1
    }
    function before(list, size, t,   i, last) {
        last = -1
        for (i = 1; i <= size && list[i] < t; i++) last = list[i]
        return last
    }
    function margin(list, size, t,   early, late) {
        early = before(list, size, t); late = after(list, size, t)
        if (early < 0 || late < 0) return -1
        return (t - early < late - t) ? t - early : late - t
    }
    function cycles(dt) { return (dt < 0) ? -int(-dt / period + 0.5) : int(dt / period + 0.5) }
    END {
        if (nref < 2) { print "fail: REF edges missing"; exit }
        first_a = after(a, na, ref[1]); first_b = after(b, nb, ref[1])
        next_a = after(a, na, ref[2] + period); next_b = after(b, nb, ref[2] + period)
        if (first_a < 0 || first_b < 0 || next_a < 0 || next_b < 0) { print "fail: output edges missing"; exit }
        ma = margin(ca, nca, ref[2]); mb = margin(cb, ncb, ref[2])
        if (ma < 0 || mb < 0) { print "fail: clock edges missing"; exit }
        shift = cycles(next_a - first_a) - n
        if (shift < 0) shift = -shift
        offset = cycles(next_b - next_a)
        if (offset < 0) offset = -offset
        if (offset > shift) shift = offset
        printf "margin_ps: %.1f\nshift: %d\nref_to_a_ps: %.1f\n", 1e12 * ((ma < mb) ? ma : mb), shift, 1e12 * (ref[2] - first_a)
    }' "$RUN/restart_ref.txt" "$RUN/restart_out_a.txt" "$RUN/restart_out_b.txt" \
       "$RUN/restart_clock_a.txt" "$RUN/restart_clock_b.txt")
if grep -q '^fail' <<< "$restart"; then
    echo "divider: restart run incomplete ($restart)" >&2
    exit 1
fi
margin=$(awk '$1 == "margin_ps:" { print $2 }' <<< "$restart")
shift_cycles=$(awk '$1 == "shift:" { print $2 }' <<< "$restart")
echo "divider: REF against divider A's edge $(awk '$1 == "ref_to_a_ps:" { print $2 }' <<< "$restart") ps" >&2

cpu_end=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
echo "divider: $(( (cpu_end - cpu_start) / tick )) CPU-s at $CORNER" >&2

echo "count_errors = $((errors_a + errors_b))"
echo "duty_min_pct = $duty_min"
echo "duty_max_pct = $duty_max"
echo "capture_margin_ps = $margin"
echo "restart_shift_cycles = $shift_cycles"
