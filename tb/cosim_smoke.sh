#!/usr/bin/env bash
# Co-simulation smoke test
set -euo pipefail
cd "$(dirname "$0")/.."

LIB=$(pwd)/build/cosim/bosun_cosim.so
RUN=build/cosim/smoke
VDD=1.8
PERIOD=20

if [ ! -f "$LIB" ]; then
    echo "cosim_smoke: $LIB is missing, run make cosim" >&2
    exit 1
fi
rm -rf "$RUN"
mkdir -p "$RUN"

# Name the wrapper's pins, vector bit 0 first
inputs=(ref rst_n slow fast disagree mismatch fb_a fb_b reg_we)
for i in 0 1 2 3; do inputs+=("reg_addr$i"); done
for i in $(seq 0 15); do inputs+=("reg_wdata$i"); done

outputs=(dco_en)
for i in $(seq 0 5); do outputs+=("coarse$i"); done
for i in $(seq 0 14); do outputs+=("fine_therm$i"); done
for i in $(seq 0 3); do outputs+=("fine_bin$i"); done
for i in $(seq 0 7); do outputs+=("kick_slow$i"); done
for i in $(seq 0 7); do outputs+=("kick_fast$i"); done
for i in $(seq 0 4); do outputs+=("n_a$i"); done
for i in $(seq 0 4); do outputs+=("n_b$i"); done
outputs+=(arm_a arm_b clear lock cal_fail)

# List d_cosim pins, most significant bit of each vector first
cosim_in=""
for ((i = 28; i >= 0; i--)); do cosim_in+=" d_${inputs[i]}"; done
cosim_out=""
for ((i = 31; i >= 0; i--)); do cosim_out+=" d_${outputs[i]}"; done
for ((i = 56; i >= 32; i--)); do cosim_out+=" d_${outputs[i]}"; done

source_pins=""
for ((i = 1; i <= 28; i++)); do source_pins+=" d_${inputs[i]}"; done
dac_in=""
dac_out=""
for name in "${outputs[@]}"; do
    dac_in+=" d_$name"
    dac_out+=" $name"
done

# Write the input vectors
# A row holds edge, rst_n, slow, fast, disagree, mismatch, fb_a, fb_b, reg_we, reg_addr and
# reg_wdata. It is applied 2 ns after REF rises and captured at REF fall number edge, at 20 ns
# times edge. Divider A stays low through the cold start, so every count reads 0 and the
# search ends in cal_fail.
stimulus=(
    "1 0 0 0 0 0 0 0 0 0 0x0000"
    "3 1 0 0 0 0 0 0 0 0 0x0000"
    "5 1 0 0 0 0 0 0 1 5 0x8765"
    "6 1 0 0 0 0 0 0 1 2 0x002a"
    "7 1 0 0 0 0 0 0 1 3 0x6480"
    "8 1 0 0 0 0 0 0 1 0 0x0053"
    "9 1 0 0 0 0 0 0 0 3 0x0000"
    "10 1 1 0 0 1 1 1 0 3 0x0000"
    "11 1 0 1 0 1 0 0 0 3 0x0000"
    "12 1 0 0 1 1 0 0 0 3 0x0000"
    "13 1 0 0 0 1 0 0 0 3 0x0000"
    "18 1 0 0 0 0 0 0 1 0 0x0037"
    "19 1 0 0 0 0 0 0 0 0 0x0000"
    "20 1 0 0 0 0 0 0 1 0 0x0050"
    "22 1 0 0 0 0 0 0 1 0 0x0051"
    "23 1 0 0 0 0 0 0 0 0 0x0000"
    "720 0 0 0 0 0 0 0 0 0 0x0000"
)
{
    for row in "${stimulus[@]}"; do
        read -r edge rst slow fast disagree mismatch fb_a fb_b we addr data <<< "$row"
        time=$(( PERIOD * edge - 8 ))
        [ "$edge" -eq 1 ] && time=0
        line="${time}ns"
        for bit in $rst $slow $fast $disagree $mismatch $fb_a $fb_b $we; do line+=" ${bit}s"; done
        for ((i = 0; i < 4; i++)); do line+=" $(( (addr >> i) & 1 ))s"; done
        for ((i = 0; i < 16; i++)); do line+=" $(( (data >> i) & 1 ))s"; done
        echo "$line"
    done
} > "$RUN/inputs.txt"

# List the expected outputs
# A row holds edge, dco_en, coarse, fine code, kick_slow, kick_fast, n (both dividers), lock,
# arm (both dividers), clear and cal_fail, checked 6 ns after that REF fall. The warm start
# begins in the boost, so the slow decision at fall 10 and the fast one that ends the boost at
# fall 11 both take 12K of the table's entry 7, which holds 8 (96 of the 255 steps of a kick
# half): band 42 at the reset kick step of 83 LSB and fine 100 is a load of 3586 LSB. In lock the
# fine code stays at 100 and the fraction 1/2 rides on the slow half as 6.25 codes at the reset
# ratio, 7 at every fourth fall from fall 12, under the kicks too. clear toggles at
# every fall from the fifth, once the reset synchroniser has let go. arm rises at the eighth
# consecutive fall with mismatch high (falls 10 to 17) and at no other. A write of N at fall
# 18 drops lock at fall 19 and restarts the search at mid band, and at fall 18 the slow half
# still carries the old fraction, which reaches the offset a cycle after a load. The cold start from fall 22
# waits for the frequency window left running in lock, which ends at fall 89, and then
# spends 82 cycles on each count: coarse 8 is under trial at fall 300, and the recount at
# coarse 0 and fine 0 raises cal_fail near fall 665.
checks=(
    "2 0 32 128 0 255 20 0 0 0 0"
    "8 1 42 100 0 255 20 1 0 0 0"
    "9 1 42 100 6 255 20 1 0 1 0"
    "10 1 42 100 102 255 20 1 0 0 0"
    "11 1 42 100 6 159 20 1 0 1 0"
    "12 1 42 100 7 255 20 1 0 0 0"
    "16 1 42 100 7 255 20 1 0 0 0"
    "17 1 42 100 6 255 20 1 1 1 0"
    "18 1 32 128 6 255 13 1 0 0 0"
    "19 1 32 128 0 255 13 0 0 1 0"
    "21 0 32 128 0 255 20 0 0 1 0"
    "22 1 32 128 0 255 20 0 0 0 0"
    "300 1 8 128 0 255 20 0 0 0 0"
    "700 1 0 0 0 255 20 0 0 0 1"
    "721 0 32 128 0 255 20 0 0 0 0"
)
vectors=(en_code coarse_code therm_code bin_code slow_code fast_code n_a_code n_b_code lock_code arm_a_code
         arm_b_code clear_code fail_code)
names=(dco_en coarse fine_therm fine_bin kick_slow kick_fast n_a n_b lock arm_a arm_b clear cal_fail)

bus() {
    local prefix=$1 width=$2 expression="" i
    for ((i = 0; i < width; i++)); do
        expression+="${expression:+ + }$(( 1 << i ))*v($prefix$i)"
    done
    echo "($expression)/$VDD"
}

{
    cat <<EOF
bosun_cosim smoke test

vref ref_source 0 pulse(0 $VDD 10n 100p 100p 9.9n ${PERIOD}n)
rref ref_source ref 100
cref ref 0 20f
aref [ref] [d_ref] ref_adc
.model ref_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

astimulus [$source_pins ] stimulus
.model stimulus d_source input_file="inputs.txt"

alogic [$cosim_in ] [$cosim_out ] logic
.model logic d_cosim simulation="$LIB"

aout [$dac_in ] [$dac_out ] out_dac
.model out_dac dac_bridge out_low=0 out_high=$VDD out_undef=0.9 input_load=1e-15 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 50p 14500n
let coarse_code = $(bus coarse 6)
let therm_code = $(bus fine_therm 15)
let bin_code = $(bus fine_bin 4)
let slow_code = $(bus kick_slow 8)
let fast_code = $(bus kick_fast 8)
let n_a_code = $(bus n_a 5)
let n_b_code = $(bus n_b 5)
let en_code = v(dco_en)/$VDD
let lock_code = v(lock)/$VDD
let arm_a_code = v(arm_a)/$VDD
let arm_b_code = v(arm_b)/$VDD
let clear_code = v(clear)/$VDD
let fail_code = v(cal_fail)/$VDD
EOF
    index=0
    for row in "${checks[@]}"; do
        read -r edge _ <<< "$row"
        at=$(( PERIOD * edge + 6 ))
        for vector in "${vectors[@]}"; do
            echo "meas tran c${index}_$vector find $vector at=${at}n"
        done
        index=$(( index + 1 ))
    done
    echo ".endc"
    echo ".end"
} > "$RUN/smoke.sp"

echo "cosim_smoke: running ngspice" >&2
if ! (cd "$RUN" && ngspice -b smoke.sp > smoke.log 2>&1); then
    tail -20 "$RUN/smoke.log" >&2
    echo "cosim_smoke: ngspice failed" >&2
    exit 1
fi

# Compare each measured bus with its expected code
passed=0
failed=0
index=0
for row in "${checks[@]}"; do
    read -r edge en coarse fine kick_slow kick_fast modulus lock arm clear fail <<< "$row"
    therm=$(( (1 << (fine >> 4)) - 1 ))
    expected=("$en" "$coarse" "$therm" "$(( fine & 15 ))" "$kick_slow" "$kick_fast" "$modulus" "$modulus"
              "$lock" "$arm" "$arm" "$clear" "$fail")
    for k in "${!vectors[@]}"; do
        key="c${index}_${vectors[k]}"
        value=$(awk -v k="$key" '$1 == k && $2 == "=" { v = $3 } END { print v }' "$RUN/smoke.log")
        if [ -z "$value" ]; then
            echo "cosim_smoke: edge $edge ${names[k]} was not measured" >&2
            failed=$(( failed + 1 ))
            continue
        fi
        code=$(awk -v v="$value" 'BEGIN { printf "%d", v + (v < 0 ? -0.5 : 0.5) }')
        if [ "$code" -eq "${expected[k]}" ]; then
            passed=$(( passed + 1 ))
        else
            echo "cosim_smoke: edge $edge ${names[k]} is $code, expected ${expected[k]}" >&2
            failed=$(( failed + 1 ))
        fi
    done
    echo "cosim_smoke: checked edge $edge" >&2
    index=$(( index + 1 ))
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
