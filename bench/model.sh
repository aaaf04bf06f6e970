#!/usr/bin/env bash
# Loop model bench: block fits at the corner, then the model's runs

source bench/lib.sh
source bench/model_lib.sh
source bench/noise_lib.sh

MEAS=${MEAS:-build/cmake/meas/bosun-meas}
MODEL=${MODEL:-build/cmake/model/bosun-model}

for need in "$MEAS" "$MODEL"; do
    [ -e "$need" ] || { echo "model: $need is missing; run make first" >&2; exit 1; }
done
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
tick=$(getconf CLK_TCK)

# Stop any run still in the background when the bench stops early
trap 'kill $(jobs -p) 2> /dev/null || true' EXIT

# Measure the noise beside the block fits, then add it to their parameters
# Each runs in its own subshell, so that each counts only its own CPU time.
noise_parameters model &
noise_job=$!
model_parameters model &
blocks_job=$!
wait "$blocks_job" || { echo "model: the block runs failed" >&2; exit 1; }
wait "$noise_job" || { echo "model: the noise runs failed" >&2; exit 1; }
cat "$RUN/noise_parameters.txt" >> "$RUN/model_parameters.txt"
PARAMETERS=$RUN/model_parameters.txt

# Start one model run in the background
runs=()
jobs_started=()
model_run() {
    local output=$1 name=$2
    shift 2
    "$MODEL" "$name" "$PARAMETERS" "$@" > "$RUN/model_$output.out" 2> "$RUN/model_$output.log" &
    jobs_started+=($!)
    runs+=("$output")
}

# Run every case at every modulus; each run's figure is the worst of its cases
model_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
model_run step step
model_run transfer transfer --seeds 3
model_run locked locked --seeds 3
model_run residual residual
model_run strike strike

# Offset loop B's switching point by up to 15 ps either way. The 10 ps case is the
# specification's pair offset limit, because the pair bench's own figure is not available here.
model_run cold cold --seeds 3 --pair-offset 0 --pair-offset 10 --pair-offset -10 --pair-offset 15 --pair-offset -15
model_run jitter jitter --seed 1 --flicker-corner "$(read_value noise_dco.result flicker_corner_hz)" \
    --spectra "$RUN/model_jitter_spectra.txt"

# Wait for every run, and print their logs in order
failed=0
for k in "${!runs[@]}"; do
    if ! wait "${jobs_started[k]}"; then
        echo "model: the ${runs[k]} run failed" >&2
        failed=1
    fi
    cat "$RUN/model_${runs[k]}.log" >&2
done
[ "$failed" -eq 0 ] || exit 1
model_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

step=$(read_figure model_step.out step_recovery_us)
bandwidth=$(read_figure model_transfer.out bandwidth_mhz)
spur=$(read_figure model_locked.out spur_dbc)
dj=$(read_figure model_locked.out dj_worst_window_ps)
rms=$(read_figure model_locked.out locked_rms_phase_ps)
boosts=$(read_figure model_locked.out locked_boosts)
locked_losses=$(read_figure model_locked.out locked_losses)
kept=$(read_figure model_residual.out residual_lock_kept)
cases=$(read_figure model_residual.out residual_cases)
resync=$(read_figure model_strike.out strike_resync_cycles)
strike_phase=$(read_figure model_strike.out strike_phase_ps)
strike_losses=$(read_figure model_strike.out strike_lock_losses)
cold=$(read_figure model_cold.out cold_lock_us)
rj=$(read_figure model_jitter.out rj_ps)

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "model: model runs $(( (model_end - model_start) / tick )) CPU-s, bench $(( (cpu_end - cpu_start) / tick )) CPU-s at $CORNER" >&2
echo "model: worst DJ over every 16-cycle window of 2100 noiseless locked cycles $dj ps; lock kept for $kept of $cases preset residuals" >&2
echo "model: locked with device noise, worst rms phase error $rms ps, up to $boosts boosts, $locked_losses runs that lost lock" >&2
echo "model: divider A upsets: restart within $resync REF cycles, DCO phase within $strike_phase ps, $strike_losses losses of lock" >&2

echo "cold_lock_us = $cold"
echo "step_recovery_us = $step"
echo "bandwidth_mhz = $bandwidth"
echo "spur_dbc = $spur"
echo "rj_ps = $rj"
