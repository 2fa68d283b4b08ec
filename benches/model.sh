#!/bin/bash
# Block runs at the corner and the link model on them, in the calling bench's own run folder.
set -euo pipefail

usage="usage: model.sh [all|cal|long|short|drift] [DQ0 comparator offsets, with cal]"
scope=${1:-all}
dq0_offsets=${2:-}
[ -z "$dq0_offsets" ] || [ "$scope" = cal ] || { echo "$usage" >&2; exit 2; }
case "$scope" in
  all|cal) channels="long short" ;;
  long|short) channels=$scope ;;
  drift) channels=long ;;
  *) echo "$usage" >&2; exit 2 ;;
esac

root=$(pwd)
source "$root/benches/bench.sh"
run=${SIGNOFF_DIR:?model.sh runs under signoff or a bench (SIGNOFF_DIR is unset)}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is unset}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is unset}
decks=$root/model/decks
build=$root/model/build
parallel=${SUCAL_PARALLEL:-4}   # ngspice runs at once, one thread each, at most 4
[ "$parallel" -ge 1 ] && [ "$parallel" -le 4 ] || parallel=4

# Corners and benches build side by side, so the build is serialised on a lock in the build folder.
mkdir -p "$build"
flock "$build/.lock" make -s -C "$root/model" all >&2
model=$build/sucal_model
link=$build/sucal_link
test -x "$model" && test -x "$link" || { echo "model programs missing in $build" >&2; exit 1; }

mkdir -p "$run"
cd "$run"
inputs=$run/inputs
rm -rf "$inputs" done
rm -f cpu_seconds.txt */cpu.txt
mkdir -p "$inputs"
rm -f codes_*.txt model_eye_*.txt

# SIMULATOR SET-UP
spiceinit "setcs sourcepath = ( \$sourcepath '$root' )"
[ "$header" -ef corner.spice ] || cp "$header" corner.spice
[ "$netlist" -ef cells.spice ] || cp "$netlist" cells.spice

# The decks include each cell from circuits/. Here the cells come from the netlist that is
# being signed off, so those lines become one include of it.
for deck in line driver_iv write read dqs_receiver term_levels dqs_path dqs_pulse ladder comparator comparator_sample slicer fifo; do
  awk '/^\.include circuits\// { if (!done) print ".include cells.spice"; done = 1; next } { print }' \
    "$decks/$deck.sp" > "$deck.sp"
done

# The line, read, receiver and write decks hold both channels, and each run here takes one. Its copy
# sets the other channel's parameter to 0, which leaves that channel's instances out.
for deck in write read dqs_receiver; do
  for channel in long short; do
    awk -v channel=$channel '
      $0 == ".param long = 1 short = 1" { print ".param long = " (channel == "long") " short = " (channel == "short"); found = 1; next }
      { print }
      END { exit !found }' "$deck.sp" > "${deck}_$channel.sp" || { echo "no channel parameters in $deck.sp" >&2; exit 1; }
  done
done

# The line deck's reference edges run alone, once, and each channel's line run leaves them out
# and takes their crossings.
for channel in reference long short; do
  awk -v channel=$channel '
    $0 == ".param long = 1 short = 1" { print ".param long = " (channel == "long") " short = " (channel == "short"); found++; next }
    $0 == ".param reference = 1" { print ".param reference = " (channel == "reference"); found++; next }
    { print }
    END { exit found != 2 }' line.sp > "line_$channel.sp" || { echo "no channel and reference parameters in line.sp" >&2; exit 1; }
done

# DRIFT ENDS
# Retraining is judged after drift on the long channel, at the corner's process and passives:
# trained at 27 C and 1.2 V, then read and retrained at 125 C and 1.14 V (hot) and at -40 C and
# 1.26 V (cold), and trained at 27 C and 1.26 V, then read and retrained at 27 C and 1.14 V after
# a supply step (step). Only the DQS path, the receiver and the slicer run at each end. An end at
# the corner's own temperature and supply takes the corner's runs.
conditions=("trained 27 1.2" "hot 125 1.14" "cold -40 1.26" "step_high 27 1.26" "step_low 27 1.14")
drift_cases=("hot trained hot" "cold trained cold" "step step_high step_low")
ends=""
rm -rf drift_*
rm -f corner_*.spice
if [ "$scope" = all ] || [ "$scope" = drift ]; then
  corner_temp=$(awk '/^\.temp[ \t]/ { print $2; found++ } END { exit found != 1 }' corner.spice) &&
    corner_vdd=$(awk -F= '/^\.param[ \t]+vdd[ \t]*=/ { print $2 + 0; found++ } END { exit found != 1 }' corner.spice) ||
    { echo "the corner header has no single .temp line and vdd parameter" >&2; exit 1; }
  for condition in "${conditions[@]}"; do
    read -r name temp vdd <<< "$condition"
    if awk -v a="$temp" -v b="$corner_temp" -v c="$vdd" -v d="$corner_vdd" 'BEGIN { exit !(a == b && c == d) }'; then
      echo "the $name end ($temp C, $vdd V) is the corner's own condition and takes its runs" >&2
      declare "${name}_folder=$inputs"
      continue
    fi
    ends="$ends $name"
    declare "${name}_folder=$run/drift_${name}_inputs" "${name}_ratio=$(awk -v a="$vdd" -v b="$corner_vdd" 'BEGIN { printf "%.9g", a / b }')"
    awk -v temp="$temp" -v vdd="$vdd" '
      /^\.temp[ \t]/ { print ".temp " temp; next }
      /^\.param[ \t]+vdd[ \t]*=/ { print ".param vdd=" vdd; next }
      { print }' corner.spice > "corner_$name.spice"
  done
fi

# The held decoders, predrivers and group lines of an end sit at the rails or on the ladder, so
# the corner's levels are scaled to the end's supply.
scaled_levels() {  # levels ratio -> the levels times the ratio, on stdout
  awk -v ratio="$2" 'NF >= 3 && $2 == "=" { $3 = $3 * ratio } { print }' "$1"
}

# deck_job FOLDER DECK [ngspice options]: one run in its own folder, which fails on an ngspice error
deck_job() {
  deck_at corner.spice "$@"
}

# deck_at HEADER FOLDER DECK [ngspice options]: the same with another header as the folder's corner.spice
deck_at() {
  local header=$1 folder=$2 deck=$3
  shift 3
  mkdir -p "$folder"
  cp .spiceinit cells.spice "$folder/"
  cp "$header" "$folder/corner.spice"
  ( cd "$folder" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b "$@" "$run/$deck.sp" > run.log 2>&1 ) ||
    { echo "$deck.sp failed in $folder" >&2; return 1; }
  if grep -q -i -E "^error|fatal|failed measure|singular matrix.*abort" "$folder/run.log"; then
    echo "$deck.sp reported an error in $folder" >&2
    return 1
  fi
}

# CPU seconds of each ngspice run, written however the script ends
cpu_seconds() {
  find . -name cpu.txt | sort | while read -r file; do
    echo "$(basename "$(dirname "$file")") $(awk 'NF == 2 { print $1 + $2 }' "$file" | tail -n 1)"
  done > cpu_seconds.txt
  awk '{ sum += $2 } END { printf "ngspice CPU seconds of this model run: %.0f\n", sum }' cpu_seconds.txt >&2
  if [ -n "${ends:-}" ]; then
    cat drift_*_link.cpu 2>/dev/null | awk -v ngspice="$(awk '$1 ~ /^drift_/ { sum += $2 } END { print sum + 0 }' cpu_seconds.txt)" \
      '{ link += $1 + $2 } END { printf "CPU seconds of the drift ends: ngspice %.0f, link model %.1f\n", ngspice, link }' >&2
  fi
}
trap cpu_seconds EXIT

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

# LINE RUNS
# The reference edges run once, alone, and each channel's run takes their crossings.
line_job() {
  local channel t_rise t_fall
  deck_job line_reference line_reference || return 1
  t_rise=$(awk '$1 == "t_rise_reference_ps" && NF == 6 { printf "%.15g", ($3 + $4 / 1e3 + $5 / 1e6 + $6 / 1e9) * 1e-12 }' line_reference/line_reference.txt)
  t_fall=$(awk '$1 == "t_fall_reference_ps" && NF == 6 { printf "%.15g", ($3 + $4 / 1e3 + $5 / 1e6 + $6 / 1e9) * 1e-12 }' line_reference/line_reference.txt)
  [ -n "$t_rise" ] && [ -n "$t_fall" ] || { echo "no reference crossings in line_reference/line_reference.txt" >&2; return 1; }
  for channel in $channels; do
    deck_job "line_$channel" "line_$channel" -D t_rise_reference="$t_rise" -D t_fall_reference="$t_fall" || return 1
  done
}

# CALIBRATION BLOCK RUNS
# The comparator's sampling instant on a falling test edge is searched for with the strobe edge of
# the comparator run.
comparator_job() {
  deck_job comparator comparator || return 1
  local edges=comparator/strobe_edges.txt fall
  fall=$(figure strobe_edge_fall_s "$edges") || { echo "no strobe edge in $edges" >&2; return 1; }
  deck_job comparator_sample comparator_sample -D edge_fall="$fall" || return 1
  if grep -q "failed measure" comparator_sample/comparator_sample.txt; then
    grep "failed measure" comparator_sample/comparator_sample.txt >&2; return 1
  fi
}
pool comparator_job
pool deck_job driver driver_iv
pool line_job

# READ BLOCK RUNS
# The selects' codes are static through the slicer run, so their decoders are held at the
# operating point of the ladder run: in the slicer copy each select becomes a copy of the
# netlist's vref_select with the tap and group switches and the filter only, and sources at the
# levels of the switch gate lines. Both decks set both selects to code 32.
# A select with elements other than MOS and cap_cmim (an extracted one, say) is not held.
hold_select() {  # levels netlist: vref_select_held from the operating point of xselect_rise
  test -s "$1" || { echo "no levels in $1" >&2; return 1; }
  awk -v cell=vref_select -v prefix=xselect_rise. '
    FNR == NR {
      if (NF >= 3 && $2 == "=") { name = tolower($1); gsub(/^v\(|\)$/, "", name); level[name] = $3 }
      next
    }
    tolower($1) == ".subckt" && tolower($2) == cell { inside = 1; header = $0; for (i = 3; i <= NF; i++) port[tolower($i)] = 1; out = tolower($(NF - 2)); ground = $NF; next }
    inside && tolower($1) ~ /^\.ends/ { inside = 0; done = 1; next }
    inside && /^\*/ { next }
    inside && NF { line[++count] = $0 }
    END {
      if (!done) { print "no subckt " cell > "/dev/stderr"; exit 1 }
      # nets joined to the output through transistor channels, not through the rails
      for (i = 1; i <= count; i++) {
        split(line[i], field, /[ \t]+/)
        mos[i] = tolower(field[6]) ~ /^sg13_lv_(n|p)mos$/
        if (!mos[i] && tolower(field[4]) != "cap_cmim") unknown++
        drain[i] = tolower(field[2]); gate[i] = tolower(field[3]); source[i] = tolower(field[4])
      }
      if (unknown) exit 2
      path[out] = 1
      do {
        grown = 0
        for (i = 1; i <= count; i++) {
          if (!mos[i] || keep[i]) continue
          if ((drain[i] in path) || (source[i] in path)) {
            keep[i] = 1; grown = 1
            if (!(drain[i] in port)) path[drain[i]] = 1
            if (!(source[i] in port)) path[source[i]] = 1
          }
        }
      } while (grown)
      sub(/^\.subckt[ \t]+[^ \t]+/, ".subckt " cell "_held", header)
      print header
      kept = 0
      for (i = 1; i <= count; i++) {
        if (mos[i] && !keep[i]) continue
        print line[i]
        if (mos[i]) {
          kept++
          node = gate[i]
          if (!(node in port) && !(node in path) && !(node in held)) {
            if (!((prefix node) in level)) { print "no level for " node > "/dev/stderr"; exit 1 }
            held[node] = level[prefix node]
            order[++nheld] = node
          }
        }
      }
      for (i = 1; i <= nheld; i++) print "Vheld_" order[i] " " order[i] " " ground " " held[order[i]]
      print ".ends"
      if (kept == 0) { print "no switch kept in " cell > "/dev/stderr"; exit 1 }
    }
  ' "$1" "$2"
}
# A drift end's selects keep only the selected group: its tap switches and the group switches
# on the output, with the other groups' lines held at their levels from the ladder run. Against
# the held selects this moved the flip points by 0.15 mV at 125 C (the off switches' leakage on
# the taps) and left the aperture as it was, in a third of the CPU time.
light_select() {  # levels held -> vref_select_light, the held select cut to the selected group, on stdout
  awk -v prefix=xselect_rise. '
    FNR == NR {
      if (NF >= 3 && $2 == "=") { name = tolower($1); gsub(/^v\(|\)$/, "", name); level[name] = $3 }
      next
    }
    /^\.subckt/ { header = $0; for (i = 3; i <= NF; i++) port[tolower($i)] = 1; out = tolower($(NF - 2)); ground = $NF; next }
    /^Vheld_/ { held[tolower($2)] = $4; if ($4 + 0 > top) top = $4 + 0; next }
    /^\.ends/ { next }
    NF { line[++count] = $0 }
    END {
      for (i = 1; i <= count; i++) {
        split(line[i], field, /[ \t]+/)
        mos[i] = tolower(field[6]) ~ /^sg13_lv_(n|p)mos$/
        if (!mos[i]) continue
        drain[i] = tolower(field[2]); gate[i] = tolower(field[3]); source[i] = tolower(field[4])
        if (!(gate[i] in held)) { on[i] = 1; continue }
        high = held[gate[i]] > top / 2
        on[i] = tolower(field[6]) ~ /nmos/ ? high : !high
      }
      # nets joined to the output through switches that are on
      live[out] = 1
      do {
        grown = 0
        for (i = 1; i <= count; i++) {
          if (!mos[i] || !on[i] || crossed[i] || !((drain[i] in live) || (source[i] in live))) continue
          crossed[i] = 1; grown = 1
          if (!(drain[i] in port)) live[drain[i]] = 1
          if (!(source[i] in port)) live[source[i]] = 1
        }
      } while (grown)
      sub(/^\.subckt[ \t]+[^ \t]+/, ".subckt vref_select_light", header)
      print header
      for (i = 1; i <= count; i++) {
        if (mos[i] && !((drain[i] in live) || (source[i] in live))) continue
        print line[i]
        if (!mos[i]) continue
        kept++
        if ((gate[i] in held) && !(gate[i] in used)) { used[gate[i]] = 1; order[++nused] = gate[i] }
        nodes[1] = drain[i]; nodes[2] = source[i]
        for (e = 1; e <= 2; e++) {
          node = nodes[e]
          if ((node in live) || (node in port) || (node in tied)) continue
          if (!((prefix node) in level)) { print "no level for " node > "/dev/stderr"; exit 1 }
          tied[node] = level[prefix node]; ties[++ntied] = node
        }
      }
      for (i = 1; i <= nused; i++) print "Vheld_" order[i] " " order[i] " " ground " " held[order[i]]
      for (i = 1; i <= ntied; i++) print "Vline_" ties[i] " " ties[i] " " ground " " tied[ties[i]]
      print ".ends"
      if (kept == 0) { print "no switch kept in the light select" > "/dev/stderr"; exit 1 }
    }
  ' "$1" "$2"
}

held_slicer() {  # header folder levels suffix held|light [ngspice options]: the slicer run with its selects held
  local header=$1 folder=$2 levels=$3 suffix=$4 view=$5 cell=vref_select_held status=0
  shift 5
  hold_select "$levels" cells.spice > "vref_select_held$suffix.sp" || status=$?
  if [ $status = 2 ]; then
    echo "the selects have elements other than MOS and cap_cmim, so the slicer runs with them whole" >&2
    deck_at "$header" "$folder" slicer "$@"
    return
  fi
  [ $status = 0 ] || { echo "no held selects for the slicer run" >&2; return 1; }
  local select=$run/vref_select_held$suffix.sp
  if [ "$view" = light ]; then
    cell=vref_select_light
    select=$run/vref_select_light$suffix.sp
    light_select "$levels" "vref_select_held$suffix.sp" > "$select" || { echo "no light selects for the slicer run" >&2; return 1; }
  fi
  awk -v include="$select" -v cell="$cell" '
    /^\.include cells\.spice/ { print; print ".include " include; next }
    $1 == "+" && $NF == "vref_select" { $NF = cell; replaced++ }
    { print }
    END { exit replaced != 2 }' slicer.sp > "slicer_$view$suffix.sp" || { echo "no two selects to hold in slicer.sp" >&2; return 1; }
  deck_at "$header" "$folder" "slicer_$view$suffix" "$@"
}
slicer_job() {
  deck_job ladder ladder || return 1
  held_slicer corner.spice slicer ladder/ladder_levels.txt "" held
}

# In the model bench a drift end's slicer searches 8 mV each side of the corner's flip points
# (4 bursts) and 37.5 ps each side of its aperture (6 runs), with light selects. A flip point or
# aperture outside its span leaves a line in slicer.txt that the model refuses. The drift bench
# runs the corner's own search and held selects at each end.
end_slicer_job() {  # end
  local ratio=${1}_ratio start
  scaled_levels ladder/ladder_levels.txt "${!ratio}" > "levels_select_$1.txt" || return 1
  if [ "$scope" = drift ]; then
    held_slicer "corner_$1.spice" "drift_$1_slicer" "levels_select_$1.txt" "_$1" held
    return
  fi
  start=$(awk '$1 == "aperture_s" && $2 == "=" { aperture = $3 } $1 == "0" && NF == 3 { rise = $2; fall = $3 }
    END { if (aperture == "" || rise == "") exit 1; print "-D aperture_from=" aperture " -D rise_from=" rise " -D fall_from=" fall }' \
    slicer/slicer.txt) || { echo "no aperture and offsets in slicer/slicer.txt" >&2; return 1; }
  held_slicer "corner_$1.spice" "drift_$1_slicer" "levels_select_$1.txt" "_$1" light -D flip_steps=4 -D aperture_steps=6 $start
}

# The DQS path is run at every eighth code and at 63 and is taken as linear between them. On
# the 64-code runs at tt and slow that was within 4.4 ps of every code. The nine codes share one
# run, which parses the netlist once.
# The narrowest receiver output pulse that the delay line passes is searched for at three codes,
# each in a run of its own, and is taken as linear between them.
pulse_codes="0 32 63"
if [ "$scope" != cal ]; then
  pool deck_job path dqs_path -D first=0 -D last=63 -D stride=8
  for code in $pulse_codes; do pool deck_job "pulse_$code" dqs_pulse -D code=$code; done
  pool slicer_job
  pool deck_job fifo fifo
fi
# In the model bench a drift end's DQS path runs at code 63 alone, and the end's tables are the
# corner's scaled to it (sucal_model drift-path). The drift bench runs the corner's own codes.
for name in $ends; do
  if [ "$scope" = drift ]; then
    pool deck_at "corner_$name.spice" "drift_${name}_path" dqs_path -D first=0 -D last=63 -D stride=8
    for code in $pulse_codes; do
      pool deck_at "corner_$name.spice" "drift_${name}_pulse_$code" dqs_pulse -D code=$code
    done
  else
    pool deck_at "corner_$name.spice" "drift_${name}_path" dqs_path -D first=63 -D last=63 -D head=1
  fi
done
wait_pool "a block run of the first group failed"

cp driver/driver.txt "$inputs/"
for channel in $channels; do cp "line_$channel/line_$channel.txt" "$inputs/"; done
# The sampling instant goes in before the comparator file's table.
awk 'FNR == NR { if ($0 ~ /^sample_before_/) lines = lines $0 "\n"; next }
     /^table / && lines != "" { printf "%s", lines; lines = "" } { print }' \
  comparator_sample/comparator_sample.txt comparator/comparator.txt > "$inputs/comparator.txt"

# CALIBRATION ALONE
# The cal bench takes the logic's calibration of each channel, with the write mode off. It may give
# DQ0's comparator offsets (a file with the line "rise_order0_v rise_order1_v fall_order0_v
# fall_order1_v" of numbers), which replace DQ0's row of the offset table.
if [ "$scope" = cal ]; then
  if [ -n "$dq0_offsets" ]; then
    row=$(awk 'NF == 4 && $1 $2 $3 $4 !~ /[^0-9eE.+-]/ { print; found++ } END { exit found != 1 }' "$dq0_offsets") ||
      { echo "$dq0_offsets holds no single row of four offsets" >&2; exit 1; }
    awk -v row="$row" '
      $0 == "table offset" { table = 1; print; next }
      table == 1 { if ($0 != "dq rise_order0_v rise_order1_v fall_order0_v fall_order1_v") exit 1; table = 2; print; next }
      table == 2 && $1 == "0" { print "0 " row; replaced = 1; next }
      { print }
      END { exit !replaced }' "$inputs/comparator.txt" > "$inputs/comparator_dq0.txt" ||
      { echo "no offset table by edge and order in $inputs/comparator.txt" >&2; exit 1; }
    mv "$inputs/comparator_dq0.txt" "$inputs/comparator.txt"
  fi
  for channel in $channels; do
    "$link" calibrate --inputs "$inputs" --channel "$channel" --emphasis 0 --codes "$run/codes_$channel.txt" \
      > "calibrate_$channel.txt" || { echo "the logic's calibration on the model failed on the $channel channel" >&2; exit 1; }
  done
  touch done
  exit 0
fi

path_table() {  # dqs_path.txt of a run at every eighth code and 63 -> the table at every code, on stdout
  awk 'BEGIN { n = 0 }
    /^[0-9]/ { code[n] = $1; rise[n] = $2; fall[n] = $3; n++; next }
    NF && $0 !~ /^(kind|vdd_v|temp_c|table|code) / { bad = 1 }
    { print }
    END {
      if (bad || n != 9 || code[0] != 0 || code[n - 1] != 63) exit 1
      for (i = 0; i + 1 < n; i++)
        for (c = code[i]; c < code[i + 1] || (i + 2 == n && c <= code[i + 1]); c++) {
          f = (c - code[i]) / (code[i + 1] - code[i])
          printf "%d %.6g %.6g\n", c, rise[i] + f * (rise[i + 1] - rise[i]), fall[i] + f * (fall[i + 1] - fall[i])
        }
    }' "$1"
}
cp ladder/ladder.txt slicer/slicer.txt fifo/fifo.txt "$inputs/"
path_table path/dqs_path.txt > "$inputs/dqs_path.txt" || { echo "DQS path run incomplete" >&2; exit 1; }
join_pulse_runs $(for code in $pulse_codes; do echo "pulse_$code/dqs_pulse.txt"; done) > "$inputs/dqs_pulse.txt" ||
  { echo "DQS pulse runs incomplete or failed, see pulse_*/dqs_pulse.txt" >&2; exit 1; }

# SETTINGS FOR THE READ RESPONSES
# Each channel's read and receiver runs take the model's own calibration of DQ0's pull-up on that
# channel, as the slice terminates a read with its own channel's code. A lane and the model bench
# so read the same responses of a channel.
for channel in $channels; do
  "$model" calibrate --inputs "$inputs" --channel "$channel" > "calibrate_$channel.txt" ||
    { echo "model calibration failed on the $channel channel" >&2; exit 1; }
  setting=$(awk '$1 == "dq0_pullup_units" && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3 }' "calibrate_$channel.txt")
  [ -n "$setting" ] || { echo "no setting from the model's calibration of the $channel channel" >&2; exit 1; }
  echo "$channel read responses at setting $setting" >&2
  declare "${channel}_setting=$setting"
  pool deck_job "levels_$channel" term_levels -D setting=$setting
done
for name in $ends; do pool end_slicer_job "$name"; done
wait_pool "a run of the terminating driver's gate levels or a drift end's slicer failed"

# HELD PREDRIVERS
# Every input of the terminating driver is static through a read, so its predrivers are held at
# their operating point: in each channel's read and receiver copies the driver becomes a copy of
# the netlist's driver in which each predriver is replaced by sources at its pg and ng levels from
# term_levels.sp. The predrivers hold most of the devices of these decks.
held_driver() {  # levels: the netlist's driver with its predrivers held, on stdout
  awk -v levels="$1" '
    BEGIN {
      while ((getline line < levels) > 0) {
        n = split(line, field, /[ \t]+/)
        if (n >= 3 && field[2] == "=") { name = tolower(field[1]); gsub(/^v\(|\)$/, "", name); level[name] = field[3] }
      }
    }
    /^\.subckt driver / { sub(/^\.subckt driver /, ".subckt driver_held "); print; subckt = 1; next }
    subckt && tolower($0) ~ /[ \t]predriver([ \t]|$)/ {
      if (NF < 13 || tolower($13) != "predriver") { bad = 1; next }
      for (side = 9; side <= 10; side++) {
        node = tolower($side)
        if (!(("xterm." node) in level)) { missing = missing " " node; next }
        print "V" $1 "_" node " " $side " vss " level["xterm." node]
      }
      held++
      next
    }
    { print }
    END { if (bad || missing != "" || held == 0) { print "predrivers not held:" missing > "/dev/stderr"; exit 1 } }
  ' "$root/netlists/driver.sp"
}
with_held_driver() {  # deck channel held: the deck with the channel's driver held, on stdout
  awk -v channel="$2" -v held="$3" '
    /^\.include netlists\/driver\.sp/ { print; print ".include " held; next }
    $1 == "X" channel && $NF == "driver" { $NF = "driver_held"; replaced++ }
    { print }
    END { exit replaced != 1 }' "$1"
}
for channel in $channels; do
  held_driver "levels_$channel/term_levels.txt" > "driver_held_$channel.sp" ||
    { echo "no held driver for the $channel channel" >&2; exit 1; }
  for deck in "read_$channel" "dqs_receiver_$channel"; do
    with_held_driver "$deck.sp" "$channel" "$run/driver_held_$channel.sp" > "${deck}_held.sp" ||
      { echo "no terminating driver to hold in $deck.sp" >&2; exit 1; }
  done
done
for name in $ends; do
  ratio=${name}_ratio
  scaled_levels levels_long/term_levels.txt "${!ratio}" > "levels_driver_$name.txt" &&
    held_driver "levels_driver_$name.txt" > "driver_held_long_$name.sp" &&
    with_held_driver dqs_receiver_long.sp long "$run/driver_held_long_$name.sp" > "dqs_receiver_long_held_$name.sp" ||
    { echo "no held driver for the $name end" >&2; exit 1; }
done

for channel in $channels; do
  setting=${channel}_setting
  pool deck_job "read_$channel" "read_${channel}_held" -D setting=${!setting}
  pool deck_job "receiver_$channel" "dqs_receiver_${channel}_held" -D setting=${!setting}
done
for name in $ends; do
  pool deck_at "corner_$name.spice" "drift_${name}_receiver" "dqs_receiver_long_held_$name" -D setting=$long_setting
done
wait_pool "a read block run failed"
for channel in $channels; do
  cp "read_$channel/read_$channel.txt" "receiver_$channel/receiver_$channel.txt" "$inputs/"
done

# WAKE-UP ON THE MODEL
# The DRAM starts the preamble 4.8 ns after the edge at which it takes read_request, as the lane's
# read deck does.
dram_delay=4.8e-9
for channel in $channels; do
  "$link" wakeup --inputs "$inputs" --channel "$channel" --dram-delay $dram_delay --codes "$run/codes_$channel.txt" \
    > "wakeup_$channel.txt" || { echo "the link model failed on the $channel channel" >&2; exit 1; }
done

# WRITE RESPONSES AT THE LOGIC'S CODES
# The drift bench reads only, so it has no write runs.
code_of() {  # name file
  awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"
}
[ "$scope" = drift ] || for channel in $channels; do
  pullup=$(code_of dq0_pullup_m "$run/codes_$channel.txt")
  pulldown=$(code_of dq0_pulldown_m "$run/codes_$channel.txt")
  case "$pullup$pulldown" in
    ''|*[!0-9]*) echo "no DQ0 settings in codes_$channel.txt" >&2; exit 1 ;;
  esac
  declare "${channel}_pullup=$pullup" "${channel}_pulldown=$pulldown"
  pool deck_job "write_$channel" "write_$channel" -D "${channel}_pu=$pullup" -D "${channel}_pd=$pulldown"
done
wait_pool "the write run at the logic's codes failed"

# MODEL EYES
# The eyes are for the lane's own write pattern: two words of zeros, then PRBS7 from seed 0x40,
# which is the default stream after its first six zeros, so the model leads with ten zeros.
[ "$scope" = drift ] || for channel in $channels; do
  cp "write_$channel/write_$channel.txt" "$inputs/"
  pullup=${channel}_pullup pulldown=${channel}_pulldown
  "$model" write --inputs "$inputs" --channel $channel --pullup "${!pullup}" --pulldown "${!pulldown}" --lead-zeros 10 \
    > "eye_$channel.txt" || { echo "the write model refused the $channel responses; no model eye" >&2; continue; }
  grep -E "^(eye_height_mv|eye_width_ui|emphasis|bits|lead_zeros) " "eye_$channel.txt" > "$run/model_eye_$channel.txt"
done
touch done
[ "$scope" = all ] || [ "$scope" = drift ] || exit 0

# DRIFT CASES
# Each end's set is the corner's inputs with the end's receiver, slicer, DQS path and pulse widths.
for name in $ends; do
  folder=${name}_folder
  mkdir -p "${!folder}"
  cp "$inputs"/{driver,line_long,comparator,read_long,ladder,fifo}.txt "${!folder}/"
  cp "drift_${name}_receiver/receiver_long.txt" "drift_${name}_slicer/slicer.txt" "${!folder}/"
  if [ "$scope" = drift ]; then
    path_table "drift_${name}_path/dqs_path.txt" > "${!folder}/dqs_path.txt" &&
      join_pulse_runs $(for code in $pulse_codes; do echo "drift_${name}_pulse_$code/dqs_pulse.txt"; done) > "${!folder}/dqs_pulse.txt" ||
      { echo "DQS path or pulse runs incomplete at the $name end" >&2; exit 1; }
  else
    # The reader takes a table of two rows or more, so the end's one row becomes named values.
    awk '/^kind = dqs_path$/ { print "kind = dqs_path_end"; next }
      /^(vdd_v|temp_c) = / { print; next }
      /^[0-9]/ && NF == 3 { print "code = " $1; print "rise_s = " $2; print "fall_s = " $3; rows++; next }
      $0 == "table delay" || $0 == "code rise_s fall_s" { next }
      { bad = 1 }
      END { exit bad || rows != 1 }' "drift_${name}_path/dqs_path.txt" > "drift_${name}_path/dqs_path_end.txt" &&
      "$model" drift-path --inputs "$inputs" --end "drift_${name}_path/dqs_path_end.txt" --out "${!folder}" \
        > "drift_${name}_tables.txt" || { echo "no DQS path tables for the $name end" >&2; exit 1; }
  fi
done
drift_status=0
for drift_case in "${drift_cases[@]}"; do
  read -r name trained drifted <<< "$drift_case"
  from=${trained}_folder to=${drifted}_folder
  /usr/bin/time -f "%U %S" -o "drift_${name}_link.cpu" \
    "$link" drift --inputs "${!from}" --drifted "${!to}" --channel long --dram-delay $dram_delay > "drift_$name.txt" ||
    { echo "the $name drift case failed on the link model" >&2; drift_status=1; }
done

# FIGURES
grep "^assumed_" wakeup_long.txt
if [ "$scope" = all ]; then
  # A write model that refuses the responses (an edge that never settles, say) leaves the write
  # figures out, so their rows fail as unmeasured while the wake-up figures still count.
  write_ok=1
  "$model" write --inputs "$inputs" --channel long --pullup "$long_pullup" --pulldown "$long_pulldown" > write_long.txt ||
    write_ok=0
  echo "write_long_pullup = $long_pullup"
  echo "write_long_pulldown = $long_pulldown"
  echo "wakeup_long_us = $(figure wakeup_us wakeup_long.txt)"
  echo "wakeup_short_us = $(figure wakeup_us wakeup_short.txt)"
  if [ $write_ok = 1 ]; then
    echo "write_width_1e12_ui = $(figure margin_width_ui write_long.txt)"
    echo "write_height_1e12_mv = $(figure margin_height_mv write_long.txt)"
    echo "write_bits_simulated = $(figure bits write_long.txt)"
  else
    echo "the write model refused the long responses; no write figures" >&2
  fi
  for channel in long short; do
    if [ -f "$run/model_eye_$channel.txt" ]; then
      echo "model_eye_${channel}_height_mv = $(figure eye_height_mv "$run/model_eye_$channel.txt")"
      echo "model_eye_${channel}_width_ui = $(figure eye_width_ui "$run/model_eye_$channel.txt")"
    fi
  done
fi
for channel in $channels; do
  awk -v channel="$channel" '
    $2 == "=" && $1 !~ /^(assumed_|skew_|line_scale_|wakeup_us|retrain_us)/ { print channel "_" $1 " = " $3 }
  ' "wakeup_$channel.txt"
done

# Row retrain takes the slowest drift case, and the retraining with no drift is printed beside it.
# A case that ends untrained, or trained with read errors or bits out of position after
# retraining, is a failed case. A case without its figures leaves retrain_us out.
echo "retrain_no_drift_us = $(figure retrain_us wakeup_long.txt)"
worst=0
failed_cases=0
for drift_case in "${drift_cases[@]}"; do
  read -r name trained drifted <<< "$drift_case"
  file=drift_$name.txt
  for key in trained before_errors before_position_errors retrained retrain_status retrain_full_centring retrain_us \
             after_errors after_position_errors trained_with_errors; do
    value=$(figure $key "$file" 2> /dev/null) || { value=""; echo "no $key in $file" >&2; drift_status=1; }
    declare "case_$key=$value"
    [ -z "$value" ] || echo "drift_${name}_$key = $value"
  done
  if [ "$case_retrained" != 1 ] || [ "$case_after_errors" != 0 ] || [ "$case_after_position_errors" != 0 ]; then
    echo "the $name drift case ends untrained or with read errors after retraining" >&2
    failed_cases=$((failed_cases + 1))
  fi
  [ -z "$case_retrain_us" ] || worst=$(awk -v a="$case_retrain_us" -v b="$worst" 'BEGIN { print ((a + 0 > b + 0) ? a : b) }')
done
[ $drift_status != 0 ] || echo "retrain_us = $worst"
echo "drift_failed_cases = $failed_cases"
exit $drift_status
