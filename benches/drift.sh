#!/bin/bash
# Retraining after drift on the link model: the long channel trains with the read timing blocks at
# 27 C and 1.2 V, then reads and retrains with them at 125 C and 1.14 V and at -40 C and 1.26 V,
# all at the corner's process.
set -euo pipefail

root=$(pwd)
source "$root/benches/bench.sh"
run=${SIGNOFF_DIR:?drift.sh runs under signoff (SIGNOFF_DIR is unset)}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is unset}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is unset}
decks=$root/model/decks
build=$root/model/build
parallel=${SUCAL_PARALLEL:-4}   # ngspice runs at once, one thread each, at most 4
[ "$parallel" -ge 1 ] && [ "$parallel" -le 4 ] || parallel=4
channel=long

mkdir -p "$build"
flock "$build/.lock" make -s -C "$root/model" all >&2
model=$build/sucal_model
link=$build/sucal_link
test -x "$model" && test -x "$link" || { echo "model programs missing in $build" >&2; exit 1; }

mkdir -p "$run"
cd "$run"
rm -rf base trained hot cold jobs
rm -f cpu_seconds.txt
mkdir -p base jobs

# CONDITIONS
# name, temperature and supply of the read timing blocks
conditions=("trained 27 1.2" "hot 125 1.14" "cold -40 1.26")

# Each condition's header is the corner's with its .temp line and vdd parameter replaced, so the
# process, resistor, capacitor and HBT sections stay the corner's.
for condition in "${conditions[@]}"; do
  read -r name temp vdd <<< "$condition"
  awk -v temp="$temp" -v vdd="$vdd" '
    /^\.temp[ \t]/ { print ".temp " temp; temps++; next }
    /^\.param[ \t]+vdd[ \t]*=/ { print ".param vdd=" vdd; vdds++; next }
    { print }
    END { exit !(temps == 1 && vdds == 1) }' "$header" > "corner_$name.spice" ||
    { echo "the corner header has no single .temp line and vdd parameter to replace" >&2; exit 1; }
done

# SIMULATOR SET-UP
spiceinit "setcs sourcepath = ( \$sourcepath '$root' )"
[ "$header" -ef corner.spice ] || cp "$header" corner.spice
[ "$netlist" -ef cells.spice ] || cp "$netlist" cells.spice

# Each cell comes from the netlist under sign-off, and each channel deck runs the long channel only.
for deck in line driver_iv read dqs_receiver dqs_path dqs_pulse ladder comparator comparator_sample slicer fifo; do
  awk '/^\.include circuits\// { if (!done) print ".include cells.spice"; done = 1; next } { print }' \
    "$decks/$deck.sp" > "$deck.sp"
done
for deck in line read dqs_receiver; do
  awk '
    $0 == ".param long = 1 short = 1" { print ".param long = 1 short = 0"; found = 1; next }
    { print }
    END { exit !found }' "$deck.sp" > "${deck}_long.sp" || { echo "no channel parameters in $deck.sp" >&2; exit 1; }
done

# deck_job FOLDER DECK CORNER [ngspice options]: one run in its own folder under jobs, with the CPU
# seconds of its ngspice run in cpu.txt. It fails on an ngspice error.
deck_job() {
  local folder=jobs/$1 deck=$2 corner=$3
  shift 3
  mkdir -p "$folder"
  cp .spiceinit cells.spice "$folder/"
  cp "$corner" "$folder/corner.spice"
  (
    cd "$folder"
    ngspice -b "$@" "$run/$deck.sp" > run.log 2>&1 || exit 1
    times > times.txt
    awk 'NR == 2 { split($1, user, "m"); split($2, kernel, "m")
                   printf "%.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' times.txt > cpu.txt
  ) || { echo "$deck.sp failed in $folder" >&2; return 1; }
  if grep -q -i -E "^error|fatal|failed measure|singular matrix.*abort" "$folder/run.log"; then
    echo "$deck.sp reported an error in $folder" >&2
    return 1
  fi
}

pids=()
pool() {  # starts a job once fewer than $parallel run
  while [ "$(jobs -rp | wc -l)" -ge "$parallel" ]; do wait -n || failed=1; done
  "$@" &
  pids+=($!)
}
wait_pool() {  # message
  local pid
  for pid in "${pids[@]}"; do wait "$pid" || failed=1; done
  pids=()
  if [ "$failed" != 0 ]; then echo "$1" >&2; exit 1; fi
}
failed=0

# BLOCK RUNS AT THE CORNER
# Calibration (driver I-V, the line at the strobe, the comparator and its sampling instant), the
# ladder and the FIFO run once at the corner's own header and stand in for 27 C and 1.2 V in the
# training. None of them sets when a slicer samples within the UI: calibration sets the driver and
# termination codes, which the logic takes to match the line at any temperature, the ladder sets
# the Vref taps, and the FIFO's delays set which 4 ns read slot holds a word. Their inputs are the
# same in the trained and the drifted sets, so the drift case moves only the read timing blocks.
comparator_job() {
  deck_job comparator comparator corner.spice || return 1
  local edges=jobs/comparator/strobe_edges.txt fall
  fall=$(figure strobe_edge_fall_s "$edges") || { echo "no strobe edge in $edges" >&2; return 1; }
  deck_job comparator_sample comparator_sample corner.spice -D edge_fall="$fall" || return 1
  if grep -q "failed measure" jobs/comparator_sample/comparator_sample.txt; then
    grep "failed measure" jobs/comparator_sample/comparator_sample.txt >&2; return 1
  fi
}
pool comparator_job
pool deck_job line line_long corner.spice
pool deck_job driver driver_iv corner.spice
pool deck_job ladder ladder corner.spice
pool deck_job fifo fifo corner.spice

# READ TIMING BLOCKS AT EACH CONDITION
# The DQS path from the receiver output to the slicer clocks, and the slicer's aperture and
# offsets. The path runs at every sixteenth code and at 63 and is taken as linear between them.
# Against runs at every eighth code (slow, at 27 C and at 125 C) the codes with bit 3 set come
# out 5 to 7 ps late, alike at both temperatures, so the drift between conditions moves by under
# 1 ps. The model bench's eight-code spacing would cost four more runs a condition.
# The narrowest receiver output pulse that the path passes is searched for at three codes, as in
# the model bench.
path_codes="0 16 32 48 63"
pulse_codes="0 32 63"
for condition in "${conditions[@]}"; do
  read -r name temp vdd <<< "$condition"
  for code in $path_codes; do
    pool deck_job "${name}_path_$code" dqs_path "corner_$name.spice" -D first=$code -D last=$code
  done
  for code in $pulse_codes; do
    pool deck_job "${name}_pulse_$code" dqs_pulse "corner_$name.spice" -D code=$code
  done
  pool deck_job "${name}_slicer" slicer "corner_$name.spice"
done
wait_pool "a block run of the first group failed"

cp jobs/driver/driver.txt jobs/line/line_long.txt jobs/ladder/ladder.txt jobs/fifo/fifo.txt base/
awk 'FNR == NR { if ($0 ~ /^sample_before_/) lines = lines $0 "\n"; next }
     /^table / && lines != "" { printf "%s", lines; lines = "" } { print }' \
  jobs/comparator_sample/comparator_sample.txt jobs/comparator/comparator.txt > base/comparator.txt

# SETTING FOR THE READ RESPONSES
# The read and receiver runs take the model's own calibration of DQ0's pull-up at the corner, as
# the model bench does.
"$model" calibrate --inputs base --channel long > calibrate_long.txt || { echo "model calibration failed" >&2; exit 1; }
setting=$(awk '$1 == "dq0_pullup_units" && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3 }' calibrate_long.txt)
[ -n "$setting" ] || { echo "no setting from the model's calibration" >&2; exit 1; }
echo "read responses at setting $setting" >&2

# The DRAM driver and the channel have no die corner, and the termination is calibrated, so the
# read responses run once at the corner. The receiver behind the channel runs at each condition.
pool deck_job read read_long corner.spice -D setting=$setting
for condition in "${conditions[@]}"; do
  read -r name temp vdd <<< "$condition"
  pool deck_job "${name}_receiver" dqs_receiver_long "corner_$name.spice" -D setting=$setting
done
wait_pool "a read block run failed"
cp jobs/read/read_long.txt base/

# INPUT SETS
# The corner's files with the condition's DQS path, pulse widths, receiver and slicer
for condition in "${conditions[@]}"; do
  read -r name temp vdd <<< "$condition"
  mkdir -p "$name"
  cp base/* "$name/"
  cp "jobs/${name}_receiver/receiver_long.txt" "jobs/${name}_slicer/slicer.txt" "$name/"
  {
    first=1
    for code in $path_codes; do
      if [ $first = 1 ]; then grep -v -E "^[0-9]" "jobs/${name}_path_$code/dqs_path.txt"; first=0; fi
      grep -E "^[0-9]" "jobs/${name}_path_$code/dqs_path.txt"
    done
  } | awk 'BEGIN { n = 0 }
    /^[0-9]/ { code[n] = $1; rise[n] = $2; fall[n] = $3; n++; next }
    NF && $0 !~ /^(kind|vdd_v|temp_c|table|code) / { bad = 1 }
    { print }
    END {
      if (bad || n < 2) exit 1
      for (i = 0; i + 1 < n; i++)
        for (c = code[i]; c < code[i + 1] || (i + 2 == n && c <= code[i + 1]); c++) {
          f = (c - code[i]) / (code[i + 1] - code[i])
          printf "%d %.6g %.6g\n", c, rise[i] + f * (rise[i + 1] - rise[i]), fall[i] + f * (fall[i + 1] - fall[i])
        }
    }' > "$name/dqs_path.txt" || { echo "DQS path runs incomplete at $name" >&2; exit 1; }
  join_pulse_runs $(for code in $pulse_codes; do echo "jobs/${name}_pulse_$code/dqs_pulse.txt"; done) > "$name/dqs_pulse.txt" ||
    { echo "DQS pulse runs incomplete or failed at $name" >&2; exit 1; }
done

# CPU SECONDS
find jobs -name cpu.txt | sort | while read -r file; do
  echo "$(basename "$(dirname "$file")") $(cat "$file")"
done > cpu_seconds.txt
awk '{ sum += $2 } END { printf "ngspice CPU seconds of this corner: %.0f\n", sum }' cpu_seconds.txt >&2

# DRIFT CASES
# The DRAM starts the preamble 4.8 ns after the edge at which it takes read_request, as in the
# model bench.
status=0
for end in hot cold; do
  "$link" drift --inputs trained --drifted "$end" --channel long --dram-delay 4.8e-9 > "drift_$end.txt" ||
    { echo "the drift case to the $end end failed" >&2; status=1; continue; }
done

# FIGURES
# errors: the logic's in-position counts over the 16 bursts of a read check (16,384 bits);
# position_errors: the link's own count over the first burst's raw words (1,024 bits)
put() {  # name key file
  local value
  value=$(figure "$2" "$3") || { echo "no $2 in $3" >&2; status=1; return 0; }
  echo "$1 = $value"
}
if [ -f drift_hot.txt ]; then
  put drift_trained trained drift_hot.txt
  put drift_train_errors trained_errors drift_hot.txt
fi
for end in hot cold; do
  file=drift_$end.txt
  [ -f "$file" ] || continue
  put "drift_${end}_errors_before" before_errors "$file"
  put "drift_${end}_position_errors_before" before_position_errors "$file"
  put "drift_${end}_errors_after" after_errors "$file"
  put "drift_${end}_position_errors_after" after_position_errors "$file"
  put "drift_${end}_retrain_us" retrain_us "$file"
  put "drift_${end}_status" retrain_status "$file"
  put "drift_${end}_trained" retrained "$file"
  put "drift_${end}_full_centring" retrain_full_centring "$file"
  put "drift_${end}_trained_with_errors" trained_with_errors "$file"
done
exit $status
