#!/usr/bin/env bash
# Divide-by-2 and output buffer duty at 500 MHz
# Usage: bash bench/div2_duty.sh, from the project root; runs the three corners in turn

set -euo pipefail

MEAS=${MEAS:-build/cmake/meas/bosun-meas}
RUN=${DIV2_DUTY_RUN:-build/div2_duty}
KIT=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
CORNERS=("tt_25C_1v80 tt 1.80 25" "ss_125C_1v71 ss 1.71 125" "ff_m55C_1v89 ff 1.89 -55")

[ -e "$MEAS" ] || { echo "div2_duty: $MEAS is missing; run make first" >&2; exit 1; }
mkdir -p "$RUN"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$RUN/.spiceinit"

worst=0
for entry in "${CORNERS[@]}"; do
    read -r corner process vdd temp <<< "$entry"
    echo "div2_duty: $corner" >&2

    # Write the deck
    cat > "$RUN/$corner.sp" <<EOF
* divide-by-2 and output buffer at $corner
.lib $KIT $process
.temp $temp
.param vdd=$vdd
.include $PWD/ip/div2.spice
.include $PWD/ip/outbuf.spice
.options method=trap

Vdd vdd 0 {vdd}

* DCO-like clock at 1 GHz: 100 ps edges through 100 ohm into a copy of the DCO's output stage
Vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
Rclk clk_source clk_in 100
XBP dco clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN dco clk_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdco dco 0 30f

* the DCO's other loads: both dividers' clock buffers and the compare input
XLP1 load1 dco vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLN1 load1 dco 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xdiv2 vdd 0 dco half halfb div2
Xoutbuf vdd 0 half root outbuf

* spine root: 200 fF of wire and a kit clock buffer's input, about 20 fF
Croot root 0 200f
XRP root_load root vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XRN root_load root 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18

.control
set wr_singlescale
set wr_vecnames
* Steps cut at a breakpoint can be far shorter than a femtosecond, and ten digits print them as equal times,
* which the edge reader refuses.
option numdgt=15
save root half
tran 2p 60n 0 2p
wrdata $corner.txt v(root) v(half)
.endc
.end
EOF

    # Run it and take the duty over the last 20 output cycles
    if ! (cd "$RUN" && ngspice -b "$corner.sp" > "$corner.log" 2>&1); then
        echo "div2_duty: ngspice failed at $corner, see $RUN/$corner.log" >&2
        exit 1
    fi
    half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
    result=$("$MEAS" duty "$RUN/$corner.txt" "v(root)" --level "$half" --from 19n)
    mean=$(awk '$1 == "duty_mean:" { print 100 * $2 }' <<< "$result")
    low=$(awk '$1 == "duty_min:" { print 100 * $2 }' <<< "$result")
    high=$(awk '$1 == "duty_max:" { print 100 * $2 }' <<< "$result")
    [ -n "$mean" ] && [ -n "$low" ] && [ -n "$high" ] || { echo "div2_duty: no duty at $corner" >&2; exit 1; }
    echo "duty_pct_$corner: $mean"
    echo "duty_range_pct_$corner: $low $high"
    worst=$(awk -v w="$worst" -v a="$low" -v b="$high" 'BEGIN {
        e = (a < 50) ? 50 - a : a - 50; f = (b < 50) ? 50 - b : b - 50
        if (f > e) e = f; print (e > w) ? e : w }')
done
echo "duty_error_pct: $worst"
