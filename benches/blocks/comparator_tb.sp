Calibration comparator, oneshot and half-supply reference behind a driver test edge
.include corner.spice
.include latch_mux.sp
.include predriver.sp
.include driver_leg.sp
.include comparator.sp
.include oneshot.sp
.include vref_half.sp
.include driver.sp
.include calibration.sp
.option noinit

* The far end of the line is set from a first short run, so that the pad settles 5 mV above or below
* vdd/2 whatever the corner's driver impedance.
.param vt_rise=0 vt_fall={vdd} k_rise=0.5 k_fall=0.5
* the operating points take the driver off and hold the pad at line_dc
.param drive_on=1 line_dc=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u

* CLOCKS
Vck ck_source 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck ck_source ck 50
Vckq ckq_source 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
Rckq ckq_source ckq 50

* CONTROLS AND DATA
* Comparisons back to back, on the ck edges at 8 ns and every 4 ns after: four on a rising test edge,
* then four on a falling one. Each block takes +5 mV and -5 mV with the normal strobe, then +24 mV and
* -24 mV (about a code and a half) with the early one, in both input orders. cal_arm rises at the start
* of each hold, while dq_data still shows the level of the comparison before, and falls 1.6 ns after
* the test edge. d1 carries the test bit, which the last latch_mux sends on the rising ck.
Vd0 d0_source 0 pwl(0 {vdd} 1.7n {vdd} 1.74n 0 3.7n 0 3.74n {vdd} 5.7n {vdd} 5.74n 0 8.2n 0 8.24n {vdd} 9.7n
+ {vdd} 9.74n 0 12.2n 0 12.24n {vdd} 13.7n {vdd} 13.74n 0 16.2n 0 16.24n {vdd} 17.7n {vdd} 17.74n 0 20.2n 0
+ 20.24n {vdd} 24.2n {vdd} 24.24n 0 25.7n 0 25.74n {vdd} 28.2n {vdd} 28.24n 0 29.7n 0 29.74n {vdd} 32.2n {vdd}
+ 32.24n 0 33.7n 0 33.74n {vdd} 36.2n {vdd} 36.24n 0)
Rd0 d0_source d0 100
Vd1 d1_source 0 pwl(0 {vdd} 1.7n {vdd} 1.74n 0 3.7n 0 3.74n {vdd} 5.7n {vdd} 5.74n 0 7.2n 0 7.24n {vdd} 9.7n
+ {vdd} 9.74n 0 11.2n 0 11.24n {vdd} 13.7n {vdd} 13.74n 0 15.2n 0 15.24n {vdd} 17.7n {vdd} 17.74n 0 19.2n 0
+ 19.24n {vdd} 23.2n {vdd} 23.24n 0 25.7n 0 25.74n {vdd} 27.2n {vdd} 27.24n 0 29.7n 0 29.74n {vdd} 31.2n {vdd}
+ 31.24n 0 33.7n 0 33.74n {vdd} 35.2n {vdd} 35.24n 0)
Rd1 d1_source d1 100
Varm arm_source 0 pwl(0 0 5.3n 0 5.34n {vdd} 9.6n {vdd} 9.64n 0 10n 0 10.04n {vdd} 13.6n {vdd} 13.64n 0 14n 0
+ 14.04n {vdd} 17.6n {vdd} 17.64n 0 18n 0 18.04n {vdd} 21.6n {vdd} 21.64n 0 22n 0 22.04n {vdd} 25.6n {vdd}
+ 25.64n 0 26n 0 26.04n {vdd} 29.6n {vdd} 29.64n 0 30n 0 30.04n {vdd} 33.6n {vdd} 33.64n 0 34n 0 34.04n {vdd}
+ 37.6n {vdd} 37.64n 0)
Rarm arm_source cal_arm 100
Vedge edge_source 0 pwl(0 {vdd} 21.8n {vdd} 21.84n 0)
Redge edge_source cal_edge 100
Vswap swap_source 0 pwl(0 0 9.8n 0 9.84n {vdd} 17.8n {vdd} 17.84n 0 25.8n 0 25.84n {vdd} 33.8n {vdd} 33.84n 0)
Rswap swap_source cal_swap 100
Vearly early_source 0 pwl(0 0 13.8n 0 13.84n {vdd} 21.8n {vdd} 21.84n 0 29.8n 0 29.84n {vdd})
Rearly early_source cal_early 100
Vline line_end 0 pwl(0 {line_dc} 0.5n {line_dc} 0.54n 0 1.3n 0 1.34n 0.1 2.5n 0.1 2.54n {vdd} 3.3n {vdd} 3.34n
+ {vdd-0.1} 4n {vdd-0.1} 4.04n {vt_rise+0.005/k_rise} 9.8n {vt_rise+0.005/k_rise} 9.84n {vt_rise-0.005/k_rise}
+ 13.8n {vt_rise-0.005/k_rise} 13.84n {vt_rise+0.024/k_rise} 17.8n {vt_rise+0.024/k_rise} 17.84n
+ {vt_rise-0.024/k_rise} 21.8n {vt_rise-0.024/k_rise} 21.84n {vt_fall+0.005/k_fall} 25.8n
+ {vt_fall+0.005/k_fall} 25.84n {vt_fall-0.005/k_fall} 29.8n {vt_fall-0.005/k_fall} 29.84n
+ {vt_fall+0.024/k_fall} 33.8n {vt_fall+0.024/k_fall} 33.84n {vt_fall-0.024/k_fall})
Ven enable_source 0 {vdd}
Ren enable_source cal_enable 100
Vdrive drive_source 0 {drive_on*vdd}
Rdrive drive_source drive 100
Vcode code_source 0 {vdd}
Rcode code_source code8 100

* LAUNCH PATH
* the last latch_mux of the tree and the driver at code 8 on both sides, half segments and emphasis off
Xlast d0 d1 ck dq_data vdd 0 latch_mux
Cw_dq_data dq_data 0 5f
Xdriver dq_data 0 0 drive 0 0 0 0 0 0 0 code8 0 0 0 code8 pad vdd 0 driver

* LINE
* 200 fF of pad and ESD, the read side's load, and a resistor to the far end for the channel plateau
Cpad pad 0 200f
Cread_side pad 0 15f
Rline pad line_end 45

* CALIBRATION BLOCKS
Xcal ck ckq pad dq_data cal_enable cal_swap cal_edge cal_arm cal_early ibias decision valid vdd 0 calibration
Cdecision decision 0 5f
Cvalid valid 0 5f

.control
* REFERENCE AND PREAMP
* Driver off. In a calibration hold the pad sits at a rail for 32 ns, against about 6 ns for vref_half,
* and the off swap gates leak between the two, so the reference is judged with the pad at either rail as
* well as on the plateau.
alterparam drive_on = 0
alterparam line_dc = 0
reset
op
let error = 1000*(v(xcal.vhalf) - v(vdd)/2)
set vref_low = "$&error"
echo "vref_error_pad_low_mv = $vref_low"
alterparam line_dc = {vdd}
reset
op
let error = 1000*(v(xcal.vhalf) - v(vdd)/2)
set vref_high = "$&error"
echo "vref_error_pad_high_mv = $vref_high"

* pad held 5 mV above and below vdd/2 by the line
alterparam line_dc = {vdd/2 + 0.005}
reset
op
let vref_plateau = 1000*(v(xcal.vhalf) - v(vdd)/2)
echo "vref_error_plateau_mv = $&vref_plateau"
let vref_low = $vref_low
let vref_high = $vref_high
let vref_error = vref_plateau
if abs(vref_low) gt abs(vref_error)
  let vref_error = vref_low
end
if abs(vref_high) gt abs(vref_error)
  let vref_error = vref_high
end
let gain = (v(xcal.xcomparator.pb_p) - v(xcal.xcomparator.pb_m))/(v(xcal.xcomparator.ap) - v(xcal.xcomparator.am))
let swing = 1000*abs(v(xcal.xcomparator.pb_p) - v(xcal.xcomparator.pb_m))
echo "vref_error_mv = $&vref_error"
echo "preamp_gain = $&gain"
echo "preamp_swing_mv = $&swing"
alterparam line_dc = {vdd/2 - 0.005}
reset
op
let swing = 1000*abs(v(xcal.xcomparator.pb_p) - v(xcal.xcomparator.pb_m))
echo "preamp_swing_neg_mv = $&swing"
alterparam drive_on = 1
alterparam line_dc = 0
reset

* PLATEAU SETTING
* The pad at the test level, with the line end at 0 and 0.1 V (rising) and at vdd and vdd - 0.1 V
* (falling). The line end is then set on the slope between the two.
tran 5p 4n
let supply = v(vdd)[0]
let w1 = (time ge 1.2n) and (time le 1.28n)
let w2 = (time ge 1.9n) and (time le 1.98n)
let w3 = (time ge 3.2n) and (time le 3.28n)
let w4 = (time ge 3.9n) and (time le 3.98n)
let p1 = mean(v(pad)*w1)/mean(w1)
let p2 = mean(v(pad)*w2)/mean(w2)
let p3 = mean(v(pad)*w3)/mean(w3)
let p4 = mean(v(pad)*w4)/mean(w4)
let k_rise = (p2 - p1)/0.1
let k_fall = (p3 - p4)/0.1
let vt_rise = 0.1 + (supply/2 - p2)/k_rise
let vt_fall = supply - 0.1 + (supply/2 - p4)/k_fall
alterparam vt_rise = $&vt_rise
alterparam vt_fall = $&vt_fall
alterparam k_rise = $&k_rise
alterparam k_fall = $&k_fall
reset

* COMPARISONS
tran 1p 37.7n 0 20p
linearize v(pad) v(xcal.vhalf) v(xcal.strobe) v(decision) v(valid) v(vdd) v(xcal.xcomparator.pb_p) v(xcal.xcomparator.pb_m)
let dt = time[1] - time[0]
let n = length(time)
let half = v(vdd)[0]/2
compose case_time values 8 12 16 20 24 28 32 36
compose case_edge values 1 1 1 1 0 0 0 0
compose case_positive values 1 0 1 0 1 0 1 0
compose case_swap values 0 1 1 0 0 1 1 0
compose case_early values 0 0 1 1 0 0 1 1
let high = v(xcal.strobe) gt half
let rises = high[1,n-1] and not high[0,n-2]
let rise_time = time[1,n-1]

let decisions = 0
let wrong = 0
let missing = 0
let decision_worst = 0
let swing_min = 1e6
let kick_pad = 0
let kick_vref = 0
let delay_rise = 250
let delay_fall = 250
let offset_sum_rise = 0
let offset_sum_fall = 0
let advance_rise = 100
let advance_fall = 100
let i = 0
while i lt length(case_time)
  let t0 = case_time[i]*1n
  let t_case = case_time[i]
  let edge = case_edge[i]

  * pad 50% crossing
  let w_hold = (time ge t0 - 0.3n) and (time lt t0 - 0.1n)
  let w_plateau = (time ge t0 + 1.0n) and (time lt t0 + 1.4n)
  let level = (mean(v(pad)*w_hold)/mean(w_hold) + mean(v(pad)*w_plateau)/mean(w_plateau))/2
  let w_edge = (time ge t0 - 0.1n) and (time lt t0 + 0.9n)
  if edge eq 1
    let t_pad = t0 - 0.1n + dt*n*mean(w_edge*(v(pad) lt level))
  else
    let t_pad = t0 - 0.1n + dt*n*mean(w_edge*(v(pad) gt level))
  end

  * strobe and the number of pulses while armed
  let w_strobe = (time ge t0 + 0.2n) and (time lt t0 + 0.85n)
  let t_strobe = t0 + 0.2n + dt*n*mean(w_strobe*(v(xcal.strobe) lt half))
  let pulses = floor(0.5 + (n - 1)*mean(rises*(rise_time ge t0 - 2.5n)*(rise_time lt t0 + 1.55n)))
  echo "strobe pulses while armed for the test edge at $&t_case ns: $&pulses"
  if t_strobe gt t0 + 0.84n
    let missing = missing + 1
  end
  if pulses ne 1
    let missing = missing + 1
  end

  * decision and kickback
  let w_valid = (time ge t0) and (time lt t0 + 1.55n)
  let t_valid = t0 + dt*n*mean(w_valid*(v(valid) lt half))
  let w_decision = (time ge t0 + 1.5n) and (time lt t0 + 1.55n)
  let bit = (mean(v(decision)*w_decision)/mean(w_decision)) gt half
  let expect = case_positive[i] ne case_swap[i]
  if t_valid gt t0 + 1.54n
    echo "no valid decision for the test edge at $&t_case ns"
    let missing = missing + 1
  else
    let decisions = decisions + 1
  end
  if bit ne expect
    echo "wrong decision for the test edge at $&t_case ns"
    let wrong = wrong + 1
  end
  let i_strobe = floor((t_strobe - time[0])/dt)
  let i_before = floor((t_strobe - 20p - time[0])/dt)
  let w_kick = (time ge t_strobe - 20p) and (time le t_valid)
  let kick = 1000*vecmax(abs(v(pad) - v(pad)[i_before])*w_kick)
  if kick gt kick_pad
    let kick_pad = kick
  end
  let kick = 1000*vecmax(abs(v(xcal.vhalf) - v(xcal.vhalf)[i_before])*w_kick)
  if kick gt kick_vref
    let kick_vref = kick
  end

  * strobe delay, decision time and StrongARM input at the normal strobe; advance of the early one
  * against the mean of the normal strobes on the same edge, all at the same phase of ck
  if case_early[i] eq 0
    let swing = 1000*(v(xcal.xcomparator.pb_p)[i_strobe] - v(xcal.xcomparator.pb_m)[i_strobe])*(2*expect - 1)
    if swing lt swing_min
      let swing_min = swing
    end
    let took = 1e9*(t_valid - t_pad)
    if took gt decision_worst
      let decision_worst = took
    end
    let delay = 1e12*(t_strobe - t_pad)
    if edge eq 1
      if abs(delay - 250) gt abs(delay_rise - 250)
        let delay_rise = delay
      end
      let offset_sum_rise = offset_sum_rise + (t_strobe - t0)
    else
      if abs(delay - 250) gt abs(delay_fall - 250)
        let delay_fall = delay
      end
      let offset_sum_fall = offset_sum_fall + (t_strobe - t0)
    end
  else
    if edge eq 1
      let advance = 1e12*(offset_sum_rise/2 - (t_strobe - t0))
      if abs(advance - 100) gt abs(advance_rise - 100)
        let advance_rise = advance
      end
    else
      let advance = 1e12*(offset_sum_fall/2 - (t_strobe - t0))
      if abs(advance - 100) gt abs(advance_fall - 100)
        let advance_fall = advance
      end
    end
  end
  let i = i + 1
end

* FIGURES
* strobe delay and advance on each edge, the value farthest from the middle of its range
echo "strobe_delay_ps = $&delay_rise"
echo "strobe_delay_fall_ps = $&delay_fall"
echo "early_advance_ps = $&advance_rise"
echo "early_advance_fall_ps = $&advance_fall"
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong"
echo "missing_events = $&missing"
echo "decision_ns = $&decision_worst"
echo "swing_at_strobe_mv = $&swing_min"
echo "kick_pad_mv = $&kick_pad"
echo "kick_vref_mv = $&kick_vref"
.endc
.end
