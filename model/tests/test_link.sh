#!/bin/bash
# The logic's calibration on the link must give the setting of the model's own reference search
# on every line and side of both channels, and the codes file must hold the search of each input
# order, the read timing of the logic's bursts in position, the write mode and the idle level.
set -uo pipefail

build=${1:?usage: test_link.sh BUILD CASES}
cases=${2:?usage: test_link.sh BUILD CASES}
model=$(cd "$(dirname "$0")/.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

verdict() {
  if [ "$2" = 0 ]; then echo "pass: $1"; passed=$((passed + 1)); else echo "FAIL: $1"; failed=$((failed + 1)); fi
}

# FIGURES OF ONE FILE
# value NAME FILE prints the last value of NAME, or nothing
value() {
  awk -v name="$1" '$1 == name && $2 == "=" { found = $3 } END { if (found != "") print found }' "$2"
}

# CALIBRATION AGAINST THE REFERENCE SEARCH
for corner in slow fast; do
  for channel in long short; do
    name="calibration on the link equals the reference search, $corner, $channel channel"
    inputs=$cases/model_lane_$corner
    if "$build/sucal_model" calibrate --inputs "$inputs" --channel "$channel" > "$scratch/reference.txt" &&
       "$build/sucal_link" wakeup --inputs "$inputs" --channel "$channel" --dram-delay 4.8e-9 \
         --codes "$scratch/codes_${corner}_$channel.txt" > "$scratch/link_${corner}_$channel.txt" 2> /dev/null; then
      awk '$1 ~ /^dq[0-7]_(pullup|pulldown)_units$/ { sub(/_units$/, "", $1); print $1, $3 }' "$scratch/reference.txt" | sort > "$scratch/a"
      awk '$1 ~ /^dq[0-7]_(pullup|pulldown)_m$/ { sub(/_m$/, "", $1); print $1, $3 }' "$scratch/link_${corner}_$channel.txt" | sort > "$scratch/b"
      [ "$(wc -l < "$scratch/a")" = 16 ] && cmp -s "$scratch/a" "$scratch/b"
      verdict "$name" $?
    else
      verdict "$name (a program failed)" 1
    fi
  done
done

# Each order's search: the reference search's codes of DQ0, and m = c0 + c1 + 1 on every line
for corner in slow fast; do
  for channel in long short; do
    codes=$scratch/codes_${corner}_$channel.txt
    [ -f "$codes" ] && "$build/sucal_model" calibrate --inputs "$cases/model_lane_$corner" --channel "$channel" \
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
            }' "$scratch/reference.txt" "$codes"
    verdict "codes of each input order, $corner, $channel channel" $?
  done
done

# READ TIMING IN POSITION
# The gate opens inside the low preamble and stays open for the 16 words' slots, so it drops
# while DQS still toggles. Raw word 0 is read latency slots after the gate opens and held from
# the slot's closing edge, fifo_reset falls with the gate, 17 raw words are read, and the
# logic's alignment puts burst bit 0 where the model's sample lag does. The recorded raw words hold the burst there.
for corner in slow fast; do
  for channel in long short; do
    codes=$scratch/codes_${corner}_$channel.txt
    [ -f "$codes" ] && [ "$(value read_position_errors "$scratch/link_${corner}_$channel.txt")" = 0 ] &&
      awk '$2 == "=" { got[$1] = $3 }
         function near(a, b) { return (a - b < 1e-13 && b - a < 1e-13) }
         END {
           if (!near(got["dram_preamble_s"], 4.8e-9)) exit 1
           if (!near(got["gate_close_s"] - got["gate_open_s"], (got["read_words"] - 1) * 4e-9)) exit 1
           if (!near(got["read_first_s"], got["gate_open_s"] + (got["read_latency"] + 1) * 4e-9)) exit 1
           if (!near(got["fifo_reset_release_s"], got["gate_open_s"])) exit 1
           if (got["read_word_first"] != 0 || got["read_words"] != 17) exit 1
           if (!("sample_lag_ui" in got) || got["read_alignment"] != 4 - got["sample_lag_ui"]) exit 1
           if (!(got["gate_open_s"] > got["dram_preamble_s"] && got["gate_open_s"] < got["dram_preamble_s"] + 12e-9)) exit 1
         }' "$codes"
    verdict "read timing in position in the codes file, $corner, $channel channel" $?
  done
done

# WRITE MODE AND IDLE LEVEL
# The long channel asks for the write mode unless told otherwise, the short one does not, and
# no comparison sees it. IDLE is the logic's own, within one tap (under 10 mV) of the flip level.
for corner in slow fast; do
  for channel in long short; do
    codes=$scratch/codes_${corner}_$channel.txt
    figures=$scratch/link_${corner}_$channel.txt
    want=0
    [ "$channel" = long ] && want=1
    [ -f "$codes" ] && [ "$(value write_emphasis "$codes")" = "$want" ] && [ "$(value cal_emphasis "$codes")" = 0 ] &&
      [ "$(value emphasis_comparisons "$figures")" = 0 ] &&
      awk -v tap="$(value idle_tap_v "$figures")" -v level="$(value idle_v "$codes")" \
          -v offset="$(value level_offset_v "$figures")" -v code="$(value idle_code "$codes")" \
          'BEGIN { error = tap - (level - offset); exit !(tap != "" && level != "" && code != "" && error < 0.010 && error > -0.010) }'
    verdict "write mode $want and the logic's own idle code, $corner, $channel channel" $?
  done
done

name="the write mode asked off on the long channel leaves calibration as it is"
"$build/sucal_link" wakeup --inputs "$cases/model_lane_slow" --channel long --dram-delay 4.8e-9 --emphasis 0 \
  --codes "$scratch/codes_off.txt" > /dev/null 2>&1 &&
  [ "$(value write_emphasis "$scratch/codes_off.txt")" = 0 ] &&
  cmp -s <(grep -E '^dq[0-7]_(pullup|pulldown)_' "$scratch/codes_off.txt") \
         <(grep -E '^dq[0-7]_(pullup|pulldown)_' "$scratch/codes_slow_long.txt")
verdict "$name" $?

# ONE CHANNEL'S FILES
# wake-up takes only the channel's own files, and calibration only the driver, comparator and line
mkdir -p "$scratch/long_only" "$scratch/calibration_only"
for file in driver comparator line_long read_long receiver_long dqs_path dqs_pulse slicer ladder fifo; do
  cp "$cases/model_lane_slow/$file.txt" "$scratch/long_only/"
done
for file in driver comparator line_short; do cp "$cases/model_lane_slow/$file.txt" "$scratch/calibration_only/"; done

name="wake-up from the long channel's files alone"
"$build/sucal_link" wakeup --inputs "$scratch/long_only" --channel long --dram-delay 4.8e-9 \
  --codes "$scratch/codes_long_only.txt" > /dev/null 2>&1 &&
  [ "$(value trained "$scratch/codes_long_only.txt")" = 1 ]
verdict "$name" $?

# The calibration-only run ends with the same calibration as the wake-up, in both write modes.
for emphasis in 0 1; do
  name="calibration-only run, short channel, write mode $emphasis"
  "$build/sucal_link" calibrate --inputs "$scratch/calibration_only" --channel short --emphasis "$emphasis" \
    --codes "$scratch/calibration_$emphasis.txt" > /dev/null 2>&1 &&
    [ "$(value calibrated "$scratch/calibration_$emphasis.txt")" = 1 ] &&
    [ "$(value cal_emphasis "$scratch/calibration_$emphasis.txt")" = 0 ] &&
    [ "$(grep -cE '^dq[0-7]_(term_)?(pullup|pulldown)_' "$scratch/calibration_$emphasis.txt")" = 128 ] &&
    cmp -s <(grep -E '^dq[0-7]_(term_)?(pullup|pulldown)_' "$scratch/calibration_$emphasis.txt") \
           <(grep -E '^dq[0-7]_(term_)?(pullup|pulldown)_' "$scratch/codes_slow_short.txt")
  verdict "$name" $?
done

# A line the model cannot solve, the open 1 cm line at fast, ends every side with the time-out
# status and the default setting (m 16), and the run itself succeeds.
mkdir -p "$scratch/open_line"
for file in driver comparator; do cp "$cases/model_lane_fast/$file.txt" "$scratch/open_line/"; done
sed 's/^channel = open_10mm$/channel = long/' "$cases/open_lines_fast/open_10mm.txt" > "$scratch/open_line/line_long.txt"
name="calibration on an open 1 cm line ends with the failure status on every side, fast"
"$build/sucal_link" calibrate --inputs "$scratch/open_line" --channel long --codes "$scratch/open_line.txt" \
  > /dev/null 2>&1 &&
  [ "$(value calibrated "$scratch/open_line.txt")" = 0 ] &&
  [ "$(awk '$1 ~ /^dq[0-7]_(pullup|pulldown)_status$/ && $3 == 16 { n++ } END { print n + 0 }' "$scratch/open_line.txt")" = 16 ] &&
  [ "$(awk '$1 ~ /^dq[0-7]_(pullup|pulldown)_m$/ && $3 == 16 { n++ } END { print n + 0 }' "$scratch/open_line.txt")" = 16 ]
verdict "$name" $?

# DRIFT
# Trained on the tt set and read on the slow one, every stored point reads out of position. The
# retraining must not end trained with errors: here it falls back to a full centring and reads
# clean. Trained and read on one set, it retrains from the stored edges alone.
name="drift from the tt set to the slow set retrains through a full centring and reads clean"
"$build/sucal_link" drift --inputs "$cases/model_lane_tt" --drifted "$cases/model_lane_slow" --channel long \
  > "$scratch/drift_tt_slow.txt" 2> /dev/null &&
  [ "$(value trained "$scratch/drift_tt_slow.txt")" = 1 ] &&
  [ "$(value before_errors "$scratch/drift_tt_slow.txt")" -gt 0 ] &&
  [ "$(value retrained "$scratch/drift_tt_slow.txt")" = 1 ] &&
  [ "$(value retrain_full_centring "$scratch/drift_tt_slow.txt")" = 1 ] &&
  [ "$(value after_errors "$scratch/drift_tt_slow.txt")" = 0 ] &&
  [ "$(value after_position_errors "$scratch/drift_tt_slow.txt")" = 0 ] &&
  [ "$(value trained_with_errors "$scratch/drift_tt_slow.txt")" = 0 ] &&
  [ "$(value drifted_dqs_path_temp_c "$scratch/drift_tt_slow.txt")" = 125 ] &&
  [ "$(value trained_dqs_path_temp_c "$scratch/drift_tt_slow.txt")" = 27 ] &&
  [ "$(value drifted_dqs_pulse_temp_c "$scratch/drift_tt_slow.txt")" = 125 ] &&
  [ "$(value trained_dqs_pulse_temp_c "$scratch/drift_tt_slow.txt")" = 27 ]
verdict "$name" $?

name="drift command on one set retrains from the stored edges with no error"
"$build/sucal_link" drift --inputs "$scratch/long_only" --drifted "$scratch/long_only" \
  > "$scratch/drift_none.txt" 2> /dev/null &&
  [ "$(value before_errors "$scratch/drift_none.txt")" = 0 ] &&
  [ "$(value retrained "$scratch/drift_none.txt")" = 1 ] &&
  [ "$(value retrain_full_centring "$scratch/drift_none.txt")" = 0 ] &&
  [ "$(value after_errors "$scratch/drift_none.txt")" = 0 ] &&
  [ "$(value after_position_errors "$scratch/drift_none.txt")" = 0 ]
verdict "$name" $?

# REFUSALS
name="a drift run without --drifted is refused with exit status 2"
"$build/sucal_link" drift --inputs "$scratch/long_only" > /dev/null 2>&1
[ $? = 2 ]
verdict "$name" $?

name="an unknown command is refused with exit status 2"
"$build/sucal_link" train > /dev/null 2>&1
[ $? = 2 ]
verdict "$name" $?

name="a calibration-only run without --codes is refused with exit status 2"
"$build/sucal_link" calibrate --inputs "$scratch/calibration_only" --channel short > /dev/null 2>&1
[ $? = 2 ]
verdict "$name" $?

name="a write mode other than 0 or 1 is refused with exit status 2"
"$build/sucal_link" wakeup --inputs "$scratch/long_only" --channel long --emphasis 2 > /dev/null 2>&1
[ $? = 2 ]
verdict "$name" $?

name="a sweep without --corner, or at a corner other than tt, slow and fast, is refused with exit status 2"
"$build/sucal_link" sweep --cases "$cases" > "$scratch/out.txt" 2>&1
first=$?
"$build/sucal_link" sweep --cases "$cases" --corner nominal >> "$scratch/out.txt" 2>&1
second=$?
[ "$first" = 2 ] && [ "$second" = 2 ] && ! grep -q "=" "$scratch/out.txt"
verdict "$name" $?

name="a sweep from a folder without the corner's input set is refused with exit status 1"
"$build/sucal_link" sweep --cases "$scratch/none" --corner slow > "$scratch/out.txt" 2>&1
[ $? = 1 ] && ! grep -qE "^[a-z0-9_]+ = " "$scratch/out.txt"
verdict "$name" $?

name="a missing input folder is refused with exit status 1"
"$build/sucal_link" wakeup --inputs "$scratch/none" --channel long > "$scratch/out.txt" 2>&1
[ $? = 1 ] && ! grep -q "=" "$scratch/out.txt"
verdict "$name" $?

name="a calibration-only run without the channel's line is refused with exit status 1"
"$build/sucal_link" calibrate --inputs "$scratch/calibration_only" --channel long --codes "$scratch/none.txt" \
  > "$scratch/out.txt" 2>&1
[ $? = 1 ] && ! grep -q "=" "$scratch/out.txt"
verdict "$name" $?

name="a receiver file without level_offset_v is refused with exit status 1"
cp -r "$scratch/long_only" "$scratch/no_offset"
sed -i '/^level_offset_v/d' "$scratch/no_offset/receiver_long.txt"
"$build/sucal_link" wakeup --inputs "$scratch/no_offset" --channel long > "$scratch/out.txt" 2>&1
[ $? = 1 ] && grep -q "level_offset_v" "$scratch/out.txt" && ! grep -qE "^[a-z0-9_]+ = " "$scratch/out.txt"
verdict "$name" $?

# FIRST DQS DELAY SCAN
# On the slow set's long channel the DQS path loses the first preamble pulse two codes above
# the idle tap, at the trained delay, so the burst reads a DQS cycle late. The logic must hold
# its first delay scan at the gate-training tap (5 codes below idle), and the burst must read
# clean there.
name="first delay scan at the gate-training tap, where the slow long channel reads clean"
codes=$scratch/codes_slow_long.txt
idle=$(value idle_code "$codes")
first=$(value first_vref_dqs "$codes")
alignment=$(value first_read_alignment "$codes")
delay=$(value dqs_delay "$codes")
if [ -n "$idle" ] && [ -n "$first" ] && [ -n "$alignment" ] && [ -n "$delay" ]; then
  [ "$first" = $((idle - 5)) ] && [ "$(value first_scan_errors "$scratch/link_slow_long.txt")" = 0 ] &&
    [ "$(value first_scan_position_errors "$scratch/link_slow_long.txt")" = 0 ]
  verdict "$name" $?
  name="the slow long channel loses the first preamble pulse 2 codes above the idle tap"
  high=$((idle + 2))
  "$build/sucal_model" read --inputs "$cases/model_lane_slow" --channel long --delay "$delay" --latency 3 \
    --alignment "$alignment" --vref-dqs "$high" --vref-rise "$high" --vref-fall "$high" > "$scratch/high.txt" 2> /dev/null &&
  "$build/sucal_model" read --inputs "$cases/model_lane_slow" --channel long --delay "$delay" --latency 3 \
    --alignment "$alignment" --vref-dqs "$first" --vref-rise "$idle" --vref-fall "$idle" > "$scratch/low.txt" 2> /dev/null &&
    [ "$(value errors "$scratch/high.txt")" -gt 0 ] && [ "$(value errors "$scratch/low.txt")" = 0 ] &&
    [ "$(value rise_slicer_clocks "$scratch/high.txt")" = $(( $(value rise_slicer_clocks "$scratch/low.txt") - 1 )) ]
  verdict "$name" $?
else
  verdict "$name (no first-scan codes in $codes)" 1
fi

# PLANTED BUG
# A logic that leaves the write mode on through calibration: every comparison is refused, and
# the run records it and fails.
name="comparisons with dq_emphasis high are refused and fail the run"
mkdir -p "$scratch/fault"
cp -rL "$model/../rtl" "$scratch/fault/rtl"
if patch -s --batch -p1 -d "$scratch/fault" < "$model/tests/emphasis_during_comparison.patch" &&
   make -s -C "$model" link BUILD="$scratch/fault/build" RTL_FOLDER="$scratch/fault/rtl" > "$scratch/fault/make.log" 2>&1; then
  "$scratch/fault/build/sucal_link" calibrate --inputs "$scratch/calibration_only" --channel short --emphasis 1 \
    --codes "$scratch/fault/codes.txt" > "$scratch/fault/out.txt" 2> "$scratch/fault/err.txt"
  status=$?
  [ "$status" = 1 ] && [ "$(value cal_emphasis "$scratch/fault/codes.txt")" = 1 ] &&
    [ "$(value calibrated "$scratch/fault/codes.txt")" = 0 ] && grep -q "refused" "$scratch/fault/err.txt"
  verdict "$name" $?
else
  verdict "$name (the faulty logic did not build)" 1
fi

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
