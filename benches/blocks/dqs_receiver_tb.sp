DQS receiver duty cycle, delay, gating, tap range and input capacitance
.include corner.spice
.include dqs_receiver.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 100u

* DQS PAD
* 1 GHz, 0.33 to 0.87 V, 150 ps edges, 35 ohm source, toggling until its last fall ends at 7.85 ns.
* It stays low for 2.2 ns, the shortest time from the last edge to the released pad's crossing
* at the receiver in the lane's reads (slow), and then rises to an idle level above the tap.
* Vsine is zero until the tap range runs, which replace the pulses with the long channel's
* 1 GHz sine at the pad (0.565 V, 134 mV peak in the lane's read at slow).
Vdqs source 0 ac 1 pwl(0 0.33 0.2n 0.33 0.35n 0.87 0.7n 0.87 0.85n 0.33 1.2n 0.33 1.35n 0.87 1.7n 0.87 1.85n 0.33 2.2n 0.33 2.35n 0.87 2.7n 0.87 2.85n 0.33 3.2n 0.33 3.35n 0.87 3.7n 0.87 3.85n 0.33 4.2n 0.33 4.35n 0.87 4.7n 0.87 4.85n 0.33 5.2n 0.33 5.35n 0.87 5.7n 0.87 5.85n 0.33 6.2n 0.33 6.35n 0.87 6.7n 0.87 6.85n 0.33 7.2n 0.33 7.35n 0.87 7.7n 0.87 7.85n 0.33 10.05n 0.33 10.35n 0.65)
Vsine drive source sin(0 0 1e9 0)
Rdqs drive pad 35

* VREF TAP
* 1 kohm and 1 pF stand for the tap select output
Vvref vref_source 0 dc 0.6
Rvref vref_source vref 1k
Cvref vref 0 1p

* GATE
* opens at 3 ns while DQS is low and drops at 6.4 ns while DQS is high, as the logic's gate now
* does inside the burst, so the held gate must keep the last pulses whole and close after the
* last fall
Vgate gate_source 0 pwl(0 0 2.98n 0 3.03n {vdd} 6.38n {vdd} 6.43n 0)
Rgate gate_source gate 100

X1 pad vref gate ibias out level held vdd 0 dqs_receiver

* delay line input gate and wire
Cout out 0 5f
* route to the logic's synchroniser
Clevel level 0 5f
* route to the read FIFO
Cheld held 0 10f

.control
tran 1p 11n
let half = 0.5*mean(v(vdd))
let supply = mean(v(vdd))

* DELAY AND DUTY CYCLE
* fourth pulse after the gate opens, in steady state
let trise = -1
let tfall = -1
meas tran trise trig v(pad) val=0.6 rise=7 targ v(out) val=half rise=4 > /dev/null
meas tran tfall trig v(pad) val=0.6 fall=7 targ v(out) val=half fall=4 > /dev/null
let delay_rise_ps = trise*1e12
let delay_fall_ps = tfall*1e12
let dcd_ps = (trise - tfall)*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "dcd_ps = $&dcd_ps"

* HOLD
* last output fall to the held gate's fall, and the held gate's fall to the released pad's
* crossing of the tap
let hold = -1
let last_fall = -1
let held_fall = -1
let release_at = -1
meas tran last_fall when v(out)=half fall=LAST td=3n > /dev/null
meas tran held_fall when v(held)=half fall=1 > /dev/null
meas tran release_at when v(pad)=0.6 rise=1 td=9n > /dev/null
let hold_ps = (held_fall - last_fall)*1e12
let release_margin_ps = (release_at - held_fall)*1e12
if last_fall le 0 or held_fall le 0 or release_at le 0
  let hold_ps = -1
  let release_margin_ps = -1
end
echo "hold_ps = $&hold_ps"
echo "release_margin_ps = $&release_margin_ps"

* EDGES WHILE GATE LOW
* closed before the gate opens, with DQS toggling, and from the last DQS fall on
let high = v(out) gt half
let count = length(high)
let rising = (high[1,count-1] - high[0,count-2]) gt 0.5
let stamp = time[1,count-1]
let closed = (stamp lt 3.0e-9) + (stamp gt 8.2e-9)
let closed_edges = mean(rising*closed)*(count-1)
let open_edges = mean(rising*(1 - closed))*(count-1)
let shut = (time lt 3.0e-9) + (time gt 8.5e-9)
let closed_max_v = vecmax(v(out)*shut)
echo "closed_edges = $&closed_edges"
echo "open_edges = $&open_edges"
echo "closed_max_v = $&closed_max_v"

* LEVEL WHILE GATE LOW
let level_high = v(level) gt half
let level_rising = (level_high[1,count-1] - level_high[0,count-2]) gt 0.5
let closed_level_edges = mean(level_rising*closed)*(count-1)
echo "closed_level_edges = $&closed_level_edges"

* TAP RANGE
* Driven-low preamble, then the long channel's sine from 4 ns, with the gate open from 3 ns
* to the end. The tap sits 90 mV below, at and 40 mV above the swing centre, the range
* that gate training and the duty-cycle loop give vref_dqs. Every one of the ten sine
* periods from 6 to 16 ns must give an output edge.
alter @vdqs[pwl] = [ 0 0.3 3.7n 0.3 4n 0.565 ]
alter @vsine[sin] = [ 0 0.134 1e9 4n ]
alter @vgate[pwl] = [ 0 0 2.98n 0 3.03n $&supply ]
setplot const
compose offsets values -0.09 0 0.04
let index = 0
foreach name low centre high
  setplot const
  let tap = 0.565 + offsets[index]
  let index = index + 1
  alter vvref dc = $&tap
  tran 1p 16n
  let half = 0.5*mean(v(vdd))
  let high = v(out) gt half
  let count = length(high)
  let rising = (high[1,count-1] - high[0,count-2]) gt 0.5
  let stamp = time[1,count-1]
  let edges = mean(rising*(stamp gt 6e-9))*(count-1)

  * pad crossing of the tap to the output's 50% point, first edge after 10 ns
  let tap_pad_rise = -1
  let tap_pad_fall = -1
  let tap_out_rise = -1
  let tap_out_fall = -1
  meas tran tap_pad_rise when v(pad)=$&const.tap rise=1 td=10n > /dev/null
  meas tran tap_pad_fall when v(pad)=$&const.tap fall=1 td=10n > /dev/null
  if tap_pad_rise gt 0
    meas tran tap_out_rise when v(out)=$&half rise=1 td=$&tap_pad_rise > /dev/null
  end
  if tap_pad_fall gt 0
    meas tran tap_out_fall when v(out)=$&half fall=1 td=$&tap_pad_fall > /dev/null
  end
  let rise_ps = -1
  let fall_ps = -1
  if tap_pad_rise gt 0 and tap_out_rise gt 0
    let rise_ps = (tap_out_rise - tap_pad_rise)*1e12
  end
  if tap_pad_fall gt 0 and tap_out_fall gt 0
    let fall_ps = (tap_out_fall - tap_pad_fall)*1e12
  end
  let skew_ps = rise_ps - fall_ps
  echo "{$name}_tap_edges = $&edges"
  echo "{$name}_tap_delay_rise_ps = $&rise_ps"
  echo "{$name}_tap_delay_fall_ps = $&fall_ps"
  echo "{$name}_tap_dcd_ps = $&skew_ps"
end

* INPUT CAPACITANCE
* at the trip point, where the Miller part is largest
alter @vsine[sin] = [ 0 0 1e9 0 ]
alter vvref dc = 0.6
alter @vdqs[pwl] = [ 0 0.6 1n 0.6 ]
ac lin 1 1e9 1e9
let cin_ff = -imag(i(vdqs))/(2*pi*1e9)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
