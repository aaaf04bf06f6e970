#!/usr/bin/env bash
# Copy a typical-corner parameter file of the model bench into the logic bench's input
# Usage: bash tests/cases/model/make_typical.sh RUN_FOLDER, where RUN_FOLDER holds the
# model_parameters.txt that bench/model.sh wrote at tt_25C_1v80
set -euo pipefail
source_file=${1:?usage: make_typical.sh RUN_FOLDER}/model_parameters.txt
grep -qx "corner = tt_25C_1v80" "$source_file" || { echo "make_typical: $source_file is not from tt_25C_1v80" >&2; exit 1; }
{
    echo "# Typical loop model parameters for the logic bench, copied by make_typical.sh from the"
    echo "# parameter file that bench/model.sh wrote at tt_25C_1v80 from schematic block runs"
    cat "$source_file"
} > "$(dirname "$0")/typical.txt"
echo "make_typical: wrote $(dirname "$0")/typical.txt"
