Model input, calibration strobe delay and early advance behind a driver test edge
.include corner.spice
.include circuits/latch_mux.sp
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include circuits/comparator.sp
.include circuits/oneshot.sp
.include circuits/vref_half.sp
.include netlists/driver.sp
.include netlists/calibration.sp
.option noinit

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Btemp temp_c 0 v=temper

* CLOCKS
Vck ck_source 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck ck_source ck 50
Vckq ckq_source 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
Rckq ckq_source ckq 50

* CONTROLS AND DATA
* Four test edges on ck rising edges: rising at 5 ns (normal strobe) and 8 ns (early strobe),
* falling at 12 ns (normal) and 15 ns (early). d1 carries the test bit, which the last latch_mux
* sends on the rising ck. After the early rising test the data stays high as the hold level of the
* falling tests, and cal_edge changes while the pad sits on the plateau. cal_arm rises while the
* data still shows the hold level, so that the oneshot fires on the move to the test level.
Vd0 d0_source 0 pwl(0 0 5.2n 0 5.24n {vdd} 5.7n {vdd} 5.74n 0 8.2n 0 8.24n {vdd} 12.2n {vdd} 12.24n 0
+ 12.7n 0 12.74n {vdd} 15.2n {vdd} 15.24n 0 15.7n 0 15.74n {vdd})
Rd0 d0_source d0 100
Vd1 d1_source 0 pwl(0 0 4.2n 0 4.24n {vdd} 5.7n {vdd} 5.74n 0 7.2n 0 7.24n {vdd} 11.2n {vdd} 11.24n 0
+ 12.7n 0 12.74n {vdd} 14.2n {vdd} 14.24n 0 15.7n 0 15.74n {vdd})
Rd1 d1_source d1 100
Varm arm_source 0 pwl(0 0 2.3n 0 2.34n {vdd} 6.6n {vdd} 6.64n 0 7n 0 7.04n {vdd} 9.6n {vdd} 9.64n 0 10n 0
+ 10.04n {vdd} 13.6n {vdd} 13.64n 0 14n 0 14.04n {vdd} 16.6n {vdd} 16.64n 0)
Rarm arm_source cal_arm 100
Vedge edge_source 0 pwl(0 {vdd} 9.8n {vdd} 9.84n 0)
Redge edge_source cal_edge 100
Rswap cal_swap 0 100
Vearly early_source 0 pwl(0 0 6.8n 0 6.84n {vdd} 9.8n {vdd} 9.84n 0 13.8n 0 13.84n {vdd})
Rearly early_source cal_early 100
Ven enable_source 0 {vdd}
Ren enable_source cal_enable 100
Vdrive drive_source 0 {vdd}
Rdrive drive_source drive 100
Vcode code_source 0 {vdd}
Rcode code_source code8 100

* LAUNCH PATH
* The last latch_mux of the tree and the driver at code 8 on both sides, half segments and
* emphasis off, as in calibration.
Xlast d0 d1 ck dq_data vdd 0 latch_mux
Cw_dq_data dq_data 0 5f
Xdriver dq_data 0 0 drive 0 0 0 0 0 0 0 code8 0 0 0 code8 pad vdd 0 driver

* LINE
* 200 fF of pad and ESD, the read side's load, and 45 ohm to the far end, which sits at the rail
* opposite the test edge, so the plateau lies near vdd/2.
Vline line_end 0 pwl(0 0 9.8n 0 9.84n {vdd})
Cpad pad 0 200f
Cread_side pad 0 15f
Rline pad line_end 45

* CALIBRATION BLOCKS
Xcal ck ckq pad dq_data cal_enable cal_swap cal_edge cal_arm cal_early ibias decision valid vdd 0 calibration
Cdecision decision 0 5f
Cvalid valid 0 5f

.control
* The last window read ends 0.9 ns after the last test edge, so the run ends at 16 ns.
tran 2p 16n 0 20p
linearize v(pad) v(xcal.vhalf) v(xcal.strobe) v(vdd) v(temp_c)
let dt = time[1] - time[0]
let n = length(time)
let vsup = v(vdd)[0]
let temp = v(temp_c)[0]
let half = vsup / 2
let w_reference = (time ge 3n) and (time lt 4.5n)
let reference = mean(v(xcal.vhalf) * w_reference) / mean(w_reference)

* STROBE AFTER EACH TEST EDGE
* The pad's 50% point lies between the hold level and the plateau. The strobe is searched for
* from 200 ps after the ck edge, before its pulse ends, and is -1 where none is found.
compose case_time values 5 8 12 15
compose case_edge values 1 1 0 0
let offset = vector(4)
let from_pad = vector(4)
let edge = vector(4)
let i = 0
while i lt 4
  let t0 = case_time[i] * 1n
  let w_hold = (time ge t0 - 0.3n) and (time lt t0 - 0.1n)
  let w_plateau = (time ge t0 + 0.6n) and (time lt t0 + 0.9n)
  let level = (mean(v(pad) * w_hold) / mean(w_hold) + mean(v(pad) * w_plateau) / mean(w_plateau)) / 2
  let w_edge = (time ge t0 - 0.1n) and (time lt t0 + 0.9n)
  if case_edge[i] eq 1
    let t_pad = t0 - 0.1n + dt * n * mean(w_edge * (v(pad) lt level))
  else
    let t_pad = t0 - 0.1n + dt * n * mean(w_edge * (v(pad) gt level))
  end
  let w_strobe = (time ge t0 + 0.2n) and (time lt t0 + 0.85n)
  let t_strobe = t0 + 0.2n + dt * n * mean(w_strobe * (v(xcal.strobe) lt half))
  if t_strobe gt t0 + 0.84n
    let offset[i] = -1
    let from_pad[i] = -1
  else
    let offset[i] = t_strobe - t0
    let from_pad[i] = t_strobe - t_pad
    let w_rising = (time ge t0 + 0.2n) and (time lt t_strobe + 0.25n)
    let edge[i] = dt * n * (mean(w_rising * (v(xcal.strobe) lt 0.8 * vsup)) - mean(w_rising * (v(xcal.strobe) lt 0.2 * vsup)))
  end
  let i = i + 1
end

* FILE
* A missing strobe writes a line that the model's reader refuses.
let strobe_rise = from_pad[0]
let strobe_fall = from_pad[2]
let advance = (offset[0] - offset[1] + offset[2] - offset[3]) / 2
echo "kind = comparator" > comparator.txt
echo "vdd_v = $&vsup" >> comparator.txt
echo "temp_c = $&temp" >> comparator.txt
echo "vref_half_v = $&reference" >> comparator.txt
if vecmin(offset) le 0
  echo "failed measure: no strobe after a test edge" >> comparator.txt
end
echo "strobe_rise_s = $&strobe_rise" >> comparator.txt
echo "strobe_fall_s = $&strobe_fall" >> comparator.txt
echo "early_advance_s = $&advance" >> comparator.txt
* The offsets of each test edge and input order come from a mismatch sample (cal bench), not from
* this deck, and are 0 here.
echo "table offset" >> comparator.txt
echo "dq rise_order0_v rise_order1_v fall_order0_v fall_order1_v" >> comparator.txt
foreach dq 0 1 2 3 4 5 6 7
  echo "$dq 0 0 0 0" >> comparator.txt
end

* STROBE EDGE
* 20 to 80% of the strobe after the normal falling test edge, for the deck of the comparator's
* sampling instant (comparator_sample.sp), which rebuilds the strobe from it.
let edge_fall = edge[2]
echo "strobe_edge_fall_s = $&edge_fall" > strobe_edges.txt
.endc
.end
