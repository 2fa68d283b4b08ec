#!/bin/bash
# The logic's calibration on the link must give the setting of the model's own reference search
# on every line and side of both channels, and the codes file must hold the search of each input
# order and the read timing of the logic's bursts.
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
       "$build/sucal_link" wakeup --inputs "$inputs" --channel "$channel" --dram-delay 4.8e-9 \
         --codes "$scratch/codes_${corner}_$channel.txt" > "$scratch/link.txt" 2> /dev/null; then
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

# Each order's search: the reference search's codes of DQ0, and m = c0 + c1 + 1 on every line
for corner in slow fast; do
  for channel in long short; do
    name="codes of each input order, $corner, $channel channel"
    codes=$scratch/codes_${corner}_$channel.txt
    if [ -f "$codes" ] && "$build/sucal_model" calibrate --inputs "$cases/model_lane_$corner" --channel "$channel" \
         > "$scratch/reference.txt" &&
       awk 'FNR == NR { if ($1 ~ /^dq0_(pullup|pulldown)_code_swap[01]$/) { key = $1; sub(/swap/, "order", key); want[key] = $3 }; next }
            $2 == "=" { got[$1] = $3 }
            END {
              for (key in want) { if (got[key] != want[key]) exit 1; found++ }
              if (found != 4) exit 1
              split("pullup pulldown", sides)
              for (line = 0; line < 8; line++)
                for (side = 1; side <= 2; side++) {
                  prefix = "dq" line "_" sides[side]
                  if (!((prefix "_m") in got) || got[prefix "_m"] != got[prefix "_code_order0"] + got[prefix "_code_order1"] + 1) exit 1
                }
            }' "$scratch/reference.txt" "$codes"; then
      echo "pass: $name"; passed=$((passed + 1))
    else
      echo "FAIL: $name"; failed=$((failed + 1))
    fi
  done
done

# Read timing of the slow long channel from the rules of the logic's burst engine: the gate
# stays open for the 16 words and three slots, the first word is read latency slots after the
# gate opens and held from the slot's closing edge, fifo_reset falls with the gate, and the
# last PRBS word is not read.
name="read timing in the codes file, slow, long channel"
codes=$scratch/codes_slow_long.txt
if [ -f "$codes" ] && awk '$2 == "=" { got[$1] = $3 }
     function near(a, b) { return (a - b < 1e-13 && b - a < 1e-13) }
     END {
       if (!near(got["dram_preamble_s"], 4.8e-9)) exit 1
       if (!near(got["gate_close_s"] - got["gate_open_s"], 19 * 4e-9)) exit 1
       if (!near(got["read_first_s"], got["gate_open_s"] + (got["read_latency"] + 1) * 4e-9)) exit 1
       if (!near(got["fifo_reset_release_s"], got["gate_open_s"])) exit 1
       if (got["read_word_first"] != 0 || got["read_words"] != 15) exit 1
       if (!(got["gate_open_s"] > got["dram_preamble_s"] && got["gate_open_s"] < got["dram_preamble_s"] + 12e-9)) exit 1
     }' "$codes"; then
  echo "pass: $name"; passed=$((passed + 1))
else
  echo "FAIL: $name"; failed=$((failed + 1))
fi

name="an unknown command is refused with exit status 2"
"$build/sucal_link" train > /dev/null 2>&1
if [ $? = 2 ]; then echo "pass: $name"; passed=$((passed + 1)); else echo "FAIL: $name"; failed=$((failed + 1)); fi

name="a missing input folder is refused with exit status 1"
"$build/sucal_link" wakeup --inputs "$scratch/none" --channel long > "$scratch/out.txt" 2>&1
if [ $? = 1 ] && ! grep -q "=" "$scratch/out.txt"; then echo "pass: $name"; passed=$((passed + 1)); else echo "FAIL: $name"; failed=$((failed + 1)); fi

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
