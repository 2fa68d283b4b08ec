Model input, narrowest receiver output pulse that the DQS delay line passes, at one delay code
.include corner.spice
.include circuits/dqs_receiver.sp
.include circuits/dqs_delay.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 100u
Btemp temp_c 0 v=temper

* DQS PAD
* One pulse from 0.33 V at 0.2 ns, edges of 150 ps a full 0.54 V swing, 35 ohm source. The
* control block sets its shape.
Vdqs source 0 pwl(0 0.33 0.2n 0.33 0.35n 0.87 0.65n 0.87 0.8n 0.33)
Rdqs source pad 35

* VREF TAP AND GATE
* 1 kohm and 1 pF stand for the tap select output.
Vvref vref_source 0 dc 0.6
Rvref vref_source vref 1k
Cvref vref 0 1p
Vgate gate_source 0 {vdd}
Rgate gate_source gate 100

* CODE
Vc0 k0 0 0
Rc0 k0 c0 100
Vc1 k1 0 0
Rc1 k1 c1 100
Vc2 k2 0 0
Rc2 k2 c2 100
Vc3 k3 0 0
Rc3 k3 c3 100
Vc4 k4 0 0
Rc4 k4 c4 100
Vc5 k5 0 0
Rc5 k5 c5 100

* RECEIVER, DELAY LINE AND SLICER CLOCK LOADS
Xreceiver pad vref gate ibias dqs_rx level held vdd 0 dqs_receiver
Clevel level 0 5f $ route to the logic's synchroniser
Cw_dqs_rx dqs_rx 0 5f $ receiver to delay line
Xdelay dqs_rx c0 c1 c2 c3 c4 c5 clk_rise clk_fall vdd 0 dqs_delay
Cclk_rise clk_rise 0 25f $ slicer clock, FIFO clock and route
Cclk_fall clk_fall 0 25f $ slicer clock and route

.option noinit
.control
if $?code = 0
  set code = 32
end
op > /dev/null
setplot const
let vsup = op1.v(vdd)
let temp = op1.v(temp_c)
let half = vsup / 2
let code = $code
let bit = 0
let low = -127p
let high = 513p
let width = high
let ramp = 150p
let peak = 0.87
let top = 0
let turn = 0
let end = 0
let stop = 4.2n
let made = 0
let bracket = 1
let rx_width = -1
let lost_width = -1
let clock_rise = -1
let found = -1
let step = 0

let const.bit = code % 2
alter vc0 dc = bit * vsup
let const.bit = floor(code / 2) % 2
alter vc1 dc = bit * vsup
let const.bit = floor(code / 4) % 2
alter vc2 dc = bit * vsup
let const.bit = floor(code / 8) % 2
alter vc3 dc = bit * vsup
let const.bit = floor(code / 16) % 2
alter vc4 dc = bit * vsup
let const.bit = floor(code / 32) % 2
alter vc5 dc = bit * vsup

* The width is the pulse's flat top at 0.87 V. A negative one cuts the rise short at a lower
* peak, and the pulse falls back at the same slope, because code 0 at fast still passes a pulse
* with no flat top. A top under 0.5 ps is run as 0.5 ps, which keeps the source's time points
* apart. Every run starts on the settled low of the operating point. Step 0 is the bracket's
* wide end (513 ps, 4.2 ns), which must make a clock pulse and gives the clk_rise edge, and
* later runs end 600 ps after that edge. Step 1 is the narrow end (-127 ps, a peak of 413 mV,
* under the tap), which must make none, and steps 2 to 9 halve the bracket eight times, to
* 2.5 ps of pad width.
while step lt 10
  if step eq 1
    let width = low
  end
  if step gt 1
    let width = (low + high) / 2
  end
  let ramp = min(150p, 150p + width)
  let peak = 0.33 + 0.54 * ramp / 150p
  let top = 0.2n + ramp
  let turn = top + max(0.5p, width)
  let end = turn + ramp
  alter @vdqs[pwl] = [ 0 0.33 0.2n 0.33 $&top $&peak $&turn $&peak $&end 0.33 ]
  tran 5p $&stop 0 10p
  let const.made = vecmax(v(clk_rise)) gt const.half
  if const.made
    let found = -1
    meas tran found trig v(dqs_rx) val=const.half rise=1 targ v(dqs_rx) val=const.half fall=1 > /dev/null
    let const.rx_width = found
  end
  if step eq 0
    let found = -1
    meas tran found when v(clk_rise)=const.half rise=1 > /dev/null
    let const.clock_rise = found
  end
  if const.made eq 0
    if vecmax(v(dqs_rx)) gt const.half
      let found = -1
      meas tran found trig v(dqs_rx) val=const.half rise=1 targ v(dqs_rx) val=const.half fall=1 > /dev/null
      let const.lost_width = found
    else
      let const.lost_width = 0
    end
  end
  setplot const
  destroy all

  * bracket ends
  if step eq 0
    let bracket = made
    let stop = clock_rise + 600p
  end
  if step eq 1
    let bracket = bracket and (made eq 0)
  end

  * halving
  if step gt 1
    if made
      let high = width
    else
      let low = width
    end
  end
  let step = step + 1
end

echo "code $&code: a pad pulse with $&high s of flat top passes at $&rx_width s of receiver output, $&low s is lost at $&lost_width s"
echo "kind = dqs_pulse" > dqs_pulse.txt
echo "vdd_v = $&vsup" >> dqs_pulse.txt
echo "temp_c = $&temp" >> dqs_pulse.txt
echo "table min_width" >> dqs_pulse.txt
echo "code rx_width_s" >> dqs_pulse.txt
if bracket eq 0
  echo "failed measure at code $&code: the pulse width bracket does not hold at its ends"
  echo "failed measure at code $&code: the pulse width bracket does not hold at its ends" >> dqs_pulse.txt
else
  echo "$&code $&rx_width" >> dqs_pulse.txt
end
.endc
.end
