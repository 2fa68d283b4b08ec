#!/bin/bash
# Copies the inputs of one corner's model run into tests/cases/model_lane_CORNER, for the logic
# bench and the model's tests. Each file gets a first line naming its run.
# usage: model/refresh_cases.sh CORNER RUN_FOLDER   (RUN_FOLDER: build/model_runs/KEY)
set -euo pipefail

corner=${1:?usage: refresh_cases.sh CORNER RUN_FOLDER}
run=${2:?usage: refresh_cases.sh CORNER RUN_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
target=$root/tests/cases/model_lane_$corner
test -f "$run/done" || { echo "$run holds no finished model run" >&2; exit 1; }
grep -q "^\* $corner\$" "$run/corner.spice" || { echo "$run is not a run at the $corner corner" >&2; exit 1; }

# The write responses are left out: the logic bench and the tests do not read them.
files="comparator dqs_path driver fifo ladder line_long line_short read_long read_short receiver_long receiver_short slicer"
mkdir -p "$target"
for name in $files; do
  test -f "$run/inputs/$name.txt" || { echo "missing $run/inputs/$name.txt" >&2; exit 1; }
  { echo "# $name.txt of the model bench at the $corner corner (block runs of the schematic by benches/model.sh, $(date -u +%F)), copied by model/refresh_cases.sh"
    grep -v '^#' "$run/inputs/$name.txt"; } > "$target/$name.txt"
done
