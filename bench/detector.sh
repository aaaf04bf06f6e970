#!/usr/bin/env bash
# Detector testbench

source bench/lib.sh

# Phase differences in ps, positive when the feedback edge leads REF. The first case only sets
# the latches to a known state, and every case flips them so that each decision shows a delay.
PHASES=(2000 -2000 5 -5 20 -20 200 -200 2000)
COUNT=${#PHASES[@]}
PERIOD=20e-9
FIRST=5e-9
DECK=detector.sp
LOG=detector.log

echo "detector: $COUNT REF cycles at $CORNER" >&2
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# Write the circuit
{
    cat <<EOF
* detector testbench at $CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.options method=trap

.include "$ROOT/bench/load_inverter.spice"

Vdd vdd 0 {vdd}
Vss vss 0 0

* REF pin, 100 ps edges through 50 ohm
Vref ref_source 0 pulse(0 {vdd} $FIRST 125p 125p 9.875n $PERIOD)
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin clk refbuf

* other REF loads: both dividers' restart inputs and the logic's clock input
Xref_divider_a vdd vss clk ref_load_a load_inverter wn=0.84 wp=0.84
Xref_divider_b vdd vss clk ref_load_b load_inverter wn=0.84 wp=0.84
Xref_logic vdd vss clk ref_load_logic load_inverter wn=0.65 wp=1

* divider-like edges from one source, falling where the feedback edge rises
EOF
    printf 'Vfeedback feedback_source 0 pwl(0 {vdd}'
    for ((k = 1; k <= COUNT; k++)); do
        edge=$(awk -v k=$k -v f=$FIRST -v p=$PERIOD 'BEGIN { printf "%.6e", f + (k - 1) * p }')
        printf ' {%s+d%d} {vdd} {%s+d%d+100p} 0 {%s+d%d+7n} 0 {%s+d%d+7.1n} {vdd}' \
            $edge $k $edge $k $edge $k $edge $k
    done
    printf ')\n'

    # Force 2 ps steps around every edge pair that is measured. Without them the 50 % crossings
    # move by up to 0.5 ps from run to run, a tenth of the smallest case.
    echo
    echo '* time points for the phase measurement'
    for ((k = 1; k <= COUNT; k++)); do
        awk -v k=$k -v f=$FIRST -v p=$PERIOD -v ph="${PHASES[k-1]}" 'BEGIN {
            edge = f + (k - 1) * p
            window(edge - 300e-12, edge + 450e-12)
            if (ph > 300 || ph < -300)
                window(edge + 180e-12 - ph * 1e-12 - 150e-12, edge + 180e-12 - ph * 1e-12 + 150e-12)
        }
        function window(start, stop,   t) {
            for (t = start; t <= stop; t += 2e-12)
                printf "%.6e 0\n", t
        }'
    done | sort -g | awk 'BEGIN { printf "Vgrid grid 0 pwl(" } { printf "\n+ %s", $0 } END { print ")" }'
    echo "Rgrid grid 0 1k"

    for ((k = 1; k <= COUNT; k++)); do
        echo ".param d$k=$(awk -v ph="${PHASES[k-1]}" 'BEGIN { printf "%.6e", -ph * 1e-12 }')"
    done

    for side in a b; do
        cat <<EOF

* loop $side: divider output stage (a NAND2 with 2 um devices), its wire, compare input, split
Rfeedback_$side feedback_source stage_in_$side 1k
Xstage_$side vdd vss stage_in_$side in_$side load_inverter wn=1 wp=2
Cwire_$side in_$side 0 10f
Xcompare_$side vdd vss in_$side compare_load_$side load_inverter
Xsplit_$side vdd vss in_$side true_$side complement_$side fbsplit
Xdetector_$side vdd vss clk true_$side complement_$side early_$side late_$side detector
EOF
    done

    cat <<EOF

* sampler, each output on a logic input
Xsampler vdd vss early_a late_a early_b late_b slow fast disagree sampler
Xslow_load vdd vss slow slow_load load_inverter wn=0.65 wp=1
Xfast_load vdd vss fast fast_load load_inverter wn=0.65 wp=1
Xdisagree_load vdd vss disagree disagree_load load_inverter wn=0.65 wp=1
EOF
} > "$RUN/$DECK"

# Write the trim loop
# The phase is taken as the loop takes it, clk's 50 % crossing against the divider output's
# (in_a). A short run over the first two cases gives the common delay of the feedback path,
# then full runs trim each case until it is on target.
{
    cat <<EOF

.control
let half = $VDD / 2
EOF
    for ((k = 1; k <= COUNT; k++)); do
        echo "let target$k = ${PHASES[k-1]}e-12"
        echo "let nominal$k = $(awk -v k=$k -v f=$FIRST -v p=$PERIOD 'BEGIN { printf "%.6e", f + (k - 1) * p }')"
        echo "let shift$k = 0"
    done

    # Vectors made before the first run live in the constant plot, so they outlast every run
    echo "let common = 0"
    echo "let previous_a = 0"
    echo "let previous_b = 0"
    echo "let pass = 1"
    echo "let error = 1"
    echo "let low = 0"
    echo "let high = 0"
    echo "let low_set = 0"
    echo "let high_set = 0"
    echo "let middle = 0"
    echo "let phase = 0"
    echo "let probes = 0"
    echo "let undecided = 0"
    echo "let switch_point = 0"
    echo "let stage = 0"
    echo "let found = 0"
    echo "let top = 0"

    # Keep the largest step off the REF grid: steps that add up exactly to the distance between
    # two breakpoints stop 1e-23 s short of the second one, and ngspice aborts the run.
    cat <<EOF

* common delay from the first two cases
tran 1p 45n 0 47.3p
EOF
    for k in 1 2; do
        cat <<EOF
let start = nominal$k - 5n
meas tran clock_edge when v(clk)=\$&half rise=1 td=\$&start
meas tran feedback_edge when v(in_a)=\$&half rise=1 td=\$&start
let common = common + (clock_edge - feedback_edge - target$k) / 2
EOF
    done
    for ((k = 1; k <= COUNT; k++)); do
        echo "let shift$k = common"
    done

    cat <<EOF

* trim every case
while pass lt 4
EOF
    for ((k = 1; k <= COUNT; k++)); do
        echo "  let offset = shift$k - target$k"
        echo "  alterparam d$k = \$&offset"
    done
    cat <<EOF
  reset
  tran 1p 185n 0 47.3p
  let error = 0
EOF
    for ((k = 1; k <= COUNT; k++)); do
        cat <<EOF
  let start = nominal$k - 5n
  meas tran clock_edge when v(clk)=\$&half rise=1 td=\$&start
  meas tran feedback_edge when v(in_a)=\$&half rise=1 td=\$&start
  let clock$k = clock_edge
  let phase$k = clock_edge - feedback_edge
  let shift$k = shift$k + phase$k - target$k
  if abs(phase$k - target$k) gt error
    let error = abs(phase$k - target$k)
  end
EOF
    done
    cat <<EOF
  echo "trim: pass \$&pass, worst phase error \$&error s"
  if error lt 0.2p
    break
  end
  let pass = pass + 1
end
echo "phase_error_s: \$&error"
let wrong = 0
let worst = 0
EOF
} >> "$RUN/$DECK"

# Write the checks of every case
# Each output must be on its side from 1.5 ns after clk to the next REF edge, through the
# precharge phase, and a decided output must not cross back after its first crossing. A case
# is timed when it and the case before were right, because only then do both outputs cross.
# A wrong case counts as undecided for the whole cycle. The first case starts from an unknown
# latch state, so it is not timed.
for ((k = 1; k <= COUNT; k++)); do
    if [ "${PHASES[k-1]}" -gt 0 ]; then
        decided=early other=late passed=slow blocked=fast
    else
        decided=late other=early passed=fast blocked=slow
    fi
    cat <<EOF

* case $k, ${PHASES[k-1]} ps, $decided expected
let settled = clock$k + 1.5n
let finish = clock$k + 19.5n
meas tran low_a min v(${decided}_a) from=\$&settled to=\$&finish
meas tran high_a max v(${other}_a) from=\$&settled to=\$&finish
meas tran low_b min v(${decided}_b) from=\$&settled to=\$&finish
meas tran high_b max v(${other}_b) from=\$&settled to=\$&finish
meas tran low_s min v($passed) from=\$&settled to=\$&finish
meas tran high_s max v($blocked) from=\$&settled to=\$&finish
meas tran high_d max v(disagree) from=\$&settled to=\$&finish
let bad_a = (low_a lt half) + (high_a gt half)
let bad_b = (low_b lt half) + (high_b gt half)
let bad_s = (low_s lt half) + (high_s gt half) + (high_d gt half)
let delay_a = 0
let delay_b = 0
EOF
    if [ $k -gt 1 ]; then
        for side in a b; do
            cat <<EOF
let timed = (bad_$side eq 0) * (previous_$side eq 0)
if timed gt 0
  let start = clock$k
  meas tran set_$side when v(${decided}_$side)=\$&half rise=1 td=\$&start
  meas tran clear_$side when v(${other}_$side)=\$&half fall=1 td=\$&start
  let after_set = set_$side + 5p
  let after_clear = clear_$side + 5p
  meas tran dip_$side min v(${decided}_$side) from=\$&after_set to=\$&settled
  meas tran bump_$side max v(${other}_$side) from=\$&after_clear to=\$&settled
  let bad_$side = bad_$side + (dip_$side lt half) + (bump_$side gt half)
  let delay_$side = set_$side - clock$k
  if clear_$side - clock$k gt delay_$side
    let delay_$side = clear_$side - clock$k
  end
end
if bad_$side gt 0
  let delay_$side = finish - clock$k
end
if delay_$side gt worst
  let worst = delay_$side
end
EOF
        done
    fi
    cat <<EOF
let wrong = wrong + (bad_a gt 0) + (bad_b gt 0) + (bad_s gt 0)
let previous_a = bad_a
let previous_b = bad_b
let phase_ps = phase$k * 1e12
let delay_a_ps = delay_a * 1e12
let delay_b_ps = delay_b * 1e12
echo "case: ${PHASES[k-1]} \$&phase_ps \$&delay_a_ps \$&delay_b_ps \$&bad_a \$&bad_b \$&bad_s"
EOF
done >> "$RUN/$DECK"
cat >> "$RUN/$DECK" <<EOF

echo "wrong_count: \$&wrong"
echo "worst_delay_s: \$&worst"
EOF

# Write the switching-point search
# The first REF edge is run alone, its feedback edge moved by d1, first to 40 and -40 ps of phase,
# and to 150 and -150 ps if the decision does not flip between those. Each run measures the phase
# it got (REF 50 % against the divider output's 50 %) and the decisions 1.2 ns after REF. The
# bracket around the flip is halved in the set phase until it is under 0.5 ps, and the middle of
# the two phases measured at its ends is the switching point. The detector's kickback moves the
# divider output's crossing by up to about 0.6 ps with the decision, so the measured ends may be
# wider apart than the set ones, and the bench fails if they are 1 ps apart or more. The search
# takes either sense of the flip, so that a reversed detector still gets its switching point and
# is caught by the wrong decisions. Both loops see the same edges, so loop B must decide as loop A
# does in every run.
cat >> "$RUN/$DECK" <<EOF

* switching point
let stage = 0
let found = 0
let probes = 0
while probes lt 24
  let middle = (low_set + high_set) / 2
  if stage eq 0
    let middle = 40p
  end
  if stage eq 1
    let middle = -40p
  end
  if stage eq 2
    let middle = 150p
  end
  if stage eq 3
    let middle = -150p
  end
  let offset = shift1 - middle
  alterparam d1 = \$&offset
  reset
  tran 1p 6.5n 0 47.3p
  meas tran clock_edge when v(clk)=\$&half rise=1
  meas tran feedback_edge when v(in_a)=\$&half rise=1
  meas tran early_a_level find v(early_a) at=6.4n
  meas tran late_a_level find v(late_a) at=6.4n
  meas tran early_b_level find v(early_b) at=6.4n
  meas tran late_b_level find v(late_b) at=6.4n
  let phase = clock_edge - feedback_edge
  let decision = early_a_level gt late_a_level
  let decision_b = early_b_level gt late_b_level
  let unclear = (abs(early_a_level - late_a_level) lt half) + (abs(early_b_level - late_b_level) lt half)
  let undecided = undecided + ((unclear + (decision ne decision_b)) gt 0)
  let probes = probes + 1
  if stage eq 4
    if decision eq top
      let high_set = middle
      let high = phase
    else
      let low_set = middle
      let low = phase
    end
    if high_set - low_set lt 0.5p
      let found = 1
      break
    end
  end
  if stage eq 3
    if decision eq top
      break
    end
    let high_set = -40p
    let high = low
    let low_set = middle
    let low = phase
    let stage = 4
  end
  if stage eq 2
    let stage = 3
    if decision ne top
      let low_set = 40p
      let low = high
      let high_set = middle
      let high = phase
      let top = decision
      let stage = 4
    end
  end
  if stage eq 1
    let low_set = middle
    let low = phase
    let stage = 2
    if decision ne top
      let stage = 4
    end
  end
  if stage eq 0
    let high_set = middle
    let high = phase
    let top = decision
    let stage = 1
  end
end
let undecided = undecided + (found eq 0)
let switch_point = (low + high) / 2
let width = high - low
echo "search: \$&probes runs, bracket \$&width s"
echo "switch_s: \$&switch_point"
echo "undecided: \$&undecided"
.endc
.end
EOF

# Run every case in one simulation
echo "detector: running $DECK" >&2
run_deck "$DECK"
grep '^trim:' "$RUN/$LOG" >&2

# Report each case
echo "detector: target_ps phase_ps delay_a_ps delay_b_ps wrong_a wrong_b wrong_sampler" >&2
awk '$1 == "case:" { $1 = "detector:"; print }' "$RUN/$LOG" >&2
cases=$(awk '$1 == "case:"' "$RUN/$LOG" | wc -l)
if [ "$cases" -ne "$COUNT" ]; then
    echo "detector: $cases of $COUNT cases judged" >&2
    exit 1
fi

# Refuse a run whose phases missed their targets
error=$(read_value "$LOG" phase_error_s)
if awk -v e="$error" 'BEGIN { exit !(e > 0.5e-12) }'; then
    echo "detector: phase trim left an error of $error s" >&2
    exit 1
fi

# Print the figures
wrong=$(read_value "$LOG" wrong_count)
worst=$(read_value "$LOG" worst_delay_s)
if ! awk -v w="$worst" 'BEGIN { exit !(w > 0) }'; then
    echo "detector: no decision delay measured" >&2
    exit 1
fi
echo "wrong_decisions = $(awk -v w="$wrong" 'BEGIN { printf "%d", w }')"
echo "decision_ns = $(awk -v w="$worst" 'BEGIN { printf "%.4f", w * 1e9 }')"

# Print the switching point, positive when the feedback edge leads REF
# A flip outside -150 to 150 ps, or a run left undecided, fails the bench.
grep '^search:' "$RUN/$LOG" >&2
undecided=$(read_value "$LOG" undecided)
switch_point=$(read_value "$LOG" switch_s)
width=$(awk '$1 == "search:" { print $5 }' "$RUN/$LOG")
if ! awk -v u="$undecided" 'BEGIN { exit !(u == 0) }'; then
    echo "detector: $undecided search runs unclear, split between the loops, or with no flip in range" >&2
    exit 1
fi
if ! awk -v w="$width" 'BEGIN { exit !(w != "" && w > 0 && w < 1e-12) }'; then
    echo "detector: switching point not bracketed within 1 ps" >&2
    exit 1
fi
echo "switch_ps = $(awk -v s="$switch_point" 'BEGIN { printf "%.2f", s * 1e12 }')"

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "detector: $(( (cpu_end - cpu_start) / $(getconf CLK_TCK) )) CPU-s at $CORNER" >&2
