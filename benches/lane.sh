#!/bin/bash
# Lane testbench: the codes the logic trained on the model, then PRBS7 written and read through the channel.
set -euo pipefail

channel=${1:?usage: lane.sh long|short}
root=$(pwd)
source "$root/benches/bench.sh"
run=${SIGNOFF_DIR:?lane.sh runs under signoff (SIGNOFF_DIR is unset)}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is unset}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is unset}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is unset}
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
spiceinit "set norefvalue"

cells=$run/lane_cells.spice
cp "$netlist" "$cells"

# TIMING OF THE BENCH
# Clocks rise together at 1 ns. Words change 200 ps after a ck4 edge, and the tree sends the
# first bit of a word 3.5 ns after that edge, in a ck-low half, so bit 1 starts on a rising ck.
ui=500e-12
word_delay=200e-12

# The logic's outputs change a clock-to-output delay after the ck4 edge, like the words.
logic_delay=200e-12

# The read request goes out on the ck4 edge at 1 ns, the time origin of the codes file's read timing.
request_edge=1e-9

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
  ports+=" dq_mode0 dq_mode1 dqs_mode0 dqs_mode1 dq_emphasis pu_half pd_half"
  ports+=" cal_enable cal_swap cal_edge cal_arm cal_early cal_decision cal_valid"
  for bus in vref_rise vref_fall vref_dqs dqs_delay; do
    for ((bit = 0; bit < 6; bit++)); do ports+=" $bus$bit"; done
  done
  ports+=" dqs_gate fifo_reset read_word0 read_word1"
  for ((bit = 0; bit < 8; bit++)); do ports+=" read_data$bit"; done
  echo "Xslice $ports dqs_level dq dqs vdd 0 slice" | fold -s -w 100 | sed '2,$s/^/+ /'
  echo "Ibias_comparator vdd_bench ibias_comparator 100u"
  echo "Ibias_dqs vdd_bench ibias_dqs 100u"
  for bit in 0 1 2 3 4 5 6 7; do echo "Cread_data$bit read_data$bit 0 10f"; done
  echo "Cdqs_level dqs_level 0 5f"
  echo "Ccal_decision cal_decision 0 5f"
  echo "Ccal_valid cal_valid 0 5f"
}

# The operating point's first direct Newton pass fails on the read path and leaves gmin
# stepping a poor start; going straight to gmin stepping takes a fifth of the time. KLU takes
# about a quarter off the read and write runs.
op_option=".option noopiter klu"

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

wait_all() {  # message: waits for every background run, and stops the bench if one failed
  local job failed=0
  for job in $(jobs -p); do wait "$job" || failed=1; done
  [ "$failed" = 0 ] || { echo "$1" >&2; exit 1; }
}

# CODES FROM THE MODEL
# The model's block runs and the logic on the link model give every code and the read timing.
# SUCAL_CODES=FILE takes a codes file instead, to debug the decks; such a run prints its
# figures and then exits with a failure, so no row is judged on it.
codes_given=${SUCAL_CODES:-}
if [ -n "$codes_given" ]; then
  codes_file=$codes_given
  echo "note: codes taken from $codes_file, the model was not run" >&2
else
  model_folder=$run/model
  ( cd "$root" && SIGNOFF_DIR=$model_folder SIGNOFF_NETLIST=$cells bash benches/model.sh "$channel" ) > model.log ||
    { echo "the model run of the $channel channel failed, see $model_folder" >&2; exit 1; }
  codes_file=$model_folder/codes_$channel.txt
fi
test -f "$codes_file" || { echo "codes file missing: $codes_file" >&2; exit 1; }
code() {  # name -> its value in the codes file, or failure
  local value
  value=$(figure "$1" "$codes_file") || { echo "the codes file has no $1" >&2; return 1; }
  echo "$value"
}
[ "$(code trained)" = 1 ] || { echo "the logic did not train on the model ($codes_file)" >&2; exit 1; }
pullup_code=$(code dq0_pullup_legs); pullup_half=$(code dq0_pullup_half)
pulldown_code=$(code dq0_pulldown_legs); pulldown_half=$(code dq0_pulldown_half)
dram_preamble=$(code dram_preamble_s); write_emphasis=$(code write_emphasis)
idle_code=$(code idle_code); sample_lag=$(code sample_lag_ui)
whole_in() {  # value low high
  [[ "$1" =~ ^[0-9]+$ ]] && (( $1 >= $2 && $1 <= $3 ))
}
for value in "$pullup_code" "$pulldown_code"; do
  whole_in "$value" 0 15 || { echo "drive code $value outside 0 to 15" >&2; exit 1; }
done
whole_in "$write_emphasis" 0 1 || { echo "write_emphasis = $write_emphasis is not 0 or 1" >&2; exit 1; }
whole_in "$idle_code" 0 63 || { echo "idle_code = $idle_code is not 0 to 63" >&2; exit 1; }

# Read codes of the codes file under a prefix: none for the trained read, first_ for the settings
# the logic held in its first DQS delay scan.
read_codes() {  # prefix
  local prefix=$1 value
  read_vref_rise=$(code "${prefix}dq0_vref_rise"); read_vref_fall=$(code "${prefix}dq0_vref_fall")
  read_vref_dqs=$(code "${prefix}vref_dqs"); read_delay=$(code "${prefix}dqs_delay")
  gate_open_edge=$(code "${prefix}gate_open_s"); gate_close_edge=$(code "${prefix}gate_close_s")
  read_first_edge=$(code "${prefix}read_first_s"); read_word_first=$(code "${prefix}read_word_first")
  read_words=$(code "${prefix}read_words"); read_alignment=$(code "${prefix}read_alignment")
  fifo_release_edge=$(figure "${prefix}fifo_reset_release_s" "$codes_file" || echo none)
  for value in "$read_vref_rise" "$read_vref_fall" "$read_vref_dqs" "$read_delay"; do
    whole_in "$value" 0 63 || { echo "${prefix}read code $value is not 0 to 63" >&2; exit 1; }
  done
  whole_in "$read_alignment" 0 7 || { echo "${prefix}read_alignment = $read_alignment is not 0 to 7" >&2; exit 1; }
  whole_in "$read_words" 1 64 || { echo "${prefix}read_words = $read_words is not a word count" >&2; exit 1; }
}
read_codes ""
echo "pu_code = $pullup_code"
echo "pu_half = $pullup_half"
echo "pd_code = $pulldown_code"
echo "pd_half = $pulldown_half"

# IMPEDANCE OF THE MODEL'S CODES
# The driver alone with its pad held at vdd/2: (vdd - V)/I for the pull-up, V/I for the pull-down.
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
{
  echo "Driver impedance at the model's codes"
  echo "$op_option"
  echo ".include $header"
  echo ".include $cells"
  echo ".include $root/netlists/driver.sp"
  echo "Vdd vdd 0 {vdd}"
  echo "Vup d_up 0 {vdd}"
  echo "Vpad_up pad_up 0 $half"
  echo "Xdriver_up d_up 0 0 vdd 0 0 puh pdh pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad_up vdd 0 driver"
  echo "Vpad_down pad_down 0 $half"
  echo "Xdriver_down 0 0 0 vdd 0 0 puh pdh pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad_down vdd 0 driver"
  echo "Vpuh puh 0 {$pullup_half*vdd}"
  echo "Vpdh pdh 0 {$pulldown_half*vdd}"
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

# WRITE MODE
# The write mode is the logic's dq_emphasis after the wake-up.
echo "write_emphasis = $write_emphasis"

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
  static_line pu_half "{$pullup_half*vdd}"; static_line pd_half "{$pulldown_half*vdd}"
  static_line dq_emphasis "{$write_emphasis*vdd}"
  static_line cal_enable 0; static_line cal_swap 0; static_line cal_edge "{vdd}"; static_line cal_early 0; static_line cal_arm 0
  bits_of vref_rise 6 "$read_vref_rise"; bits_of vref_fall 6 "$read_vref_fall"; bits_of vref_dqs 6 "$read_vref_dqs"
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
# Two words of zeros settle the line, then the 128 bits of the read burst, bit 0 of the stream
# first, then a word of zeros. The burst's first and last bits are ones, so a lost bit at either
# end counts as an error.
burst_bits=$("$measure" prbs7 --seed 0x40 --count 128)
settle_words=2
write_stream=$(printf '0%.0s' $(seq $((8 * settle_words))))$burst_bits$(printf '0%.0s' $(seq 8))
first_bit=$(awk -v n=$settle_words 'BEGIN { printf "%.6g", 1e-9 + 4e-9 * n + 3.5e-9 }')
# The last instant a write figure reads is bit 127's DQS crossing at the pin, 1.3 ns after the
# burst leaves the tree on the long channel at slow. The run ends 3 ns after the burst.
write_end=$(awk -v t="$first_bit" -v n=${#burst_bits} -v ui=$ui 'BEGIN { printf "%.6g", t + n * ui + 3e-9 }')
held_cells="$cells $root/netlists/driver.sp $root/netlists/read_path.sp"
write_static_lines() {
  bits_of pu_code 4 "$pullup_code"
  bits_of pd_code 4 "$pulldown_code"
  static_line drive "{vdd}"; static_line term 0
  static_line pu_half "{$pullup_half*vdd}"; static_line pd_half "{$pulldown_half*vdd}"
  static_line emphasis "{$write_emphasis*vdd}"
}
{
  echo "Xdq_driver dq_data dq_post1 dq_post2 drive term emphasis pu_half pd_half $codes dq vdd 0 driver"
  echo "Xdqs_driver dqs_data 0 0 drive term 0 pu_half pd_half $codes dqs vdd 0 driver"
} > write_blocks.sp

# HELD PREDRIVERS OF THE WRITE
# Through the write the drivers' mode and code inputs are static, and so are the tap inputs
# that the write mode turns off, yet their gating holds more than half of each predriver. Two
# operating points of both drivers, with the data inputs all low and then all high, show which
# nets move (each predriver has one data input). Each predriver keeps every transistor whose
# gate or channel touches a moving net, and those whose channel ends on pg or ng. The other
# nets of the kept transistors are held at the first operating point.
write_moving="dq_data dq_post1 dq_post2 dqs_data"
{
  op_option=".option noopiter" deck_head "Held predrivers of the lane write, operating points"
  write_static_lines
  python3 "$root/benches/held.py" op --instances write_blocks.sp --cells $held_cells --hold predriver:d \
    --vary $write_moving --vdd "$vdd" || { echo "no operating-point deck for the write's predrivers" >&2; exit 1; }
  echo ".end"
} > write_held_op.sp
spice write_held_op.sp write_held_op.log
python3 "$root/benches/held.py" views --instances write_blocks.sp --cells $held_cells --hold predriver:d \
  --vary $write_moving --op write_held_op.log --vdd "$vdd" --instances-out write_blocks_held.sp \
  > write_views.sp 2> write_views.txt || { cat write_views.txt >&2; echo "the write's held predrivers could not be made" >&2; exit 1; }

{
  deck_head "Lane write, $channel channel"
  echo ".include $run/write_views.sp"
  clock_lines
  for ((bit = 0; bit < 8; bit++)); do
    "$measure" pwl --bits "$write_stream" --stride 8 --offset "$bit" --ui 4e-9 --t0 "$(awk -v d="$word_delay" 'BEGIN { printf "%.6g", 1e-9 + d }')" --edge 40e-12 \
      --low 0 --high "$vdd" --name "Vwr_data$bit" --node "wr_data$bit" --rsource 100
  done
  write_static_lines
  echo "Xserializer wr_data0 wr_data1 wr_data2 wr_data3 wr_data4 wr_data5 wr_data6 wr_data7 ck4 ck2 ck ckb dq_data dq_post1 dq_post2 vdd 0 serializer8"
  cat write_blocks_held.sp
  echo "Cw_dq_data dq_data 0 5f"
  echo "Cw_dq_post1 dq_post1 0 5f"
  echo "Cw_dq_post2 dq_post2 0 5f"
  echo "Xdqs_serializer 0 vdd ckq dqs_data vdd 0 latch_mux"
  echo "Cw_dqs_data dqs_data 0 5f"
  echo "$idle_loads"
  channel_lines
  # A 20 ps step bound moves the pin crossings by under 2 ps and the eye height by 0.4% against
  # a 10 ps run, at half the CPU time.
  echo ".tran 2p $write_end 0 20p"
  echo ".control"
  echo "save v(dq_dram$last) v(dqs_dram$last) v(dq) v(dqs_data) v(vdd) vdd#branch"
  echo "run"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata write.dat v(dq_dram$last) v(dqs_dram$last) v(dq) v(vdd) i(vdd)"
  # DQS toggles from the first ckq edge. Its first crossings of each direction at the driver
  # input and at the pin give the path delay to within a few hundred ps, and the driver-input
  # crossings after first_bit give bit 0's edge and its direction.
  level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  for edge in rise fall; do
    echo "meas tran dqs_source_$edge when v(dqs_data)=$level $edge=1"
    echo "meas tran dqs_pin_$edge when v(dqs_dram$last)=$level $edge=1"
    echo "meas tran dqs_bit0_$edge when v(dqs_data)=$level $edge=1 from=$first_bit"
    for name in source pin bit0; do echo "echo \"dqs_${name}_${edge}_s = \$&dqs_${name}_$edge\""; done
  done
  echo ".endc"
  echo ".end"
} | unbroken_sources "$write_end" > write.sp

# READ
# The read deck holds the read path and both drivers, which terminate the pads. The
# comparator's idle input stays as a capacitor on dq.
# The last DRAM drives both lines low for twelve cycles from dram_preamble_s, toggles DQS twice
# while DQ stays low, sends the 128-bit burst with DQS edge-aligned, drives both low for one and a
# half cycles and then releases them to the termination. dqs_gate, fifo_reset and the read words
# follow the codes file, in time from the request edge.
at() {  # offset -> the instant, in s, of request edge + offset + the logic's output delay
  awk -v e="$request_edge" -v t="$1" -v d="$logic_delay" 'BEGIN { printf "%.6g", e + t + d }'
}
preamble_start=$(awk -v e="$request_edge" -v p="$dram_preamble" 'BEGIN { printf "%.6g", e + p }')
burst_start=$(awk -v t="$preamble_start" -v ui=$ui 'BEGIN { printf "%.6g", t + 28 * ui }')
release=$(awk -v t="$preamble_start" -v ui=$ui 'BEGIN { printf "%.6g", t + 159 * ui }')
idle_from=$(awk -v t="$preamble_start" 'BEGIN { f = t - 3e-9; printf "%.6g", f < 5e-10 ? 5e-10 : f }')
idle_to=$(awk -v t="$preamble_start" 'BEGIN { printf "%.6g", t - 2e-10 }')
awk -v from="$idle_from" -v to="$idle_to" 'BEGIN { exit !(to - from >= 1e-9) }' ||
  { echo "the preamble starts at $preamble_start s, too early to see the idle pad before it" >&2; exit 1; }
dram_edge=150e-12
read_vectors="v(ck4) $(echo v\(read_data{0..7}\)) v(dq) v(dqs) v(xread_path.clk_rise) v(xread_path.clk_fall)"
read_vectors+=" v(xread_path.vref_r) v(xread_path.vref_f) v(xread_path.q_rise) v(xread_path.q_fall) v(dqs_gate) v(dqs_level)"
read_static_lines() {
  bits_of pu_code 4 "$pullup_code"
  bits_of pd_code 4 "$pulldown_code"
  static_line drive 0; static_line term "{vdd}"; static_line data 0
  static_line pu_half "{$pullup_half*vdd}"; static_line pd_half "{$pulldown_half*vdd}"
  bits_of vref_rise 6 "$read_vref_rise"; bits_of vref_fall 6 "$read_vref_fall"; bits_of vref_dqs 6 "$read_vref_dqs"
  bits_of dqs_delay 6 "$read_delay"
}

read_deck() {  # name: the held views and the read deck at the present read codes
  local name=$1
  # The logic's own check may read fewer words than the burst holds. The bench reads on, one word
  # a ck4 cycle in the same order, until the whole burst can be compared.
  needed_words=$(( (read_alignment + 128 + 7) / 8 ))
  (( read_words >= needed_words )) || read_words=$needed_words
  gate_open=$(at "$gate_open_edge")
  gate_close=$(at "$gate_close_edge")
  first_read=$(awk -v e="$request_edge" -v t="$read_first_edge" 'BEGIN { printf "%.6g", e + t }')
  read_end=$(awk -v t="$first_read" -v n="$read_words" 'BEGIN { printf "%.6g", t + 4e-9 * (n - 1) + 2e-9 }')
  if [ "$fifo_release_edge" = none ]; then fifo_release=5e-9; else fifo_release=$(at "$fifo_release_edge"); fi
  {
    echo "Xdq_driver data 0 0 drive term 0 pu_half pd_half $codes dq vdd 0 driver"
    echo "Xdqs_driver data 0 0 drive term 0 pu_half pd_half $codes dqs vdd 0 driver"
    echo "Xread_path dq dqs ibias_dqs $(echo vref_rise{0..5} vref_fall{0..5} vref_dqs{0..5} dqs_delay{0..5}) dqs_gate fifo_reset ck4 read_word0 read_word1 $(echo read_data{0..7}) dqs_level vdd 0 read_path"
  } > ${name}_blocks.sp

  # HELD BLOCKS
  # The drivers' predrivers and the three Vref selects have static inputs through the whole read,
  # yet they hold about half the deck's transistors, and ngspice evaluates every one of them at
  # every iteration. The read deck therefore uses held views of them. An operating point of the
  # whole drivers, ladder and selects at the read's static inputs gives the voltage of every net,
  # and each driver keeps its legs with their gates held at those voltages. Each select keeps
  # its on gates, every gate of the selected group and the group gates, and its cap_cmim, with
  # only the gate controls held, so the slicer kickback on Vref still sees the select's own
  # impedance and junctions. The views are made from this run's cells, so a change in a cell
  # reaches the lane.
  # KLU's operating point of these blocks fails at fast and ends in a transient op that leaves
  # the held gates 0.3 mV off the rails, so this deck takes the default solver.
  {
    op_option=".option noopiter" deck_head "Held blocks of the lane read, operating point"
    read_static_lines
    python3 "$root/benches/held.py" op --instances ${name}_blocks.sp --cells $held_cells --hold driver:pad vref_select:out ||
      { echo "no operating-point deck for the held blocks" >&2; exit 1; }
    echo ".end"
  } > ${name}_held_op.sp
  spice ${name}_held_op.sp ${name}_held_op.log

  # Most of what a select keeps is the off fine gates of the seven unselected groups, kept only for
  # their leakage into the taps and group nodes (about 0.65 nA a tap at slow). They are left out,
  # and the currents of an operating point of those gates alone, every net held at the read's
  # operating point, go back on their nets as DC sources.
  {
    echo "Leakage of the held selects' off gates, lane read ($name)"
    echo ".include $header"
    echo ".include $cells"
    python3 "$root/benches/held.py" leak --instances ${name}_blocks.sp --cells $held_cells --hold driver:pad vref_select:out \
      --leak vref_select --op ${name}_held_op.log --vdd "$vdd" || { echo "no leakage deck for the held selects" >&2; exit 1; }
    echo ".end"
  } > ${name}_held_leak.sp
  spice ${name}_held_leak.sp ${name}_held_leak.log
  python3 "$root/benches/held.py" views --instances ${name}_blocks.sp --cells $held_cells --hold driver:pad vref_select:out \
    --leak vref_select --leak-op ${name}_held_leak.log \
    --op ${name}_held_op.log --vdd "$vdd" --instances-out ${name}_blocks_held.sp > ${name}_views.sp 2> ${name}_views.txt ||
    { cat ${name}_views.txt >&2; echo "the held views could not be made" >&2; exit 1; }
  # Each held select must reach exactly the tap of its code through its on gates.
  for select in rise:$read_vref_rise fall:$read_vref_fall dqs:$read_vref_dqs; do
    awk -v name="xread_path.xselect_${select%:*}" -v tap="t${select#*:}" '
      $1 == name { found = 1; ok = $NF == tap && $(NF - 1) == "reaches" }
      END { exit !(found && ok) }' ${name}_views.txt ||
      { echo "the held ${select%:*} select does not reach tap ${select#*:}, see ${name}_views.txt" >&2; exit 1; }
  done

  {
    deck_head "Lane read ($name), $channel channel"
    echo ".include $run/${name}_views.sp"
    # Only ck4 reaches the read path. The other clock sources would add eight breakpoints a ns,
    # and the short steps after them cost about a seventh of the run.
    clock_lines | grep -E '^[VR]ck4 '
    read_static_lines
    echo "Vdqs_gate dqs_gate_s 0 pwl(0 0 $gate_open 0 $(awk -v t=$gate_open 'BEGIN { print t + 4e-11 }') {vdd} $gate_close {vdd} $(awk -v t=$gate_close 'BEGIN { print t + 4e-11 }') 0)"
    echo "Rdqs_gate dqs_gate_s dqs_gate 100"
    echo "Vfifo_reset fifo_reset_s 0 pwl(0 {vdd} $fifo_release {vdd} $(awk -v t=$fifo_release 'BEGIN { print t + 4e-11 }') 0)"
    echo "Rfifo_reset fifo_reset_s fifo_reset 100"
    # Word j is captured on the ck4 edge first_read + j x 4 ns, with read_word set on the edge before.
    for bit in 0 1; do
      "$measure" pwl --bits "$(for ((word = 0; word < read_words; word++)); do printf '%d' $(( ((read_word_first + word) % 4 >> bit) & 1 )); done)" \
        --ui 4e-9 --t0 "$(awk -v t=$first_read -v d=$logic_delay 'BEGIN { printf "%.6g", t - 4e-9 + d }')" --edge 40e-12 --low 0 --high "$vdd" \
        --name "Vread_word$bit" --node "read_word$bit" --rsource 100 --idle low
    done
    cat ${name}_blocks_held.sp
    echo "Ibias_dqs vdd_bench ibias_dqs 100u"
    for bit in 0 1 2 3 4 5 6 7; do echo "Cread_data$bit read_data$bit 0 10f"; done
    echo "Cdqs_level dqs_level 0 5f"
    echo "Ccomparator_idle dq 0 27f"
    channel_lines
    # DRAM drivers, released outside the preamble, burst and postamble
    "$measure" pwl --bits "$(printf '0%.0s' $(seq 28))$burst_bits$(printf '0%.0s' $(seq 3))" \
      --ui "$ui" --t0 "$preamble_start" --edge "$dram_edge" \
      --low 0 --high "$vdd" --name Vdram_dq --node dram_dq_src --idle low
    "$measure" pwl --bits "$(printf '0%.0s' $(seq 24))$(printf '10%.0s' $(seq 66))$(printf '0%.0s' $(seq 3))" \
      --ui "$ui" --t0 "$preamble_start" --edge "$dram_edge" \
      --low 0 --high "$vdd" --name Vdram_dqs --node dram_dqs_src --idle low
    awk -v on="$preamble_start" -v off="$release" 'BEGIN {
      printf "Vdram_enable dram_enable 0 pwl(0 0 %.6g 0 %.6g 1 %.6g 1 %.6g 0)\n", on - 5e-11, on, off, off + 5e-11 }'
    echo "Xdram_dq dram_dq_pin dram_dq_src dram_driver"
    echo "Sdram_dq dram_dq_pin dq_dram$last dram_enable 0 dram_switch"
    echo "Xdram_dqs dram_dqs_pin dram_dqs_src dram_driver"
    echo "Sdram_dqs dram_dqs_pin dqs_dram$last dram_enable 0 dram_switch"
    echo ".model dram_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e9"
    # At a 20 ps step bound the slicer clocks come out 4 to 5 ps later than in an 11 ps run,
    # because the error builds up along the delay line, but every read_data edge moves by about
    # 1 ps and the bits are the same. The trained sample point sits far inside the eye, so the
    # 20 ps bound stands, at half the CPU time.
    echo ".tran 2p $read_end 0 20p"
    echo ".control"
    echo "save $read_vectors"
    echo "run"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $name.dat $read_vectors"
    echo ".endc"
    echo ".end"
  } | unbroken_sources "$read_end" > $name.sp
}

# FIRST DELAY SCAN
# The same burst read at the settings the logic held in its first DQS delay scan (Vref taps,
# gate, read latency and bit alignment from gate training) at the coarse delay code of the
# trained eye. The scan finds no eye where this read fails.
read_codes first_
read_deck first_scan
first_scan_alignment=$read_alignment
first_scan_read=$first_read
echo "first_scan_vref_dqs_code = $read_vref_dqs"
echo "first_scan_vref_rise_code = $read_vref_rise"
echo "first_scan_vref_fall_code = $read_vref_fall"
echo "first_scan_delay_code = $read_delay"
echo "first_scan_alignment = $read_alignment"

# TRAINED READ
read_codes ""
read_deck read
echo "read_gate_open_ns = $(awk -v t="$gate_open" 'BEGIN { printf "%.3f", t * 1e9 }')"
echo "read_gate_close_ns = $(awk -v t="$gate_close" 'BEGIN { printf "%.3f", t * 1e9 }')"
echo "read_first_ns = $(awk -v t="$first_read" 'BEGIN { printf "%.3f", t * 1e9 }')"


# The three runs go side by side, or SUCAL_PARALLEL at a time in this order.
parallel=${SUCAL_PARALLEL:-3}
whole_in "$parallel" 1 4 || { echo "SUCAL_PARALLEL = $parallel is not 1 to 4" >&2; exit 1; }
runs=(write read first_scan)
jobs_started=()
for ((index = 0; index <= ${#runs[@]}; index++)); do
  while (( ${#jobs_started[@]} >= parallel || (index == ${#runs[@]} && ${#jobs_started[@]} > 0) )); do
    wait "${jobs_started[0]%:*}" || { echo "${jobs_started[0]#*:} run failed" >&2; exit 1; }
    jobs_started=("${jobs_started[@]:1}")
  done
  (( index < ${#runs[@]} )) || break
  spice ${runs[index]}.sp ${runs[index]}.log &
  jobs_started+=("$!:${runs[index]}")
done

# FIGURES
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
instant() {  # name log: a time that a deck printed, or failure
  local value
  value=$(figure "$1" "$2") && [[ "$value" =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] ||
    { echo "no $1 in $2" >&2; return 1; }
  echo "$value"
}

# WRITE CHECK
# Bit k is sampled at the DRAM pin on the DQS crossing that the tree sent with it, with no search
# over shift or offset. The first crossings leave a settled line and so reach the pin late (about
# 160 ps on the long channel at slow). Bit 0's crossing at the pin is therefore taken as the next
# one of its direction from one UI before the estimate, and the samples start half a UI before it.
bit0_rise=$(instant dqs_bit0_rise_s write.log)
bit0_fall=$(instant dqs_bit0_fall_s write.log)
edge=$(awk -v r="$bit0_rise" -v f="$bit0_fall" 'BEGIN { print (r < f) ? "rise" : "fall" }')
bit0_source=$(instant "dqs_bit0_${edge}_s" write.log)
first_source=$(instant "dqs_source_${edge}_s" write.log)
first_pin=$(instant "dqs_pin_${edge}_s" write.log)
estimate=$(awk -v b="$bit0_source" -v s="$first_source" -v p="$first_pin" 'BEGIN { printf "%.6g", b + p - s }')
bit0_pin=$(awk -v est="$estimate" -v ui=$ui -v level="$half" -v edge="$edge" -v name="v(dqs_dram$last)" '
  NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) column = i; next }
  { v = $column; t = $1
    if (n++ && t >= est - ui && ((edge == "rise" && last < level && v >= level) || (edge == "fall" && last > level && v <= level))) {
      printf "%.6g\n", lastt + (level - last) * (t - lastt) / (v - last); found = 1; exit }
    last = v; lastt = t }
  END { exit !(column && found) }' write.dat) || { echo "no DQS crossing at the pin for bit 0 in write.dat" >&2; exit 1; }
write_bit0=$(awk -v t="$bit0_pin" -v ui=$ui 'BEGIN { printf "%.6g", t - ui / 2 }')
echo "write_dqs_delay_ps = $(awk -v a="$bit0_source" -v b="$bit0_pin" 'BEGIN { printf "%.1f", (b - a) * 1e12 }')"
"$measure" bits write.dat --signal "v(dq_dram$last)" --threshold "$half" --clock "v(dqs_dram$last)" \
  --clock-threshold "$half" --edges both --from "$write_bit0" \
  --expect prbs7 --seed 0x40 --count 128 --offset 0 --prefix write
"$measure" eye write.dat --signal "v(dq_dram$last)" --threshold "$half" --ui "$ui" \
  --t0 "$write_bit0" --count 127 --expect prbs7 > eye.txt
cat eye.txt
"$measure" energy write.dat --v "v(vdd)" --i "i(vdd)" --from "$first_bit" \
  --to "$(awk -v t="$first_bit" 'BEGIN { printf "%.6g", t + 127 * 5e-10 }')" --bits 127

# READ CHECK
# The raw stream from the word read at read_first_s holds burst bit k at raw bit k + read_alignment.
"$measure" bits read.dat --signal "$(echo v\(read_data{0..7}\) | tr ' ' ,)" --threshold "$half" \
  --clock "v(ck4)" --clock-threshold "$half" --edges rise --delay 1e-9 \
  --from "$(awk -v t=$first_read 'BEGIN { printf "%.6g", t - 5e-10 }')" \
  --expect prbs7 --seed 0x40 --count 128 --offset "$read_alignment" --prefix read
echo "read_alignment = $read_alignment"
"$measure" bits first_scan.dat --signal "$(echo v\(read_data{0..7}\) | tr ' ' ,)" --threshold "$half" \
  --clock "v(ck4)" --clock-threshold "$half" --edges rise --delay 1e-9 \
  --from "$(awk -v t=$first_scan_read 'BEGIN { printf "%.6g", t - 5e-10 }')" \
  --expect prbs7 --seed 0x40 --count 128 --offset "$first_scan_alignment" --prefix first_scan_read
if [ -z "$codes_given" ]; then
  for name in first_scan_errors first_scan_position_errors; do
    value=$(figure "$name" "$model_folder/wakeup_$channel.txt") ||
      { echo "the model printed no $name for the $channel channel" >&2; exit 1; }
    echo "model_$name = $value"
  done
fi
echo "read_sample_lag_ui = $sample_lag"
echo "read_vref_rise_code = $read_vref_rise"
echo "read_vref_fall_code = $read_vref_fall"
echo "read_vref_dqs_code = $read_vref_dqs"
echo "read_delay_code = $read_delay"

# READ TIMING
# Each slicer samples at its clock's VDD/2 crossing plus the aperture of the slicer's block run.
# Its margins are taken at the pad against crossings of its own Vref over the burst, which has
# reached the pad after burst_start and has not yet been released there at release. The DRAM
# sends 66 DQS edges of each direction, two preamble cycles and 64 burst cycles, so any further
# slicer clock comes after the burst.
if [ -n "$codes_given" ]; then
  echo "note: no slicer aperture without the model's block runs, so no read timing" >&2
else
  aperture=$(figure aperture_s "$model_folder/inputs/slicer.txt") ||
    { echo "no slicer aperture in $model_folder/inputs/slicer.txt" >&2; exit 1; }
  "$measure" read_timing read.dat --signal "v(dq)" --refs "v(xread_path.vref_r),v(xread_path.vref_f)" \
    --clocks "v(xread_path.clk_rise),v(xread_path.clk_fall)" --names rise,fall \
    --clock-threshold "$half" --aperture "$aperture" --ui "$ui" --from "$burst_start" --to "$release" \
    --expect prbs7 --seed 0x40 --count 128 --clocks-sent 66 --prefix read
  echo "read_aperture_ps = $(awk -v a="$aperture" 'BEGIN { printf "%.1f", a * 1e12 }')"
fi

# IDLE LEVEL
# The DQS pad terminated and undriven before the preamble, against the idle tap that the logic found.
awk -v from="$idle_from" -v to="$idle_to" -v vdd="$vdd" '
  NR == 1 { for (i = 1; i <= NF; i++) { if ($i == "v(dqs)") pad = i; if ($i == "v(dqs_level)") level = i }; next }
  $1 >= from && $1 <= to { if (n++) area += ($1 - t) * (v + $pad) / 2; t = $1; v = $pad; if (n == 1) start = $1; last = $level }
  END {
    if (!pad || !level || n < 2 || t <= start) exit 1
    printf "read_idle_pad_mv = %.1f\nread_idle_level = %d\n", area / (t - start) * 1e3, (last > vdd / 2) }' read.dat ||
  { echo "no idle DQS pad level in read.dat" >&2; exit 1; }
echo "idle_code = $idle_code"
if [ -z "$codes_given" ]; then
  awk -v code="$idle_code" -v vref="$read_vref_dqs" '
    /^table / { taps = $2 == "taps"; next }
    taps && $1 ~ /^[0-9]+$/ { tap[$1 + 0] = $2 }
    END {
      if (!(code in tap) || !(vref in tap)) exit 1
      printf "idle_tap_mv = %.1f\nread_vref_dqs_mv = %.1f\n", tap[code] * 1e3, tap[vref] * 1e3 }' "$model_folder/inputs/ladder.txt" ||
    { echo "no ladder taps in $model_folder/inputs/ladder.txt" >&2; exit 1; }
  model_idle=$(code idle_v)
  echo "model_idle_mv = $(awk -v v="$model_idle" 'BEGIN { printf "%.1f", v * 1e3 }')"
fi

# DQS swing at the pad over the burst
awk -v from="$burst_start" -v to="$(awk -v t="$burst_start" 'BEGIN { print t + 128 * 5e-10 }')" '
  NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(dqs)") column = i; next }
  $1 >= from && $1 <= to { v = $column; if (!n++ || v < low) low = v; if (n == 1 || v > high) high = v }
  END { if (!column || !n) exit 1; printf "read_dqs_swing_mv = %.1f\n", (high - low) * 1e3 }' read.dat ||
  { echo "no DQS swing in read.dat" >&2; exit 1; }

# MODEL AGAINST TRANSISTORS
# The model's write eye for the same pattern, codes and write mode, against the transistor eye.
if [ -z "$codes_given" ]; then
  model_eye=$(figure eye_height_mv "$model_folder/model_eye_$channel.txt") ||
    { echo "the model printed no write eye for the $channel channel" >&2; exit 1; }
  model_emphasis=$(figure emphasis "$model_folder/model_eye_$channel.txt") ||
    { echo "the model's write eye names no write mode" >&2; exit 1; }
  [ "$model_emphasis" = "$write_emphasis" ] ||
    { echo "the model's write responses have emphasis $model_emphasis, the logic writes with $write_emphasis" >&2; exit 1; }
  transistor_eye=$(figure eye_height_mv eye.txt)
  echo "model_eye_height_mv = $model_eye"
  awk -v m="$model_eye" -v t="$transistor_eye" 'BEGIN {
    if (t <= 0) { print "the transistor eye is closed, no comparison" > "/dev/stderr"; exit 1 }
    d = (m - t) / t * 100; printf "model_eye_error_pct = %.1f\n", d < 0 ? -d : d }'
fi

[ -z "$codes_given" ] || { echo "the codes were given, not trained on the model: these are not the lane's figures" >&2; exit 1; }
