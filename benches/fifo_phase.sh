#!/bin/bash
# Read FIFO over a full ck4 cycle of DQS phase at the slow corner: passing read latencies and word windows.
set -euo pipefail

run=${1:?usage: fifo_phase.sh RUN_DIR}
root=$(cd "$(dirname "$0")/.." && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
models=$pdk_root/ihp-sg13g2/libs.tech/ngspice/models

steps=16            # DQS phases, 250 ps apart
step_ps=250
workers=2           # ngspice runs at once
reach=6             # latencies tried on each side of the middle
min_window_ns=12

mkdir -p "$run"
cd "$run"

# SIMULATOR SET-UP
source "$root/benches/bench.sh"
spiceinit

# Slow corner, the same sections as the signoff header
cat > corner.spice <<EOF
.lib $models/cornerMOSlv.lib mos_ss
.lib $models/cornerMOShv.lib mos_ss
.lib $models/cornerRES.lib res_wcs
.lib $models/cornerCAP.lib cap_wcs
.lib $models/cornerHBT.lib hbt_wcs
.lib $models/cornerDIO.lib dio_ss
.include $models/sg13g2_bondpad.lib
.option seed=1
.temp 125
.param vdd=1.14
EOF
cp "$root/circuits/read_fifo.sp" "$root/benches/blocks/read_fifo_tb.sp" .
grep -q '^\.param phase=.* latency=' read_fifo_tb.sp || { echo "read_fifo_tb.sp has no phase and latency line" >&2; exit 1; }

# One deck at one phase and latency. Prints pass, fail or error (no result).
run_deck() {  # index latency
  local name=phase$1_latency$2 checked wrong
  sed "s/^\.param phase=.* latency=.*/.param phase=$(($1 * step_ps))p latency=$2/" read_fifo_tb.sp > "$name.sp"
  if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then echo error; return; fi
  checked=$(figure checked_bits "$name.log") || { echo error; return; }
  wrong=$(figure wrong_bits "$name.log") || { echo error; return; }
  if [ "$checked" = 64 ] && [ "$wrong" = 0 ]; then echo pass; else echo fail; fi
}

# Start at the latency that reads about 10 ns after the first DQS edge, then step out on each
# side until a latency fails. The middle run also gives the word windows.
sweep_phase() {  # index
  local index=$1 middle latency result out=phase$1.txt
  middle=$(awk -v p="$index" -v s="$step_ps" 'BEGIN { printf "%d", (14 + p * s / 1000) / 4 + 0.5 }')
  : > "$out"
  for ((latency = middle; latency > middle - reach && latency >= 1; latency--)); do
    result=$(run_deck "$index" "$latency")
    echo "$latency $result" >> "$out"
    [ "$result" = pass ] || break
  done
  for ((latency = middle + 1; latency < middle + reach; latency++)); do
    result=$(run_deck "$index" "$latency")
    echo "$latency $result" >> "$out"
    [ "$result" = pass ] || break
  done
  echo "windows phase${index}_latency$middle.log" >> "$out"
}

# SWEEP
running=0
for ((index = 0; index < steps; index++)); do
  if ((running >= workers)); then wait -n || true; running=$((running - 1)); fi
  sweep_phase "$index" &
  running=$((running + 1))
done
wait

# TABLE
# Read delay is from the first DQS edge of a word to the ck4 edge that reads it.
status=0
passing_delays=""
failing_delays=""
printf "%-9s %-12s %-17s %-8s %s\n" "phase_ns" "latencies" "read_delay_ns" "middle" "word windows, ns after the word's first DQS edge (length)"
for ((index = 0; index < steps; index++)); do
  phase_ns=$(awk -v p="$index" -v s="$step_ps" 'BEGIN { printf "%.2f", p * s / 1000 }')
  passed=$(awk '$2 == "pass" { print $1 }' "phase$index.txt" | sort -n | tr '\n' ' ')
  errors=$(awk '$2 == "error" { print $1 }' "phase$index.txt" | tr '\n' ' ')
  [ -z "$errors" ] || { echo "phase $phase_ns ns: no result at latency $errors(see phase${index}_latency*.log)" >&2; status=1; }
  for latency in $(awk '$2 == "pass" || $2 == "fail" { print $1 }' "phase$index.txt"); do
    delay=$(awk -v l="$latency" -v p="$phase_ns" 'BEGIN { printf "%.2f", 4 * l - 4 - p }')
    if grep -q "^$latency pass" "phase$index.txt"; then passing_delays+="$delay "; else failing_delays+="$delay "; fi
  done
  if [ -z "$passed" ]; then
    latencies="none"; delays="-"; middle="-"; status=1
  else
    set -- $passed
    latencies="${*}"
    delays=$(awk -v a="$1" -v b="${!#}" -v p="$phase_ns" 'BEGIN { printf "%.2f to %.2f", 4 * a - 4 - p, 4 * b - 4 - p }')
    middle=$(echo "$passed" | awk '{ print $(int((NF + 1) / 2)) }')
    # Three passing latencies give the middle one a passing neighbour, 4 ns of margin, on each side.
    [ $# -ge 3 ] || { echo "phase $phase_ns ns: fewer than three latencies pass" >&2; status=1; }
  fi
  log=$(awk '$1 == "windows" { print $2 }' "phase$index.txt")
  windows=""
  for word in 0 1 2 3; do
    from=$(figure "word${word}_valid_from_ns" "$log") && to=$(figure "word${word}_valid_to_ns" "$log") &&
      length=$(figure "word${word}_window_ns" "$log") || { windows+="w$word none  "; status=1; continue; }
    windows+=$(printf "w%d %.2f-%.2f (%.2f)  " "$word" "$from" "$to" "$length")
    awk -v w="$length" -v m="$min_window_ns" 'BEGIN { exit !(w < m) }' && status=1
  done
  printf "%-9s %-12s %-17s %-8s %s\n" "$phase_ns" "$latencies" "$delays" "$middle" "$windows"
done

# PASSING RANGE
if [ -z "$passing_delays" ]; then
  echo "passing_range_ns = none"
  exit 1
fi
low=$(echo $passing_delays | tr ' ' '\n' | sort -g | head -1)
high=$(echo $passing_delays | tr ' ' '\n' | sort -g | tail -1)
inside=$(echo $failing_delays | tr ' ' '\n' | awk -v a="$low" -v b="$high" 'NF && $1 > a && $1 < b' | tr '\n' ' ')
[ -z "$inside" ] || { echo "reads also fail inside the passing range, at $inside ns" >&2; status=1; }
echo "passing_range_ns = $low to $high"
shortest=$(grep -h "_window_ns = " phase*_latency*.log | awk '{ print $3 }' | sort -g | head -1)
echo "shortest_window_ns = ${shortest:-none}"
exit $status
