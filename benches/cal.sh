#!/bin/bash
# Calibration testbench: the logic's codes from the model, confirmed by transistor comparisons on both channels.
set -euo pipefail

root=$(pwd)
source "$root/benches/bench.sh"
run=${SIGNOFF_DIR:?cal.sh runs under signoff (SIGNOFF_DIR is unset)}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is unset}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is unset}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is unset}
model=$root/model/build/sucal_model
measure=$root/measure/build/sucal_measure
parallel=${SUCAL_PARALLEL:-4}   # ngspice runs at once, one thread each, at most 4
[ "$parallel" -ge 1 ] && [ "$parallel" -le 4 ] || parallel=4
export SUCAL_PARALLEL=$parallel

make -s -C "$root/measure" >&2
test -x "$measure" || { echo "measurement program missing: $measure" >&2; exit 1; }
cd "$run"

# SIMULATOR SET-UP
spiceinit

result() {  # name log: a value that a deck printed as 'cal_result name value'
  awk -v name="$1" '$1 == "cal_result" && $2 == name { value = $3; found = 1 } END { if (found) print value; exit !found }' "$2"
}

whole() {  # name log: the same value as a whole number
  local value
  value=$(result "$1" "$2") && awk -v x="$value" 'BEGIN { printf "%d", x + (x < 0 ? -0.5 : 0.5) }'
}

# COMPARATOR OFFSETS ON MISMATCH SAMPLES
# The offset deck of the comparator_offset bench runs here on its own, on the kit's mismatch
# sections with seeds 1 to 8 and once without mismatch. The sample whose swap leaves the largest
# residual is the one that the comparisons below run on.
mismatch_header() {  # seed: the corner's header with the kit's mismatch sections and that seed
  awk -v seed="$1" '
    /^\.lib .*\/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib [a-z_]+$/ && $NF !~ /_mismatch$/ { $NF = $NF "_mismatch"; libs++ }
    /^\.option seed=[0-9]+/ { sub(/seed=[0-9]+/, "seed=" seed); seeds++ }
    { print }
    END { exit !(libs == 5 && seeds == 1) }' "$header"
}

# Plain Newton from the initial guess never converges on the latches of these decks, so every
# operating point goes straight to gmin stepping. It reaches the same point with about 100
# iterations fewer.
offset_deck() {  # header
  echo "Calibration comparator offsets, $(basename "$1")"
  echo ".include $1"
  echo ".option noopiter"
  echo ".include $netlist"
  awk 'NR > 1 && !/^\.include circuits\//' "$root/benches/comparator_offset.sp"
}

samples="1 2 3 4 5 6 7 8"
for seed in $samples; do
  mismatch_header "$seed" > "header_sample_$seed.spice" ||
    { echo "no kit mismatch sections or seed in $header" >&2; exit 1; }
  offset_deck "header_sample_$seed.spice" > "offset_sample_$seed.sp"
done
offset_deck "$header" > offset_nominal.sp
failed=0
for name in $samples nominal; do
  case "$name" in [0-9]*) name=sample_$name ;; esac
  while [ "$(jobs -rp | wc -l)" -ge "$parallel" ]; do wait -n || failed=1; done
  spice "offset_$name.sp" "offset_$name.log" &
done
while [ "$(jobs -rp | wc -l)" -gt 0 ]; do wait -n || failed=1; done
[ "$failed" = 0 ] || { echo "an offset run failed" >&2; exit 1; }

offset_names="offset_order0_mv offset_order1_mv swap_residual_mv rise_offset_order0_mv rise_offset_order1_mv
  fall_offset_order0_mv fall_offset_order1_mv vref_half_error_mv"
declare -A offset
for name in $samples nominal; do
  case "$name" in [0-9]*) log=offset_sample_$name.log ;; *) log=offset_$name.log ;; esac
  for figure_name in $offset_names; do
    value=$(figure "$figure_name" "$log") || { echo "$figure_name missing from $log" >&2; exit 1; }
    awk -v x="$value" 'BEGIN { exit !(x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) }' ||
      { echo "$figure_name = $value in $log is not a number" >&2; exit 1; }
    offset[$name,$figure_name]=$value
  done
done
worst=
for seed in $samples; do
  if [ -z "$worst" ] || awk -v a="${offset[$seed,swap_residual_mv]}" -v b="${offset[$worst,swap_residual_mv]}" 'BEGIN { exit !(a > b) }'; then
    worst=$seed
  fi
  echo "offset sample $seed: rising ${offset[$seed,rise_offset_order0_mv]} and ${offset[$seed,rise_offset_order1_mv]} mV," \
       "falling ${offset[$seed,fall_offset_order0_mv]} and ${offset[$seed,fall_offset_order1_mv]} mV," \
       "residual ${offset[$seed,swap_residual_mv]} mV, vref_half ${offset[$seed,vref_half_error_mv]} mV"
done
echo "offset without mismatch: rising ${offset[nominal,rise_offset_order0_mv]} and ${offset[nominal,rise_offset_order1_mv]} mV," \
     "falling ${offset[nominal,fall_offset_order0_mv]} and ${offset[nominal,fall_offset_order1_mv]} mV"
sample_header=$run/header_sample_$worst.spice

# The model takes a rising test edge at the strobe, so DQ0 takes the sample's rising offsets whole,
# the preamp's lag after the swing among them. On a falling edge the model already reads the pad
# some time before the strobe, as the comparator's sampling deck found it after a swing from vdd,
# so DQ0 takes only what the sample's mismatch adds to the offset without mismatch.
for name in rise_offset_order0_mv rise_offset_order1_mv fall_offset_order0_mv fall_offset_order1_mv; do
  case "$name" in rise_*) nominal=0 ;; *) nominal=${offset[nominal,$name]} ;; esac
  awk -v sample="${offset[$worst,$name]}" -v nominal="$nominal" 'BEGIN { printf "%.6g ", (sample - nominal) / 1000 }'
done > dq0_offsets.txt
echo >> dq0_offsets.txt
echo "DQ0 of the model: rising $(awk '{ printf "%.3f and %.3f mV, falling %.3f and %.3f mV", 1000 * $1, 1000 * $2, 1000 * $3, 1000 * $4 }' dq0_offsets.txt)"

# CODES OF THE LOGIC
# The calibration's block runs at this corner and the Verilated logic's calibration on the link
# model, in this bench's own folder. DQ0 of the model is this slice's own line and carries the
# chosen sample's offsets.
link=$root/model/build/sucal_link
( cd "$root" && SIGNOFF_DIR=$run/model bash benches/model.sh cal "$run/dq0_offsets.txt" ) > model.log ||
  { echo "the calibration's model run failed, see $run/model" >&2; exit 1; }
model_folder=$run/model
inputs=$model_folder/inputs

# The write mode requested on before the wake-up must not reach the calibration. The link
# refuses a comparison that sees dq_emphasis high and then fails, but still writes its codes,
# so the transistor comparison below runs on them either way.
emphasis_refused=0
"$link" calibrate --inputs "$inputs" --channel long --emphasis 1 --codes "$model_folder/codes_long_emphasis.txt" \
  > "$model_folder/calibrate_long_emphasis.txt" || emphasis_refused=1

declare -A code
for channel in long short long_emphasis; do
  file=$model_folder/codes_$channel.txt
  test -f "$file" || { echo "the model run wrote no $file" >&2; exit 1; }
  for side in pullup pulldown; do
    for name in code_order0 code_order1 m legs half status; do
      value=$(figure "dq0_${side}_$name" "$file") || { echo "dq0_${side}_$name missing from $file" >&2; exit 1; }
      case "$value" in
        ''|*[!0-9]*) echo "dq0_${side}_$name = $value in $file is not a whole number" >&2; exit 1 ;;
      esac
      code[${channel}_${side}_$name]=$value
    done
  done
done
cal_emphasis=$(figure cal_emphasis "$model_folder/codes_long_emphasis.txt") ||
  { echo "cal_emphasis missing from codes_long_emphasis.txt" >&2; exit 1; }
case "$cal_emphasis" in
  0|1) ;;
  *) echo "cal_emphasis = $cal_emphasis is not 0 or 1" >&2; exit 1 ;;
esac

# A side that passed (status 1) must hold the mean of its two searches in half-LSB units, split
# into legs and half bit. A failure status (bits 1 to 4) leaves the default setting, which counts
# as a failed calibration on these healthy lines.
setting_errors=0
calibration_failures=0
for channel in long short; do
  for side in pullup pulldown; do
    key=${channel}_$side
    c0=${code[${key}_code_order0]} c1=${code[${key}_code_order1]} status=${code[${key}_status]}
    m=${code[${key}_m]} legs=${code[${key}_legs]} half=${code[${key}_half]}
    echo "$channel $side: codes $c0 and $c1, m $m, legs $legs, half bit $half, status $status"
    if [ "$status" != 1 ]; then
      echo "$channel $side: the logic's calibration ended with status $status"
      calibration_failures=$(( calibration_failures + 1 ))
    elif (( c0 > 15 || c1 > 15 || m != c0 + c1 + 1 || legs != m / 2 || half != m % 2 )); then
      echo "$channel $side: the setting does not follow from the codes of the two orders"
      setting_errors=$(( setting_errors + 1 ))
    fi
  done
done

# SOURCES
# Clocks through 50 ohm, data and static controls through 100 ohm, with 40 ps edges.
static_line() {  # name value
  echo "V$1 $1_source 0 $2"
  echo "R$1 $1_source $1 100"
}

channel_line() {  # channel
  if [ "$1" = long ]; then
    echo "Xchannel dq dq_dram1 dq_dram2 dq_dram3 dq_dram4 0 chan_long"
  else
    echo "Xchannel dq dq_dram1 0 chan_short"
  fi
}

# COMPARISON DECK
# The line is held at the opposite rail by the other side at code 8, and the trial code launches
# the test edge on a rising ck. The deck ends once the decision has latched. With launch=last the
# bench drives the final latch_mux of the tree and the edge leaves at 2 ns. With launch=tree the
# whole serializer8 takes the test word at the ck4 edge at 1 ns, and the edge leaves at 5 ns.
# The data latches start at the hold level (.ic), as after the logic's hold of 32 ns, because
# their keepers are bistable and the operating point would otherwise pick either state, and a
# long line takes several ns to discharge from the wrong one.
# The tree deck therefore takes the word in the first ck4 period. The four ck cycles ahead of
# its edge leave the strobe where a longer lead-in puts it. The last-mux deck keeps its ck cycle
# ahead of the one that takes the test bit, as dropping it moves the strobe by up to 24 ps at slow.
# The trials of one deck share its parse: each sets the order, the strobe and the trial code by
# alter and runs its own transient from the hold. Every deck runs on the chosen sample's mismatch.
# The kit draws mismatch in the order of the instances, so the calibration block comes first, with
# its comparator and vref_half first inside it, as in the offset deck, and they take the sample's
# draws from that deck.
default_code=8
awk '
  function flush(  lines, words, n) {
    if (item != "") {
      split(item, lines, "\n"); n = split(lines[1], words, " ")
      if (lines[1] ~ /^X/ && (words[n] == "comparator" || words[n] == "vref_half")) first = first item; else rest = rest item
    }
    item = ""
  }
  /^\.subckt calibration / { inside = 1; heading = 1; head = $0 "\n"; found = 1; next }
  inside && heading && /^\+/ { head = head $0 "\n"; next }
  inside && /^\.ends/ { flush(); printf "%s%s%s", head, first, rest; print; inside = 0; next }
  inside && /^\+/ { item = item $0 "\n"; next }
  inside { heading = 0; flush(); item = $0 "\n"; next }
  { print }
  END { exit !(found && first ~ /comparator/ && first ~ /vref_half/) }' "$root/netlists/calibration.sp" > calibration_first.sp ||
  { echo "no comparator and vref_half in the calibration netlist" >&2; exit 1; }

level_of() {  # bit: the source level for a logic bit
  awk -v bit="$1" -v vdd="$vdd" 'BEGIN { printf "%g", bit * vdd }'
}

compare_deck() {  # channel side launch emphasis trial...: each trial is "order code early half"
  local channel=$1 side=$2 launch=$3 emphasis=$4
  shift 4
  local hold test edge bit t0 stop trial order trial_code early half label own other first_code first_half
  if [ "$side" = pullup ]; then hold=0; test=1; edge=1; own=pu; other=pd
  else hold=1; test=0; edge=0; own=pd; other=pu; fi
  if [ "$launch" = last ]; then t0=2; else t0=5; fi
  stop=$(( t0 + 1 )).8
  read -r order first_code early first_half <<< "$1"

  echo "Calibration comparisons, $channel channel, $side, launch $launch, emphasis $emphasis"
  echo ".option noinit noopiter"  # gmin stepping at once, as the offset decks
  echo ".include $sample_header"
  echo ".include $netlist"
  echo ".include $root/netlists/driver.sp"
  echo ".include $run/calibration_first.sp"
  [ "$launch" = tree ] && echo ".include $root/netlists/serializer8.sp"
  echo ".include $root/channel/channel.sp"
  echo
  echo "* CALIBRATION BLOCKS"
  echo "Xcal ck ckq dq dq_data cal_enable cal_swap cal_edge cal_arm cal_early ibias_comparator cal_decision cal_valid vdd 0 calibration"
  echo "Cdecision cal_decision 0 5f"
  echo "Cvalid cal_valid 0 5f"
  echo
  echo "* SUPPLY AND BIAS"
  echo "Vdd vdd 0 {vdd}"
  echo "Ibias vdd ibias_comparator 100u"
  echo
  echo "* CLOCKS"
  if [ "$launch" = last ]; then
    echo "Vck ck_source 0 pulse(0 {vdd} 0 40p 40p 460p 1n)"
    echo "Rck ck_source ck 50"
    echo "Vckq ckq_source 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)"
    echo "Rckq ckq_source ckq 50"
  else
    echo "Vck ck_source 0 pulse(0 {vdd} 980p 40p 40p 460p 1n)"
    echo "Rck ck_source ck 50"
    echo "Vckb ckb_source 0 pulse({vdd} 0 980p 40p 40p 460p 1n)"
    echo "Rckb ckb_source ckb 50"
    echo "Vckq ckq_source 0 pulse(0 {vdd} 1230p 40p 40p 460p 1n)"
    echo "Rckq ckq_source ckq 50"
    echo "Vck2 ck2_source 0 pulse(0 {vdd} 980p 40p 40p 960p 2n)"
    echo "Rck2 ck2_source ck2 50"
    echo "Vck4 ck4_source 0 pulse(0 {vdd} 980p 40p 40p 1960p 4n)"
    echo "Rck4 ck4_source ck4 50"
  fi
  echo
  echo "* DATA AND CONTROLS"
  if [ "$launch" = last ]; then
    # d1 carries the test bit, which the latch_mux sends on the rising ck at 2 ns. d0 follows with
    # the rest of the test word.
    echo "Vd1 d1_source 0 pwl(0 {$hold*vdd} 1.2n {$hold*vdd} 1.24n {$test*vdd})"
    echo "Rd1 d1_source d1 100"
    echo "Vd0 d0_source 0 pwl(0 {$hold*vdd} 2.2n {$hold*vdd} 2.24n {$test*vdd})"
    echo "Rd0 d0_source d0 100"
    echo "Varm arm_source 0 pwl(0 0 0.5n 0 0.54n {vdd})"
  else
    # Word bit 0 keeps the hold level and bits 1 to 7 take the test level, as in the logic's test
    # words. Bit 1 is sent on the rising ck at 5 ns.
    for bit in 0 1 2 3 4 5 6 7; do
      if [ $bit = 0 ]; then
        echo "Vw$bit w${bit}_source 0 {$hold*vdd}"
      else
        echo "Vw$bit w${bit}_source 0 pwl(0 {$hold*vdd} 1.2n {$hold*vdd} 1.24n {$test*vdd})"
      fi
      echo "Rw$bit w${bit}_source w$bit 100"
    done
    echo "Varm arm_source 0 pwl(0 0 3n 0 3.04n {vdd})"
  fi
  echo "Rarm arm_source cal_arm 100"
  static_line cal_enable "{vdd}"
  static_line cal_swap "$(level_of "$order")"
  static_line cal_edge "{$edge*vdd}"
  static_line cal_early "$(level_of "$early")"
  static_line ${own}_half "$(level_of "$first_half")"
  static_line ${other}_half "$(level_of 0)"
  static_line drive "{vdd}"
  static_line emphasis "{$emphasis*vdd}"
  static_line emphasis_b "{$(( 1 - emphasis ))*vdd}"
  for bit in 0 1 2 3; do
    static_line $own$bit "$(level_of $(( (first_code >> bit) & 1 )))"
    static_line $other$bit "$(level_of $(( (default_code >> bit) & 1 )))"
  done
  echo
  echo "* LAUNCH PATH"
  local level=0
  if [ "$hold" = 1 ]; then level=$vdd; fi
  if [ "$launch" = last ]; then
    echo "Xlast d0 d1 ck dq_data vdd 0 latch_mux"
    echo "Cw_dq_data dq_data 0 5f"
    echo ".ic v(xlast.y0)=$level v(xlast.y1)=$level v(xlast.y3)=$level"
    echo "Xdriver dq_data 0 0 drive 0 emphasis emphasis_b pu_half pd_half pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 dq vdd 0 driver"
  else
    echo "Xserializer w0 w1 w2 w3 w4 w5 w6 w7 ck4 ck2 ck ckb dq_data post1 post2 vdd 0 serializer8"
    echo "Cw_dq_data dq_data 0 5f"
    for cell in x4a x4b x4c x4d x2a x2b x1a; do
      echo ".ic v(xserializer.$cell.y0)=$level v(xserializer.$cell.y1)=$level v(xserializer.$cell.y3)=$level"
    done
    echo "Xdriver dq_data post1 post2 drive 0 emphasis emphasis_b pu_half pd_half pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 dq vdd 0 driver"
  fi
  echo
  echo "* LINE"
  echo "* The read side's load on the pad (route and two slicer inputs)"
  echo "Cread_side dq 0 15f"
  channel_line "$channel"
  echo
  echo ".control"
  for trial in "$@"; do
    read -r order trial_code early half <<< "$trial"
    label=o${order}_c${trial_code}_e${early}_h$half
    echo "* TRIAL $label"
    echo "alter vcal_swap dc = $(level_of "$order")"
    echo "alter vcal_early dc = $(level_of "$early")"
    echo "alter v${own}_half dc = $(level_of "$half")"
    for bit in 0 1 2 3; do
      echo "alter v$own$bit dc = $(level_of $(( (trial_code >> bit) & 1 )))"
    done
    cat <<EOF
tran 2p ${stop}n 0 20p
linearize v(dq) v(xcal.vhalf) v(xcal.strobe) v(cal_decision) v(cal_valid) v(vdd)
let dt = time[1] - time[0]
let n = length(time)
let half = v(vdd)[0]/2
let t0 = ${t0}n
let t_end = ${stop}n

* hold level and the pad's crossing half way to vdd/2
let w_hold = (time ge t0 - 0.3n) and (time lt t0)
let hold = mean(v(dq)*w_hold)/mean(w_hold)
let vhalf_hold = mean(v(xcal.vhalf)*w_hold)/mean(w_hold)
let level = (hold + half)/2
if $edge eq 1
  let t_pad = vecmin(time + 1*((v(dq) le level) or (time lt t0)))
else
  let t_pad = vecmin(time + 1*((v(dq) ge level) or (time lt t0)))
end

* strobe pulses over the whole run, and the first one
let high = v(xcal.strobe) gt half
let pulses = floor(0.5 + (n - 1)*mean(high[1,n-1] and not high[0,n-2]))
let t_strobe = vecmin(time + 1*((v(xcal.strobe) le half) or (time lt t0)))
let i_strobe = floor((t_strobe - time[0])/dt)
if i_strobe gt n - 1
  let i_strobe = n - 1
end
let plateau = 1000*(v(dq)[i_strobe] - v(xcal.vhalf)[i_strobe])

* valid must be low through the hold, and the decision latched at the end of the run
let valid_before = (mean(v(cal_valid)*w_hold)/mean(w_hold)) gt half
let w_end = time ge t_end - 50p
let decision = (mean(v(cal_decision)*w_end)/mean(w_end)) gt half
let valid = (mean(v(cal_valid)*w_end)/mean(w_end)) gt half
let t_valid = vecmin(time + 1*((v(cal_valid) le half) or (time lt t0)))

let strobe_delay = 1e12*(t_strobe - t_pad)
let decision_time = 1e9*(t_valid - t_pad)
echo "cal_result $label hold_v \$&hold"
echo "cal_result $label vhalf_v \$&vhalf_hold"
echo "cal_result $label pad_ns \$&t_pad"
echo "cal_result $label pulses \$&pulses"
echo "cal_result $label strobe_delay_ps \$&strobe_delay"
echo "cal_result $label plateau_mv \$&plateau"
echo "cal_result $label valid_before \$&valid_before"
echo "cal_result $label valid \$&valid"
echo "cal_result $label decision \$&decision"
echo "cal_result $label decision_ns \$&decision_time"
destroy all
EOF
  done
  echo ".endc"
  echo ".end"
}

# IMPEDANCE DECK
# The driver alone at each side's setting, its pad held at vdd/2: (vdd - V)/I for the pull-up and
# V/I for the pull-down.
impedance_deck() {  # channel
  local channel=$1 bit pu_legs pd_legs
  pu_legs=${code[${channel}_pullup_legs]}
  pd_legs=${code[${channel}_pulldown_legs]}
  echo "Driver impedance at the calibrated setting, $channel channel"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/netlists/driver.sp"
  echo "Vdd vdd 0 {vdd}"
  echo "Vpad_up pad_up 0 {vdd/2}"
  echo "Vpad_down pad_down 0 {vdd/2}"
  echo "Xdriver_up vdd 0 0 vdd 0 0 vdd pu_half pd_half pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad_up vdd 0 driver"
  echo "Xdriver_down 0 0 0 vdd 0 0 vdd pu_half pd_half pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad_down vdd 0 driver"
  echo "Vpu_half pu_half 0 {${code[${channel}_pullup_half]}*vdd}"
  echo "Vpd_half pd_half 0 {${code[${channel}_pulldown_half]}*vdd}"
  for bit in 0 1 2 3; do
    echo "Vpu$bit pu$bit 0 {$(( (pu_legs >> bit) & 1 ))*vdd}"
    echo "Vpd$bit pd$bit 0 {$(( (pd_legs >> bit) & 1 ))*vdd}"
  done
  cat <<'EOF'
.control
op
let pullup_ohm = (v(vdd) - v(pad_up))/abs(i(Vpad_up))
let pulldown_ohm = v(pad_down)/abs(i(Vpad_down))
echo "cal_result pullup_ohm $&pullup_ohm"
echo "cal_result pulldown_ohm $&pulldown_ohm"
.endc
.end
EOF
}

# CHANNEL TARGETS
# The channel is passive, so its impedance at the strobe instant is taken with the chan bench's own
# deck and measurement at every corner.
{ echo "chan_target"; echo ".param vdd=1.2"
  sed -e '1d' -e "s#^\.include channel/#.include $root/channel/#" "$root/benches/chan_target.sp"; } > chan_target.sp
spice chan_target.sp chan_target.log
declare -A target
for channel in long short; do
  "$measure" impedance "chan_target_$channel.txt" --src "v(src_$channel)" --node "v(pad_$channel)" --r 50 \
    --at 250p --prefix "$channel" > "target_$channel.txt"
  target[$channel]=$(figure "${channel}_target_ohm" "target_$channel.txt") || {
    echo "no $channel target from the channel deck" >&2; exit 1; }
done

# TRIALS
# Codes c and c + 1 of each order with the normal strobe, c - 2 with the early one, then the
# half-code check: c with the half segment on the normal strobe, and c + 1 on the early one, with
# the half segment where the model reads c with it weaker, as the logic takes it. Where c + 1
# reads stronger early, so does c + 2, so c + 2 is compared only where the half-code check is
# skipped (c + 1 above 15, or c + 1 with the half segment at code 15). Codes outside 0 to 15 are
# skipped.
trials=()
for channel in long short; do
  for side in pullup pulldown; do
    for order in 0 1; do
      c=${code[${channel}_${side}_code_order$order]}
      "$model" plateau --inputs "$inputs" --channel "$channel" --side "$side" --code "$c" --half 1 \
        --swap "$order" --early 0 --line 0 > "model_half_${channel}_${side}_o$order.txt" &&
        half_stronger=$(figure stronger "model_half_${channel}_${side}_o$order.txt") || {
        echo "the model gave no decision for $channel $side order $order code $c with the half segment" >&2; exit 1; }
      half_weaker=$(( 1 - half_stronger ))
      check="$(( c + 1 )) 1 $half_weaker"
      (( c + 1 > 15 || (half_weaker && c + 1 == 15) )) && check="$(( c + 2 )) 1 0"
      for trial in "$c 0 0" "$(( c + 1 )) 0 0" "$(( c - 2 )) 1 0" "$c 0 1" "$check"; do
        set -- $trial
        (( $1 >= 0 && $1 <= 15 )) && trials+=("$channel $side $order $1 $2 $3")
      done
    done
  done
done

# The trials of each channel and side share one deck, and the decks run at most $parallel at once.
# One more comparison goes through the whole serializer8: the long channel's pull-up at code c of
# order 0.
tree_trial="long pullup 0 ${code[long_pullup_code_order0]} 0 0"

# WRITE MODE REQUESTED
# The code c of order 0 that the logic found with the write mode requested is compared again
# through serializer8, whose post-cursor taps follow the data, with dq_emphasis as the logic drove
# it then. Its decision must be that of the same comparison with the mode off.
emphasis_code=${code[long_emphasis_pullup_code_order0]}
(( emphasis_code <= 15 )) || { echo "code $emphasis_code of the calibration with the write mode requested is outside 0 to 15" >&2; exit 1; }
emphasis_on="long pullup 0 $emphasis_code 0 0 tree $cal_emphasis requested"

decks=()
for channel in long short; do
  for side in pullup pulldown; do
    deck="$channel $side last 0 -"
    for trial in "${trials[@]}"; do
      set -- $trial
      [ "$1 $2" = "$channel $side" ] && deck="$deck|$3 $4 $5 $6"
    done
    decks+=("$deck")
  done
done
decks+=("long pullup tree 0 -|0 ${code[long_pullup_code_order0]} 0 0" "long pullup tree $cal_emphasis requested|0 $emphasis_code 0 0")
[ "$emphasis_code" = "${code[long_pullup_code_order0]}" ] || decks+=("long pullup tree 0 -|0 $emphasis_code 0 0")

# A deck with the same text as one before it is not run again but takes that run's log, because
# ngspice gives the same deck the same result. This is the comparison with the write mode requested
# whenever the logic kept dq_emphasis low and found the same code.
names=()
declare -A trials_of stem_of kind_of same_as
for deck in "${decks[@]}"; do
  IFS='|' read -r -a parts <<< "$deck"
  read -r channel side launch emphasis tag <<< "${parts[0]}"
  [ "$tag" = - ] && tag=
  name=compare_${channel}_${side}_${launch}${tag:+_$tag}
  if [ -n "${trials_of[$name]:-}" ]; then
    set -- ${parts[1]}
    name=${name}_c$2
  fi
  compare_deck "$channel" "$side" "$launch" "$emphasis" "${parts[@]:1}" > "$name.sp"
  trials_of[$name]=$(printf '%s|' "${parts[@]:1}")
  stem_of[$name]=compare_${channel}_$side
  kind_of[$name]=$launch${tag:+_$tag}
  for earlier in "${names[@]}"; do
    if cmp -s "$earlier.sp" "$name.sp"; then same_as[$name]=$earlier; break; fi
  done
  names+=("$name")
done

failed=0
for name in "${names[@]}"; do
  [ -z "${same_as[$name]:-}" ] || continue
  while [ "$(jobs -rp | wc -l)" -ge "$parallel" ]; do wait -n || failed=1; done
  spice "$name.sp" "$name.log" &
done
while [ "$(jobs -rp | wc -l)" -gt 0 ]; do wait -n || failed=1; done

# Each trial's figures go to a log of their own.
for name in "${names[@]}"; do
  if [ -n "${same_as[$name]:-}" ]; then
    echo "$name.sp is the same deck as ${same_as[$name]}.sp and takes its log"
    cp "${same_as[$name]}.log" "$name.log" || failed=1
  fi
  IFS='|' read -r -a parts <<< "${trials_of[$name]}"
  for trial in "${parts[@]}"; do
    read -r order trial_code early half <<< "$trial"
    awk -v label="o${order}_c${trial_code}_e${early}_h$half" '$1 == "cal_result" && $2 == label { print $1, $3, $4 }' "$name.log" \
      > "${stem_of[$name]}_o${order}_c${trial_code}_e${early}_h${half}_${kind_of[$name]}.log" || failed=1
  done
done
for channel in long short; do
  impedance_deck "$channel" > "impedance_$channel.sp"
  spice "impedance_$channel.sp" "impedance_$channel.log" || failed=1
done
[ "$failed" = 0 ] || { echo "a simulation of the calibration bench failed" >&2; exit 1; }

# DECISIONS
# A comparison counts only with one strobe pulse and a valid decision. The model decides the same
# trial on DQ0.
stronger() {  # side order decision: 1 when the trial code reads stronger than the line
  local above=$(( $3 ^ $2 ))
  if [ "$1" = pullup ]; then echo "$above"; else echo $(( 1 - above )); fi
}
word() { if [ "$1" = 1 ]; then echo stronger; else echo weaker; fi; }

model_vref=$(figure vref_half_v "$inputs/comparator.txt") || { echo "no vref_half_v in the model's inputs" >&2; exit 1; }
sample_vref=$(awk -v vdd="$vdd" -v error="${offset[$worst,vref_half_error_mv]}" 'BEGIN { printf "%.9g", vdd / 2 + error / 1000 }')
declare -A reading
disagreements=0
agreements=0
broken=0
other_draws=0
for trial in "${trials[@]}" "$tree_trial tree"; do
  set -- $trial
  channel=$1 side=$2 order=$3 trial_code=$4 early=$5 half=$6 launch=${7:-last}
  log=compare_${channel}_${side}_o${order}_c${trial_code}_e${early}_h${half}_$launch.log
  strobe=$( [ "$early" = 1 ] && echo early || echo normal )
  with_half=$( [ "$half" = 1 ] && echo " with the half segment" || true )
  label="$channel $side order $order code $trial_code$with_half $strobe strobe"
  [ "$launch" = tree ] && label="$label through serializer8"
  pulses=$(whole pulses "$log") && valid=$(whole valid "$log") && early_valid=$(whole valid_before "$log") \
    && decision=$(whole decision "$log") && plateau=$(result plateau_mv "$log") \
    && delay=$(result strobe_delay_ps "$log") || {
    echo "$label: no figures in $log"; broken=$(( broken + 1 )); continue; }
  if [ "$pulses" != 1 ] || [ "$valid" != 1 ] || [ "$early_valid" != 0 ]; then
    echo "$label: $pulses strobe pulses, valid $early_valid before the edge and $valid at the end, no decision"
    broken=$(( broken + 1 )); continue
  fi
  model_out=model_${channel}_${side}_o${order}_c${trial_code}_e${early}_h$half.txt
  "$model" plateau --inputs "$inputs" --channel "$channel" --side "$side" --code "$trial_code" --half "$half" \
    --swap "$order" --early "$early" --line 0 > "$model_out" || {
    echo "$label: the model gave no decision"; broken=$(( broken + 1 )); continue; }
  model_decision=$(figure decision "$model_out") && model_plateau=$(figure plateau_v "$model_out") || {
    echo "$label: the model gave no decision"; broken=$(( broken + 1 )); continue; }
  # With the pad held low and the inputs in order 0, vref_half must sit where the offset deck's
  # operating point put it, or the comparator did not take the sample's draws.
  if [ "$side $order $launch" = "pullup 0 last" ]; then
    vhalf=$(result vhalf_v "$log") || { echo "$label: no vref_half level"; broken=$(( broken + 1 )); continue; }
    if ! awk -v a="$vhalf" -v b="$sample_vref" 'BEGIN { exit !(a - b < 5e-5 && b - a < 5e-5) }'; then
      echo "$label: vref_half at $vhalf V in the hold against $sample_vref V in the offset deck's sample $worst"
      other_draws=$(( other_draws + 1 ))
    fi
  fi
  transistors=$(stronger "$side" "$order" "$decision")
  modelled=$(stronger "$side" "$order" "$model_decision")
  reading[$channel,$side,$order,$trial_code,$early,$half,$launch]=$transistors
  line=$(awk -v label="$label" -v t="$(word "$transistors")" -v p="$plateau" -v d="$delay" \
    -v m="$(word "$modelled")" -v mp="$model_plateau" -v vref="$model_vref" 'BEGIN {
    printf "%s: transistors %s (pad %+.1f mV from vref_half, strobe %.0f ps after the pad edge), model %s (%+.1f mV)",
      label, t, p, d, m, 1000 * (mp - vref) }')
  if [ "$transistors" != "$modelled" ]; then
    line="$line, DISAGREE"
    disagreements=$(( disagreements + 1 ))
  else
    agreements=$(( agreements + 1 ))
  fi
  echo "$line"
done

# DECISION WITH THE WRITE MODE REQUESTED
decision_of() {  # log: the latched decision of a comparison with one strobe pulse, or failure
  local pulses valid early_valid
  pulses=$(whole pulses "$1") && valid=$(whole valid "$1") && early_valid=$(whole valid_before "$1") || return 1
  [ "$pulses" = 1 ] && [ "$valid" = 1 ] && [ "$early_valid" = 0 ] || return 1
  whole decision "$1"
}
set -- $emphasis_on
emphasis_mismatches=0
label="long pullup order 0 code $emphasis_code through serializer8"
if requested=$(decision_of "compare_$1_$2_o$3_c$4_e$5_h$6_$7_$9.log") && off=$(decision_of "compare_$1_$2_o$3_c$4_e$5_h$6_$7.log"); then
  echo "$label: write mode requested, dq_emphasis $cal_emphasis at the comparison: $(word "$(stronger pullup 0 "$requested")");" \
       "write mode off: $(word "$(stronger pullup 0 "$off")")"
  [ "$requested" = "$off" ] || { echo "$label: the write mode changed the decision, DISAGREE"; emphasis_mismatches=1; }
else
  echo "$label: no decision with the write mode requested or off"
  broken=$(( broken + 1 ))
fi

# PLATEAU CHECK
# In each order c - 2 must still read weaker on the early strobe, and the half-code check's code
# (or c + 2 where it is skipped) stronger.
declare -A no_plateau
for channel in long short; do
  no_plateau[$channel]=0
  for side in pullup pulldown; do
    for order in 0 1; do
      c=${code[${channel}_${side}_code_order$order]}
      for trial in "${trials[@]}"; do
        set -- $trial
        [ "$1 $2 $3 $5" = "$channel $side $order 1" ] || continue
        set -- $4 $(( $4 > c )) $6
        value=${reading[$channel,$side,$order,$1,1,$3,last]:-}
        if [ -z "$value" ]; then no_plateau[$channel]=1
        elif [ "$value" != "$2" ]; then no_plateau[$channel]=1; fi
      done
    done
  done
done

# FIGURES
echo "offset_sample = $worst"
echo "offset_sample_order0_mv = ${offset[$worst,offset_order0_mv]}"
echo "offset_sample_order1_mv = ${offset[$worst,offset_order1_mv]}"
echo "offset_sample_residual_mv = ${offset[$worst,swap_residual_mv]}"
for name in rise_offset_order0_mv rise_offset_order1_mv fall_offset_order0_mv fall_offset_order1_mv vref_half_error_mv; do
  echo "offset_sample_$name = ${offset[$worst,$name]}"
done
echo "comparisons = $(( ${#trials[@]} + 1 ))"
echo "agreements = $agreements"
echo "sample_draws_differ = $other_draws"
echo "cal_emphasis = $cal_emphasis"
echo "emphasis_mismatches = $emphasis_mismatches"
echo "emphasis_refused = $emphasis_refused"
echo "failed_comparisons = $broken"
echo "disagreements = $disagreements"
echo "setting_errors = $setting_errors"
echo "calibration_failures = $calibration_failures"
for channel in long short; do
  echo "${channel}_no_plateau = ${no_plateau[$channel]}"
done
for launch in last tree; do
  set -- $tree_trial
  log=compare_$1_$2_o$3_c$4_e$5_h$6_$launch.log
  delay=$(result strobe_delay_ps "$log") || delay=failed
  if [ "$launch" = last ]; then echo "last_mux_strobe_delay_ps = $delay"; else echo "tree_strobe_delay_ps = $delay"; fi
done
for channel in long short; do
  echo "${channel}_target_ohm = ${target[$channel]}"
  for side in pullup pulldown; do
    ohm=$(result "${side}_ohm" "impedance_$channel.log") || { echo "no impedance from impedance_$channel.log" >&2; exit 1; }
    echo "${channel}_${side}_ohm = $ohm"
    echo "${channel}_${side}_error_pct = $(awk -v z="$ohm" -v t="${target[$channel]}" \
      'BEGIN { e = 100 * (z - t) / t; printf "%.3f", e < 0 ? -e : e }')"
  done
done

if (( disagreements || broken || setting_errors || calibration_failures || emphasis_mismatches || emphasis_refused || other_draws )); then
  echo "the transistors do not confirm the logic's codes: $disagreements decisions disagree with the model," \
       "$other_draws comparisons did not carry the offset sample's vref_half," \
       "$broken comparisons gave no decision, $setting_errors settings do not follow from their codes," \
       "$calibration_failures sides ended with a failure status, $emphasis_mismatches decisions changed with the" \
       "write mode requested, and the link refused $emphasis_refused calibrations for dq_emphasis high" >&2
  exit 1
fi
