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

# Emit a logic-like source V$1 that starts high and toggles at each of its parameters t$1_1..t$1_$2
# with 50 ps edges; parameters left at their defaults (1 s and later) keep it high through any run
toggle_source() {
    local name=$1 count=$2 k level=1
    printf 'V%s %s_source 0 pwl(0 {vdd}' "$name" "$name"
    for k in $(seq 1 "$count"); do
        printf '\n+ {t%s_%d} {%d*vdd} {t%s_%d+50p} {%d*vdd}' "$name" $k $level "$name" $k $((1 - level))
        level=$((1 - level))
    done
    printf ')\n.param'
    for k in $(seq 1 "$count"); do
        printf ' t%s_%d=%d' "$name" $k $k
    done
    printf '\n'
}

# Emit the compare block's clear: low at first and inverted 500 ps after each REF fall at the source
clear_source() {
    local k level=0
    printf 'Vclear clear_source 0 pwl(0 0'
    for k in $(seq 1 12); do
        printf '\n+ {tref%d+thigh+500p} {%d*vdd} {tref%d+thigh+580p} {%d*vdd}' $k $level $k $((1 - level))
        level=$((1 - level))
    done
    printf ')\n'
}

# Write the circuit
{
    cat <<EOF
* divider testbench at $CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* The KLU solver and device bypass halve the run time here. Bypass moves the DCO period (by 1.7 ps
* at ff -55 C in the loop deck), which the counts and capture margins measured here do not depend on.
.options method=trap bypass=1 klu

.include "$ROOT/bench/load_inverter.spice"

.param tsw1=1 tsw2=2 tsw3=3 tsw4=4 tsw5=5 tsw6=6 tsw7=7 tsw8=8 tsw9=9 tsw10=10
.param tref1=1 tref2=2 tref3=3 tref4=4 tref5=5 tref6=6 tref7=7 tref8=8 tref9=9 tref10=10
.param tref11=11 tref12=12 thigh=10n

EOF
    dco_driven
    cat <<EOF

* the DCO's other load: the divide-by-2 clock input
Xclock_half vdd vss dco_out clock_half load_inverter wn=1 wp=2

* modulus lines from logic-like sources, through 1 kohm into each divider's own lines
EOF
    for bit in 0 1 2 3 4; do
        n_source $bit
        echo "Rn_a$bit n${bit}_source n_a$bit 1k"
        echo "Rn_b$bit n${bit}_source n_b$bit 1k"
    done
    echo
    echo "* REF pin, 100 ps edges through 50 ohm"
    ref_source
    cat <<EOF
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin refb refbuf

* the logic's REF input; the detectors below load REF themselves
Xref_logic vdd vss refb ref_load_logic load_inverter wn=0.65 wp=1

* each divider's arm from its own logic-like source through 1 kohm
EOF
    toggle_source arm_a 7
    toggle_source arm_b 5
    cat <<EOF
Rarm_a arm_a_source arm_a 1k
Rarm_b arm_b_source arm_b 1k

Xdiva vdd vss dco_out refb arm_a n_a0 n_a1 n_a2 n_a3 n_a4 fb_a divider
Xdivb vdd vss dco_out refb arm_b n_b0 n_b1 n_b2 n_b3 n_b4 fb_b divider
EOF
    for side in a b; do
        cat <<EOF

* divider $side output: its true and complement split and detector, as in the loop
Xfbsplit_$side vdd vss fb_$side fbt_$side fbb_$side fbsplit
Xdetector_$side vdd vss refb fbt_$side fbb_$side early_$side late_$side detector
EOF
    done
    cat <<EOF

* compare block on both outputs, clear from a logic-like source through 1 kohm, and the logic's input
EOF
    clear_source
    cat <<EOF
Rclear clear_source clear 1k
Xcompare vdd vss dco_out fb_a fb_b clear mismatch compare
Xmismatch_logic vdd vss mismatch mismatch_load_logic load_inverter
EOF
} > "$RUN/$DECK"

# Write the control section
# A reset reloads the circuit and its sources, so the code levels are set after each one. Both arms
# stay high until the resynchronisation run sets their toggle times.
{
    cat <<EOF

.control
set wr_singlescale
set wr_vecnames
setplot const
let vdd_level = $VDD
let half = $HALF
let kick_slow = 0
let kick_fast = 255
let top = 0
let ref_delay = 0
let out_edge = 0
let period = 0
let ck_edge = 0

* DCO at its top code, REF idle, both arms high
let code = 0
let fine = 0
EOF
    dco_apply_codes
    cat <<EOF
save dco_out
tran 20p 18n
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
save dco_out fb_a fb_b
tran 20p \$&tstop
wrdata count.txt v(dco_out) v(fb_a) v(fb_b)
destroy all

* DCO at 1 GHz, modulus 20, arms high; REF's first edge restarts both dividers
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
save dco_out fb_a refb xdiva.ck
tran 20p 27n
meas tran ref_edge when v(refb)=\$&half rise=1
meas tran out_edge when v(fb_a)=\$&half rise=1 td=10n
meas tran lock_a when v(dco_out)=\$&half rise=4
meas tran lock_b when v(dco_out)=\$&half rise=14
meas tran ck_edge when v(xdiva.ck)=\$&half rise=1 td=10n
let const.ref_delay = ref_edge - 3.05n
let const.out_edge = out_edge
let const.period = (lock_b - lock_a)/10
let const.ck_edge = ck_edge
destroy all
echo "period_1g_s: \$&period"

* resynchronisation run, REF edges at the source
* 1 restarts both dividers; 2 reaches the detectors on divider A's output edge, as in lock, with both
* arms high; 3 brings a 300 ps pulse on arm_a 4 ns later; 4 comes one DCO period late with only
* arm_b high; 5 is back in place, and arm_a rises 5.5 ns after it and is held until REF falls; 6
* restarts both with both arms high; 7 ends the run. Each arm pulse rises 200 ps before a rising
* edge of the capture clock as the run before measured it, so that a short pulse takes exactly one
* clean sample. A pulse that rises closer to that edge only leaves a runt on the clock.
let r2 = out_edge - ref_delay - 50p
let r3 = r2 + 20*period
let r4 = r3 + 21*period
let r5 = r2 + 60*period
let r6 = r2 + 80*period
let r7 = r2 + 100*period
alterparam tref2 = \$&r2
alterparam tref3 = \$&r3
alterparam tref4 = \$&r4
alterparam tref5 = \$&r5
alterparam tref6 = \$&r6
alterparam tref7 = \$&r7
EOF
    ref_idle 8
    cat <<EOF
let glitch = ck_edge + ceil((r3 + ref_delay + 4n - ck_edge)/period)*period - 225p
let held = ck_edge + ceil((r5 + ref_delay + 5.5n - ck_edge)/period)*period - 225p
let t = r2 + 10.5n
alterparam tarm_a_1 = \$&t
alterparam tarm_b_1 = \$&t
alterparam tarm_a_2 = \$&glitch
let t = glitch + 300p
alterparam tarm_a_3 = \$&t
alterparam tarm_a_4 = \$&held
let t = r3 + 10.5n
alterparam tarm_b_2 = \$&t
let t = r4 + 10.5n
alterparam tarm_b_3 = \$&t
let t = r5 + 10.5n
alterparam tarm_a_5 = \$&t
alterparam tarm_b_4 = \$&t
let t = r5 + 12.5n
alterparam tarm_a_6 = \$&t
let t = r6 + 10.5n
alterparam tarm_a_7 = \$&t
alterparam tarm_b_5 = \$&t
let tstop = r7 + 11.5n
reset
EOF
    dco_apply_codes
    cat <<EOF
save dco_out fb_a fb_b refb mismatch xdiva.ck xdivb.ck xcompare.equal xcompare.equal_d
tran 20p \$&tstop
wrdata resync.txt v(dco_out) v(fb_a) v(fb_b) v(refb) v(mismatch) v(xdiva.ck) v(xdivb.ck) v(xcompare.equal) v(xcompare.equal_d)
let glitch_mid = glitch + 25p
let held_mid = held + 25p
echo "glitch_s: \$&glitch_mid"
echo "held_s: \$&held_mid"
echo "resync_stop_s: \$&tstop"
.endc
.end
EOF
} >> "$RUN/$DECK"

echo "divider: every modulus 10-20 at the DCO's top code, then restarts, arm pulses and compare at 1 GHz" >&2
run_deck "$DECK"
top_period=$(read_value "$LOG" top_period_s)
period_1g=$(read_value "$LOG" period_1g_s)
count_stop=$(read_value "$LOG" count_stop_s)
glitch=$(read_value "$LOG" glitch_s)
held=$(read_value "$LOG" held_s)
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
    edges resync.txt "v(fb_$side)" rising > "$RUN/restart_out_$side.txt"
    edges resync.txt "v(fb_$side)" falling > "$RUN/resync_fall_$side.txt"
    edges resync.txt "v(xdiv$side.ck)" rising > "$RUN/restart_clock_$side.txt"
done
edges resync.txt "v(refb)" rising > "$RUN/restart_ref.txt"
edges resync.txt "v(refb)" falling > "$RUN/resync_ref_fall.txt"
edges resync.txt "v(xcompare.equal)" falling > "$RUN/resync_compare_equal.txt"
edges resync.txt "v(xcompare.equal_d)" falling > "$RUN/resync_compare_delayed.txt"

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

# Read the mismatch flag where the logic reads it, at each REF fall
column=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(mismatch)") print i; exit }' "$RUN/resync.txt")
[ -n "$column" ] || { echo "divider: no mismatch column in resync.txt" >&2; exit 1; }
awk -v column="$column" '
    FILENAME ~ /_ref_fall/ { read[++nread] = $1; next }
    FNR > 1 && k <= nread { while (k <= nread && $1 >= read[k]) { print read[k], $column; k++ } }
    BEGIN { k = 1 }' "$RUN/resync_ref_fall.txt" "$RUN/resync.txt" > "$RUN/resync_flag.txt"

# Judge the compare block and the arm filter
# Each read at a REF fall covers the mismatches since the clear pulse that followed the REF fall
# before. A read must be low if the outputs agreed from 1.5 ns before that earlier fall, and high
# if they differed for at least 0.9 DCO period between the end of the clear pulse (three periods
# after the earlier fall, 600 ps of logic and source delay included) and 1.5 ns before the read.
# Other reads are not judged. An arm pulse restarted divider A if A's edges after it leave the
# places that A's own edges before it set, up to the next time A is armed. The compare block's
# margin is its filter delay, from a fall of equal to the fall of its delayed copy, less the
# longest skew, a difference of the outputs shorter than half a DCO period.
resync=$(awk -v period="$period_1g" -v n=20 -v half="$HALF" -v glitch="$glitch" -v held="$held" '
    FILENAME ~ /restart_ref/ { ref[++nref] = $1; next }
    FILENAME ~ /_ref_fall/ { fall[++nfall] = $1; next }
    FILENAME ~ /_flag/ { flag[++nflag] = ($2 > half); next }
    FILENAME ~ /_out_a/ { ev[++nev] = $1; evside[nev] = "a"; evlevel[nev] = 1; next }
    FILENAME ~ /_out_b/ { ev[++nev] = $1; evside[nev] = "b"; evlevel[nev] = 1; next }
    FILENAME ~ /_fall_a/ { ev[++nev] = $1; evside[nev] = "a"; evlevel[nev] = 0; next }
    FILENAME ~ /_fall_b/ { ev[++nev] = $1; evside[nev] = "b"; evlevel[nev] = 0; next }
    FILENAME ~ /compare_equal/ { eq[++neq] = $1; next }
    FILENAME ~ /compare_delayed/ { eqd[++neqd] = $1; next }
    function sort_events(   i, j, t, s, l) {
        for (i = 2; i <= nev; i++) {
            t = ev[i]; s = evside[i]; l = evlevel[i]
            for (j = i - 1; j >= 1 && ev[j] > t; j--) {
                ev[j + 1] = ev[j]; evside[j + 1] = evside[j]; evlevel[j + 1] = evlevel[j]
            }
            ev[j + 1] = t; evside[j + 1] = s; evlevel[j + 1] = l
        }
    }
    function overlap(from, to, longest,   i, a, b) {
        longest = 0
        for (i = 1; i <= nmis; i++) {
            a = (mis_start[i] > from) ? mis_start[i] : from
            b = (mis_end[i] < to) ? mis_end[i] : to
            if (b - a > longest) longest = b - a
        }
        return longest
    }
    function restarted(from, to,   i, m, last_rise, next_fall, nexp, nobs, expect, seen, r) {
        last_rise = -1
        for (i = 1; i <= nev; i++)
            if (evside[i] == "a" && evlevel[i] == 1 && ev[i] < from) last_rise = ev[i]
        next_fall = -1
        for (i = 1; i <= nev; i++)
            if (evside[i] == "a" && evlevel[i] == 0 && ev[i] > last_rise) { next_fall = ev[i]; break }
        if (last_rise < 0 || next_fall < 0) return -1
        nexp = 0
        for (m = 0; m <= 4; m++) {
            if (last_rise + m * n * period > from && last_rise + m * n * period < to) expect[++nexp] = last_rise + m * n * period
            if (next_fall + m * n * period > from && next_fall + m * n * period < to) expect[++nexp] = next_fall + m * n * period
        }
        nobs = 0
        for (i = 1; i <= nev; i++)
            if (evside[i] == "a" && ev[i] > from && ev[i] < to) seen[++nobs] = ev[i]
        if (nobs != nexp) return 1
        for (i = 1; i <= nobs; i++) {
            r = seen[i] - expect[i]
            if (r < 0) r = -r
            if (r > period / 2) return 1
        }
        return 0
    }
    END {
        if (nref < 7 || nfall < 7 || nflag < 7 || neq < 1 || neqd < 1) { print "fail: REF, flag or compare filter edges missing"; exit }
        sort_events()
        level["a"] = -1; level["b"] = -1; nmis = 0; open_at = -1
        for (i = 1; i <= nev; i++) {
            level[evside[i]] = evlevel[i]
            differ = (level["a"] >= 0 && level["b"] >= 0 && level["a"] != level["b"])
            if (differ && open_at < 0) open_at = ev[i]
            if (!differ && open_at >= 0) {
                if (ev[i] - open_at > 100e-12) { mis_start[++nmis] = open_at; mis_end[nmis] = ev[i] }
                open_at = -1
            }
        }
        if (open_at >= 0) { mis_start[++nmis] = open_at; mis_end[nmis] = 1 }
        skew = 0; open_at = -1; level["a"] = -1; level["b"] = -1
        for (i = 1; i <= nev; i++) {
            level[evside[i]] = evlevel[i]
            differ = (level["a"] >= 0 && level["b"] >= 0 && level["a"] != level["b"])
            if (differ && open_at < 0) open_at = ev[i]
            if (!differ && open_at >= 0) {
                if (ev[i] - open_at < period / 2 && ev[i] - open_at > skew) skew = ev[i] - open_at
                open_at = -1
            }
        }
        false_flags = 0; missed = 0; agree = 0; differ_reads = 0
        for (k = 2; k <= 7; k++) {
            if (overlap(fall[k - 1] - 1.5e-9, fall[k]) == 0) {
                agree++
                if (flag[k]) { false_flags++; printf "divider: flag set at REF fall %d with the outputs in agreement\n", k > "/dev/stderr" }
            } else if (overlap(fall[k - 1] + 600e-12 + 3 * period, fall[k] - 1.5e-9) >= 0.9 * period) {
                differ_reads++
                if (!flag[k]) { missed++; printf "divider: mismatch before REF fall %d not flagged\n", k > "/dev/stderr" }
            }
        }
        if (agree < 3 || differ_reads < 2) { printf "fail: %d agreeing and %d differing reads, the run needs 3 and 2\n", agree, differ_reads; exit }
        glitch_restarts = restarted(glitch, held)
        held_restarts = restarted(held, ref[6] + period / 2)
        if (glitch_restarts < 0 || held_restarts < 0) { print "fail: divider A edges missing around an arm pulse"; exit }
        filter = -1
        for (j = 1; j <= neqd; j++) {
            last = -1
            for (i = 1; i <= neq && eq[i] < eqd[j]; i++) last = eq[i]
            if (last >= 0 && (filter < 0 || eqd[j] - last < filter)) filter = eqd[j] - last
        }
        if (filter < 0) { print "fail: no fall of the compare filter follows a fall of its input"; exit }
        printf "false: %d\nmissed: %d\nreads: %d %d\nglitch: %d\nheld: %d\nfilter_ps: %.1f\nskew_ps: %.1f\ncompare_margin_ps: %.1f\n", false_flags, missed, agree, differ_reads, glitch_restarts, held_restarts, 1e12 * filter, 1e12 * skew, 1e12 * (filter - skew)
    }' "$RUN/restart_ref.txt" "$RUN/resync_ref_fall.txt" "$RUN/resync_flag.txt" \
       "$RUN/restart_out_a.txt" "$RUN/restart_out_b.txt" "$RUN/resync_fall_a.txt" "$RUN/resync_fall_b.txt" \
       "$RUN/resync_compare_equal.txt" "$RUN/resync_compare_delayed.txt")
if grep -q '^fail' <<< "$resync"; then
    echo "divider: resynchronisation run incomplete ($resync)" >&2
    exit 1
fi
mismatch_false=$(awk '$1 == "false:" { print $2 }' <<< "$resync")
mismatch_missed=$(awk '$1 == "missed:" { print $2 }' <<< "$resync")
glitch_restarts=$(awk '$1 == "glitch:" { print $2 }' <<< "$resync")
held_restarts=$(awk '$1 == "held:" { print $2 }' <<< "$resync")
compare_margin=$(awk '$1 == "compare_margin_ps:" { print $2 }' <<< "$resync")
echo "divider: $(awk '$1 == "reads:" { print $2 " agreeing and " $3 " differing" }' <<< "$resync") flag reads judged" >&2
echo "divider: the compare block ignores differences shorter than $(awk '$1 == "filter_ps:" { print $2 }' <<< "$resync") ps; the longest skew is $(awk '$1 == "skew_ps:" { print $2 }' <<< "$resync") ps" >&2

# Write the restart deck's circuit: the corner's cells, supplies and the DCO at its top code
{
    echo "* restart deck circuit at $CORNER, written by bench/divider.sh"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$ROOT/bench/load_inverter.spice\""
    echo "Vhalf half_node 0 {vdd/2}"
    dco_driven "{vdd}"
} > "$RUN/restart_circuit.inc"
cp "$ROOT/bench/divider_restart.sp" "$RUN/divider_restart.sp"

# Restart once at every REF phase
phases=$(awk '$1 == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^phase[0-9]+=/) { sub(/^phase[0-9]+=/, "", $i); printf "%s ", $i } }' "$RUN/divider_restart.sp")
echo "divider: restarting at N = 19 and the DCO's top code, REF at $(wc -w <<< "$phases") phases across one period" >&2
run_deck divider_restart.sp
restart_period=$(read_value divider_restart.log restart_period_s)

# Judge every restart and its force pulse
# A restart acts on the clock edge nearest REF or on the one after it, and its first output edge
# must fall n - 1 periods plus the divider's own delay after that edge. REF more than 80 ps ahead
# of the edge must act on it and REF more than 80 ps behind it on the next.
sweep=$("$MEAS" restart "$RUN/restart.txt" "v(refb)" "v(xdiv.ck)" "v(fb)" "v(xdiv.ckn)" "v(xdiv.force)" \
    --level "$HALF" --modulus 19 --period "$restart_period" --restarts "$(wc -w <<< "$phases")" \
    --tolerance 25p --far 80p --ps) || { echo "divider: restart sweep could not be judged" >&2; exit 1; }
sweep_value() {
    local value
    value=$(awk -v k="$1:" '$1 == k { print $2 }' <<< "$sweep")
    [ -n "$value" ] || { echo "divider: no $1 from the restart sweep" >&2; exit 1; }
    echo "$value"
}
k=0
for aim in $phases; do
    k=$((k + 1))
    line=$(awk -v k="restart_$k:" '$1 == k { sub(/^[^ ]+ /, ""); print }' <<< "$sweep")
    [ -n "$line" ] || { echo "divider: restart $k missing from the sweep" >&2; exit 1; }
    printf 'divider: restart %d aimed %+d ps, %s\n' "$k" "$aim" "$line" >&2
done
restart_phase_errors=$(sweep_value errors)
restart_force_min=$(sweep_value peak_min)
restart_force_overlap=$(sweep_value peak_min_overlap_ps)
restart_overlap_min=$(sweep_value overlap_min_ps)
restart_release_min=$(sweep_value release_min_ps)
restart_stray=$(sweep_value stray_max)
echo "divider: $(sweep_value restarts) restart phases, $restart_phase_errors not clean, output $(sweep_value delay_ps) ps after n - 1 periods" >&2
echo "divider: lowest force pulse $restart_force_min V at REF $(sweep_value peak_min_offset_ps) ps, $restart_force_overlap ps over the load" >&2
echo "divider: force at least $restart_overlap_min ps over the load and $restart_release_min ps clear of the next, $restart_stray V at most on an edge that did not act" >&2

cpu_end=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
echo "divider: $(( (cpu_end - cpu_start) / tick )) CPU-s at $CORNER" >&2

echo "count_errors = $((errors_a + errors_b))"
echo "duty_min_pct = $duty_min"
echo "duty_max_pct = $duty_max"
echo "capture_margin_ps = $margin"
echo "restart_shift_cycles = $shift_cycles"
echo "mismatch_false = $mismatch_false"
echo "mismatch_missed = $mismatch_missed"
echo "glitch_restarts = $glitch_restarts"
echo "held_restarts = $held_restarts"
echo "compare_margin_ps = $compare_margin"
echo "restart_phase_errors = $restart_phase_errors"
echo "restart_force_min_v = $restart_force_min"
echo "restart_force_overlap_ps = $restart_force_overlap"
echo "restart_overlap_min_ps = $restart_overlap_min"
echo "restart_release_min_ps = $restart_release_min"
echo "restart_stray_max_v = $restart_stray"

# Fail on a filter or compare fault that no row reads
if [ "$mismatch_false" != 0 ] || [ "$mismatch_missed" != 0 ] || [ "$glitch_restarts" != 0 ] || [ "$held_restarts" != 1 ]; then
    echo "divider: the arm filter or the compare block failed its checks" >&2
    exit 1
fi
