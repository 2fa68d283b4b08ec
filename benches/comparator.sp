Calibration comparator, oneshot and half-supply reference behind a driver test edge
.include circuits/latch_mux.sp
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include circuits/comparator.sp
.include circuits/oneshot.sp
.include circuits/vref_half.sp
.include netlists/driver.sp
.include netlists/calibration.sp
.option noinit

* The far end of the line is set from a first short run, so that the pad settles 5 mV above or below
* vdd/2 whatever the corner's driver impedance.
.param vt_rise=0 vt_fall={vdd} k_rise=0.5 k_fall=0.5

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u

* CLOCKS
Vck ck_source 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck ck_source ck 50
Vckq ckq_source 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
Rckq ckq_source ckq 50

* CONTROLS AND DATA
* Comparisons start on the ck edge at 8 ns. Each block of five (rising test edge, then falling) takes
* +5 mV and -5 mV in both input orders with the normal strobe, then one with the early strobe, whose
* decision is not counted. cal_arm falls 1.6 ns after each test edge and rises 0.4 ns later. The data
* goes back to the hold level 1.5 ns after a test edge, or 2.5 ns after it where the input order or
* the test edge changes next. cal_swap and cal_edge then change while the pad still sits on the
* plateau, because swapping with the pad at a rail dumps the preamp inputs' charge into vref, and
* cal_arm rises while the data still shows the test level of the comparison before, as it does after
* the plateau setting. d1 carries the test bit, which the last latch_mux sends on the rising ck.
Vd0 d0_source 0 pwl(0 {vdd} 1.7n {vdd} 1.74n 0 3.7n 0 3.74n {vdd} 5.7n {vdd} 5.74n 0 8.2n 0 8.24n {vdd} 8.7n
+ {vdd} 8.74n 0 11.2n 0 11.24n {vdd} 12.7n {vdd} 12.74n 0 15.2n 0 15.24n {vdd} 15.7n {vdd} 15.74n 0 18.2n 0
+ 18.24n {vdd} 19.7n {vdd} 19.74n 0 22.2n 0 22.24n {vdd} 26.2n {vdd} 26.24n 0 26.7n 0 26.74n {vdd} 29.2n {vdd}
+ 29.24n 0 30.7n 0 30.74n {vdd} 33.2n {vdd} 33.24n 0 33.7n 0 33.74n {vdd} 36.2n {vdd} 36.24n 0 37.7n 0 37.74n
+ {vdd} 40.2n {vdd} 40.24n 0)
Rd0 d0_source d0 100
Vd1 d1_source 0 pwl(0 {vdd} 1.7n {vdd} 1.74n 0 3.7n 0 3.74n {vdd} 5.7n {vdd} 5.74n 0 7.2n 0 7.24n {vdd} 8.7n
+ {vdd} 8.74n 0 10.2n 0 10.24n {vdd} 12.7n {vdd} 12.74n 0 14.2n 0 14.24n {vdd} 15.7n {vdd} 15.74n 0 17.2n 0
+ 17.24n {vdd} 19.7n {vdd} 19.74n 0 21.2n 0 21.24n {vdd} 25.2n {vdd} 25.24n 0 26.7n 0 26.74n {vdd} 28.2n {vdd}
+ 28.24n 0 30.7n 0 30.74n {vdd} 32.2n {vdd} 32.24n 0 33.7n 0 33.74n {vdd} 35.2n {vdd} 35.24n 0 37.7n 0 37.74n
+ {vdd} 39.2n {vdd} 39.24n 0)
Rd1 d1_source d1 100
Varm arm_source 0 pwl(0 0 5.3n 0 5.34n {vdd} 9.6n {vdd} 9.64n 0 10n 0 10.04n {vdd} 12.6n {vdd} 12.64n 0 13n 0
+ 13.04n {vdd} 16.6n {vdd} 16.64n 0 17n 0 17.04n {vdd} 19.6n {vdd} 19.64n 0 20n 0 20.04n {vdd} 23.6n {vdd}
+ 23.64n 0 24n 0 24.04n {vdd} 27.6n {vdd} 27.64n 0 28n 0 28.04n {vdd} 30.6n {vdd} 30.64n 0 31n 0 31.04n {vdd}
+ 34.6n {vdd} 34.64n 0 35n 0 35.04n {vdd} 37.6n {vdd} 37.64n 0 38n 0 38.04n {vdd} 41.6n {vdd} 41.64n 0)
Rarm arm_source cal_arm 100
Vedge edge_source 0 pwl(0 {vdd} 23.8n {vdd} 23.84n 0)
Redge edge_source cal_edge 100
Vswap swap_source 0 pwl(0 0 12.8n 0 12.84n {vdd} 19.8n {vdd} 19.84n 0 30.8n 0 30.84n {vdd} 37.8n {vdd} 37.84n
+ 0)
Rswap swap_source cal_swap 100
Vearly early_source 0 pwl(0 0 19.8n 0 19.84n {vdd} 23.8n {vdd} 23.84n 0 37.8n 0 37.84n {vdd})
Rearly early_source cal_early 100
Vline line_end 0 pwl(0 0 1.3n 0 1.34n 0.1 2.5n 0.1 2.54n {vdd} 3.3n {vdd} 3.34n {vdd-0.1} 4n {vdd-0.1} 4.04n
+ {vt_rise+0.005/k_rise} 9.8n {vt_rise+0.005/k_rise} 9.84n {vt_rise-0.005/k_rise} 12.8n {vt_rise-0.005/k_rise}
+ 12.84n {vt_rise+0.005/k_rise} 16.8n {vt_rise+0.005/k_rise} 16.84n {vt_rise-0.005/k_rise} 19.8n
+ {vt_rise-0.005/k_rise} 19.84n {vt_rise+0.005/k_rise} 23.8n {vt_rise+0.005/k_rise} 23.84n
+ {vt_fall+0.005/k_fall} 27.8n {vt_fall+0.005/k_fall} 27.84n {vt_fall-0.005/k_fall} 30.8n
+ {vt_fall-0.005/k_fall} 30.84n {vt_fall+0.005/k_fall} 34.8n {vt_fall+0.005/k_fall} 34.84n
+ {vt_fall-0.005/k_fall} 37.8n {vt_fall-0.005/k_fall} 37.84n {vt_fall+0.005/k_fall})
Ven enable_source 0 {vdd}
Ren enable_source cal_enable 100
Vdrive drive_source 0 {vdd}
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
* PLATEAU SETTING
* The pad at the test level, with the line end at 0 and 0.1 V (rising) and at vdd and vdd - 0.1 V
* (falling). The line end is then set on the slope between the two. The pad is read as 80 ps means
* on flat plateaus, so the 20 ps bound of the comparisons does here too.
tran 5p 4n 0 20p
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
tran 1p 41.7n 0 20p
linearize v(pad) v(xcal.vhalf) v(xcal.strobe) v(decision) v(valid) v(vdd)
let dt = time[1] - time[0]
let n = length(time)
let half = v(vdd)[0]/2
compose case_time values 8 11 15 18 22 26 29 33 36 40
compose case_start values 5.3 9.65 12.65 16.65 19.65 23.65 27.65 30.65 34.65 37.65
compose case_edge values 1 1 1 1 1 0 0 0 0 0
compose case_positive values 1 0 1 0 1 1 0 1 0 1
compose case_swap values 0 0 1 1 0 0 0 1 1 0
compose case_early values 0 0 0 0 1 0 0 0 0 1
let high = v(xcal.strobe) gt half
let rises = high[1,n-1] and not high[0,n-2]
let rise_time = time[1,n-1]

let decisions = 0
let wrong = 0
let missing = 0
let decision_worst = 0
let delay_min = 1e6
let delay_max = 0
let overdrive_min = 1e6
let offset_sum_rise = 0
let offset_sum_fall = 0
let advance_min = 1e6
let advance_max = -1e6
let i = 0
while i lt length(case_time)
  let t0 = case_time[i]*1n
  let t_case = case_time[i]
  let edge = case_edge[i]

  * pad 50% crossing between the hold level and the plateau
  let w_hold = (time ge t0 - 0.3n) and (time lt t0 - 0.1n)
  let w_plateau = (time ge t0 + 1.0n) and (time lt t0 + 1.4n)
  let level = (mean(v(pad)*w_hold)/mean(w_hold) + mean(v(pad)*w_plateau)/mean(w_plateau))/2
  let w_edge = (time ge t0 - 0.1n) and (time lt t0 + 0.9n)
  if edge eq 1
    let t_pad = t0 - 0.1n + dt*n*mean(w_edge*(v(pad) lt level))
  else
    let t_pad = t0 - 0.1n + dt*n*mean(w_edge*(v(pad) gt level))
  end

  * strobe, searched for only before its pulse ends; exactly one pulse from the end of the comparison
  * before
  let w_strobe = (time ge t0 + 0.2n) and (time lt t0 + 0.85n)
  let t_strobe = t0 + 0.2n + dt*n*mean(w_strobe*(v(xcal.strobe) lt half))
  let pulses = floor(0.5 + (n - 1)*mean(rises*(rise_time ge case_start[i]*1n)*(rise_time lt t0 + 1.55n)))
  if t_strobe gt t0 + 0.84n
    echo "no strobe for the test edge at $&t_case ns"
    let missing = missing + 1
  end
  if pulses ne 1
    echo "$&pulses strobe pulses while armed for the test edge at $&t_case ns"
    let missing = missing + 1
  end

  * latched decision and its valid flag
  let w_valid = (time ge t0) and (time lt t0 + 1.55n)
  let t_valid = t0 + dt*n*mean(w_valid*(v(valid) lt half))
  let w_decision = (time ge t0 + 1.5n) and (time lt t0 + 1.55n)
  let bit = (mean(v(decision)*w_decision)/mean(w_decision)) gt half
  let expect = case_positive[i] ne case_swap[i]
  let i_strobe = floor((t_strobe - time[0])/dt)
  let overdrive = 1000*(v(pad)[i_strobe] - v(xcal.vhalf)[i_strobe])*(2*case_positive[i] - 1)

  if case_early[i] eq 0
    if t_valid gt t0 + 1.54n
      echo "no valid decision for the test edge at $&t_case ns"
      let wrong = wrong + 1
      let missing = missing + 1
    else
      let decisions = decisions + 1
      if bit ne expect
        echo "wrong decision for the test edge at $&t_case ns"
        let wrong = wrong + 1
      end
    end
    let took = 1e9*(t_valid - t_pad)
    if took gt decision_worst
      let decision_worst = took
    end
    let delay = 1e12*(t_strobe - t_pad)
    if delay lt delay_min
      let delay_min = delay
    end
    if delay gt delay_max
      let delay_max = delay
    end
    if overdrive lt overdrive_min
      let overdrive_min = overdrive
    end
    if edge eq 1
      let offset_sum_rise = offset_sum_rise + (t_strobe - t0)
    else
      let offset_sum_fall = offset_sum_fall + (t_strobe - t0)
    end
  else
    * the four normal comparisons of the block come first, all strobed from the same ck edge phase
    if edge eq 1
      let advance = 1e12*(offset_sum_rise/4 - (t_strobe - t0))
    else
      let advance = 1e12*(offset_sum_fall/4 - (t_strobe - t0))
    end
    if advance lt advance_min
      let advance_min = advance
    end
    if advance gt advance_max
      let advance_max = advance
    end
  end
  let i = i + 1
end

* FIGURES
* A value with no strobe or no decision behind it is printed as failed.
let delay_worst = delay_min
if 300 - delay_max lt delay_min - 200
  let delay_worst = delay_max
end
let advance_worst = advance_min
if 120 - advance_max lt advance_min - 80
  let advance_worst = advance_max
end
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong"
if missing eq 0
  echo "decision_ns = $&decision_worst"
  echo "strobe_delay_ps = $&delay_worst"
  echo "strobe_delay_min_ps = $&delay_min"
  echo "strobe_delay_max_ps = $&delay_max"
  echo "early_advance_ps = $&advance_worst"
  echo "early_advance_min_ps = $&advance_min"
  echo "early_advance_max_ps = $&advance_max"
  echo "overdrive_min_mv = $&overdrive_min"
else
  echo "decision_ns = failed"
  echo "strobe_delay_ps = failed"
  echo "early_advance_ps = failed"
end
.endc
.end
