Model input, DQS receiver delay from the pad behind each channel
.include corner.spice
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include netlists/driver.sp
.include circuits/dqs_receiver.sp
.include channel/channel.sp

* CHANNELS
* Both channels unless model.sh sets one of them to 0 in its copy of the deck
.param long = 1 short = 1
.csparam long = {long}
.csparam short = {short}
.csparam vsup = {vdd}

* SUPPLY, BIAS AND STATIC INPUTS
* The pad drivers terminate at the setting given with -D setting (half-LSB units).
Vdd vdd 0 {vdd}
Rdrive drive 0 100
Vterm term_s 0 {vdd}
Rterm term_s term 100
Rd d 0 100
Remphasis emphasis 0 100
Vhalf half_s 0 0
Rhalf half_s half 100
Vb0 b0_s 0 0
Rb0 b0_s b0 100
Vb1 b1_s 0 0
Rb1 b1_s b1 100
Vb2 b2_s 0 0
Rb2 b2_s b2 100
Vb3 b3_s 0 0
Rb3 b3_s b3 100
* The gate drops at 13.1 ns while DQS still toggles, as the logic's gate does inside a burst, and
* the receiver holds it open until DQS has stayed low for its hold.
Vgate gate_s 0 pwl(0 {vdd} 13.1n {vdd} 13.15n 0)
Rgate gate_s gate 100
Btemp temp_c 0 v=temper

* VREF TAP
* vdd/2 through 1 kohm and 1 pF, which stand for the tap select output
Vvref vref_s 0 {vdd/2}
Rvref vref_s vref 1k
Cvref vref 0 1p

* TAPS BELOW AND ABOVE VDD/2
* The logic trains vref_dqs away from vdd/2, and the receiver's delay from the pad's crossing of
* its tap moves with the tap, so four more receivers sit on each pad at these taps. Their inputs
* moved the delays at vdd/2 by 0.1 ps at tt.
.param offset1 = -0.09 offset2 = -0.06 offset3 = -0.03 offset4 = 0.03
.csparam offset1 = {offset1}
.csparam offset2 = {offset2}
.csparam offset3 = {offset3}
.csparam offset4 = {offset4}
Vvref1 vref1_s 0 {vdd/2+offset1}
Rvref1 vref1_s vref1 1k
Cvref1 vref1 0 1p
Vvref2 vref2_s 0 {vdd/2+offset2}
Rvref2 vref2_s vref2 1k
Cvref2 vref2 0 1p
Vvref3 vref3_s 0 {vdd/2+offset3}
Rvref3 vref3_s vref3 1k
Cvref3 vref3 0 1p
Vvref4 vref4_s 0 {vdd/2+offset4}
Rvref4 vref4_s vref4 1k
Cvref4 vref4 0 1p

* DRAM DQS
* Driven low from 1 ns, ten 1 GHz cycles from 5 ns, 150 ps edges into 40 ohm
Vdram dram_s 0 pulse(0 {vdd} 4.925n 150p 150p 350p 1n 10)
Venable enable 0 pwl(0 0 0.975n 0 1.025n 1)
.model dram_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e9

* LONG CHANNEL
.if (long == 1)
Xlong d d d drive term emphasis half half b0 b1 b2 b3 b0 b1 b2 b3 pad_long vdd 0 driver
Croute_long pad_long 0 10f $ pad to receiver route
Xlong_channel pad_long dram1 dram2 dram3 dram4 0 chan_long
Xlong_dram long_pin dram_s dram_driver
Slong long_pin dram4 enable 0 dram_switch
Ibias_long vdd ibias_long 100u
Xlong_receiver pad_long vref gate ibias_long rx_long level_long held_long vdd 0 dqs_receiver
Clevel_long level_long 0 5f $ route to the logic's synchroniser
Crx_long rx_long 0 10f $ delay line input and route
Ibias_long1 vdd ibias_long1 100u
Xlong_receiver1 pad_long vref1 gate ibias_long1 rx_long1 level_long1 held_long1 vdd 0 dqs_receiver
Clevel_long1 level_long1 0 5f
Crx_long1 rx_long1 0 10f
Ibias_long2 vdd ibias_long2 100u
Xlong_receiver2 pad_long vref2 gate ibias_long2 rx_long2 level_long2 held_long2 vdd 0 dqs_receiver
Clevel_long2 level_long2 0 5f
Crx_long2 rx_long2 0 10f
Ibias_long3 vdd ibias_long3 100u
Xlong_receiver3 pad_long vref3 gate ibias_long3 rx_long3 level_long3 held_long3 vdd 0 dqs_receiver
Clevel_long3 level_long3 0 5f
Crx_long3 rx_long3 0 10f
Ibias_long4 vdd ibias_long4 100u
Xlong_receiver4 pad_long vref4 gate ibias_long4 rx_long4 level_long4 held_long4 vdd 0 dqs_receiver
Clevel_long4 level_long4 0 5f
Crx_long4 rx_long4 0 10f
.endif

* SHORT CHANNEL
.if (short == 1)
Xshort d d d drive term emphasis half half b0 b1 b2 b3 b0 b1 b2 b3 pad_short vdd 0 driver
Croute_short pad_short 0 10f
Xshort_channel pad_short dram_short 0 chan_short
Xshort_dram short_pin dram_s dram_driver
Sshort short_pin dram_short enable 0 dram_switch
Ibias_short vdd ibias_short 100u
Xshort_receiver pad_short vref gate ibias_short rx_short level_short held_short vdd 0 dqs_receiver
Clevel_short level_short 0 5f $ route to the logic's synchroniser
Crx_short rx_short 0 10f
Ibias_short1 vdd ibias_short1 100u
Xshort_receiver1 pad_short vref1 gate ibias_short1 rx_short1 level_short1 held_short1 vdd 0 dqs_receiver
Clevel_short1 level_short1 0 5f
Crx_short1 rx_short1 0 10f
Ibias_short2 vdd ibias_short2 100u
Xshort_receiver2 pad_short vref2 gate ibias_short2 rx_short2 level_short2 held_short2 vdd 0 dqs_receiver
Clevel_short2 level_short2 0 5f
Crx_short2 rx_short2 0 10f
Ibias_short3 vdd ibias_short3 100u
Xshort_receiver3 pad_short vref3 gate ibias_short3 rx_short3 level_short3 held_short3 vdd 0 dqs_receiver
Clevel_short3 level_short3 0 5f
Crx_short3 rx_short3 0 10f
Ibias_short4 vdd ibias_short4 100u
Xshort_receiver4 pad_short vref4 gate ibias_short4 rx_short4 level_short4 held_short4 vdd 0 dqs_receiver
Clevel_short4 level_short4 0 5f
Crx_short4 rx_short4 0 10f
.endif

* STATIC LEVEL
* A third receiver with its pad on a source and its gate closed, swept after the transient
Vlevel_pad level_pad 0 {vdd/2}
Ibias_level vdd ibias_level 100u
Xlevel_receiver level_pad vref 0 ibias_level rx_level level held_level vdd 0 dqs_receiver
Clevel level 0 5f

* The operating point goes straight to gmin stepping, which plain iteration ends in anyway.
.option noinit noopiter
.control
if $?setting = 0
  set setting = 13
end
setplot const
let half = vsup / 2
let code = floor($setting / 2)
let bit = code % 2
alter vb0 dc = bit * vsup
let bit = floor(code / 2) % 2
alter vb1 dc = bit * vsup
let bit = floor(code / 4) % 2
alter vb2 dc = bit * vsup
let bit = floor(code / 8) % 2
alter vb3 dc = bit * vsup
alter vhalf dc = ($setting % 2) * vsup
* The edges measured end by 13 ns, and the hold after the last DQS fall by 19 ns.
tran 5p 19n 0 10p
let temp = v(temp_c)[0]

* Pad voltage where level crosses half the supply, against the tap at vdd/2
setplot const
let level_at = -1
let level_offset = -1
let from = half - 0.1
let to = half + 0.1
dc vlevel_pad $&const.from $&const.to 1m
meas dc level_at when v(level)=const.half rise=1 > /dev/null
let const.level_offset = level_at - const.half
if level_at lt 0
  let const.level_offset = -1
end
setplot tran1

* One edge of each direction after 11 ns, in steady state, from the pad crossing of the tap to
* the receiver output's 50% point. A receiver edge before the pad's belongs to the edge before.
* Receiver 0 has its tap at vdd/2, receivers 1 to 4 at vdd/2 plus their offset.
set channels = ( )
if const.long
  set channels = ( $channels long )
end
if const.short
  set channels = ( $channels short )
end
foreach file $channels
  echo "kind = receiver" > receiver_{$file}.txt
  echo "channel = $file" >> receiver_{$file}.txt
  echo "vdd_v = $&const.vsup" >> receiver_{$file}.txt
  echo "temp_c = $&tran1.temp" >> receiver_{$file}.txt
  echo "term_pu = $setting" >> receiver_{$file}.txt
  echo "term_pd = $setting" >> receiver_{$file}.txt
  echo "vref_v = $&const.half" >> receiver_{$file}.txt
  echo "level_offset_v = $&const.level_offset" >> receiver_{$file}.txt
  if const.level_offset lt -0.5
    echo "failed measure of the level flip" >> receiver_{$file}.txt
  end

  * Hold: the last output fall to the held gate's fall, with no output edge after it
  let last_fall = -1
  let held_fall = -1
  let late_edge = -1
  meas tran last_fall when v(rx_{$file})=const.half fall=LAST td=11n > /dev/null
  meas tran held_fall when v(held_{$file})=const.half fall=1 td=11n > /dev/null
  let hold_time = held_fall - last_fall
  if last_fall le 0 or held_fall le 0 or hold_time le 0
    echo "failed measure of the hold" >> receiver_{$file}.txt
  end
  let late = (time gt held_fall) * (v(rx_{$file}) gt const.half)
  if vecmax(late) gt 0
    echo "failed measure of the hold, an output edge after the held gate fell" >> receiver_{$file}.txt
  end
  echo "hold_s = $&hold_time" >> receiver_{$file}.txt
  echo "table delay" >> receiver_{$file}.txt
  echo "vref_v rise_s fall_s" >> receiver_{$file}.txt
  foreach tap 1 2 3 0 4
    if $tap = 0
      let level = const.half
      set output = rx_{$file}
    else
      let level = const.half + const.offset{$tap}
      set output = rx_{$file}{$tap}
    end
    let rise = -1
    let fall = -1
    foreach edge rise fall
      let pad_at = -1
      let first = -1
      let second = -1
      meas tran pad_at when v(pad_{$file})=level {$edge}=1 td=11n > /dev/null
      meas tran first when v($output)=const.half {$edge}=1 td=11n > /dev/null
      meas tran second when v($output)=const.half {$edge}=2 td=11n > /dev/null
      let found = first - pad_at
      if found le 0
        let found = second - pad_at
      end
      if pad_at le 0
        let found = -1
      end
      let {$edge} = found
    end
    if rise le 0
      echo "failed measure of the rising edge at tap $&level" >> receiver_{$file}.txt
    end
    if fall le 0
      echo "failed measure of the falling edge at tap $&level" >> receiver_{$file}.txt
    end
    echo "$&level $&rise $&fall" >> receiver_{$file}.txt
  end
end
.endc
.end
