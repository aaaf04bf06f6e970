#!/usr/bin/env bash
# Copy a model bench parameter file into the model tests' inputs
# Usage: bash tests/cases/model/make_corner.sh RUN_FOLDER, where RUN_FOLDER holds the
# model_parameters.txt that bench/model.sh wrote; the copy is named after its corner
set -euo pipefail
source_file=${1:?usage: make_corner.sh RUN_FOLDER}/model_parameters.txt
corner=$(awk '$1 == "corner" && $2 == "=" { print $3 }' "$source_file")
[ -n "$corner" ] || { echo "make_corner: $source_file names no corner" >&2; exit 1; }
target="$(dirname "$0")/$corner.txt"
{
    echo "# Loop model parameters at $corner for the model tests, copied by make_corner.sh from the"
    echo "# parameter file that bench/model.sh wrote from schematic block runs"
    cat "$source_file"
} > "$target"
echo "make_corner: wrote $target"
