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
# A run with stand-ins prints its figures and then exits with a failure, so no row is judged on it.
cells=$run/lane_cells.spice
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
word_delay=200e-12

# Read codes, fixed by the bench until the logic trains them: Vref taps at the middle of the
# terminated swing (0.604 V), and the DQS delay code that puts both slicer clocks near the eye
# centres at tt. A tt run at code 26 sampled the rise slicer 150 ps ahead of its eye centre and
# the fall slicer 208 ps ahead, and the line moves 13.6 ps a code there.
read_vref=${SUCAL_READ_VREF:-32}
read_vref_dqs=${SUCAL_READ_VREF_DQS:-32}
read_delay=${SUCAL_READ_DELAY:-39}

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
  ports+=" dqs_gate fifo_reset read_word0 read_word1"
  for ((bit = 0; bit < 8; bit++)); do ports+=" read_data$bit"; done
  echo "Xslice $ports dq dqs vdd 0 slice" | fold -s -w 100 | sed '2,$s/^/+ /'
  echo "Ibias_comparator vdd_bench ibias_comparator 50u"
  echo "Ibias_dqs vdd_bench ibias_dqs 100u"
  for bit in 0 1 2 3 4 5 6 7; do echo "Cread_data$bit read_data$bit 0 10f"; done
  echo "Ccal_decision cal_decision 0 5f"
  echo "Ccal_valid cal_valid 0 5f"
}

# The operating point's first direct Newton pass fails on the read path and leaves gmin
# stepping a poor start; going straight to gmin stepping takes a fifth of the time.
op_option=".option noopiter"

deck_head() {  # title
  cat <<EOF
$1
$op_option
.include $header
.include $cells
.include $root/netlists/serializer8.sp
.include $root/netlists/driver.sp
.include $root/netlists/calibration.sp
.include $root/netlists/read_path.sp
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

wait_all() {  # message: waits for every background run, and stops the bench if one failed
  local job failed=0
  for job in $(jobs -p); do wait "$job" || failed=1; done
  [ "$failed" = 0 ] || { echo "$1" >&2; exit 1; }
}

spice() {  # deck log
  ngspice -b "$1" > "$2" 2>&1 || { echo "ngspice failed on $1, see $2" >&2; tail -n 20 "$2" >&2; return 1; }
  if grep -qiE "^error|fatal|singular matrix|timestep too small" "$2"; then
    echo "ngspice reported an error on $1, see $2" >&2; return 1
  fi
}

# CALIBRATION
# One comparison a run. The line is held at the opposite rail by the other side's default
# code, the test word launches the edge on a rising ck, and cal_arm rises 100 ps before it,
# after the replica edge of the previous ckq cycle (up to 430 ps after ckq at slow).
test_word_edge=9e-9
edge_time=$(awk -v t="$test_word_edge" 'BEGIN { printf "%.4g", t + 4e-9 }')
word_start=$(awk -v t="$test_word_edge" 'BEGIN { printf "%.6g", t + 1.8e-10 }')
word_end=$(awk -v t="$test_word_edge" 'BEGIN { printf "%.6g", t + 2.2e-10 }')
default_code=8

compare() {  # side swap code early -> prints the decision, leaves the run's log
  local side=$1 swap=$2 code=$3 early=$4
  local name=cal_${side}_s${swap}_c${code}_e${early}
  local hold test edge pu pd bit
  if [ "$side" = pullup ]; then hold=0; test=254; edge=1; pu=$code; pd=$default_code
  else hold=255; test=1; edge=0; pu=$default_code; pd=$code; fi
  {
    echo "Calibration comparison, $side, swap $swap, code $code"
    echo "$op_option"
    echo ".include $header"
    echo ".include $cells"
    for level in serializer8 driver calibration; do echo ".include $root/netlists/$level.sp"; done
    echo ".include $root/channel/channel.sp"
    echo "Vdd vdd 0 {vdd}"
    echo "Vdd_bench vdd_bench 0 {vdd}"
    clock_lines
    for ((bit = 0; bit < 8; bit++)); do
      local before=$(( (hold >> bit) & 1 )) after=$(( (test >> bit) & 1 ))
      echo "Vwr_data$bit wr_data${bit}_s 0 pwl(0 {$before*vdd} $word_start {$before*vdd} $word_end {$after*vdd})"
      echo "Rwr_data$bit wr_data${bit}_s wr_data$bit 100"
    done
    bits_of pu_code 4 "$pu"
    bits_of pd_code 4 "$pd"
    static_line dq_mode0 "{vdd}"; static_line dq_mode1 0
    static_line half_enable 0
    static_line cal_enable "{vdd}"
    static_line cal_swap "{$swap*vdd}"
    static_line cal_edge "{$edge*vdd}"
    static_line cal_early "{$early*vdd}"
    awk -v t="$edge_time" 'BEGIN { printf "Vcal_arm cal_arm_s 0 pwl(0 0 %.6g 0 %.6g {vdd})\nRcal_arm cal_arm_s cal_arm 100\n", t - 1.2e-10, t - 0.8e-10 }'
    echo "Ibias_comparator vdd_bench ibias_comparator 50u"
    echo "Xserializer wr_data0 wr_data1 wr_data2 wr_data3 wr_data4 wr_data5 wr_data6 wr_data7 ck4 ck2 ck dq_data vdd 0 serializer8"
    echo "Xdriver dq_data dq_mode0 dq_mode1 half_enable pu_code0 pu_code1 pu_code2 pu_code3 pd_code0 pd_code1 pd_code2 pd_code3 dq vdd 0 driver"
    echo "Cw_dq_data dq_data 0 5f"
    echo "Xcalibration ckq dq cal_enable cal_swap cal_edge cal_arm cal_early ibias_comparator cal_decision cal_valid vdd 0 calibration"
    # The read side is left out of the calibration runs. Its load on the pad (route and two
    # slicer inputs) stands as a capacitor.
    echo "Cread_side dq 0 15f"
    echo "Ccal_decision cal_decision 0 5f"
    echo "Ccal_valid cal_valid 0 5f"
    if [ "$channel" = long ]; then echo "Xdq_channel dq $dram_pins 0 chan_long"; else echo "Xdq_channel dq $dram_pins 0 chan_short"; fi
    awk -v t="$edge_time" -v side="$side" 'BEGIN {
      level = (side == "pullup") ? "vdd/4" : "3*vdd/4"
      direction = (side == "pullup") ? "rise" : "fall"
      printf ".tran 2p %.6g 0 10p\n", t + 2.2e-9
      print ".control"
      print "run"
      printf "meas tran t_pad when v(dq)=%s %s=1 from=%.6g\n", level, direction, t - 2e-10
      printf "meas tran t_strobe when v(xcalibration.strobe)=vdd/2 rise=1 from=%.6g\n", t - 2e-10
      printf "meas tran t_valid when v(cal_valid)=vdd/2 rise=1 from=%.6g\n", t - 2e-10
      printf "meas tran hold_level find v(dq) at=%.6g\n", t - 1e-10
      printf "meas tran decision_level find v(cal_decision) at=%.6g\n", t + 2.1e-9
      printf "meas tran valid_level find v(cal_valid) at=%.6g\n", t + 2.1e-9
      print "let strobe_delay = t_strobe - t_pad"
      print "let decision_time = t_valid - t_pad"
      print "meas tran plateau find v(dq) at=t_strobe"
      print "echo \"strobe_delay_s = $&strobe_delay\""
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

# The four searches run side by side, one comparison at a time each, so the bench keeps to
# four ngspice runs at once.
for side in pullup pulldown; do
  for swap in 0 1; do
    ( search "$side" "$swap" > "search_${side}_$swap.txt" ) &
  done
done
wait_all "a calibration search failed"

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

# Plateau check. In each input order the early strobe must still find the code below that
# order's threshold weaker and the code one step above it stronger. Codes next to the
# threshold are not used, because a healthy line moves by a fraction of a code in 100 ps.
plateau_trials() {  # found -> the trial codes inside 0..15
  local trial
  for trial in $(( $1 - 1 )) $(( $1 + 2 )); do
    (( trial >= 0 && trial <= 15 )) && echo "$trial"
  done
  return 0
}

failed=0
for side in pullup pulldown; do
  for swap in 0 1; do
    found=$(cat "search_${side}_$swap.txt")
    [ "$found" = fail ] && continue
    for trial in $(plateau_trials "$found"); do
      while (( $(jobs -rp | wc -l) >= 4 )); do wait -n || failed=1; done
      ( compare "$side" "$swap" "$trial" 1 > "plateau_${side}_${swap}_$trial.txt" ) &
    done
  done
done
[ "$failed" = 0 ] || { echo "a plateau comparison failed" >&2; exit 1; }
wait_all "a plateau comparison failed"
plateau_status=0
for side in pullup pulldown; do
  for swap in 0 1; do
    found=$(cat "search_${side}_$swap.txt")
    [ "$found" = fail ] && continue
    for trial in $(plateau_trials "$found"); do
      want=$(( trial > found ? 1 : 0 ))
      [ "$(stronger "$side" "$swap" "$(cat "plateau_${side}_${swap}_$trial.txt")")" = "$want" ] || plateau_status=1
    done
  done
done
echo "calibration_failed = $status"
echo "no_plateau = $plateau_status"
echo "pu_code = $pullup_code"
echo "pd_code = $pulldown_code"

# Strobe delay and plateau of the comparison at each side's own result in the first order
for side in pullup pulldown; do
  code=$(cat "search_${side}_0.txt")
  [ "$code" = fail ] && continue
  log=cal_${side}_s0_c${code}_e0.log
  echo "${side}_strobe_delay_ps = $(awk -v d="$(figure strobe_delay_s "$log")" 'BEGIN { printf "%.1f", d * 1e12 }')"
  echo "${side}_plateau_v = $(figure plateau_v "$log")"
  echo "${side}_hold_v = $(figure hold_v "$log")"
done

# IMPEDANCE OF THE CALIBRATED CODES
# The driver alone with its pad held at vdd/2: (vdd - V)/I for the pull-up, V/I for the pull-down.
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
{
  echo "Driver impedance at the calibrated codes"
  echo "$op_option"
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

# WHOLE SLICE
# One operating point of the slice netlist, with the inputs of a write, shows that the
# levels above connect every leaf. The write and read runs below hold their own paths. Its
# supply current is not printed, because the latches settle differently from run to run.
{
  deck_head "Slice operating point"
  for clock in ck ckb ckq ck2 ck4; do static_line "$clock" 0; done
  bits_of wr_data 8 0
  bits_of pu_code 4 "$pullup_code"
  bits_of pd_code 4 "$pulldown_code"
  static_line dq_mode0 "{vdd}"; static_line dq_mode1 0
  static_line dqs_mode0 "{vdd}"; static_line dqs_mode1 0
  static_line half_enable "{vdd}"
  static_line cal_enable 0; static_line cal_swap 0; static_line cal_edge "{vdd}"; static_line cal_early 0; static_line cal_arm 0
  bits_of vref_rise 6 "$read_vref"; bits_of vref_fall 6 "$read_vref"; bits_of vref_dqs 6 "$read_vref_dqs"
  bits_of dqs_delay 6 "$read_delay"
  static_line dqs_gate 0; static_line fifo_reset "{vdd}"; static_line read_word0 0; static_line read_word1 0
  slice_instance
  channel_lines
  echo ".control"
  echo "op"
  echo 'echo "slice_op = 1"'
  echo ".endc"
  echo ".end"
} > slice.sp
spice slice.sp slice.log
figure slice_op slice.log > /dev/null || { echo "the slice operating point did not converge, see slice.log" >&2; exit 1; }

# WRITE
# The write deck holds the write path. The read path and the comparator load the pads as
# capacitors: the comparator's input with enable low (27 fF), two slicer inputs and the route
# on dq (15 fF), the DQS receiver's input and its route on dqs (15 fF).
codes="pu_code0 pu_code1 pu_code2 pu_code3 pd_code0 pd_code1 pd_code2 pd_code3"
idle_loads=$'Cidle_dq dq 0 42f\nCidle_dqs dqs 0 15f'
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
      --low 0 --high "$vdd" --name "Vwr_data$bit" --node "wr_data$bit" --rsource 100
  done
  bits_of pu_code 4 "$pullup_code"
  bits_of pd_code 4 "$pulldown_code"
  static_line drive "{vdd}"; static_line term 0; static_line half_enable "{vdd}"
  echo "Xserializer wr_data0 wr_data1 wr_data2 wr_data3 wr_data4 wr_data5 wr_data6 wr_data7 ck4 ck2 ck dq_data vdd 0 serializer8"
  echo "Xdq_driver dq_data drive term half_enable $codes dq vdd 0 driver"
  echo "Cw_dq_data dq_data 0 5f"
  echo "Xdqs_serializer 0 vdd ckq dqs_data vdd 0 latch_mux"
  echo "Xdqs_driver dqs_data drive term half_enable $codes dqs vdd 0 driver"
  echo "Cw_dqs_data dqs_data 0 5f"
  echo "$idle_loads"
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

# READ
# The read deck holds the read path and both drivers, which terminate the pads. The
# comparator's idle input stays as a capacitor on dq.
# The last DRAM drives a burst of 128 bits of PRBS7 with DQS edge-aligned, after a
# twelve-cycle low preamble and before a twelve-cycle low postamble; outside them both
# lines are released to the termination. dqs_gate opens and closes on ck4 inside them.
amble_bits=24
burst_start=17.8e-9
gate_open=13.2e-9
gate_close=85.2e-9
# A word stays in the four-word FIFO for about 12 ns after its last bit is written. At tt the
# first word is complete about 26 ns into the run and overwritten about 38 ns in, so the first
# read edge sits at 33 ns, near the middle.
first_read=33e-9
read_end=96e-9
dram_edge=150e-12
{
  deck_head "Lane read, $channel channel"
  clock_lines
  bits_of pu_code 4 "$pullup_code"
  bits_of pd_code 4 "$pulldown_code"
  static_line drive 0; static_line term "{vdd}"; static_line half_enable "{vdd}"; static_line data 0
  bits_of vref_rise 6 "$read_vref"; bits_of vref_fall 6 "$read_vref"; bits_of vref_dqs 6 "$read_vref_dqs"
  bits_of dqs_delay 6 "$read_delay"
  echo "Vdqs_gate dqs_gate_s 0 pwl(0 0 $gate_open 0 $(awk -v t=$gate_open 'BEGIN { print t + 4e-11 }') {vdd} $gate_close {vdd} $(awk -v t=$gate_close 'BEGIN { print t + 4e-11 }') 0)"
  echo "Rdqs_gate dqs_gate_s dqs_gate 100"
  echo "Vfifo_reset fifo_reset_s 0 pwl(0 {vdd} 5n {vdd} 5.04n 0)"
  echo "Rfifo_reset fifo_reset_s fifo_reset 100"
  # Word j is read on the ck4 edge first_read + j x 4 ns with read_word = j mod 4, set half a
  # ck4 cycle before it.
  for bit in 0 1; do
    "$measure" pwl --bits "$(for ((word = 0; word < 16; word++)); do printf '%d' $(( (word >> bit) & 1 )); done)" \
      --ui 4e-9 --t0 "$(awk -v t=$first_read 'BEGIN { printf "%.6g", t - 2e-9 }')" --edge 40e-12 --low 0 --high "$vdd" \
      --name "Vread_word$bit" --node "read_word$bit" --rsource 100 --idle low
  done
  echo "Xdq_driver data drive term half_enable $codes dq vdd 0 driver"
  echo "Xdqs_driver data drive term half_enable $codes dqs vdd 0 driver"
  echo "Xread_path dq dqs ibias_dqs $(echo vref_rise{0..5} vref_fall{0..5} vref_dqs{0..5} dqs_delay{0..5}) dqs_gate fifo_reset ck4 read_word0 read_word1 $(echo read_data{0..7}) vdd 0 read_path"
  echo "Ibias_dqs vdd_bench ibias_dqs 100u"
  for bit in 0 1 2 3 4 5 6 7; do echo "Cread_data$bit read_data$bit 0 10f"; done
  echo "Ccomparator_idle dq 0 27f"
  channel_lines
  # DRAM drivers, released outside the burst
  "$measure" pwl --bits "$(printf '0%.0s' $(seq $amble_bits))$("$measure" prbs7 --count 128)$(printf '0%.0s' $(seq $amble_bits))" \
    --ui "$ui" --t0 "$(awk -v t=$burst_start -v n=$amble_bits -v ui=$ui 'BEGIN { printf "%.6g", t - n * ui }')" --edge "$dram_edge" \
    --low 0 --high "$vdd" --name Vdram_dq --node dram_dq_src --idle low
  "$measure" pwl --bits "$(printf '0%.0s' $(seq $amble_bits))$(printf '10%.0s' $(seq 64))$(printf '0%.0s' $(seq $amble_bits))" \
    --ui "$ui" --t0 "$(awk -v t=$burst_start -v n=$amble_bits -v ui=$ui 'BEGIN { printf "%.6g", t - n * ui }')" --edge "$dram_edge" \
    --low 0 --high "$vdd" --name Vdram_dqs --node dram_dqs_src --idle low
  awk -v a=$burst_start -v n=$amble_bits -v ui=$ui 'BEGIN {
    on = a - n * ui - 3e-10; off = a + 128 * ui + n * ui + 3e-10
    printf "Vdram_enable dram_enable 0 pwl(0 0 %.6g 0 %.6g 1 %.6g 1 %.6g 0)\n", on, on + 5e-11, off, off + 5e-11 }'
  echo "Xdram_dq dram_dq_pin dram_dq_src dram_driver"
  echo "Sdram_dq dram_dq_pin dq_dram$last dram_enable 0 dram_switch"
  echo "Xdram_dqs dram_dqs_pin dram_dqs_src dram_driver"
  echo "Sdram_dqs dram_dqs_pin dqs_dram$last dram_enable 0 dram_switch"
  echo ".model dram_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e9"
  echo ".tran 2p $read_end 0 10p"
  echo ".control"
  echo "run"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata read.dat v(ck4) $(for bit in 0 1 2 3 4 5 6 7; do printf 'v(read_data%s) ' $bit; done) v(dq) v(dqs) v(xread_path.clk_rise) v(xread_path.clk_fall) v(xread_path.vref_r) v(xread_path.vref_f) v(xread_path.q_rise) v(xread_path.q_fall) v(dqs_gate)"
  echo ".endc"
  echo ".end"
} > read.sp

spice write.sp write.log &
write_job=$!
spice read.sp read.log &
read_job=$!
wait $write_job || { echo "write run failed" >&2; exit 1; }
wait $read_job || { echo "read run failed" >&2; exit 1; }

# FIGURES
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
dqs_edge=$(figure dqs_edge_s write.log)
"$measure" bits write.dat --signal "v(dq_dram$last)" --threshold "$half" --clock "v(dqs_dram$last)" \
  --clock-threshold "$half" --edges both --expect prbs7 --count 127 --from "$first_bit" --prefix write
"$measure" eye write.dat --signal "v(dq_dram$last)" --threshold "$half" --ui "$ui" \
  --t0 "$(awk -v t="$dqs_edge" 'BEGIN { printf "%.6g", t - 2.5e-10 }')" --count 127 --expect prbs7
"$measure" energy write.dat --v "v(vdd)" --i "i(vdd)" --from "$first_bit" \
  --to "$(awk -v t="$first_bit" 'BEGIN { printf "%.6g", t + 127 * 5e-10 }')" --bits 127
"$measure" bits read.dat --signal "$(echo v\(read_data{0..7}\) | tr ' ' ,)" --threshold "$half" \
  --clock "v(ck4)" --clock-threshold "$half" --edges rise --delay 1e-9 \
  --from "$(awk -v t=$first_read 'BEGIN { printf "%.6g", t - 4.5e-9 }')" --expect prbs7 --count 127 --prefix read
echo "read_vref_code = $read_vref"
echo "read_vref_dqs_code = $read_vref_dqs"
echo "read_delay_code = $read_delay"

[ -z "$standins" ] || { echo "stand-ins were used for $standins: these are not the transistor lane's figures" >&2; exit 1; }
