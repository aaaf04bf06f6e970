# DCO deck helpers, sourced after bench/lib.sh

DCO_CONTROLS=()
for bit in 0 1 2 3 4 5; do DCO_CONTROLS+=("coarse$bit"); done
for bit in $(seq 0 14); do DCO_CONTROLS+=("fine_therm$bit"); done
for bit in 0 1 2 3; do DCO_CONTROLS+=("fine_bin$bit"); done
for bit in $(seq 0 7); do DCO_CONTROLS+=("kick_slow$bit"); done
for bit in $(seq 0 7); do DCO_CONTROLS+=("kick_fast$bit"); done

# Source resistance of a control line: the on-resistance of bitdrv's PMOS at ss
DCO_CONTROL_OHMS=150

# Settle cycles skipped and cycles measured in each run
DCO_SKIP=3
DCO_CYCLES=10

# Emit a DC source for every DCO control line, behind the bit driver's resistance; every line
# sits at 0 but the fast kick lines, which take the level $1 (0 unless told, {vdd} sets them)
dco_control_sources() {
    local kick_fast=${1:-0} name level
    for name in "${DCO_CONTROLS[@]}"; do
        level=0
        case $name in kick_fast*) level=$kick_fast ;; esac
        echo "V$name ${name}_source 0 $level"
        echo "R$name ${name}_source $name $DCO_CONTROL_OHMS"
    done
}

# Emit a DCO deck's title, includes, supplies and enable
dco_deck_head() {
    local title=$1
    cat <<DECK
* $title
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap

* supplies; the DCO has its own so that its power can be read
Vsupply vdd 0 {vdd}
Vdco vdd_dco 0 {vdd}

* enable from a logic-like source, 50 ps edges through 1 kohm
Ven en_source 0 pulse(0 {vdd} 100p 50p 50p 1 2)
Ren en_source en 1k

DECK
}

# Write the circuit: the DCO, its control sources and the next stages on its output
dco_circuit() {
    local title=$1 name
    dco_deck_head "$title"
    echo "* control lines held at DC levels through the driver's resistance"
    dco_control_sources
    cat <<DECK

Xdco vdd_dco 0 en ${DCO_CONTROLS[*]} out dco
DECK
    dco_loads
}

# Emit the DCO's next stages on out
dco_loads() {
    cat <<DECK

* next stages: two divider clock inputs, the compare block and the divide-by-2, taken as four
* TSPC clock inputs of 1 um NMOS and 2 um PMOS each, built as two inverters of twice that gate
XLP1 load1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.435 as=0.435 pd=3.435 ps=3.435
XLN1 load1 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.2175 as=0.2175 pd=1.935 ps=1.935
XLP2 load2 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.435 as=0.435 pd=3.435 ps=3.435
XLN2 load2 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.2175 as=0.2175 pd=1.935 ps=1.935
CL1 load1 0 4f
CL2 load2 0 4f

* wire from the DCO to its next stages, an estimate of the undrawn level above
Cwire out 0 30f

DECK
}

# Write the circuit of a coarse code change: fine and kick lines at DC as in dco_circuit, the six
# coarse lines driven by bitdrv from logic-like inputs that step from code $2 to code $3 at $4 seconds
dco_carry_circuit() {
    local title=$1 from=$2 to=$3 at=$4 bit name before after edge_end
    edge_end=$(awk -v t="$at" 'BEGIN { printf "%.6e", t + 50e-12 }')
    dco_deck_head "$title"
    echo "* fine and kick lines held at DC levels through the driver's resistance"
    for name in "${DCO_CONTROLS[@]}"; do
        case $name in coarse*) continue ;; esac
        echo "V$name ${name}_source 0 0"
        echo "R$name ${name}_source $name $DCO_CONTROL_OHMS"
    done
    echo
    echo "* coarse lines through their bit drivers, which invert"
    for bit in 0 1 2 3 4 5; do
        before=$(( 1 - (from >> bit & 1) ))
        after=$(( 1 - (to >> bit & 1) ))
        echo "Vcoarse_in$bit coarse_in${bit}_source 0 pwl(0 {$before*vdd} $at {$before*vdd} $edge_end {$after*vdd})"
        echo "Rcoarse_in$bit coarse_in${bit}_source coarse_in$bit 1k"
        echo "Xcoarse_driver$bit vdd 0 coarse_in$bit coarse$bit bitdrv"
    done
    echo
    echo "Xdco vdd_dco 0 en ${DCO_CONTROLS[*]} out dco"
    dco_loads
}

# Start the control block; codes live in the const plot so they survive each run's plot
dco_control_begin() {
    cat <<DECK
.control
set num_threads=1
option numdgt=10
setplot const
let vdd_level = $VDD
let code = 0
let fine = 0
let kick_slow = 0
let kick_fast = 255
let tp = ${1:-1e-9}
let per = 0
let pwr = 0
let t_start = 0
let t_start_max = 0
DECK
}

dco_control_end() {
    printf '.endc\n.end\n'
}

# Emit the lines that drive every control source from the vectors code, fine, kick_slow, kick_fast
dco_apply_codes() {
    local bit
    echo "let therm = floor(fine/16)"
    for bit in 0 1 2 3 4 5; do
        echo "let level = (floor(code/$((1 << bit))) - 2*floor(code/$((2 << bit))))*vdd_level"
        echo "alter Vcoarse$bit dc = \$&level"
    done
    for bit in $(seq 0 14); do
        echo "let level = (therm gt $bit)*vdd_level"
        echo "alter Vfine_therm$bit dc = \$&level"
    done
    for bit in 0 1 2 3; do
        echo "let level = (floor(fine/$((1 << bit))) - 2*floor(fine/$((2 << bit))))*vdd_level"
        echo "alter Vfine_bin$bit dc = \$&level"
    done
    for bit in $(seq 0 7); do
        echo "let level = (floor(kick_slow/$((1 << bit))) - 2*floor(kick_slow/$((2 << bit))))*vdd_level"
        echo "alter Vkick_slow$bit dc = \$&level"
        echo "let level = (floor(kick_fast/$((1 << bit))) - 2*floor(kick_fast/$((2 << bit))))*vdd_level"
        echo "alter Vkick_fast$bit dc = \$&level"
    done
}

# Emit one run: start from en, skip the settle cycles, measure the mean period (and DCO power)
# into const.per and const.pwr, at 50 time steps a cycle unless told otherwise. The run length
# follows the last period (tp), so runs must go from fast to slow codes or reset tp first. A failed
# measure leaves its vector undefined and ngspice reports an error, which run_deck turns into a
# bench failure.
dco_measure() {
    local steps=${1:-50} half first last
    half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
    first=$((DCO_SKIP + 1))
    last=$((DCO_SKIP + 1 + DCO_CYCLES))
    dco_apply_codes
    cat <<DECK
let tstop = 1e-10 + $((last + 4))*tp
let tmax = tp/$steps
save out vdco#branch
tran \$&tmax \$&tstop 0 \$&tmax
meas tran t_first when v(out)=$half rise=1
meas tran t_a when v(out)=$half rise=$first
meas tran t_b when v(out)=$half rise=$last
meas tran i_dco avg vdco#branch from=t_a to=t_b
let const.per = (t_b - t_a)/$DCO_CYCLES
let const.pwr = -i_dco*vdd_level
let const.t_start = t_first - 1e-10
let const.t_start_max = const.t_start_max + (const.t_start gt const.t_start_max)*(const.t_start - const.t_start_max)
let const.tp = const.per
destroy all
DECK
}

# Weighing runs: settle cycles skipped, cycles averaged, time steps a cycle
DCO_WEIGH_SKIP=5
DCO_WEIGH_CYCLES=24
DCO_WEIGH_STEPS=200

# Emit one weighing run into const.per, on a fixed time step of period_1g / DCO_WEIGH_STEPS
# Kick bit 0 moves the period by 0.025 to 0.042 ps, so every run of a set shares one step and
# averages 24 periods. A step that follows each run's own period moves the period by more than that.
dco_weigh() {
    local half
    half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
    dco_apply_codes
    cat <<DECK
let tstop = 1e-10 + $((DCO_WEIGH_SKIP + DCO_WEIGH_CYCLES + 4))*period_1g
let tmax = period_1g/$DCO_WEIGH_STEPS
save out
tran \$&tmax \$&tstop 0 \$&tmax
meas tran t_a when v(out)=$half rise=$((DCO_WEIGH_SKIP + 1))
meas tran t_b when v(out)=$half rise=$((DCO_WEIGH_SKIP + DCO_WEIGH_CYCLES + 1))
let const.per = (t_b - t_a)/$DCO_WEIGH_CYCLES
destroy all
DECK
}

# Write the circuit of a toggling kick: every line at DC for coarse $2, fine $3 and hold, but slow
# kick bits 4 and 5 (a 12K boost's 48 codes), which their bit drivers raise at $4 seconds and then
# toggle every $5 seconds, $6 times in all, each from an 80 ps logic edge as the loop deck's flops give
dco_toggle_circuit() {
    local title=$1 code=$2 fine=$3 first=$4 interval=$5 count=$6 name level bit pwl
    local toggle_lines="kick_slow4 kick_slow5"
    dco_deck_head "$title"
    echo "* lines at DC through the driver's resistance"
    for name in "${DCO_CONTROLS[@]}"; do
        case " $toggle_lines " in *" $name "*) continue ;; esac
        case $name in
            coarse*) bit=${name#coarse}; level=$(( code >> bit & 1 )) ;;
            fine_therm*) bit=${name#fine_therm}; level=$(( fine / 16 > bit ? 1 : 0 )) ;;
            fine_bin*) bit=${name#fine_bin}; level=$(( fine >> bit & 1 )) ;;
            kick_fast*) level=1 ;;
            *) level=0 ;;
        esac
        echo "V$name ${name}_source 0 {$level*vdd}"
        echo "R$name ${name}_source $name $DCO_CONTROL_OHMS"
    done
    echo
    echo "* toggled lines through their bit drivers, which invert"
    pwl=$(awk -v t="$first" -v d="$interval" -v n="$count" 'BEGIN {
        printf "0 {vdd}"
        for (k = 0; k < n; k++) {
            a = (k % 2 == 0) ? "{vdd}" : "0"; b = (k % 2 == 0) ? "0" : "{vdd}"
            printf " %.6e %s %.6e %s", t + k * d, a, t + k * d + 80e-12, b
        }
    }')
    for name in $toggle_lines; do
        echo "V${name}_in ${name}_in 0 pwl($pwl)"
        echo "X${name}_driver vdd 0 ${name}_in $name bitdrv"
    done
    echo
    echo "Xdco vdd_dco 0 en ${DCO_CONTROLS[*]} out dco"
    dco_loads
}

# Emit the supplies and the DCO driven as in the IP, its output on dco_out, with the fast kick
# lines at the level $1 (0 unless told)
dco_driven() {
    local kick_fast=${1:-0}
    cat <<DECK
Vdd vdd 0 {vdd}
Vss vss 0 0

* DCO enable from a logic-like source, 50 ps edges through 1 kohm
Ven en_source 0 pulse(0 {vdd} 100p 50p 50p 1 2)
Ren en_source en 1k

* DCO control lines at DC levels through the bit driver's resistance
DECK
    dco_control_sources "$kick_fast"
    echo "Xdco vdd vss en ${DCO_CONTROLS[*]} dco_out dco"
    echo "Cwire_dco dco_out vss 30f"
}

# Emit a sweep of every coarse code at both fine ends, then set code to the band that holds 1 GHz
# nearest its middle and print it under the label $1; the deck quits if no band holds 1 GHz
dco_sweep_bands() {
    local label=$1 fine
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
    echo "let first = 0"
    echo "let last = 63"
    dco_pick_band "$label"
}

# Emit the choice of the band from the deck's first to last that holds 1 GHz nearest its middle, set
# code to it and print it under the label $1; the deck quits if no band holds 1 GHz
dco_pick_band() {
    local label=$1
    cat <<'DECK'
let best = -1
let best_distance = 1e9
let k = first
while k le last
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
DECK
    echo "echo \"$label: \$&best\""
    cat <<'DECK'
if best lt 0
echo "no band holds 1 GHz"
quit 1
end
let code = best
DECK
}
