Slicer offset before and after Vref training
* KLU solves the ladder and selects about twenty times faster than the default solver.
.options klu
.save v(q_rise) v(q_fall) v(vref_r) v(vref_f)

* SUPPLY
Vdd vdd 0 {vdd}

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
Vvref_rise5 vref_rise5_s 0 0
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
Vvref_fall5 vref_fall5_s 0 0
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
* Loop state lives in the const plot, because every tran makes a new current plot.
setplot const
let supply = @vdd[dc]
let half = supply / 2
* idle level of the terminated pad, a little below VDD/2
let idle = 0.49 * supply
* ladder step and the nominal tap of the mid code
let tap_step = supply / 126
let mid_code = 32
let centre = supply * (0.25 + mid_code / 126)
* q is read 500 ps after its clock edge, and the burst ends just after the last read
let read_delay = 500p
let stop = 1.6n + read_delay + 20p
let bursts = 0
let failed = 0
let ones_r = 0
let ones_f = 0
let tap_r = 0
let tap_f = 0

* SEARCH STATE
* Each slicer goes through its own phases, and both share every burst.
* phase 0: flip point at the mid code, bisected over 64 mV in 6 bursts
* phase 1: Vref training at the idle level, a walk of single codes from the code that phase 0 predicts
* phase 2: flip point at the trained code, to 1 mV, first split at the predicted point
* phase 3: done
let phase_r = 0
let phase_f = 0
let code_r = mid_code
let code_f = mid_code
let low_r = -32m
let high_r = 32m
let low_f = -32m
let high_f = 32m
let low_seen_r = 0
let high_seen_r = 0
let low_seen_f = 0
let high_seen_f = 0
let count_r = 0
let count_f = 0
let level_r = centre
let level_f = centre
let flip_r = 0
let flip_f = 0
let offset_r = 0
let offset_f = 0
let direction_r = 0
let direction_f = 0
let guess_r = 0
let guess_f = 0
let trial_r = 0
let trial_f = 0
let residual_r = 0
let residual_f = 0
let lo_r = 0
let hi_r = 0
let lo_f = 0
let hi_f = 0
let up_r = 0
let up_f = 0
let high = 0

while phase_r + phase_f lt 6
  * BURST
  * One tran of two decisions a slicer from the operating point, so that every code change has
  * settled. A slicer decides its level high when at least one of its two decisions is a one.
  foreach b 0 1 2 3 4 5
    alter vvref_rise$b dc = supply * (floor(code_r / 2^$b) - 2 * floor(code_r / 2^($b + 1)))
    alter vvref_fall$b dc = supply * (floor(code_f / 2^$b) - 2 * floor(code_f / 2^($b + 1)))
  end
  alter vpad_base dc = level_r
  let delta = level_f - level_r
  alter @vpad_step[pulse] = [ 0 $&delta 350p 20p 20p 480p 1n ]
  tran 2p $&stop 0 50p
  let const.ones_r = 0
  let const.ones_f = 0
  foreach k 0 1
    let sample_r = length(time) * mean(time lt (0.1n + const.read_delay + $k * 1n))
    let sample_f = length(time) * mean(time lt (0.6n + const.read_delay + $k * 1n))
    let const.ones_r = const.ones_r + (v(q_rise)[sample_r] gt const.half)
    let const.ones_f = const.ones_f + (v(q_fall)[sample_f] gt const.half)
  end
  let const.tap_r = v(vref_r)[0]
  let const.tap_f = v(vref_f)[0]
  setplot const
  destroy all
  let bursts = bursts + 1
  let up_r = ones_r ge 1
  let up_f = ones_f ge 1

  * RISE SLICER
  let high = up_r
  if phase_r eq 2
    if high
      let hi_r = trial_r
      let high_seen_r = 1
    else
      let lo_r = trial_r
    end
    let count_r = count_r + 1
    if (hi_r - lo_r lt 1.001m) * high_seen_r
      let residual_r = (lo_r + hi_r) / 2
      let phase_r = 3
    else
      * A split next to the last one while the prediction holds, then bisection.
      let trial_r = trial_r + 1m * (1 - 2 * high)
      if (count_r ge 2) + (trial_r le lo_r) + (trial_r ge hi_r) gt 0
        let trial_r = (lo_r + hi_r) / 2
      end
      if count_r ge 8
        echo "the rise slicer's residual search did not close"
        let failed = 1
        let phase_r = 3
      end
    end
  end
  if phase_r eq 1
    if direction_r eq 0
      let direction_r = 2 * high - 1
    end
    * Going down, a low decision moves one code lower and a high one ends the walk one code up.
    * Going up, a high decision moves one code higher and a low one ends the walk there.
    if direction_r lt 0
      if high
        let code_r = code_r + 1
        let phase_r = 2
      else
        let code_r = code_r - 1
      end
    else
      if high
        let code_r = code_r + 1
      else
        let phase_r = 2
      end
    end
    let count_r = count_r + 1
    if (code_r lt 0) + (code_r gt 63) + (count_r gt 16) gt 0
      echo "the rise slicer's training left the ladder or did not end"
      let failed = 1
      let code_r = mid_code
      let phase_r = 3
    end
    if phase_r eq 2
      * The trained code decides the idle level low, so its flip point lies above idle.
      let lo_r = 0
      let hi_r = 16m
      let high_seen_r = 0
      let guess_r = flip_r + (code_r - mid_code) * tap_step - idle
      let trial_r = guess_r + 0.5m
      if (trial_r le lo_r) + (trial_r ge hi_r) gt 0
        let trial_r = (lo_r + hi_r) / 2
      end
      let count_r = 0
    end
  end
  if phase_r eq 0
    if high
      let high_r = (low_r + high_r) / 2
      let high_seen_r = 1
    else
      let low_r = (low_r + high_r) / 2
      let low_seen_r = 1
    end
    let count_r = count_r + 1
    if count_r ge 6
      if low_seen_r * high_seen_r eq 0
        echo "the rise slicer's flip point lies outside the search range"
        let failed = 1
      end
      let flip_r = centre + (low_r + high_r) / 2
      let offset_r = flip_r - tap_r
      * lowest code whose flip point, at this offset from its tap, lies above idle
      let code_r = floor(mid_code + (idle - flip_r) / tap_step) + 1
      if code_r lt 1
        let code_r = 1
      end
      if code_r gt 63
        let code_r = 63
      end
      let direction_r = 0
      let count_r = 0
      let phase_r = 1
    end
  end
  if phase_r eq 0
    let level_r = centre + (low_r + high_r) / 2
  end
  if phase_r eq 1
    let level_r = idle
  end
  if phase_r eq 2
    let level_r = idle + trial_r
  end

  * FALL SLICER
  let high = up_f
  if phase_f eq 2
    if high
      let hi_f = trial_f
      let high_seen_f = 1
    else
      let lo_f = trial_f
    end
    let count_f = count_f + 1
    if (hi_f - lo_f lt 1.001m) * high_seen_f
      let residual_f = (lo_f + hi_f) / 2
      let phase_f = 3
    else
      let trial_f = trial_f + 1m * (1 - 2 * high)
      if (count_f ge 2) + (trial_f le lo_f) + (trial_f ge hi_f) gt 0
        let trial_f = (lo_f + hi_f) / 2
      end
      if count_f ge 8
        echo "the fall slicer's residual search did not close"
        let failed = 1
        let phase_f = 3
      end
    end
  end
  if phase_f eq 1
    if direction_f eq 0
      let direction_f = 2 * high - 1
    end
    if direction_f lt 0
      if high
        let code_f = code_f + 1
        let phase_f = 2
      else
        let code_f = code_f - 1
      end
    else
      if high
        let code_f = code_f + 1
      else
        let phase_f = 2
      end
    end
    let count_f = count_f + 1
    if (code_f lt 0) + (code_f gt 63) + (count_f gt 16) gt 0
      echo "the fall slicer's training left the ladder or did not end"
      let failed = 1
      let code_f = mid_code
      let phase_f = 3
    end
    if phase_f eq 2
      let lo_f = 0
      let hi_f = 16m
      let high_seen_f = 0
      let guess_f = flip_f + (code_f - mid_code) * tap_step - idle
      let trial_f = guess_f + 0.5m
      if (trial_f le lo_f) + (trial_f ge hi_f) gt 0
        let trial_f = (lo_f + hi_f) / 2
      end
      let count_f = 0
    end
  end
  if phase_f eq 0
    if high
      let high_f = (low_f + high_f) / 2
      let high_seen_f = 1
    else
      let low_f = (low_f + high_f) / 2
      let low_seen_f = 1
    end
    let count_f = count_f + 1
    if count_f ge 6
      if low_seen_f * high_seen_f eq 0
        echo "the fall slicer's flip point lies outside the search range"
        let failed = 1
      end
      let flip_f = centre + (low_f + high_f) / 2
      let offset_f = flip_f - tap_f
      let code_f = floor(mid_code + (idle - flip_f) / tap_step) + 1
      if code_f lt 1
        let code_f = 1
      end
      if code_f gt 63
        let code_f = 63
      end
      let direction_f = 0
      let count_f = 0
      let phase_f = 1
    end
  end
  if phase_f eq 0
    let level_f = centre + (low_f + high_f) / 2
  end
  if phase_f eq 1
    let level_f = idle
  end
  if phase_f eq 2
    let level_f = idle + trial_f
  end
end

* FIGURES
if failed eq 0
  let rise_offset_mv = offset_r * 1e3
  let fall_offset_mv = offset_f * 1e3
  let rise_residual_mv = residual_r * 1e3
  let fall_residual_mv = residual_f * 1e3
  echo "rise_offset_mv = $&rise_offset_mv"
  echo "fall_offset_mv = $&fall_offset_mv"
  echo "rise_residual_mv = $&rise_residual_mv"
  echo "fall_residual_mv = $&fall_residual_mv"
end
echo "trained codes $&code_r (rise) and $&code_f (fall) after $&bursts bursts"
.endc
.end
