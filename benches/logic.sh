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
flock "$build/.lock" make -s -C "$root/model" link >&2
"$build/sucal_link" logic --cases "$root/tests/cases" > "$run/link.txt" || { echo "the link model failed" >&2; exit 1; }

echo "reset_unknown_outputs = $unknown"
grep -E "^(assumed_|cal_code_error_lsb|short_line_flagged|open_line_misses|train_errors|position_errors|idle_code_error_mv|emphasis_comparisons|misses) " "$run/link.txt"
grep -E "^open_line( |_misses_|_boundary_mm_)" "$run/link.txt"
grep -E "^(pass|miss) idle_level_" "$run/link.txt" || true
grep "^miss " "$run/link.txt" || true
