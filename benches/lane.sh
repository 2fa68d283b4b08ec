#!/bin/bash
# Lane testbench: calibrate the driver on the channel, then write and read PRBS7 through it.
set -euo pipefail

channel=${1:?usage: lane.sh long|short}
root=$(pwd)
run=${SIGNOFF_DIR:?lane.sh runs under signoff (SIGNOFF_DIR is unset)}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is unset}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is unset}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is unset}
pdk_root=${PDK_ROOT:-/opt/pdk}
measure=$root/measure/build/sucal_measure

case "$channel" in
  long) dram_pins="dq_dram1 dq_dram2 dq_dram3 dq_dram4"; dqs_pins="dqs_dram1 dqs_dram2 dqs_dram3 dqs_dram4"; last=4 ;;
  short) dram_pins="dq_dram1"; dqs_pins="dqs_dram1"; last=1 ;;
  *) echo "unknown channel $channel" >&2; exit 2 ;;
esac

make -s -C "$root/measure" >&2
test -x "$measure" || { echo "measurement program missing: $measure" >&2; exit 1; }
cd "$run"

# SIMULATOR SET-UP
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for model in psp103 psp103_nqs r3_cmc mosvar; do
    file=$pdk_root/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi
    test -f "$file" || { echo "missing OSDI model $file" >&2; exit 1; }
    echo "osdi $file"
  done
} > .spiceinit

# Behavioural stand-ins replace the named leaves while the lane is being closed (SUCAL_STANDINS=a,b).
# No figure of a signoff run is made with them: signoff runs leave the variable unset.
cells=$run/cells.spice
cp "$netlist" "$cells"
standins=${SUCAL_STANDINS:-}
if [ -n "$standins" ]; then
  for name in ${standins//,/ }; do
    awk -v name="$name" 'tolower($1) == ".subckt" && $2 == name { skip = 1 }
                         !skip { print }
                         skip && tolower($1) ~ /^\.ends/ { skip = 0 }' "$cells" > "$cells.tmp"
    mv "$cells.tmp" "$cells"
    cat "$root/benches/standins/$name.sp" >> "$cells"
  done
  echo "note: stand-ins used for $standins" >&2
fi

# TIMING OF THE BENCH
# Clocks rise together at 1 ns. Words change 200 ps after a ck4 edge, and the tree sends the
# first bit of a word 3.5 ns after that edge, in a ck-low half, so bit 1 starts on a rising ck.
ui=500e-12
first_edge=1e-9
word_delay=200e-12

# Sources through a real impedance: clocks 50 ohm, static inputs and data 100 ohm.
clock_lines() {
  local edge=40e-12
  cat <<EOF
Vck ck_s 0 pulse(0 {vdd} 980p $edge $edge 460p 1n)
Rck ck_s ck 50
Vckb ckb_s 0 pulse({vdd} 0 980p $edge $edge 460p 1n)
Rckb ckb_s ckb 50
Vckq ckq_s 0 pulse(0 {vdd} 1230p $edge $edge 460p 1n)
Rckq ckq_s ckq 50
Vck2 ck2_s 0 pulse(0 {vdd} 980p $edge $edge 960p 2n)
Rck2 ck2_s ck2 50
Vck4 ck4_s 0 pulse(0 {vdd} 980p $edge $edge 1960p 4n)
Rck4 ck4_s ck4 50
EOF
}

static_line() {  # name value
  echo "V$1 $1_s 0 $2"
  echo "R$1 $1_s $1 100"
}

bits_of() {  # name width value -> one static line a bit
  local name=$1 width=$2 value=$3 bit
  for ((bit = 0; bit < width; bit++)); do
    static_line "$name$bit" "{$(( (value >> bit) & 1 ))*vdd}"
  done
}

slice_instance() {
  local ports="ck ckb ckq ck2 ck4 ibias_comparator ibias_dqs"
  local bus name bit
  for bus in wr_data:8 pu_code:4 pd_code:4; do
    name=${bus%:*}; for ((bit = 0; bit < ${bus#*:}; bit++)); do ports+=" $name$bit"; done
  done
  ports+=" dq_mode0 dq_mode1 dqs_mode0 dqs_mode1 half_enable"
  ports+=" cal_enable cal_swap cal_edge cal_arm cal_early cal_decision cal_valid"
  for bus in vref_rise vref_fall vref_dqs dqs_delay; do
    for ((bit = 0; bit < 6; bit++)); do ports+=" $bus$bit"; done
  done
  ports+=" dqs_gate fifo_reset read_word"
  for ((bit = 0; bit < 8; bit++)); do ports+=" read_data$bit"; done
  echo "Xslice $ports dq dqs vdd 0 slice" | fold -s -w 100 | sed '2,$s/^/+ /'
  echo "Ibias_comparator vdd_bench ibias_comparator 50u"
  echo "Ibias_dqs vdd_bench ibias_dqs 100u"
  for bit in 0 1 2 3 4 5 6 7; do echo "Cread_data$bit read_data$bit 0 10f"; done
  echo "Ccal_decision cal_decision 0 5f"
  echo "Ccal_valid cal_valid 0 5f"
}

deck_head() {  # title
  cat <<EOF
$1
.include $header
.include $cells
.include $root/netlists/serializer8.sp
.include $root/netlists/driver.sp
.include $root/netlists/slice.sp
.include $root/channel/channel.sp
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
EOF
}

channel_lines() {
  if [ "$channel" = long ]; then
    echo "Xdq_channel dq $dram_pins 0 chan_long"
    echo "Xdqs_channel dqs $dqs_pins 0 chan_long"
  else
    echo "Xdq_channel dq $dram_pins 0 chan_short"
    echo "Xdqs_channel dqs $dqs_pins 0 chan_short"
  fi
}

figure() {  # name file: the value of 'name = number' in file, or failure
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" | tail -n 1
}

spice() {  # deck log
  ngspice -b "$1" > "$2" 2>&1 || { echo "ngspice failed on $1, see $2" >&2; tail -n 20 "$2" >&2; return 1; }
  if grep -qiE "^error|fatal|singular matrix|timestep too small" "$2"; then
    echo "ngspice reported an error on $1, see $2" >&2; return 1
  fi
}

# CALIBRATION
# One comparison a run. The line is held at the opposite rail by the other side's default
# code, the test word launches the edge on a rising ck, and cal_arm rises 300 ps before it.
test_word_edge=13e-9
edge_time=$(awk -v t="$test_word_edge" 'BEGIN { printf "%.4g", t + 4e-9 }')
word_start=$(awk -v t="$test_word_edge" 'BEGIN { printf "%.6g", t + 1.8e-10 }')
word_end=$(awk -v t="$test_word_edge" 'BEGIN { printf "%.6g", t + 2.2e-10 }')
default_code=8

compare() {  # side swap code early -> prints the decision, leaves the run's log
  local side=$1 swap=$2 code=$3 early=$4
  local name=cal_${side}_s${swap}_c${code}_e${early}
  local hold test edge pu pd
  if [ "$side" = pullup ]; then hold=0; test=254; edge=1; pu=$code; pd=$default_code
  else hold=255; test=1; edge=0; pu=$default_code; pd=$code; fi
  {
    deck_head "Calibration comparison, $side, swap $swap, code $code"
    clock_lines
    for ((bit = 0; bit < 8; bit++)); do
      local before=$(( (hold >> bit) & 1 )) after=$(( (test >> bit) & 1 ))
      echo "Vwr_data$bit wr_data${bit}_s 0 pwl(0 {$before*vdd} $word_start {$before*vdd} $word_end {$after*vdd})"
      echo "Rwr_data$bit wr_data${bit}_s wr_data$bit 100"
    done
    bits_of pu_code 4 "$pu"
    bits_of pd_code 4 "$pd"
    static_line dq_mode0 "{vdd}"; static_line dq_mode1 0
    static_line dqs_mode0 0; static_line dqs_mode1 0
    static_line half_enable 0
    static_line cal_enable "{vdd}"
    static_line cal_swap "{$swap*vdd}"
    static_line cal_edge "{$edge*vdd}"
    static_line cal_early "{$early*vdd}"
    awk -v t="$edge_time" 'BEGIN { printf "Vcal_arm cal_arm_s 0 pwl(0 0 %.6g 0 %.6g {vdd})\nRcal_arm cal_arm_s cal_arm 100\n", t - 3.2e-10, t - 2.8e-10 }'
    bits_of vref_rise 6 32; bits_of vref_fall 6 32; bits_of vref_dqs 6 32; bits_of dqs_delay 6 0
    static_line dqs_gate 0; static_line fifo_reset "{vdd}"; static_line read_word 0
    slice_instance
    channel_lines
    awk -v t="$edge_time" -v side="$side" 'BEGIN {
      level = (side == "pullup") ? "vdd/4" : "3*vdd/4"
      direction = (side == "pullup") ? "rise" : "fall"
      printf ".tran 2p %.6g 0 10p\n", t + 2.2e-9
      print ".control"
      print "run"
      printf "meas tran t_pad when v(dq)=%s %s=1 from=%.6g\n", level, direction, t - 2e-10
      printf "meas tran t_strobe when v(xslice.strobe)=vdd/2 rise=1 from=%.6g\n", t - 2e-10
      printf "meas tran t_valid when v(cal_valid)=vdd/2 rise=1 from=%.6g\n", t - 2e-10
      printf "meas tran hold_level find v(dq) at=%.6g\n", t - 1e-10
      printf "meas tran decision_level find v(cal_decision) at=%.6g\n", t + 2.1e-9
      printf "meas tran valid_level find v(cal_valid) at=%.6g\n", t + 2.1e-9
      print "let strobe_delay = t_strobe - t_pad"
      print "let decision_time = t_valid - t_pad"
      print "meas tran plateau find v(dq) at=t_strobe"
      print "echo \"strobe_delay_ps = $&strobe_delay\""
      print "echo \"decision_time_s = $&decision_time\""
      print "echo \"plateau_v = $&plateau\""
      print "echo \"hold_v = $&hold_level\""
      print "echo \"decision_v = $&decision_level\""
      print "echo \"valid_v = $&valid_level\""
      print ".endc"
      print ".end"
    }'
  } > "$name.sp"
  spice "$name.sp" "$name.log" || return 1
  local valid decision
  valid=$(figure valid_v "$name.log") && decision=$(figure decision_v "$name.log") || {
    echo "comparison $name gave no decision, see $name.log" >&2; return 1; }
  awk -v v="$valid" -v vdd="$vdd" 'BEGIN { exit !(v > 0.8 * vdd) }' || {
    echo "comparison $name: cal_valid did not rise" >&2; return 1; }
  awk -v d="$decision" -v vdd="$vdd" 'BEGIN { print (d > vdd / 2) ? 1 : 0 }'
}

stronger() {  # side swap decision -> 1 when the trial code is stronger than the line
  local side=$1 swap=$2 decision=$3
  # A rising edge against a stronger pull-up ends above the reference, a falling one below.
  local above=$(( decision ^ swap ))
  if [ "$side" = pullup ]; then echo "$above"; else echo $(( 1 - above )); fi
}

search() {  # side swap -> the code, or 'fail' when the bracket does not hold
  local side=$1 swap=$2 code=0 bit trial decision
  decision=$(compare "$side" "$swap" 0 0) || return 1
  [ "$(stronger "$side" "$swap" "$decision")" = 0 ] || { echo fail; return 0; }
  decision=$(compare "$side" "$swap" 15 0) || return 1
  [ "$(stronger "$side" "$swap" "$decision")" = 1 ] || { echo fail; return 0; }
  for bit in 3 2 1 0; do
    trial=$(( code | (1 << bit) ))
    decision=$(compare "$side" "$swap" "$trial" 0) || return 1
    [ "$(stronger "$side" "$swap" "$decision")" = 1 ] || code=$trial
  done
  echo "$code"
}

for side in pullup pulldown; do
  for swap in 0 1; do
    ( search "$side" "$swap" > "search_${side}_$swap.txt" ) &
  done
done
failed=0
for job in $(jobs -p); do wait "$job" || failed=1; done
[ "$failed" = 0 ] || { echo "a calibration search failed" >&2; exit 1; }

status=0
for side in pullup pulldown; do
  first=$(cat "search_${side}_0.txt"); second=$(cat "search_${side}_1.txt")
  if [ "$first" = fail ] || [ "$second" = fail ]; then
    echo "${side}_bracket_failed = 1"; eval "${side}_code=$default_code"; status=1; continue
  fi
  echo "${side}_code_swap0 = $first"
  echo "${side}_code_swap1 = $second"
  eval "${side}_code=$(( (first + second + 1) / 2 ))"
done

# Plateau check: the final code and the next again, on the early strobe.
for side in pullup pulldown; do
  code=${side}_code; code=${!code}
  next=$(( code < 15 ? code + 1 : 15 ))
  for trial in "$code" "$next"; do
    for early in 0 1; do
      ( compare "$side" 0 "$trial" "$early" > "plateau_${side}_${trial}_$early.txt" ) &
    done
  done
done
failed=0
for job in $(jobs -p); do wait "$job" || failed=1; done
[ "$failed" = 0 ] || { echo "a plateau comparison failed" >&2; exit 1; }
plateau_status=0
for side in pullup pulldown; do
  code=${side}_code; code=${!code}
  next=$(( code < 15 ? code + 1 : 15 ))
  for trial in "$code" "$next"; do
    cmp -s "plateau_${side}_${trial}_0.txt" "plateau_${side}_${trial}_1.txt" || plateau_status=1
  done
done
echo "calibration_failed = $status"
echo "no_plateau = $plateau_status"
echo "pu_code = $pullup_code"
echo "pd_code = $pulldown_code"

# Strobe delay and plateau of the final comparisons
for side in pullup pulldown; do
  code=${side}_code; code=${!code}
  log=cal_${side}_s0_c${code}_e0.log
  echo "${side}_strobe_delay_ps = $(awk -v d="$(figure strobe_delay_ps "$log")" 'BEGIN { printf "%.1f", d * 1e12 }')"
  echo "${side}_plateau_v = $(figure plateau_v "$log")"
  echo "${side}_hold_v = $(figure hold_v "$log")"
done

# IMPEDANCE OF THE CALIBRATED CODES
# The driver alone with its pad held at vdd/2: (vdd - V)/I for the pull-up, V/I for the pull-down.
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
{
  echo "Driver impedance at the calibrated codes"
  echo ".include $header"
  echo ".include $cells"
  echo ".include $root/netlists/driver.sp"
  echo "Vdd vdd 0 {vdd}"
  echo "Vup d_up 0 {vdd}"
  echo "Vpad_up pad_up 0 $half"
  echo "Xdriver_up d_up vdd 0 vdd pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad_up vdd 0 driver"
  echo "Vpad_down pad_down 0 $half"
  echo "Xdriver_down 0 vdd 0 vdd pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad_down vdd 0 driver"
  for bit in 0 1 2 3; do
    echo "Vpu$bit pu$bit 0 {$(( (pullup_code >> bit) & 1 ))*vdd}"
    echo "Vpd$bit pd$bit 0 {$(( (pulldown_code >> bit) & 1 ))*vdd}"
  done
  echo ".control"
  echo "op"
  echo "let pu_ohm = $half/abs(i(Vpad_up))"
  echo "let pd_ohm = $half/abs(i(Vpad_down))"
  echo 'echo "pu_ohm = $&pu_ohm"'
  echo 'echo "pd_ohm = $&pd_ohm"'
  echo ".endc"
  echo ".end"
} > impedance.sp
spice impedance.sp impedance.log
echo "pu_ohm = $(figure pu_ohm impedance.log)"
echo "pd_ohm = $(figure pd_ohm impedance.log)"

# WRITE
# Two words of zeros settle the line, then seventeen words of PRBS7, bit 0 of the stream first.
prbs_words=17
settle_words=2
write_end=$(awk -v n=$((settle_words + prbs_words)) 'BEGIN { printf "%.6g", 1e-9 + 4e-9 * n + 6e-9 }')
first_bit=$(awk -v n=$settle_words 'BEGIN { printf "%.6g", 1e-9 + 4e-9 * n + 3.5e-9 }')
{
  deck_head "Lane write, $channel channel"
  clock_lines
  for ((bit = 0; bit < 8; bit++)); do
    "$measure" pwl --bits "$(printf '0%.0s' $(seq $((8 * settle_words))))$("$measure" prbs7 --count $((8 * prbs_words)))" \
      --stride 8 --offset "$bit" --ui 4e-9 --t0 "$(awk -v d="$word_delay" 'BEGIN { printf "%.6g", 1e-9 + d }')" --edge 40e-12 \
      --low 0 --high "$vdd" --name "wr_data$bit" --node "wr_data$bit" --rsource 100
  done
  bits_of pu_code 4 "$pullup_code"
  bits_of pd_code 4 "$pulldown_code"
  static_line dq_mode0 "{vdd}"; static_line dq_mode1 0
  static_line dqs_mode0 "{vdd}"; static_line dqs_mode1 0
  static_line half_enable "{vdd}"
  static_line cal_enable 0; static_line cal_swap 0; static_line cal_edge "{vdd}"; static_line cal_early 0; static_line cal_arm 0
  bits_of vref_rise 6 32; bits_of vref_fall 6 32; bits_of vref_dqs 6 32; bits_of dqs_delay 6 0
  static_line dqs_gate 0; static_line fifo_reset "{vdd}"; static_line read_word 0
  slice_instance
  channel_lines
  echo ".tran 2p $write_end 0 10p"
  echo ".control"
  echo "run"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata write.dat v(dq_dram$last) v(dqs_dram$last) v(dq) v(vdd) i(vdd)"
  echo "meas tran dqs_edge when v(dqs_dram$last)=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') rise=1 from=$first_bit"
  echo 'echo "dqs_edge_s = $&dqs_edge"'
  echo ".endc"
  echo ".end"
} > write.sp
