Model input, read FIFO gate release, write delay and setup to the ck4 capture
.include corner.spice
.include circuits/slicer.sp
.include circuits/read_fifo.sp
* The operating point goes straight to gmin stepping, which plain iteration ends in anyway.
.option noinit klu noopiter

* SUPPLY
Vdd vdd 0 {vdd}
Btemp temp_c 0 v=temper

* CK4, GATE AND READ WORD
* In the first trial the gate rises 200 ps after a ck4 edge at 0.2 ns, the logic's output delay
* that the lane bench gives it. Later trials hold the gate open and release fifo_reset at 0.1 ns
* instead, so that DQS may start sooner. The capturing ck4 edge crosses 50% at 2 ns, and read_word
* selects word 0, so that edge captures position 0.
Vck4 ck4_s 0 pwl(0 0 0.18n 0 0.22n {vdd} 1.2n {vdd} 1.24n 0 1.98n 0 2.02n {vdd})
Rck4 ck4_s ck4 100
Vgate gate_s 0 pwl(0 0 0.38n 0 0.42n {vdd})
Rgate gate_s gate 100
Vreset reset_s 0 pwl(0 0 1n 0)
Rreset reset_s fifo_reset 100
Rword0 read_word0 0 100
Rword1 read_word1 0 100

* DQS CLOCKS
* The delay line's two outputs, 1 GHz from td on; td is altered below.
Vclk_rise clk_rise_s 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Rclk_rise clk_rise_s clk_rise 100
Vclk_fall clk_fall_s 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
Rclk_fall clk_fall_s clk_fall 100
Cw_clk_rise clk_rise 0 10f $ delay line to slicer and FIFO, about 60 um
Cw_clk_fall clk_fall 0 10f

* PAD AND REFERENCE
* DQ held 100 mV above the tap, so every bit is a one.
Vpad pad_s 0 {vdd/2+0.1}
Rpad pad_s dq 50
Cpad dq 0 200f
Vvref vref_s 0 {vdd/2}
Rvref vref_s vref 1k
Cvref vref 0 1p

* SLICERS AND FIFO
Xslicer_rise dq vref clk_rise q_rise qb_rise vdd 0 slicer
Xslicer_fall dq vref clk_fall q_fall qb_fall vdd 0 slicer
Cq_rise q_rise 0 7f $ route to the FIFO input
Cq_fall q_fall 0 7f
Xfifo q_rise q_fall clk_rise gate fifo_reset ck4 read_word0 read_word1 r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 read_fifo
Cr0 r0 0 5f $ logic input
Cr1 r1 0 5f

* Position 0 and the flip-flops that read it start at zero, so the write and the capture are both
* changes.
.ic v(xfifo.rb0)=0 v(xfifo.fb0)=0 v(r0)=0 v(r1)=0

.control
setplot const
let vsup = @vdd[dc]
let half = vsup / 2
let temp = 0
let capture = 2n
let gate_delay = -1
let write_delay = -1
let store_after = -1
let failed = 0
let hold = -1

* TRIALS
* The DQS start td is bisected so that position 0 reaches storage between 400 ps before the
* capturing edge and the edge itself, to 25 ps. A setup of 25 ps or less therefore reads as
* 12.5 ps. A trial passes when r0 and r1 are high 480 ps after the edge, because the
* read_data flip-flops take about 350 ps from ck4 at slow.
* The first trial, whose position 0 reaches storage well before the edge, also gives the gate
* release and the write delay. Crossings are counted on a 1 ps grid from a known instant.
let early = 0.6n
let late = 0.6n
let passed = 0
let step = 0
while step lt 5
  if step eq 0
    let td = 0.6n
  else
    let td = (early + late) / 2
  end
  if step eq 1
    alter @vgate[pwl] = [ 0 $&vsup 1n $&vsup ]
    alter @vreset[pwl] = [ 0 $&vsup 0.08n $&vsup 0.12n 0 ]
  end
  alter @vclk_rise[pulse] = [ 0 $&vsup $&td 40p 40p 460p 1n ]
  alter @vclk_fall[pulse] = [ $&vsup 0 $&td 40p 40p 460p 1n ]
  tran 2p 2.5n 0 20p
  linearize v(xfifo.rst) v(clk_fall) v(xfifo.rb0) v(xfifo.fb0) v(r0) v(r1) v(temp_c)
  let n = length(time)
  let dt = time[1] - time[0]
  let const.temp = v(temp_c)[0]
  let after_fall = time ge (td + 0.5n - 0.1n)
  let rise_stored = td + 0.4n + dt * n * mean(after_fall * (v(xfifo.rb0) lt const.half))
  let stored = td + 0.4n + dt * n * mean(after_fall * (v(xfifo.fb0) lt const.half))
  if rise_stored gt stored
    let stored = rise_stored
  end
  let sample = floor((const.capture + 0.48n) / dt + 0.5)
  let high = (v(r0)[sample] gt const.half) * (v(r1)[sample] gt const.half)
  if stored ge time[n - 1]
    let const.failed = 1
  end
  if step eq 0
    let after_gate = time ge 0.4n
    let const.gate_delay = 0.4n + dt * n * mean(after_gate * (v(xfifo.rst) gt const.half)) - 0.2n
    let const.write_delay = stored - (td + 0.5n)
    let const.store_after = stored - td
    let const.early = const.capture - 400p - const.store_after
    let const.late = const.capture - const.store_after
    if high eq 0
      let const.failed = 1
    end
  else
    if high eq 1
      let const.early = td
      let const.passed = 1
    else
      let const.late = td
    end
  end
  setplot const
  destroy all
  let step = step + 1
end
let setup = capture - ((early + late) / 2 + store_after)

* HOLD
* The gate drops at 1.5 ns while the clocks still toggle, and the FIFO must hold its reset off
* until its own hold after the last clk_rise fall (the third, at 3.1 ns).
alter @vgate[pwl] = [ 0 $&vsup 1.5n $&vsup 1.54n 0 ]
alter @vreset[pwl] = [ 0 0 1n 0 ]
alter @vclk_rise[pulse] = [ 0 $&vsup 0.6n 40p 40p 460p 1n 3 ]
alter @vclk_fall[pulse] = [ $&vsup 0 0.6n 40p 40p 460p 1n 3 ]
tran 2p 6n 0 20p
let last_clock_fall = -1
let held_fall = -1
meas tran last_clock_fall when v(clk_rise)=const.half fall=LAST > /dev/null
meas tran held_fall when v(xfifo.held)=const.half fall=1 td=1.5n > /dev/null
let const.hold = held_fall - last_clock_fall
if last_clock_fall le 0 or held_fall le 0 or const.hold le 0
  let const.failed = 1
end
setplot const

* FILE
* A failed measure or a setup that never passed writes a line that the model's reader refuses.
echo "kind = fifo" > fifo.txt
echo "vdd_v = $&vsup" >> fifo.txt
echo "temp_c = $&temp" >> fifo.txt
if failed + (1 - passed) gt 0
  echo "failed measure of the FIFO timing" >> fifo.txt
end
echo "gate_delay_s = $&gate_delay" >> fifo.txt
echo "write_delay_s = $&write_delay" >> fifo.txt
echo "setup_s = $&setup" >> fifo.txt
echo "hold_s = $&hold" >> fifo.txt
.endc
.end
