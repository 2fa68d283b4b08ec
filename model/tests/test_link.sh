#!/bin/bash
# The logic's calibration on the link must give the setting of the model's own reference search
# on every line and side of both channels.
set -uo pipefail

build=${1:?usage: test_link.sh BUILD CASES}
cases=${2:?usage: test_link.sh BUILD CASES}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

for corner in slow fast; do
  for channel in long short; do
    name="calibration on the link equals the reference search, $corner, $channel channel"
    inputs=$cases/model_lane_$corner
    if "$build/sucal_model" calibrate --inputs "$inputs" --channel "$channel" > "$scratch/reference.txt" &&
       "$build/sucal_link" wakeup --inputs "$inputs" --channel "$channel" > "$scratch/link.txt" 2> /dev/null; then
      awk '$1 ~ /^dq[0-7]_(pullup|pulldown)_units$/ { sub(/_units$/, "", $1); print $1, $3 }' "$scratch/reference.txt" | sort > "$scratch/a"
      awk '$1 ~ /^dq[0-7]_(pullup|pulldown)_m$/ { sub(/_m$/, "", $1); print $1, $3 }' "$scratch/link.txt" | sort > "$scratch/b"
      if [ "$(wc -l < "$scratch/a")" = 16 ] && cmp -s "$scratch/a" "$scratch/b"; then
        echo "pass: $name"; passed=$((passed + 1))
      else
        echo "FAIL: $name"; diff "$scratch/a" "$scratch/b"; failed=$((failed + 1))
      fi
    else
      echo "FAIL: $name (a program failed)"; failed=$((failed + 1))
    fi
  done
done

name="an unknown command is refused with exit status 2"
"$build/sucal_link" train > /dev/null 2>&1
if [ $? = 2 ]; then echo "pass: $name"; passed=$((passed + 1)); else echo "FAIL: $name"; failed=$((failed + 1)); fi

name="a missing input folder is refused with exit status 1"
"$build/sucal_link" wakeup --inputs "$scratch/none" --channel long > "$scratch/out.txt" 2>&1
if [ $? = 1 ] && ! grep -q "=" "$scratch/out.txt"; then echo "pass: $name"; passed=$((passed + 1)); else echo "FAIL: $name"; failed=$((failed + 1)); fi

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
