Model input, systematic offset of the rise and fall slicers at the mid Vref code
.include corner.spice
.include circuits/vref_ladder.sp
.include circuits/vref_select.sp
.include circuits/slicer.sp
* KLU solves the ladder and selects about twenty times faster than the default solver.
.options klu
.save v(q_rise) v(q_fall) v(t32) v(temp_c) v(dq)

* SUPPLY
Vdd vdd 0 {vdd}
Btemp temp_c 0 v=temper

* PAD
* The terminated pad is a 50 ohm source with 200 fF of pad and ESD. In a flip-point search it holds
* the rise slicer's trial level around every rising clock edge and the fall slicer's around every
* falling one, changing 250 ps before each edge.
Vpad_base pad_a 0 {0.49*vdd}
Vpad_step pad_b pad_a pulse(0 0 350p 20p 20p 480p 1n)
Rpad pad_b dq 50
Cpad dq 0 200f
Ccomparator_idle dq 0 27f $ comparator input with enable low
Cw_dq_read dq 0 10f $ pad to slicers and comparator, about 60 um

* CLOCKS
* delayed DQS and its inverse at 1 GHz, 50% at 0.1 ns and 0.6 ns
Vclk_rise clk_rise_s 0 pulse(0 {vdd} 80p 40p 40p 460p 1n)
Rclk_rise clk_rise_s clk_rise 100
Vclk_fall clk_fall_s 0 pulse(0 {vdd} 580p 40p 40p 460p 1n)
Rclk_fall clk_fall_s clk_fall 100
Cw_clk_rise clk_rise 0 10f $ delay line to slicer and FIFO, about 60 um
Cw_clk_fall clk_fall 0 10f

* VREF CODES
* Code 32 on both selects
Vvref_rise0 vref_rise0_s 0 0
Rvref_rise0 vref_rise0_s vref_rise0 100
Vvref_rise1 vref_rise1_s 0 0
Rvref_rise1 vref_rise1_s vref_rise1 100
Vvref_rise2 vref_rise2_s 0 0
Rvref_rise2 vref_rise2_s vref_rise2 100
Vvref_rise3 vref_rise3_s 0 0
Rvref_rise3 vref_rise3_s vref_rise3 100
Vvref_rise4 vref_rise4_s 0 0
Rvref_rise4 vref_rise4_s vref_rise4 100
Vvref_rise5 vref_rise5_s 0 {vdd}
Rvref_rise5 vref_rise5_s vref_rise5 100
Vvref_fall0 vref_fall0_s 0 0
Rvref_fall0 vref_fall0_s vref_fall0 100
Vvref_fall1 vref_fall1_s 0 0
Rvref_fall1 vref_fall1_s vref_fall1 100
Vvref_fall2 vref_fall2_s 0 0
Rvref_fall2 vref_fall2_s vref_fall2 100
Vvref_fall3 vref_fall3_s 0 0
Rvref_fall3 vref_fall3_s vref_fall3 100
Vvref_fall4 vref_fall4_s 0 0
Rvref_fall4 vref_fall4_s vref_fall4 100
Vvref_fall5 vref_fall5_s 0 {vdd}
Rvref_fall5 vref_fall5_s vref_fall5 100

* READ REFERENCES
* The DQS receiver's select is left out. Its code never changes here, and its leakage moves the taps
* by well under 1 mV.
Xladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vdd 0 vref_ladder
Xselect_rise t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vref_rise0 vref_rise1 vref_rise2 vref_rise3 vref_rise4 vref_rise5 vref_r vdd 0 vref_select
Xselect_fall t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vref_fall0 vref_fall1 vref_fall2 vref_fall3 vref_fall4 vref_fall5 vref_f vdd 0 vref_select
Cw_vref_r vref_r 0 5f $ select to slicer, about 30 um
Cw_vref_f vref_f 0 5f

* SLICERS
Xslicer_rise dq vref_r clk_rise q_rise qb_rise vdd 0 slicer
Xslicer_fall dq vref_f clk_fall q_fall qb_fall vdd 0 slicer
Cq_rise q_rise 0 7f $ route and FIFO input
Cq_fall q_fall 0 7f

.control
* SEARCH RANGES
* The flip points are bisected over 64 mV about the tap in 6 bursts, and the aperture over 600 ps
* in 9 runs (the two ends, then 7 halvings). Fewer steps (-D flip_steps, -D aperture_steps)
* narrow each span about a start (-D rise_from, fall_from and aperture_from) at the same
* resolution. The model bench's drift ends start from the corner's own run.
if $?flip_steps = 0
  set flip_steps = 6
end
if $?rise_from = 0
  set rise_from = 0
end
if $?fall_from = 0
  set fall_from = 0
end
if $?aperture_steps = 0
  set aperture_steps = 9
end
if $?aperture_from = 0
  set aperture_from = 0
end

* Loop state lives in the const plot, because every tran makes a new current plot.
setplot const
let supply = @vdd[dc]
let half = supply / 2
let tap = 0
let temp = 0
let ones_r = 0
let ones_f = 0

* FLIP POINTS
* Each burst is one tran of two decisions a slicer from the operating point, with the pad held at
* the trial level around every clock edge. A slicer decides its level high when one of its two
* decisions is a one. Both flip points are bisected about the tap, or about the given offsets.
let centre = supply * (0.25 + 32 / 126)
let span = 32m / 2 ^ (6 - $flip_steps)
let low_r = $rise_from - span
let high_r = $rise_from + span
let low_f = $fall_from - span
let high_f = $fall_from + span
let low_seen_r = 0
let high_seen_r = 0
let low_seen_f = 0
let high_seen_f = 0
let step = 0
while step lt $flip_steps
  let level_r = centre + (low_r + high_r) / 2
  let level_f = centre + (low_f + high_f) / 2
  alter vpad_base dc = level_r
  let delta = level_f - level_r
  alter @vpad_step[pulse] = [ 0 $&delta 350p 20p 20p 480p 1n ]
  tran 2p 2.45n 0 50p
  let const.ones_r = 0
  let const.ones_f = 0
  foreach k 0 1
    let sample_r = length(time) * mean(time lt (0.9n + $k * 1n))
    let sample_f = length(time) * mean(time lt (1.4n + $k * 1n))
    let const.ones_r = const.ones_r + (v(q_rise)[sample_r] gt const.half)
    let const.ones_f = const.ones_f + (v(q_fall)[sample_f] gt const.half)
  end
  let const.tap = v(t32)[0]
  let const.temp = v(temp_c)[0]
  setplot const
  destroy all
  if ones_r ge 1
    let high_r = (low_r + high_r) / 2
    let high_seen_r = 1
  else
    let low_r = (low_r + high_r) / 2
    let low_seen_r = 1
  end
  if ones_f ge 1
    let high_f = (low_f + high_f) / 2
    let high_seen_f = 1
  else
    let low_f = (low_f + high_f) / 2
    let low_seen_f = 1
  end
  let step = step + 1
end

* APERTURE
* The pad steps from 20 mV below the rise slicer's flip point to 20 mV above it, and the step is
* moved by bisection until the decision at the clock edge of 1.1 ns turns. The aperture is the
* pad's 50% crossing at that step against the clock's 50% crossing, positive when the slicer
* samples after the clock. The step goes from 300 ps before to 300 ps after the clock edge, or
* over the span of the given steps about a given aperture.
let flip_r = centre + (low_r + high_r) / 2
let span = 600p / 2 ^ (9 - $aperture_steps)
let early = $aperture_from - span / 2
let late = $aperture_from + span / 2
let early_seen = 0
let late_seen = 0
let cross = 0
let cross_early = 0
let shift = 0
let start = 0
let up = 0
let step = 0
alter vpad_base dc = flip_r - 20m
while step lt $aperture_steps
  if step eq 0
    let shift = early
  else
    if step eq 1
      let shift = late
    else
      let shift = (early + late) / 2
    end
  end
  let start = 1.1n + shift - 10p
  alter @vpad_step[pulse] = [ 0 40m $&start 20p 20p 10n 20n ]
  tran 2p 2n 0 50p
  let sample = length(time) * mean(time lt 1.9n)
  let const.up = v(q_rise)[sample] gt const.half
  let const.cross = vecmin(time + 1 * ((v(dq) lt const.flip_r) or (time lt 0.6n)))
  setplot const
  destroy all
  if step eq 0
    let early_seen = up eq 1
    let cross_early = cross
  end
  if step eq 1
    let late_seen = up eq 0
  end
  if step gt 1
    if up eq 1
      let early = shift
      let cross_early = cross
    else
      let late = shift
    end
  end
  let step = step + 1
end
let aperture = cross_early - 1.1n

* FILE
* The offset is the flip point against the ladder tap, as the model samples against the tap. A
* flip point outside the search range writes a line that the model's reader refuses.
let offset_r = centre + (low_r + high_r) / 2 - tap
let offset_f = centre + (low_f + high_f) / 2 - tap
echo "kind = slicer" > slicer.txt
echo "vdd_v = $&supply" >> slicer.txt
echo "temp_c = $&temp" >> slicer.txt
echo "aperture_s = $&aperture" >> slicer.txt
if low_seen_r * high_seen_r * low_seen_f * high_seen_f eq 0
  echo "failed measure: a flip point lies outside the search range" >> slicer.txt
end
if early_seen * late_seen eq 0
  echo "failed measure: the aperture search did not turn the decision" >> slicer.txt
end
echo "table offset" >> slicer.txt
echo "dq rise_v fall_v" >> slicer.txt
foreach dq 0 1 2 3 4 5 6 7
  echo "$dq $&offset_r $&offset_f" >> slicer.txt
end
.endc
.end
