#!/bin/bash
# Copies the inputs of a finished run of benches/model.sh (its SIGNOFF_DIR) into
# tests/cases/model_lane_CORNER, for the logic bench and the model's tests. The corner is the one
# named on the first line of the run's corner.spice. Each file gets a first line naming its run.
# usage: model/refresh_cases.sh RUN_FOLDER
set -euo pipefail

run=${1:?usage: refresh_cases.sh RUN_FOLDER}
run=$(cd "$run" && pwd)
root=$(cd "$(dirname "$0")/.." && pwd)
test -f "$run/done" || { echo "$run holds no finished model run" >&2; exit 1; }
test -f "$run/corner.spice" || { echo "$run has no corner.spice" >&2; exit 1; }
corner=$(awk 'NR == 1 && $1 == "*" { print $2 }' "$run/corner.spice")
case "$corner" in
  tt|slow|fast) ;;
  *) echo "$run/corner.spice does not begin with '* tt', '* slow' or '* fast'" >&2; exit 1 ;;
esac
target=$root/tests/cases/model_lane_$corner

# The write responses are left out, because the logic bench and the tests do not read them. Both
# channels must be there, and the receiver files must carry the level offset of dqs_level.
files="comparator dqs_path dqs_pulse driver fifo ladder line_long line_short read_long read_short receiver_long receiver_short slicer"
for name in $files; do
  test -f "$run/inputs/$name.txt" || { echo "missing $run/inputs/$name.txt" >&2; exit 1; }
done
for channel in long short; do
  grep -q '^level_offset_v *=' "$run/inputs/receiver_$channel.txt" ||
    { echo "$run/inputs/receiver_$channel.txt has no level_offset_v" >&2; exit 1; }
done

mkdir -p "$target"
for name in $files; do
  { echo "# $name.txt of the model bench at the $corner corner (block runs of the schematic by benches/model.sh, $(date -u +%F)), copied by model/refresh_cases.sh"
    grep -v '^#' "$run/inputs/$name.txt"; } > "$target/$name.txt"
done
echo "tests/cases/model_lane_$corner refreshed from $run" >&2
