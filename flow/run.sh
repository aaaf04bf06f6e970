#!/usr/bin/env bash
# Loop logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

ROOT=$PWD
RUN=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
THREADS=2
PARAMETERS=tests/cases/model/typical.txt
VCD_CYCLES=2000
LIB_DIR=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in yosys openroad verilator cmake make awk python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing from this machine"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow in $FLOW_HOME"
mkdir -p "$RUN"

# Read the synthesised sources from the build's own list
sources=$(make -s --no-print-directory -f rtl/rtl.mk --eval='flow-sources: ; @echo $(RTL_SOURCES)' flow-sources)
[ -n "$sources" ] || fail "rtl/rtl.mk lists no RTL_SOURCES"
for file in $sources; do
    [ -f "$file" ] || fail "rtl/rtl.mk lists $file, which is missing"
done
echo "flow: synthesising $(echo $sources | wc -w) files of rtl/ with top bosun_logic" >&2

# Build the logic bench with tracing and dump a locked run
echo "flow: building the logic bench with VCD tracing" >&2
if ! { cmake -S . -B "$RUN/model" -DCMAKE_BUILD_TYPE=Release -DBOSUN_LOGIC_TRACE=ON &&
       cmake --build "$RUN/model" --target logic-bench -j "$THREADS"; } > "$RUN/model.log" 2>&1; then
    tail -30 "$RUN/model.log" >&2
    fail "the traced logic bench did not build, see $RUN/model.log"
fi
echo "flow: dumping $VCD_CYCLES locked REF cycles" >&2
"$RUN/model/model/logic-bench" "$PARAMETERS" --vcd "$RUN/locked.vcd" --cycles "$VCD_CYCLES" \
    || fail "the locked run for the VCD failed"

# Run the stock flow to its final report, in the run folder
ORFS=$RUN/orfs
RESULTS=$ORFS/results/sky130hd/bosun_logic/base
LOGS=$ORFS/logs/sky130hd/bosun_logic/base
rm -rf "$ORFS"
mkdir -p "$ORFS"
echo "flow: running the stock flow in $ORFS on $THREADS threads" >&2
if ! (cd "$ORFS" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$ORFS" \
          NUM_CORES="$THREADS" BOSUN_ROOT="$ROOT" BOSUN_RTL_SOURCES="$sources" "$LOGS/6_report.log") \
        > "$RUN/orfs.log" 2>&1; then
    tail -30 "$RUN/orfs.log" >&2
    fail "the stock flow stopped, see $RUN/orfs.log"
fi
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$LOGS/5_2_route.json"; do
    [ -s "$file" ] || fail "the stock flow left no $file"
done

# Read the routing violations of the last detailed-routing iteration
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
             "$LOGS/5_2_route.json") || fail "no routing violation count in $LOGS/5_2_route.json"

# Take each flop's activity from the VCD
python3 flow/register_activity.py "$RESULTS/6_final.v" "$RUN/locked.vcd" bosun_logic/bosun_logic \
    "$RUN/register_activity.tcl" || fail "no register activity from $RUN/locked.vcd"

# Time, count and take the power of the routed design
echo "flow: timing the routed design at slow and fast, power at typical" >&2
if ! FLOW_RESULTS="$RESULTS" FLOW_SDC="$ROOT/flow/constraint.sdc" FLOW_ACTIVITY="$RUN/register_activity.tcl" \
     SLOW_LIB="$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib" FAST_LIB="$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
     TYPICAL_LIB="$LIB_DIR/sky130_fd_sc_hd__tt_025C_1v80.lib" \
     FLOW_VCD="$RUN/locked.vcd" FLOW_VCD_SCOPE=bosun_logic/bosun_logic \
     openroad -no_init -no_splash -exit -threads "$THREADS" flow/report.tcl > "$RUN/report.log" 2>&1; then
    tail -30 "$RUN/report.log" >&2
    fail "the routed report failed, see $RUN/report.log"
fi
grep '^report.tcl:' "$RUN/report.log" >&2 || true

# Check every figure before printing any
declare -A figure
while read -r _ name value; do
    figure[$name]=$value
done < <(grep '^flow-figure: ' "$RUN/report.log")
figure[route_violations]=$violations
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for name in setup_slack_ns hold_slack_ns route_violations logic_power_mw cell_count core_area_um2 unclocked_registers; do
    [[ "${figure[$name]:-}" =~ $number ]] || fail "no readable $name in $RUN/report.log (${figure[$name]:-missing})"
done
[ "${figure[unclocked_registers]}" -eq 0 ] || fail "${figure[unclocked_registers]} registers have no clock"
awk -v p="${figure[logic_power_mw]}" 'BEGIN { exit !(p > 0) }' || fail "the logic power reads ${figure[logic_power_mw]} mW"

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
wall=$(( $(date +%s) - start ))
echo "flow: $(( (cpu_end - cpu_start) / $(getconf CLK_TCK) )) CPU-s at ${SIGNOFF_CORNER:-no corner}, $wall s wall" >&2

printf 'setup_slack_ns = %.3f\n' "${figure[setup_slack_ns]}"
printf 'hold_slack_ns = %.3f\n' "${figure[hold_slack_ns]}"
printf 'route_violations = %d\n' "${figure[route_violations]}"
printf 'logic_power_mw = %.4f\n' "${figure[logic_power_mw]}"
printf 'cell_count = %d\n' "${figure[cell_count]}"
printf 'core_area_um2 = %.0f\n' "${figure[core_area_um2]}"
printf 'wall_minutes = %.1f\n' "$(awk -v s="$wall" 'BEGIN { print s / 60 }')"
