#!/bin/bash
# Logic testbench: the Icarus reset test, then the logic's loops closed around the link model.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
build=$root/model/build
mkdir -p "$run" "$build"

# RESET TEST
make -s -C "$root/rtl" reset BUILD="$run/rtl" > "$run/reset.log" 2>&1 || { cat "$run/reset.log" >&2; echo "reset test failed" >&2; }
unknown=$(awk '$1 == "reset_unknown_outputs" && $2 == "=" { print $3 }' "$run/reset.log" | tail -n 1)
case "$unknown" in
  ''|*[!0-9]*) echo "reset test printed no reset_unknown_outputs" >&2; exit 1 ;;
esac

# LINK MODEL
# Corners may build side by side, so the build is serialised on a lock in the build folder.
# The cases and the DRAM delay sweep of each corner run as four processes at once.
flock "$build/.lock" make -s -C "$root/model" link >&2
"$build/sucal_link" logic --cases "$root/tests/cases" > "$run/link.txt" &
jobs=("$!")
for corner in tt slow fast; do
  "$build/sucal_link" sweep --cases "$root/tests/cases" --corner "$corner" > "$run/sweep_$corner.txt" &
  jobs+=("$!")
done
failed=0
for job in "${jobs[@]}"; do wait "$job" || failed=1; done
[ "$failed" = 0 ] || { echo "the link model failed" >&2; exit 1; }

# SWEEP FIGURES
# Every sweep must print its counts, and its read errors, position errors and misses count with
# the cases' own.
for corner in tt slow fast; do
  for figure in wakeups misses train_errors position_errors; do
    grep -q "^sweep_${corner}_$figure = [0-9]" "$run/sweep_$corner.txt" ||
      { echo "the $corner sweep printed no sweep_${corner}_$figure" >&2; exit 1; }
  done
done
total() {
  awk -v name="$1" '$1 == name || $1 ~ "^sweep_(tt|slow|fast)_" name "$" { sum += $3; n++ }
                    END { if (n == 4) print sum }' "$run/link.txt" "$run"/sweep_{tt,slow,fast}.txt
}
errors=$(total train_errors)
positions=$(total position_errors)
misses=$(total misses)
sweep_misses=$(awk '$1 ~ /^sweep_(tt|slow|fast)_misses$/ { sum += $3; n++ } END { if (n == 3) print sum }' "$run"/sweep_{tt,slow,fast}.txt)
[ -n "$errors" ] && [ -n "$positions" ] && [ -n "$misses" ] && [ -n "$sweep_misses" ] ||
  { echo "the link model printed no train_errors, position_errors or misses" >&2; exit 1; }

echo "reset_unknown_outputs = $unknown"
grep -E "^(assumed_|cal_code_error_lsb|short_line_flagged|open_line_misses|idle_code_error_mv|emphasis_comparisons) " "$run/link.txt"
grep -E "^open_line( |_misses_|_boundary_mm_)" "$run/link.txt"
echo "train_errors = $errors"
echo "position_errors = $positions"
echo "misses = $misses"
echo "sweep_misses = $sweep_misses"
grep -h "^sweep_[a-z]*_[a-z_0-9]* = " "$run"/sweep_{tt,slow,fast}.txt
grep -E "^(pass|miss) idle_level_" "$run/link.txt" || true
grep -h "^miss " "$run/link.txt" "$run"/sweep_{tt,slow,fast}.txt || true
