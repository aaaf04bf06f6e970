#!/usr/bin/env bash
# DCO ring with one coarse row: schematic, estimate and extraction

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${OUT:-$ROOT/build/dco_ring_column}
KIT=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
EXTRACTED=$ROOT/build/extracted/dco_ring_column.spice
CORNERS="tt_25C_1v80 ss_125C_1v71"
CIRCUITS="bare estimate extracted high_c"
CODES="0 1"
cd "$ROOT"

# Draw and extract
echo "dco_ring_column: drawing and extracting"
python3 layout/dco.py --out build/gds/dco_ring_column.gds
signoff extract layout/dco_ring_column.toml dco_ring_column --out build/signoff/dco_ring_column

# Extract again in Magic's high-C style, because signoff extracts at nominal C for every corner
python3 layout/extract_high_c.py dco_ring_column --signoff build/signoff/dco_ring_column

# Write the models, temperature and supply of a corner
write_corner() {
    local corner=$1 fet rc res cap temp vdd
    case $corner in
        tt_25C_1v80) fet=tt; res=nom; cap=nom; rc=res_typical__cap_typical; temp=25; vdd=1.8 ;;
        ss_125C_1v71) fet=ss; res=high; cap=high; rc=res_high__cap_high; temp=125; vdd=1.71 ;;
        *) echo "dco_ring_column: unknown corner $corner" >&2; exit 1 ;;
    esac
    cat <<CORNER
* $corner
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $KIT/continuous/parameters_fet_$fet.spice
.include $KIT/continuous/parameters_res_$res.spice
.include $KIT/continuous/parameters_cap_$cap.spice
.include $KIT/continuous/models_global.spice
.include $KIT/continuous/models_fet.spice
.include $KIT/continuous/models_bjt.spice
.include $KIT/continuous/models_diodes.spice
.include $KIT/continuous/models_resistors.spice
.include $KIT/continuous/models_capacitors.spice
.include $KIT/corners/$fet.spice
.include $KIT/corners/$fet/specialized_cells.spice
.include $KIT/rescap/$rc.spice
.include $KIT/rescap/${rc}__lin.spice
.temp $temp
.param vdd=$vdd
CORNER
}

# Write the circuit under test
write_dut() {
    local circuit=$1 core=dco_ring_column
    case $circuit in
        bare) echo ".include $ROOT/layout/dco_ring_column.spice" ;;
        estimate)
            echo ".include $ROOT/layout/dco_ring_column.spice"
            echo ".include $ROOT/bench/dco_ring_column_estimate.spice"
            core=dco_ring_column_estimate ;;
        extracted) echo ".include $EXTRACTED" ;;
        high_c) echo ".include ${EXTRACTED%.spice}_high_c.spice" ;;
    esac
    local ports="vdd vss en coarse3 ring1 ring2 ring3 bank1_3 bank2_3 bank3_3"
    printf '.subckt dco_ring_column_dut %s\nXcore %s %s\n.ends\n' "$ports" "$ports" "$core"
}

# Run one case in its own folder
run_case() {
    local corner=$1 circuit=$2 code=$3 dir
    dir=$OUT/$corner/${circuit}_$code
    mkdir -p "$dir"
    write_corner "$corner" > "$dir/corner.spice"
    write_dut "$circuit" > "$dir/dut.spice"
    sed "s/^\.param coarse=0$/.param coarse=$code/" bench/dco_ring_column.sp > "$dir/ring.sp"
    printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$dir/.spiceinit"
    if ! (cd "$dir" && ngspice -b ring.sp > ring.log 2>&1); then
        echo "dco_ring_column: ngspice failed in $dir" >&2
        return 1
    fi
    if grep -qi "failed\|error" "$dir/ring.log"; then
        echo "dco_ring_column: a measure failed in $dir" >&2
        return 1
    fi
    echo "dco_ring_column: $corner $circuit coarse3=$code $(awk '$1 == "f_mhz" { print $3 }' "$dir/ring.log") MHz"
}

# Sum the extracted capacitance on each node: to vss, to ring nodes, and to every net
echo
echo "Extracted wiring capacitance (fF), nominal and high-C"
printf '%-8s %8s %8s %8s %8s %8s %8s\n' node to_vss to_ring total hc_vss hc_ring hc_total
for node in ring1 ring2 ring3 bank1_3 bank2_3 bank3_3; do
    awk -v n="$node" '$1 ~ /^Cw/ && ($2 == n || $3 == n) {
            k = FILENAME ~ /_high_c/ ? 2 : 1
            total[k] += $4
            if ($2 == "vss" || $3 == "vss") vss[k] += $4
            other = $2 == n ? $3 : $2
            if (other ~ /^ring/) ring[k] += $4 }
        END { printf "%-8s %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f\n", n, vss[1] * 1e15, ring[1] * 1e15,
            total[1] * 1e15, vss[2] * 1e15, ring[2] * 1e15, total[2] * 1e15 }' \
        "$EXTRACTED" "${EXTRACTED%.spice}_high_c.spice"
done
echo

# Run every case, two at a time
export -f run_case write_corner write_dut
export ROOT OUT KIT EXTRACTED
for corner in $CORNERS; do
    for circuit in $CIRCUITS; do
        [ "$circuit" = high_c ] && [ "$corner" = tt_25C_1v80 ] && continue
        for code in $CODES; do
            echo "$corner $circuit $code"
        done
    done
done | xargs -P 2 -L 1 bash -c 'run_case "$@"' _

# Tabulate in MHz; high_c is the high-C extraction, at ss only
echo
printf '%-14s %-6s %9s %9s %9s %9s %9s %9s %9s\n' \
    corner units bare estimate extracted high_c est/bare extr/est hc/est
for corner in $CORNERS; do
    for code in $CODES; do
        row=()
        for circuit in $CIRCUITS; do
            log=$OUT/$corner/${circuit}_$code/ring.log
            if [ -f "$log" ]; then
                row+=("$(awk '$1 == "f_mhz" { print $3 }' "$log")")
            else
                row+=(0)
            fi
        done
        units=off; [ "$code" = 1 ] && units=on
        awk -v c="$corner" -v u="$units" -v a="${row[0]}" -v b="${row[1]}" -v x="${row[2]}" -v h="${row[3]}" '
            BEGIN {
                printf "%-14s %-6s %9.1f %9.1f %9.1f", c, u, a, b, x
                if (h > 0) printf " %9.1f", h; else printf " %9s", "-"
                printf " %9.3f %9.3f", b / a, x / b
                if (h > 0) printf " %9.3f\n", h / b; else printf " %9s\n", "-" }'
    done
done
