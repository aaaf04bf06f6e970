#!/usr/bin/env bash
# Logic bench around the loop model
set -euo pipefail

RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set; run the bench through signoff}
BUILD=$RUN/build
PARAMETERS=tests/cases/model/typical.txt
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# Build the model from this tree's RTL, so that a change in rtl/ reaches the bench
echo "logic: building the loop model from rtl/" >&2
if ! { cmake -S . -B "$BUILD" -DCMAKE_BUILD_TYPE=Release && cmake --build "$BUILD" --target logic-bench -j 2; } \
        > "$RUN/build.log" 2>&1; then
    tail -30 "$RUN/build.log" >&2
    echo "logic: the model did not build, see $RUN/build.log" >&2
    exit 1
fi

# Close the loops around the model with the typical parameter set
echo "logic: running the cases with $PARAMETERS" >&2
"$BUILD/model/logic-bench" "$PARAMETERS"

cpu_end=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
echo "logic: $(( (cpu_end - cpu_start) / $(getconf CLK_TCK) )) CPU-s at ${SIGNOFF_CORNER:-no corner}" >&2
