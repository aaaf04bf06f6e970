#!/usr/bin/env bash
# Kit tables for sizing
# Usage: tools/kit_tables.sh [OUTPUT_FOLDER], doc/tables by default

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-$ROOT/doc/tables}
LIB=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
WORK=$(mktemp -d)
trap 'rm -rf "$WORK"' EXIT
mkdir -p "$OUT"

# corner name, process, temperature, supply
CORNERS="tt_25C_1v80:tt:25:1.80 ss_125C_1v71:ss:125:1.71 ff_m55C_1v89:ff:-55:1.89"

# Device names inside the kit's subcircuits
NFET=sky130_fd_pr__nfet_01v8
PFET=sky130_fd_pr__pfet_01v8

# Write one inverter subcircuit for a channel length
inverter() {
    local name=$1 length=$2
    cat <<INV
.subckt $name a y vdd vss
XP y a vdd vdd $PFET w=2 l=$length ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss $NFET w=1 l=$length ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
INV
}

# Write the deck of one corner
write_deck() {
    local corner=$1 process=$2 temp=$3 vdd=$4
    cat <<DECK
* kit tables at $corner
.lib $LIB $process
.temp $temp
.param vdd=$vdd
.options method=trap

* gm/ID devices, W = 2 um, VDS = VDD/2; the PMOS is mirrored below ground
Vgs g 0 0
Egp gp 0 g 0 -1
Vdn dn 0 {vdd/2}
Vdp dp 0 {-vdd/2}
XN15 dn g 0 0 $NFET w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN30 dn g 0 0 $NFET w=2 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP15 dp gp 0 0 $PFET w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP30 dp gp 0 0 $PFET w=2 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switches at VGS = VDD, VDS = 50 mV, W = 2 um
Vsup sup 0 {vdd}
Vsn sn 0 0.05
Vsp sp 0 {vdd-0.05}
XSN15 sn sup 0 0 $NFET w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN30 sn sup 0 0 $NFET w=2 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP15 sp 0 sup sup $PFET w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP30 sp 0 sup sup $PFET w=2 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate capacitors, W = L = 5 um, source and drain tied
XCNI 0 sup 0 0 $NFET w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCND 0 0 0 0 $NFET w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCPI sup 0 sup sup $PFET w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCPD sup sup sup sup $PFET w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

$(inverter inv15 0.15)
$(inverter inv30 0.30)

* inverter chains, Wn = 1 um, Wp = 2 um: two shaping stages, the stage under test, its fanout
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 100p 50p 50p 950p 2n)
DECK
    local length fanout k half
    half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
    for length in 15 30; do
        for fanout in 1 4; do
            echo "XA${length}f$fanout clk a${length}f$fanout vdd 0 inv$length"
            echo "XB${length}f$fanout a${length}f$fanout b${length}f$fanout vdd 0 inv$length"
            echo "XD${length}f$fanout b${length}f$fanout y${length}f$fanout vdd 0 inv$length"
            for k in $(seq 1 "$fanout"); do
                echo "XL${length}f${fanout}_$k y${length}f$fanout z${length}f${fanout}_$k vdd 0 inv$length"
            done
        done
        # input charge of one FO4-loaded inverter driven by a ramp
        echo "Vq$length q$length 0 pulse(0 {vdd} 100p 100p 100p 900p 2n)"
        echo "XQ$length q$length r$length vdd 0 inv$length"
        for k in 1 2 3 4; do
            echo "XR${length}_$k r$length s${length}_$k vdd 0 inv$length"
        done
    done
    cat <<'DECK'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* operating points
op
DECK
    cat <<DECK
let ron_n15 = 0.05/(@m.xsn15.m$NFET[id])*2
let ron_n30 = 0.05/(@m.xsn30.m$NFET[id])*2
let ron_p15 = 0.05/abs(@m.xsp15.m$PFET[id])*2
let ron_p30 = 0.05/abs(@m.xsp30.m$PFET[id])*2
let cox_ni = @m.xcni.m$NFET[cgg]/25*1e15
let cox_nd = @m.xcnd.m$NFET[cgg]/25*1e15
let cox_pi = @m.xcpi.m$PFET[cgg]/25*1e15
let cox_pd = @m.xcpd.m$PFET[cgg]/25*1e15
echo "ron_nfet 0.15 " \$&ron_n15
echo "ron_nfet 0.30 " \$&ron_n30
echo "ron_pfet 0.15 " \$&ron_p15
echo "ron_pfet 0.30 " \$&ron_p30
echo "cgate_nfet_inverted 5 " \$&cox_ni
echo "cgate_nfet_depleted 5 " \$&cox_nd
echo "cgate_pfet_inverted 5 " \$&cox_pi
echo "cgate_pfet_depleted 5 " \$&cox_pd

DECK
    cat <<'DECK'

* delays and input charge
tran 1p 4.2n
DECK
    for length in 15 30; do
        for fanout in 1 4; do
            cat <<DECK
meas tran fall_${length}_$fanout trig v(b${length}f$fanout) val=$half rise=2 targ v(y${length}f$fanout) val=$half fall=2
meas tran rise_${length}_$fanout trig v(b${length}f$fanout) val=$half fall=2 targ v(y${length}f$fanout) val=$half rise=2
echo "fo${fanout}_fall_ps $length " \$&fall_${length}_$fanout
echo "fo${fanout}_rise_ps $length " \$&rise_${length}_$fanout
DECK
        done
        cat <<DECK
meas tran q_$length integ i(vq$length) from=2.05n to=3.05n
let cin_$length = abs(q_$length)/$vdd/3*1e15
echo "cin_ff_per_um $length " \$&cin_$length
DECK
    done
    cat <<DECK
* gm/ID sweeps
save @m.xn15.m$NFET[gm] @m.xn15.m$NFET[gds] @m.xn15.m$NFET[cgg] @m.xn15.m$NFET[id]
save @m.xn30.m$NFET[gm] @m.xn30.m$NFET[gds] @m.xn30.m$NFET[cgg] @m.xn30.m$NFET[id]
save @m.xp15.m$PFET[gm] @m.xp15.m$PFET[gds] @m.xp15.m$PFET[cgg] @m.xp15.m$PFET[id]
save @m.xp30.m$PFET[gm] @m.xp30.m$PFET[gds] @m.xp30.m$PFET[cgg] @m.xp30.m$PFET[id]
dc Vgs 0.2 $vdd 0.05
DECK
    local kind dev
    for kind in n p; do
        if [ $kind = n ]; then dev=$NFET; else dev=$PFET; fi
        for length in 15 30; do
            cat <<DECK
let idw = abs(@m.x${kind}$length.m$dev[id])/2*1e6
let gmid = @m.x${kind}$length.m$dev[gm]/abs(@m.x${kind}$length.m$dev[id])
let gdsw = @m.x${kind}$length.m$dev[gds]/2*1e6
let ft = @m.x${kind}$length.m$dev[gm]/@m.x${kind}$length.m$dev[cgg]/6.283185/1e9
wrdata gmid_${kind}fet_$length.dat gmid idw gdsw ft
DECK
        done
    done
    cat <<'DECK'
.endc
.end
DECK
}

# Start the tables; the PMOS rows are indexed by source-gate voltage
for kind in n p; do
    [ $kind = n ] && bias=vgs_v || bias=vsg_v
    {
        echo "# generated by tools/kit_tables.sh from the kit models; do not edit"
        echo "corner,l_um,$bias,gm_id_per_v,id_w_ua_per_um,gds_us_per_um,ft_ghz"
    } > "$WORK/${kind}fet.csv"
done
{
    echo "# generated by tools/kit_tables.sh from the kit models; do not edit"
    echo "corner,quantity,l_um,value,unit"
} > "$WORK/delay.csv"

# Run each corner and collect its rows
for entry in $CORNERS; do
    IFS=: read -r corner process temp vdd <<< "$entry"
    echo "kit_tables: $corner" >&2
    mkdir -p "$WORK/$corner"
    write_deck "$corner" "$process" "$temp" "$vdd" > "$WORK/$corner/tables.sp"
    if ! (cd "$WORK/$corner" && ngspice -b tables.sp > tables.log 2>&1); then
        tail -20 "$WORK/$corner/tables.log" >&2
        echo "kit_tables: ngspice failed at $corner" >&2
        exit 1
    fi
    if grep -qiE '^error|failed' "$WORK/$corner/tables.log"; then
        grep -iE '^error|failed' "$WORK/$corner/tables.log" >&2
        echo "kit_tables: a measurement failed at $corner" >&2
        exit 1
    fi

    # gm/ID rows
    for kind in n p; do
        for length in 15 30; do
            awk -v c="$corner" -v l="0.$length" 'NR > 1 {
                printf "%s,%s,%.2f,%.2f,%.3f,%.3f,%.2f\n", c, l, $1, $2, $3, $4, $5 }' \
                "$WORK/$corner/gmid_${kind}fet_$length.dat" >> "$WORK/${kind}fet.csv"
        done
    done

    # delay, input, switch and gate-capacitor rows
    awk -v c="$corner" '
        $1 ~ /^fo[14]_(rise|fall)_ps$/ { printf "%s,%s,0.%s,%.1f,ps\n", c, $1, $2, $3 * 1e12 }
        $1 == "cin_ff_per_um"          { printf "%s,%s,0.%s,%.3f,fF/um\n", c, $1, $2, $3 }
        $1 ~ /^ron_/                    { printf "%s,%s,%s,%.0f,ohm*um\n", c, $1, ($2 == "0.15" ? "0.15" : "0.30"), $3 }
        $1 ~ /^cgate_/                  { printf "%s,%s,5,%.3f,fF/um^2\n", c, $1, $3 }
    ' "$WORK/$corner/tables.log" >> "$WORK/delay.csv"
done

cp "$WORK/nfet.csv" "$OUT/gmid_nfet.csv"
cp "$WORK/pfet.csv" "$OUT/gmid_pfet.csv"
cp "$WORK/delay.csv" "$OUT/delay.csv"
echo "kit_tables: wrote $(wc -l < "$OUT/gmid_nfet.csv") + $(wc -l < "$OUT/gmid_pfet.csv") + $(wc -l < "$OUT/delay.csv") lines to $OUT" >&2
