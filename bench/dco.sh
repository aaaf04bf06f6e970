#!/usr/bin/env bash
# DCO bands, kick gain and code change

source bench/lib.sh
source bench/dco_lib.sh

DECK=dco_sweep.sp
LOG=dco_sweep.log
TABLE=rtl/bosun_kick_table.svh
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# Read the kick table's reset values and the constants that pick its group
table_hex=$(kick_constant KICK_TABLE_RESET | sed "s/^32'h//" | tr -d _) || true
if ! [[ "$table_hex" =~ ^[0-9A-Fa-f]{8}$ ]]; then
    echo "dco: no 32-bit KICK_TABLE_RESET in $TABLE" >&2
    exit 1
fi
table_units=()
for entry in 0 1 2 3 4 5 6 7; do
    units=$(( (16#$table_hex >> (4 * entry)) & 15 ))
    # Entries are in quarter units. The 12K boost of the largest entry (180 codes) fits in a kick
    # half, and 32K of an entry above 7 clips at 255 codes, which the acquisition gear allows.
    if [ "$units" -lt 1 ] || [ "$units" -gt 15 ]; then
        echo "dco: kick table entry $entry is $units quarter units, outside 1 to 15" >&2
        exit 1
    fi
    table_units+=("$units")
done
load_offset=$(kick_constant KICK_LOAD_OFFSET)
group_shift=$(kick_constant KICK_GROUP_SHIFT)
carry_excess=$(kick_carry_excess)
if ! [[ "$load_offset" =~ ^[0-9]+$ && "$group_shift" =~ ^[0-9]+$ && "$carry_excess" =~ ^([0-9]+:){5}[0-9]+$ ]]; then
    echo "dco: no KICK_LOAD_OFFSET, KICK_GROUP_SHIFT or six KICK_CARRY_EXCESS values in $TABLE" >&2
    exit 1
fi
echo "dco: kick table ${table_units[*]} quarter units for load groups 0 to 7, group (load + $load_offset) >> $group_shift, carry excess $carry_excess LSB" >&2

# Runs that weigh the light kick bits, as name, kick_slow and kick_fast
WEIGHT_RUNS="hold:0:255 slow1:1:255 slow2:2:255 slow3:3:255 slow4:4:255 slow8:8:255 slow127:127:255
    slow128:128:255 slow255:255:255 fast254:0:254 fast253:0:253 fast251:0:251 fast247:0:247 fast0:0:0"

# Write the deck
{
    dco_circuit "DCO band sweep at $CORNER"
    dco_control_begin 1e-9

    # probe the top code once to size the runs
    dco_measure

    # sweep every coarse code at both ends of the fine bank, and pick the band that holds 1 GHz
    dco_sweep_bands code_1g

    # measure the fine gain from a 128-LSB step in the middle of the bank
    echo "let fine = 64"
    echo "let tp = 1.2e-9"
    dco_measure
    echo "let period_64 = per"
    echo "let fine = 192"
    dco_measure
    echo "let period_192 = per"
    echo "let lsb = (period_192 - period_64)/128"
    echo 'echo "fine_lsb_s: $&lsb"'

    # find the fine code for 1 GHz and refine it once from the measured period
    echo "let fine = floor(64 + (1e-9 - period_64)/lsb + 0.5)"
    echo "let fine = fine*(fine ge 0) - (fine gt 255)*(fine - 255)"
    echo "let tp = period_192*1.1"
    dco_measure
    echo "let fine = floor(fine + (1e-9 - per)/lsb + 0.5)"
    echo "let fine = fine*(fine ge 0) - (fine gt 255)*(fine - 255)"
    dco_measure
    echo "let period_1g = per"
    echo 'echo "fine_1g: $&fine"'
    echo 'echo "period_1g_s: $&per"'
    echo 'echo "power_1g_w: $&pwr"'

    # weigh bits 0 to 3 and full scale of each half, and the carries into bits 2 and 7
    for run in $WEIGHT_RUNS; do
        IFS=: read -r name slow fast <<< "$run"
        echo "let kick_slow = $slow"
        echo "let kick_fast = $fast"
        dco_weigh
        echo "let weight_$name = per"
        echo "print weight_$name"
    done
    echo "let kick_slow = 0"
    echo "let kick_fast = 255"
    echo 'echo "start_max_s: $&t_start_max"'
    dco_control_end
} > "$RUN/$DECK"

echo "dco: sweeping 64 coarse codes at fine 0 and 255 at $CORNER" >&2
run_deck "$DECK"

# Collect the sweep and check it
awk '$1 == "sweep:" { print $2 + 0, $3, $4 }' "$RUN/$LOG" > "$RUN/dco_sweep.txt"
rows=$(wc -l < "$RUN/dco_sweep.txt")
if [ "$rows" -ne 128 ]; then
    echo "dco: the sweep gave $rows of 128 periods" >&2
    exit 1
fi
awk 'BEGIN { print "code,fine,f_mhz" } { printf "%d,%d,%.3f\n", $1, $2, 1e-6 / $3 }' \
    "$RUN/dco_sweep.txt" > "$RUN/dco_sweep.csv"

code_1g=$(read_value "$LOG" code_1g)
fine_1g=$(read_value "$LOG" fine_1g)
lsb_s=$(read_value "$LOG" fine_lsb_s)
period_1g=$(read_value "$LOG" period_1g_s)
power_w=$(read_value "$LOG" power_1g_w)
start_max=$(read_value "$LOG" start_max_s)
weights=()
for run in $WEIGHT_RUNS; do
    weights+=("${run%%:*}=$(read_figure "$LOG" "weight_${run%%:*}")")
done
if ! [[ "$code_1g" =~ ^[0-9]+$ ]] || [ "$code_1g" -gt 63 ]; then
    echo "dco: code_1g $code_1g is not a coarse code" >&2
    exit 1
fi

# Weigh bits 0 to 3 of each half as fractions of its full scale, and check the carries
# The table's entries use bits 0 to 3 only. Bits 0 and 1 are also printed in quarter units, taking
# bit 2 as 4.
weighed=$(printf '%s\n' "${weights[@]}" | awk -F= '
    { p[$1] = $2 }
    END {
        if (length(p) != 14) { print "dco: the weighing runs gave " length(p) " of 14 periods" > "/dev/stderr"; exit 1 }
        for (name in p) if (p[name] <= 0) { print "dco: weighing run " name " has no period" > "/dev/stderr"; exit 1 }
        full_s = p["slow255"] - p["hold"]
        full_f = p["hold"] - p["fast0"]
        split("1 2 4 8", code, " ")
        for (i = 1; i <= 4; i++) {
            slow[i] = p["slow" code[i]] - p["hold"]
            fast[i] = p["hold"] - p["fast" (255 - code[i])]
        }
        if (slow[3] <= 0 || fast[3] <= 0 || full_s <= 0 || full_f <= 0) {
            print "dco: kick bit 2 or full scale does not move the period" > "/dev/stderr"; exit 1
        }
        printf "%.6f:%.6f:%.6f:%.6f %.6f:%.6f:%.6f:%.6f %.6e\n", slow[1] / full_s, slow[2] / full_s, slow[3] / full_s, \
            slow[4] / full_s, fast[1] / full_f, fast[2] / full_f, fast[3] / full_f, fast[4] / full_f, full_s
        printf "dco: kick bits 0 to 3 are %.4f, %.4f, %.4f and %.4f ps a period slow, full scale %.3f ps\n", \
            slow[1] * 1e12, slow[2] * 1e12, slow[3] * 1e12, slow[4] * 1e12, full_s * 1e12 > "/dev/stderr"
        printf "dco: kick bits 0 to 3 are %.4f, %.4f, %.4f and %.4f ps a period fast, full scale %.3f ps\n", \
            fast[1] * 1e12, fast[2] * 1e12, fast[3] * 1e12, fast[4] * 1e12, full_f * 1e12 > "/dev/stderr"
        printf "dco: kick bits 0 and 1 weigh %.3f and %.3f quarter units slow, %.3f and %.3f fast\n", \
            4 * slow[1] / slow[3], 4 * slow[2] / slow[3], 4 * fast[1] / fast[3], 4 * fast[2] / fast[3] > "/dev/stderr"
        printf "dco: slow code 3 weighs %.3f quarter units, bits 0 and 1 apart %.3f\n", 4 * (p["slow3"] - p["hold"]) / slow[3], \
            4 * (slow[1] + slow[2]) / slow[3] > "/dev/stderr"
        bad = 0
        split("3:4 127:128", carries, " ")
        for (i = 1; i <= 2; i++) {
            split(carries[i], pair, ":")
            step = p["slow" pair[2]] - p["slow" pair[1]]
            printf "dco: kick carry %d to %d adds %.4f ps a period\n", pair[1], pair[2], step * 1e12 > "/dev/stderr"
            if (step <= 0) { printf "dco: kick code %d is not slower than %d\n", pair[2], pair[1] > "/dev/stderr"; bad = 1 }
        }
        exit bad
    }') || { echo "dco: the kick bits fail a check above" >&2; exit 1; }
read -r fractions_slow fractions_fast full_slow <<< "$weighed"
if [ -z "${full_slow:-}" ]; then
    echo "dco: the kick bits could not be weighed" >&2
    exit 1
fi
echo "dco: each weighing run averages $DCO_WEIGH_CYCLES periods at $DCO_WEIGH_STEPS steps a cycle" >&2

# Sum the weighed fractions of full scale that a code's bits 0 to 3 carry
KICK_SHARE='
    function share(code, bits,    i, sum) {
        sum = 0
        for (i = 0; i < 4; i++) if (int(code / 2 ^ i) % 2) sum += bits[i + 1]
        return sum
    }'

# Pick the table group as the logic does, from the step that a fine search learns at the boundary
# above band low, the target period and the fine code. The step is whole codes of the slower band,
# less the carry excess of the lower band's trailing ones, and the sweep array p holds each band's
# periods at fine 0 and 255.
KICK_GROUP='
    function fine_at(band, period) { return 255 * (period - p[band, 0]) / (p[band, 255] - p[band, 0]) }
    function learned_step(low, period,    ones, excess) {
        for (ones = 0; ones < 5 && int(low / 2 ^ ones) % 2; ones++) ;
        split(carry, excess, ":")
        return int(fine_at(low, period) - fine_at(low + 1, period) + 0.5) - excess[ones + 1]
    }
    function kick_group(band, fine, step,    group) {
        group = int((band * step + fine + offset) / 2 ^ shift)
        return group > 7 ? 7 : group
    }'

# Print the band figures and check monotonicity
awk -v code_1g="$code_1g" -v fine_1g="$fine_1g" -v lsb="$lsb_s" -v p1g="$period_1g" \
    -v pw="$power_w" -v full="$full_slow" -v start="$start_max" -v table="${table_units[*]}" \
    -v carry="$carry_excess" -v offset="$load_offset" -v shift="$group_shift" \
    -v slow_bits="$fractions_slow" -v fast_bits="$fractions_fast" "$KICK_SHARE$KICK_GROUP"'
    { f[$1, $2] = 1e-6 / $3; p[$1, $2] = $3 }
    END {
        split(table, units, " ")
        k_group = kick_group(code_1g, fine_1g, learned_step(code_1g < 63 ? code_1g : 62, 1e-9))
        k_units = units[k_group + 1]
        bad = 0
        for (k = 0; k < 64; k++) {
            if (f[k, 255] >= f[k, 0]) { printf "dco: fine bank not slower at code %d\n", k > "/dev/stderr"; bad = 1 }
            if (k > 0 && f[k, 0] >= f[k - 1, 0]) { printf "dco: code %d not slower than %d at fine 0\n", k, k - 1 > "/dev/stderr"; bad = 1 }
            if (k > 0 && f[k, 255] >= f[k - 1, 255]) { printf "dco: code %d not slower than %d at fine 255\n", k, k - 1 > "/dev/stderr"; bad = 1 }
        }
        steps = ""
        for (k = 0; k < 63; k++) {
            s = (f[k, 0] - f[k, 255]) / (f[k, 0] - f[k + 1, 0])
            if (steps == "" || s < steps) { steps = s; narrow = k }
        }
        printf "dco: fine range at least %.2f coarse steps (code %d)\n", steps, narrow > "/dev/stderr"
        overlap = ""
        for (k = 0; k < 63; k++) {
            if (f[k + 1, 255] > 1000 || f[k + 1, 0] < 500) continue
            o = (f[k + 1, 0] - f[k, 255]) / (f[k, 0] - f[k, 255])
            if (overlap == "" || o < overlap) { overlap = o; worst = k }
        }
        if (overlap == "") { print "dco: no band reaches into 500-1000 MHz" > "/dev/stderr"; exit 1 }
        if (code_1g < 0) exit 1
        printf "dco: least overlap between codes %d and %d; 1 GHz at code %d fine %d (%.2f MHz)\n", \
            worst, worst + 1, code_1g, fine_1g, 1e-6 / p1g > "/dev/stderr"
        printf "dco: start-up within %.2f ns of en\n", start * 1e9 > "/dev/stderr"
        printf "f_low_mhz = %.2f\n", f[63, 255]
        printf "f_high_mhz = %.2f\n", f[0, 0]
        printf "overlap_min = %.4f\n", overlap
        printf "fine_lsb_ps = %.3f\n", 20 * lsb * 1e12
        unit = 20 * full / 255 * 1e12
        split(slow_bits, rs, ":")
        split(fast_bits, rf, ":")
        k_1g = share(k_units, rs) * 20 * full * 1e12
        printf "kick_unit_ps = %.4f\n", unit
        printf "kick_bit0_slow_q = %.3f\nkick_bit1_slow_q = %.3f\n", 4 * rs[1] / rs[3], 4 * rs[2] / rs[3]
        printf "kick_bit0_fast_q = %.3f\nkick_bit1_fast_q = %.3f\n", 4 * rf[1] / rf[3], 4 * rf[2] / rf[3]
        printf "code_1g = %d\n", code_1g
        printf "fine_1g = %d\n", fine_1g
        printf "power_1g_mw = %.3f\n", pw * 1e3
        printf "k_table_units = %d\n", k_units
        printf "k_table_ps = %.3f\n", k_1g
        printf "dco: kick table entry %d gives %d quarter units, %.2f ps per REF cycle at 1 GHz\n", \
            k_group, k_units, k_1g > "/dev/stderr"
        if (unit > 5) { print "dco: kick unit above 5 ps per REF cycle" > "/dev/stderr"; bad = 1 }
        # Above 4 ps the 10 ps tone takes the loop bandwidth past 5 MHz. Below 2 ps the 200K that
        # a boost pulls in before lock is lost falls under 400 ps, too close to the 300 ps start.
        if (k_1g < 2 || k_1g > 4) {
            print "dco: the kick table gives K outside 2 to 4 ps per REF cycle at 1 GHz" > "/dev/stderr"; bad = 1
        }
        if (bad) exit 2
    }' "$RUN/dco_sweep.txt" || { echo "dco: the DCO fails a check above" >&2; exit 1; }

# Find every band whose fine range holds 50 x N MHz for N = 10 to 20, and the fine code for it
# The fine code is interpolated in period between the band's ends, which is within a few codes.
awk '{ period[$1, $2] = $3 }
    END {
        for (n = 10; n <= 20; n++) {
            target = 1e-6 / (50 * n)
            for (k = 0; k < 64; k++)
                if (period[k, 0] <= target && period[k, 255] >= target)
                    printf "%d %d %d %.6e\n", n, k, int(255 * (target - period[k, 0]) / (period[k, 255] - period[k, 0]) + 0.5), target
        }
    }' "$RUN/dco_sweep.txt" > "$RUN/dco_kick_cases.txt"
if [ ! -s "$RUN/dco_kick_cases.txt" ]; then
    echo "dco: no band holds any of 500 to 1000 MHz" >&2
    exit 1
fi

# Measure both kick halves at every case
# The three runs of a case share one time step. A step that follows each run's own period moves
# the period by a few tenths of a picosecond, which made the fast half look up to 10 % larger. Six
# cycles a run are enough for a full-scale step.
cases=$(wc -l < "$RUN/dco_kick_cases.txt")
{
    dco_circuit "DCO kick units at $CORNER"
    dco_control_begin
    DCO_CYCLES=6
    while read -r n band fine target; do
        echo "let code = $band"
        echo "let fine = $fine"
        for run in hold slow fast; do
            echo "let tp = $(awk -v t="$target" 'BEGIN { print 1.1 * t }')"
            case $run in
                hold) echo "let kick_slow = 0"; echo "let kick_fast = 255" ;;
                slow) echo "let kick_slow = 255" ;;
                fast) echo "let kick_slow = 0"; echo "let kick_fast = 0" ;;
            esac
            dco_measure
            echo "let period_$run = per"
        done
        echo "let slow_unit = (period_slow - period_hold)/255"
        echo "let fast_unit = (period_hold - period_fast)/255"
        echo "echo \"kick_case: $n $band $fine \$&period_hold \$&slow_unit \$&fast_unit\""
    done < "$RUN/dco_kick_cases.txt"
    DCO_CYCLES=10
    dco_control_end
} > "$RUN/dco_kick.sp"
echo "dco: measuring both kick halves at $cases pairs of N and band at $CORNER" >&2
run_deck dco_kick.sp

# Print K for every case: N times the period change of the table code
# A case's table code moves the period by the case's own full-scale step times the code's share of
# full scale, summed from bits 0 to 3 as weighed in the band of 1 GHz. The large bits lose charge in
# their drivers, so a share taken as code / 255 reads K about 4 % low. The logic can have learned the
# step at either boundary of the band, from a fine search that took the neighbour or from a band
# move, so K is taken at both, and a band at a coarse rail has only the one.
{
    printf '%s\n' "${table_units[@]}" | awk '{ print "units", NR - 1, $1 }'
    awk '{ print "sweep", $1, $2, $3 }' "$RUN/dco_sweep.txt"
    awk '$1 == "kick_case:" { print "case", $2, $3, $4, $5, $6, $7 }' "$RUN/dco_kick.log"
    echo "expect $cases"
} | awk -v slow_bits="$fractions_slow" -v fast_bits="$fractions_fast" -v carry="$carry_excess" \
    -v offset="$load_offset" -v shift="$group_shift" "$KICK_SHARE$KICK_GROUP"'
    BEGIN { split(slow_bits, rs, ":"); split(fast_bits, rf, ":") }
    $1 == "units" { units[$2] = $3 }
    $1 == "sweep" { p[$2, $3] = $4 }
    $1 == "case" { count++; n[count] = $2; band[count] = $3; fine[count] = $4; slow[count] = $6; fast[count] = $7 }
    $1 == "expect" { expected = $2 }
    END {
        if (count != expected) { printf "dco: the kick deck measured %d of %d cases\n", count, expected > "/dev/stderr"; exit 1 }
        print "dco: K from the kick table, ps per REF cycle, at the step learned below and above the band" > "/dev/stderr"
        print "dco:    N  band  fine  step  load  code  slow ps/code  fast ps/code  K slow  K fast" > "/dev/stderr"
        outside = 0
        first = 1
        for (i = 1; i <= count; i++) {
            if (slow[i] <= 0 || fast[i] <= 0) { printf "dco: no K for N = %d at band %d\n", n[i], band[i] > "/dev/stderr"; exit 1 }
            for (low = band[i] - 1; low <= band[i]; low++) {
                if (low < 0 || low > 62) continue
                step = learned_step(low, 1 / (50e6 * n[i]))
                group = kick_group(band[i], fine[i], step)
                s = share(units[group], rs) * n[i] * slow[i] * 255 * 1e12
                f = share(units[group], rf) * n[i] * fast[i] * 255 * 1e12
                flag = (s < 2 || s > 3.5 || f < 2 || f > 3.5) ? "  outside 2 to 3.5" : ""
                if (flag != "") outside++
                printf "dco:   %2d    %2d   %3d   %3d  %4d    %2d     %.5f       %.5f      %.2f    %.2f%s\n", \
                    n[i], band[i], fine[i], step, band[i] * step + fine[i], units[group], slow[i] * 1e12, \
                    fast[i] * 1e12, s, f, flag > "/dev/stderr"
                lowest = (s < f) ? s : f; highest = (s > f) ? s : f
                if (first || lowest < k_min) k_min = lowest
                if (first || highest > k_max) k_max = highest
                first = 0
            }
        }
        printf "kick_k_min_ps = %.3f\nkick_k_max_ps = %.3f\nkick_k_outside = %d\n", k_min, k_max, outside
        if (outside) exit 3
    }' && k_status=0 || k_status=$?
case $k_status in
    0) ;;
    3) echo "dco: the kick table puts K outside 2 to 3.5 ps per REF cycle; the code change check still runs" >&2 ;;
    *) echo "dco: the K table could not be measured" >&2; exit 1 ;;
esac

# Write one code change deck: a fresh segment at code $1, then a step to code $2 at CARRY_AT
# Each window averages 10 periods. The fresh window opens 200 ns after en and the last one 200 ns
# after the change, so that both codes have had the same time to settle. The periods are printed
# in full, because echo keeps only six digits. meas keeps an edge time to 0.1 ps, so a window
# resolves 0.01 ps.
carry_deck() {
    local from=$1 to=$2 half window label
    half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
    dco_carry_circuit "DCO coarse change $from to $to at $CORNER" "$from" "$to" "$CARRY_AT"
    cat <<DECK
.control
set num_threads=1
option numdgt=10
DECK
    carry_levels
    cat <<DECK
save out
tran $CARRY_STEP $CARRY_STOP 0 $CARRY_STEP
DECK
    for window in fresh:200.1e-9 after_20:$(carry_time 20e-9) after_50:$(carry_time 50e-9) \
        after_100:$(carry_time 100e-9) after_200:$(carry_time 200e-9); do
        label=${window%%:*}
        echo "meas tran ${label}_a when v(out)=$half rise=1 td=${window#*:}"
        echo "meas tran ${label}_b when v(out)=$half rise=11 td=${window#*:}"
        echo "let carry_$label = (${label}_b - ${label}_a)/10"
        echo "print carry_$label"
    done
    echo "let carry_fresh_end = fresh_b"
    echo "print carry_fresh_end"
    printf '.endc\n.end\n'
}

# Emit the DC levels of the fine and kick lines: fine 128, kick at hold
carry_levels() {
    local bit level
    for bit in $(seq 0 14); do
        level=0
        if [ "$bit" -lt 8 ]; then level=$VDD; fi
        echo "alter Vfine_therm$bit dc = $level"
    done
    for bit in 0 1 2 3; do echo "alter Vfine_bin$bit dc = 0"; done
    for bit in $(seq 0 7); do
        echo "alter Vkick_slow$bit dc = 0"
        echo "alter Vkick_fast$bit dc = $VDD"
    done
}

# Print CARRY_AT plus an offset in seconds
carry_time() {
    awk -v t="$CARRY_AT" -v d="$1" 'BEGIN { printf "%.6e", t + d }'
}

# Step the coarse code across its largest carry in both directions
# The step is a hundredth of the faster band's period at fine 0, and the run ends 12 slow periods
# after the last window opens.
read -r CARRY_STEP CARRY_STOP < <(awk '$1 == 31 || $1 == 32 {
        if ($2 == 0 && (fast == "" || $3 < fast)) fast = $3
        if ($2 == 255 && $3 > slow) slow = $3
    }
    END { printf "%.4e %.6e\n", fast / 100, 440e-9 + 12 * slow }' "$RUN/dco_sweep.txt")
CARRY_AT=240e-9
for pair in 31:32 32:31; do
    from=${pair%:*}
    to=${pair#*:}
    carry_deck "$from" "$to" > "$RUN/dco_carry_$from.sp"
done
echo "dco: stepping coarse 31 to 32 and 32 to 31 at fine 128 at $CORNER" >&2
run_deck dco_carry_31.sp
run_deck dco_carry_32.sp

# Compare each code 200 ns after the change with its own fresh start
carry_values=()
for from in 31 32; do
    fresh_end=$(read_figure "dco_carry_$from.log" carry_fresh_end)
    if ! awk -v e="$fresh_end" -v t="$CARRY_AT" 'BEGIN { exit !(e < t) }'; then
        echo "dco: the fresh window at code $from runs past the change" >&2
        exit 1
    fi
    for label in fresh after_20 after_50 after_100 after_200; do
        carry_values+=("$(read_figure "dco_carry_$from.log" "carry_$label")")
    done
done
printf '%s\n' "${carry_values[@]}" | awk '
    { period[NR] = $1 }
    END {
        if (NR != 10) { print "dco: the code change runs gave " NR " of 10 periods" > "/dev/stderr"; exit 1 }
        for (i = 1; i <= NR; i++) if (period[i] <= 0) { print "dco: a code change period is not positive" > "/dev/stderr"; exit 1 }
        split("31 32", code)
        worst = 0
        for (run = 1; run <= 2; run++) {
            other = 3 - run
            fresh = period[5 * other - 4]
            line = ""
            for (i = 2; i <= 5; i++) line = line sprintf(" %+.3f", (period[5 * run - 5 + i] - fresh) * 1e12)
            printf "dco: coarse %s to %s, period against a fresh start at %s 20, 50, 100, 200 ns after the change (ps):%s\n", \
                code[run], code[other], code[other], line > "/dev/stderr"
            error = period[5 * run] - fresh
            if (error < 0) error = -error
            if (error > worst) worst = error
        }
        printf "carry_settle_ps = %.4f\n", worst * 1e12
        if (worst * 1e12 > 0.1) { print "dco: the period 200 ns after a coarse change is more than 0.1 ps from a fresh start" > "/dev/stderr"; exit 1 }
    }' || { echo "dco: the code change check fails" >&2; exit 1; }

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "dco: $(( (cpu_end - cpu_start) / $(getconf CLK_TCK) )) CPU-s at $CORNER" >&2

if [ "$k_status" -ne 0 ]; then
    echo "dco: the kick table fails K at some N and band, listed above" >&2
    exit 1
fi
