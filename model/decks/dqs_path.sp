Model input, DQS delay line from receiver output to slicer clock at every delay code
.include corner.spice
.include circuits/dqs_receiver.sp
.include circuits/dqs_delay.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 100u
Btemp temp_c 0 v=temper

* DQS PAD
* 1 GHz, 0.33 to 0.87 V, 150 ps edges, 35 ohm source (DRAM driver into the termination)
Vdqs source 0 pulse(0.33 0.87 0.2n 150p 150p 350p 1n)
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
if $?first = 0
  set first = 0
end
if $?last = 0
  set last = 63
end
if $?stride = 0
  set stride = 1
end
if $?head = 0
  set head = 0
end
op > /dev/null
setplot const
let vsup = op1.v(vdd)
let temp = op1.v(temp_c)
let half = vsup / 2
let code = $first
let bit = 0
let rise = 0
let fall = 0
let following = 0

* The first group writes the head, later groups (-D first=8 -D last=15 and so on) append rows.
* With -D stride=N the codes from first go up by N, and last is run as well. -D head=1 writes
* the head whatever the first code.
if $first = 0
  set head = 1
end
if $head = 1
  echo "kind = dqs_path" > dqs_path.txt
  echo "vdd_v = $&vsup" >> dqs_path.txt
  echo "temp_c = $&temp" >> dqs_path.txt
  echo "table delay" >> dqs_path.txt
  echo "code rise_s fall_s" >> dqs_path.txt
end

* Second DQS pulse, from the receiver output's 50% point to the slicer clock's. The receiver
* output is a full CMOS edge whatever the pad, so the receiver's own delay behind each
* channel comes from dqs_receiver.sp. At code 63 and slow the second clk_fall edge comes at
* about 3.75 ns, so the run ends at 4.2 ns.
while code le $last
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
  tran 5p 4.2n 0 10p
  let rise = -1
  let fall = -1
  meas tran rise trig v(dqs_rx) val=const.half rise=2 targ v(clk_rise) val=const.half rise=2 > /dev/null
  meas tran fall trig v(dqs_rx) val=const.half fall=2 targ v(clk_fall) val=const.half rise=2 > /dev/null
  let const.rise = rise
  let const.fall = fall
  setplot const
  if rise le 0
    echo "failed measure at code $&code" >> dqs_path.txt
  end
  if fall le 0
    echo "failed measure at code $&code" >> dqs_path.txt
  end
  echo "$&code $&rise $&fall" >> dqs_path.txt
  let const.following = code + $stride
  if const.following gt $last
    if code lt $last
      let const.following = $last
    end
  end
  let const.code = const.following
end
.endc
.end
