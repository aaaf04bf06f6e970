# Device noise of the DCO and the detectors for the loop model

source bench/dco_lib.sh

MEAS=${MEAS:-build/cmake/meas/bosun-meas}

# Kicks in the impulse-sensitivity run: phases a node, DCO periods between kicks, charge a kick
NOISE_PHASES=16
NOISE_SPACING=4
NOISE_CHARGE=5e-15
NOISE_FIRST_KICK=8e-9

# DCO period at the codes of 1 GHz, set once the codes are found
NOISE_PERIOD=1e-9

# Emit the three kick sources, each a train of 20 ps triangles on one ring node
# Every kick is a third of a phase step later in the cycle than the one before, so each node gets
# NOISE_PHASES phases spread over the cycle. With a scale of 0 the sources keep their breakpoints
# and inject nothing, which gives the reference run the same time steps as the kicked one.
noise_kick_sources() {
    local scale=$1
    awk -v phases="$NOISE_PHASES" -v spacing="$NOISE_SPACING" -v q="$NOISE_CHARGE" -v t0="$NOISE_FIRST_KICK" \
        -v scale="$scale" -v period="$NOISE_PERIOD" 'BEGIN {
        kicks = 3 * phases
        peak = scale * q / 10e-12
        for (node = 1; node <= 3; node++) {
            line = sprintf("Ikick%d 0 xdco.ring%d pwl(0 0", node, node)
            for (j = node - 1; j < kicks; j += 3) {
                t = t0 + j * (spacing + 1 / kicks) * period
                line = line sprintf(" %.6e 0 %.6e %.6e %.6e 0", t - 10e-12, t, peak, t + 10e-12)
            }
            print line ")"
        }
    }'
}

# List the kicks as index, node, time and charge
noise_kick_list() {
    awk -v phases="$NOISE_PHASES" -v spacing="$NOISE_SPACING" -v q="$NOISE_CHARGE" -v t0="$NOISE_FIRST_KICK" \
        -v period="$NOISE_PERIOD" 'BEGIN {
        kicks = 3 * phases
        for (j = 0; j < kicks; j++)
            printf "%d %d %.6e %.6e\n", j, j % 3 + 1, t0 + j * (spacing + 1 / kicks) * period, q
    }'
}

# Write one impulse-sensitivity deck at the codes of 1 GHz, kicked or not
noise_isf_deck() {
    local name=$1 scale=$2 coarse=$3 fine=$4 stop
    stop=$(awk -v p="$NOISE_PHASES" -v s="$NOISE_SPACING" -v t0="$NOISE_FIRST_KICK" -v period="$NOISE_PERIOD" \
        'BEGIN { printf "%.4e", t0 + 3 * p * (s + 1 / (3 * p)) * period + 2 * period }')
    {
        dco_circuit "DCO impulse sensitivity ($name) at $CORNER"
        echo "* kick stimulus, not part of the IP"
        noise_kick_sources "$scale"
        dco_control_begin
        echo "let code = $coarse"
        echo "let fine = $fine"
        dco_apply_codes
        # A kick moves the edges by a few picoseconds, so the tolerance is ten times the default
        cat <<DECK
option reltol=1e-4
save out xdco.ring1 xdco.ring2 xdco.ring3
tran 5p $stop 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata noise_isf_$name.txt v(out) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3)
DECK
        dco_control_end
    } > "$RUN/noise_isf_$name.sp"
}

# Write the DCO noise deck: the ring held at each kick's state, and each kicked node's
# short-circuit noise current and capacitance there
noise_dco_deck() {
    local coarse=$1 fine=$2
    {
        # the enable is held high, because a pulse source sits at its first value in an op
        dco_circuit "DCO noise at states of the cycle at $CORNER" |
            sed 's/^Ven en_source 0 pulse.*/Ven en_source 0 {vdd}/'
        cat <<'DECK'
* ring nodes held by sources at a state of the cycle; each sensed through a noiseless 1 ohm
* transresistance, so v(sense) reads the node's noise current in A per root hertz
Vhold1 xdco.ring1 0 dc 0 ac 0
Vhold2 xdco.ring2 0 dc 0 ac 0
Vhold3 xdco.ring3 0 dc 0 ac 0
Hsense1 sense1 0 Vhold1 1
Hsense2 sense2 0 Vhold2 1
Hsense3 sense3 0 Vhold3 1
DECK
        dco_control_begin
        echo "let code = $coarse"
        echo "let fine = $fine"
        dco_apply_codes
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=10"
        while read -r index node v1 v2 v3; do
            cat <<DECK
alter Vhold1 dc = $v1
alter Vhold2 dc = $v2
alter Vhold3 dc = $v3
alter @vhold$node[acmag] = 1
noise v(sense$node) Vhold$node dec 5 1k 1g
setplot previous
wrdata noise_state_$index.txt onoise_spectrum
destroy all
ac lin 1 1e9 1e9
let capacitance = imag(-i(vhold$node))/(2*pi*1e9)
echo "capacitance: $index \$&capacitance"
destroy all
alter @vhold$node[acmag] = 0
DECK
        done < "$RUN/noise_states.txt"
        dco_control_end
    } > "$RUN/noise_dco.sp"
}

# Run the DCO and detector noise decks and write dco_period_jitter_s and detector_noise_s to
# $RUN/noise_parameters.txt; messages go to standard error under the tag $1
noise_parameters() {
    local tag=$1 codes coarse fine shell cpu_start tick
    shell=$BASHPID
    cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$shell/stat)
    tick=$(getconf CLK_TCK)

    # Find the codes of 1 GHz
    codes=$(bash bench/dco_codes.sh 1000) || { echo "$tag: no DCO codes for 1 GHz" >&2; exit 1; }
    coarse=$(awk '$1 == "coarse:" { print $2 }' <<< "$codes")
    fine=$(awk '$1 == "fine:" { print $2 }' <<< "$codes")
    [ -n "$coarse" ] && [ -n "$fine" ] || { echo "$tag: the code search printed no codes" >&2; exit 1; }
    NOISE_PERIOD=$(read_value dco_codes.log period_s)

    # Run the kicked and reference transients side by side
    echo "$tag: $((3 * NOISE_PHASES)) charge kicks of $NOISE_CHARGE C on the ring at coarse $coarse, fine $fine" >&2
    noise_kick_list > "$RUN/noise_kicks.txt"
    noise_isf_deck kicked 1 "$coarse" "$fine"
    noise_isf_deck reference 0 "$coarse" "$fine"
    run_deck noise_isf_kicked.sp &
    local kicked_job=$!
    run_deck noise_isf_reference.sp
    wait "$kicked_job" || { echo "$tag: the kicked transient failed" >&2; exit 1; }

    # Measure each kick's phase shift and the ring's state at it
    "$MEAS" isf "$RUN/noise_isf_kicked.txt" "$RUN/noise_isf_reference.txt" "$RUN/noise_kicks.txt" \
        --level "$(awk -v v="$VDD" 'BEGIN { print v / 2 }')" --out "$RUN/noise_isf.txt" \
        --states "$RUN/noise_states.txt" > "$RUN/noise_isf.result" \
        || { echo "$tag: the impulse sensitivity measurement failed" >&2; exit 1; }

    # Find each node's noise current at every kicked state
    echo "$tag: .noise of the ring at $((3 * NOISE_PHASES)) states of the cycle" >&2
    noise_dco_deck "$coarse" "$fine"
    run_deck noise_dco.sp
    local index
    for index in $(awk '{ print $1 }' "$RUN/noise_states.txt"); do
        [ -s "$RUN/noise_state_$index.txt" ] || { echo "$tag: no noise spectrum for state $index" >&2; exit 1; }
    done
    awk '$1 == "capacitance:" { print $2, $3 }' "$RUN/noise_dco.log" > "$RUN/noise_capacitance.txt"
    [ "$(wc -l < "$RUN/noise_capacitance.txt")" -eq "$(wc -l < "$RUN/noise_states.txt")" ] \
        || { echo "$tag: a node capacitance is missing" >&2; exit 1; }

    # Combine sensitivity and noise into phase noise and period jitter
    "$MEAS" phase-noise "$RUN/noise_isf.txt" "$RUN/noise_capacitance.txt" "$RUN" --vdd "$VDD" \
        --period "$(read_value noise_isf.result period)" --spectrum "$RUN/noise_dco_phase.txt" \
        --kicks "$RUN/noise_gamma.txt" > "$RUN/noise_dco.result" \
        || { echo "$tag: the phase noise estimate failed" >&2; exit 1; }
    sed "s/^/$tag: DCO /" "$RUN/noise_dco.result" >&2

    noise_detector "$tag"

    local jitter detector
    jitter=$(read_value noise_dco.result period_jitter)
    detector=$(read_value noise_detector.result detector_noise)
    {
        echo "# DCO and detector noise, estimates from simulated sensitivities and .noise at $CORNER (schematic)"
        echo "dco_period_jitter_s = $jitter"
        echo "detector_noise_s = $detector"
    } > "$RUN/noise_parameters.txt"
    local cpu_end
    cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$shell/stat)
    echo "$tag: noise runs $(( (cpu_end - cpu_start) / tick )) CPU-s at $CORNER" >&2
}

# Run the detector decks and write the detector's timing noise to noise_detector.result
# The input-referred noise is averaged over the pair's integration window, whose power response
# is taken as 1 / (1 + (pi f T)^2) (the same noise bandwidth as a T-long boxcar), from 10 kHz up,
# where the loop stops tracking. The REF buffer's own noise is left out, because it moves both
# detectors' sampling edges alike.
noise_detector() {
    local tag=$1 crossing window slope
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$ROOT/bench/load_inverter.spice\""
    } > "$RUN/noise_cells.inc"

    # Find the input-referred noise at the split's crossing
    cp bench/detector_noise.sp "$RUN/noise_detector.sp"
    run_deck noise_detector.sp
    crossing=$(read_value noise_detector.log crossing_v)
    [ -s "$RUN/noise_detector_input.txt" ] || { echo "$tag: no detector noise spectrum" >&2; exit 1; }

    # Measure the integration window and the feedback edge's slope at that level
    echo ".param level=$crossing" > "$RUN/noise_level.inc"
    cp bench/detector_edge.sp "$RUN/noise_detector_edge.sp"
    run_deck noise_detector_edge.sp
    window=$(read_value noise_detector_edge.log window_s)
    slope=$(read_value noise_detector_edge.log slope_v_s)

    # Integrate the noise over the window's response and refer it to time
    awk -v window="$window" -v slope="$slope" -v crossing="$crossing" '
        NR == 1 { next }
        NF != 2 || $1 + 0 <= 0 { bad = 1; next }
        {
            f = $1; s = $2 * $2 / (1 + (3.14159265358979 * f * window)^2)
            if (n > 0) total += (f - f_last) * (s + s_last) / 2
            f_last = f; s_last = s; n++
        }
        END {
            if (bad || n < 20 || !(window > 0) || !(slope > 0)) exit 1
            sigma = sqrt(total)
            printf "detector_noise: %.6e\n", sigma / slope
            printf "input_noise_v: %.6e\ncrossing_v: %s\nwindow_s: %s\nslope_v_s: %s\n", sigma, crossing, window, slope
        }' "$RUN/noise_detector_input.txt" > "$RUN/noise_detector.result" \
        || { echo "$tag: the detector noise spectrum or edge is unusable (window $window s, slope $slope V/s)" >&2; exit 1; }
    awk '{ printf "'"$tag"': detector %s %s\n", $1, $2 }' "$RUN/noise_detector.result" >&2
}
