DQS receiver duty cycle, delay, gating and input capacitance
.include corner.spice
.include dqs_receiver.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 100u

* DQS PAD
* 1 GHz, 0.33 to 0.87 V, 150 ps edges, 35 ohm source
Vdqs source 0 ac 1 pulse(0.33 0.87 0.2n 150p 150p 350p 1n)
Rdqs source pad 35

* VREF TAP
* 1 kohm and 1 pF stand for the tap select output
Vvref vref_source 0 dc 0.6
Rvref vref_source vref 1k
Cvref vref 0 1p

* GATE
* opens at 3 ns and closes at 9 ns, both while DQS is low
Vgate gate_source 0 pwl(0 0 2.98n 0 3.03n {vdd} 8.98n {vdd} 9.03n 0)
Rgate gate_source gate 100

X1 pad vref gate ibias out vdd 0 dqs_receiver

* delay line input gate and wire
Cout out 0 5f

.control
tran 1p 11n
let half = 0.5*mean(v(vdd))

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

* EDGES WHILE GATE LOW
let high = v(out) gt half
let count = length(high)
let rising = (high[1,count-1] - high[0,count-2]) gt 0.5
let stamp = time[1,count-1]
let closed = (stamp lt 3.0e-9) + (stamp gt 9.2e-9)
let closed_edges = mean(rising*closed)*(count-1)
let open_edges = mean(rising*(1 - closed))*(count-1)
let shut = (time lt 3.0e-9) + (time gt 9.2e-9)
let closed_max_v = vecmax(v(out)*shut)
echo "closed_edges = $&closed_edges"
echo "open_edges = $&open_edges"
echo "closed_max_v = $&closed_max_v"

* INPUT CAPACITANCE
* at the trip point, where the Miller part is largest
alter @vdqs[pulse] = [ 0.6 0.6 0 1p 1p 1n 2n ]
ac lin 1 1e9 1e9
let cin_ff = -imag(i(vdqs))/(2*pi*1e9)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
