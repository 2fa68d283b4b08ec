#!/bin/bash
# Block decks at the crossed corners of process, supply and temperature, outside CI.
set -uo pipefail

run=${1:?usage: crossed.sh RUN_FOLDER [DECK ...]}
shift
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/bench.sh"
workers=2           # ngspice runs at once

# CROSSINGS
# name, MOS and diode corner, resistor, capacitor and HBT corner, supply, temperature
# ss_bcs runs hot at low supply, where the MOS part of each leg and path is largest against
# the lowest rppd. ff_wcs runs cold at high supply, where the MOS are fastest against the
# largest rppd and cap_cmim values.
crossings=(
  "cold_slow ss wcs 1.14 -40"
  "hot_fast ff bcs 1.14 125"
  "ss_bcs ss bcs 1.14 125"
  "ff_wcs ff wcs 1.26 -40"
)

# DECKS
# name and file, in the order they are run
all_decks=(
  "comparator benches/blocks/comparator_tb.sp"
  "slicer benches/blocks/slicer_tb.sp"
  "dqs_delay benches/dqs_delay.sp"
  "write benches/blocks/write_tb.sp"
  "write_impedance benches/blocks/write_impedance.sp"
  "dqs_receiver benches/blocks/dqs_receiver_tb.sp"
  "vref benches/blocks/vref_tb.sp"
  "read_fifo benches/blocks/read_fifo_tb.sp"
)

# BUDGETS
# block, figure, test and limits. A figure with the test info is printed with no verdict.
budget() {  # deck
  case $1 in
    comparator) cat <<EOF
comparator decisions ge 8
comparator wrong_decisions eq 0
comparator missing_events eq 0
comparator decision_ns le 2.0
comparator swing_at_strobe_mv ge 20
comparator preamp_gain ge 4
oneshot strobe_delay_ps in 200 300
oneshot strobe_delay_fall_ps in 200 300
oneshot early_advance_ps in 80 120
oneshot early_advance_fall_ps in 80 120
vref_half vref_error_mv abslt 1
EOF
      ;;
    slicer) cat <<EOF
slicer tcq_rise_10mv_ps in 0 250
slicer tcq_fall_10mv_ps in 0 250
slicer wrong_10mv eq 0
EOF
      ;;
    dqs_delay) cat <<EOF
dqs_delay failed_codes eq 0
dqs_delay range_ps ge 500
dqs_delay max_step_ps le 25
dqs_delay min_step_ps gt 0
EOF
      ;;
    write) cat <<EOF
latch_mux tcq_max_ps lt 150
latch_mux dcd_ps abslt 15
predriver gate_edge_min_ps ge 30
predriver gate_edge_max_ps le 80
serializer8 wrong_bits eq 0
EOF
      ;;
    write_impedance) cat <<EOF
driver_leg rppd_share_pu ge 0.75
driver_leg rppd_share_pd ge 0.75
EOF
      ;;
    dqs_receiver) cat <<EOF
dqs_receiver delay_rise_ps gt 0
dqs_receiver delay_fall_ps gt 0
dqs_receiver dcd_ps abslt 20
dqs_receiver closed_edges eq 0
dqs_receiver open_edges gt 0
dqs_receiver low_tap_edges eq 10
dqs_receiver centre_tap_edges eq 10
dqs_receiver high_tap_edges eq 10
dqs_receiver release_margin_ps gt 0
EOF
      ;;
    vref) cat <<EOF
vref_ladder tap_error_mv lt 3
vref_select settle_ns le 100
EOF
      ;;
    read_fifo) cat <<EOF
read_fifo checked_bits eq 64
read_fifo wrong_bits eq 0
read_fifo word0_window_ns ge 12
read_fifo word1_window_ns ge 12
read_fifo word2_window_ns ge 12
read_fifo word3_window_ns ge 12
EOF
      ;;
  esac
}

# Decks named on the command line, or all of them
decks=()
if [ $# -eq 0 ]; then
  decks=("${all_decks[@]}")
else
  for wanted in "$@"; do
    found=0
    for entry in "${all_decks[@]}"; do
      [ "${entry%% *}" = "$wanted" ] && { decks+=("$entry"); found=1; }
    done
    [ "$found" = 1 ] || { echo "unknown deck $wanted" >&2; exit 1; }
  done
fi

mkdir -p "$run"
run=$(cd "$run" && pwd)

# RUN FOLDERS
# One folder a crossing with its corner header, simulator set-up, cells and decks. Decks
# include their corner and cells by bare name, and sourcepath is left alone, so that no
# cell can come from another tree.
for crossing in "${crossings[@]}"; do
  read -r name mos passive vdd temp <<< "$crossing"
  folder=$run/$name
  rm -rf "$folder"
  mkdir -p "$folder"
  corner_header "$name" "$mos" "$passive" "$vdd" "$temp" > "$folder/corner.spice"
  ( cd "$folder" && spiceinit "set norefvalue" "set numdgt=10" ) || exit 1
  cp "$root"/circuits/*.sp "$root"/netlists/*.sp "$folder/"

  for entry in "${decks[@]}"; do
    read -r deck file <<< "$entry"
    test -f "$root/$file" || { echo "missing deck $file" >&2; exit 1; }
    # The signoff decks carry no corner and include their cells from circuits/.
    if grep -q '^\.include corner\.spice' "$root/$file"; then
      cp "$root/$file" "$folder/deck_$deck.sp"
    else
      awk 'NR == 1 { print; print ".include corner.spice"; next }
           { sub(/^\.include circuits\//, ".include ") } { print }' "$root/$file" > "$folder/deck_$deck.sp"
    fi
    for include in $(awk 'tolower($1) == ".include" { print $2 }' "$folder/deck_$deck.sp"); do
      test -f "$folder/$include" || { echo "$deck includes $include, which is not in $folder" >&2; exit 1; }
    done
  done
done

# SIMULATIONS
# Deck by deck in the order above, every crossing of a deck before the next deck.
simulate() {  # crossing deck
  local folder=$run/$1 deck=$2
  cd "$folder" || return 1
  /usr/bin/time -f "%U %S" -o "deck_$deck.time" ngspice -b "deck_$deck.sp" > "deck_$deck.log" 2>&1
  echo $? > "deck_$deck.rc"
}

running=0
for entry in "${decks[@]}"; do
  deck=${entry%% *}
  for crossing in "${crossings[@]}"; do
    name=${crossing%% *}
    if ((running >= workers)); then wait -n; running=$((running - 1)); fi
    echo "running $deck at $name" >&2
    simulate "$name" "$deck" &
    running=$((running + 1))
  done
done
wait

# FIGURES AND VERDICTS
judge() {  # value test low high -> pass or fail
  awk -v v="$1" -v test="$2" -v a="$3" -v b="$4" 'BEGIN {
    if (test == "ge") ok = v >= a
    else if (test == "gt") ok = v > a
    else if (test == "le") ok = v <= a
    else if (test == "lt") ok = v < a
    else if (test == "eq") ok = v == a
    else if (test == "in") ok = v >= a && v <= b
    else if (test == "abslt") ok = (v < 0 ? -v : v) < a
    else { print "error"; exit }
    print ok ? "pass" : "fail" }'
}

limit_text() {  # test low high
  case $1 in
    ge) echo ">= $2" ;; gt) echo "> $2" ;; le) echo "<= $2" ;; lt) echo "< $2" ;;
    eq) echo "= $2" ;; in) echo "$2 to $3" ;; abslt) echo "|x| < $2" ;;
  esac
}

# Measures that a deck sets to an impossible value before it runs them, so that a failed
# measure shows in a figure and not as an old value
guarded_measures() {  # deck
  case $1 in
    dqs_receiver) echo "trise|tfall|tap_pad_rise|tap_pad_fall|tap_out_rise|tap_out_fall" ;;
    dqs_delay) echo "rise|fall|comp" ;;
    *) echo "-" ;;
  esac
}

failed_runs=0
missed=0
total_cpu=0
printf "%-16s %-10s %-13s %-24s %-14s %-12s %s\n" deck crossing block figure value budget verdict
for entry in "${decks[@]}"; do
  deck=${entry%% *}
  for crossing in "${crossings[@]}"; do
    name=${crossing%% *}
    folder=$run/$name
    log=$folder/deck_$deck.log
    problem=""
    rc=$(cat "$folder/deck_$deck.rc" 2>/dev/null || echo none)
    [ "$rc" = 0 ] || problem="ngspice exit status $rc"
    guarded=$(guarded_measures "$deck")
    if [ -z "$problem" ] && grep -iE "^error|fatal|singular matrix|timestep too small|no edge found|^no strobe|^no valid" "$log" |
        grep -qvE "^Error: measure +($guarded) "; then
      problem="error reported in the log"
    fi
    caught=$(grep -cE "^Error: measure +($guarded) " "$log")
    # time adds a line of its own above the figures when a run ends on a signal
    cpu=$(tail -n 1 "$folder/deck_$deck.time" 2>/dev/null | awk '{ printf "%.0f", $1 + $2 }')
    cpu=${cpu:-0}
    total_cpu=$((total_cpu + cpu))
    verdict=pass

    # Budgeted figures
    run_problem=$problem
    while read -r block fig test low high; do
      [ -n "$block" ] || continue
      # A figure printed by a run that failed is never judged.
      if value=$(figure "$fig" "$log") && [ -n "$run_problem" ]; then
        result=error
      elif [ -n "$value" ]; then
        result=$(judge "$value" "$test" "$low" "${high:-}")
      else
        value=missing; result=error
        [ -n "$problem" ] || problem="figure $fig missing"
      fi
      [ "$result" = fail ] && [ "$verdict" = pass ] && verdict=fail
      [ "$result" = error ] && verdict=error
      printf "%-16s %-10s %-13s %-24s %-14s %-12s %s\n" "$deck" "$name" "$block" "$fig" "$value" \
        "$(limit_text "$test" "$low" "${high:-}")" "$result"
    done < <(budget "$deck")

    # Every other figure the deck prints
    budgeted=" $(budget "$deck" | awk '{ print $2 }' | tr '\n' ' ') "
    awk '$2 == "=" && NF == 3 && $1 ~ /^[a-z][a-z0-9_]*$/ && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ { print $1, $3 }' "$log" 2>/dev/null |
      while read -r fig value; do
        case $budgeted in *" $fig "*) continue ;; esac
        printf "%-16s %-10s %-13s %-24s %-14s %-12s %s\n" "$deck" "$name" - "$fig" "$value" - info
      done

    [ -z "$problem" ] || verdict=error
    case $verdict in
      error) failed_runs=$((failed_runs + 1)); echo "verdict $deck $name: error ($problem, see $log), ${cpu} CPU s" ;;
      fail) missed=$((missed + 1)); echo "verdict $deck $name: fail, ${cpu} CPU s, $caught measures found no crossing" ;;
      pass) echo "verdict $deck $name: pass, ${cpu} CPU s" ;;
    esac
  done
done

echo "cpu_seconds = $total_cpu"
echo "failed_runs = $failed_runs"
echo "missed_budgets = $missed"
if ((failed_runs > 0)); then exit 1; fi
if ((missed > 0)); then exit 2; fi
exit 0
