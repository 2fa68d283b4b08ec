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
let mid_code = 32
let code_r = mid_code
let code_f = mid_code
let level_r = idle
let level_f = idle
let ones_r = 0
let ones_f = 0
let tap_r = 0
let tap_f = 0
let bursts = 0
let failed = 0

* A burst is one tran of two decisions a slicer, started from the operating point with the codes and
* pad levels above, so that every code change has settled. A slicer decides its level high (input
* above its reference) when at least one of its two decisions is a one.

* Stage 0 finds each slicer's flip point at the mid code, bisected over 64 mV in 6 bursts, and trains
* the codes. Stage 1 finds the flip points at the trained codes, over 32 mV in 5 bursts. Both slicers
* are searched in the same bursts.
let stage = 0
while stage lt 2
  if stage eq 0
    let centre = supply * (0.25 + mid_code / 126)
    let range = 32m
    let steps = 6
  else
    let centre = idle
    let range = 16m
    let steps = 5
  end
  let low_r = -range
  let high_r = range
  let low_f = -range
  let high_f = range
  let low_seen_r = 0
  let high_seen_r = 0
  let low_seen_f = 0
  let high_seen_f = 0

  * FLIP POINTS
  let step = 0
  while step lt steps
    let level_r = centre + (low_r + high_r) / 2
    let level_f = centre + (low_f + high_f) / 2
    foreach b 0 1 2 3 4 5
      alter vvref_rise$b dc = supply * (floor(code_r / 2^$b) - 2 * floor(code_r / 2^($b + 1)))
      alter vvref_fall$b dc = supply * (floor(code_f / 2^$b) - 2 * floor(code_f / 2^($b + 1)))
    end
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
    let const.tap_r = v(vref_r)[0]
    let const.tap_f = v(vref_f)[0]
    setplot const
    destroy all
    let bursts = bursts + 1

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

  * A flip point must lie between a level decided low and one decided high.
  if low_seen_r * high_seen_r * low_seen_f * high_seen_f eq 0
    echo "a flip point lies outside the search range"
    let failed = 1
  end
  let flip_r = centre + (low_r + high_r) / 2
  let flip_f = centre + (low_f + high_f) / 2

  if stage eq 0
    * offset before training, against the mid-code tap at the slicer's input
    let offset_r = flip_r - tap_r
    let offset_f = flip_f - tap_f

    * VREF TRAINING
    * Decisions at the idle level from the mid code, steps of 8 in the direction that they ask for
    * until they change, then steps of 1 from the last code before the change. The trained code is
    * the lowest code that decides the idle level low.
    let phase_r = 0
    let phase_f = 0
    let turns = 0
    while phase_r + phase_f lt 6
      foreach b 0 1 2 3 4 5
        alter vvref_rise$b dc = supply * (floor(code_r / 2^$b) - 2 * floor(code_r / 2^($b + 1)))
        alter vvref_fall$b dc = supply * (floor(code_f / 2^$b) - 2 * floor(code_f / 2^($b + 1)))
      end
      alter vpad_base dc = idle
      alter @vpad_step[pulse] = [ 0 0 350p 20p 20p 480p 1n ]
      tran 2p 2.45n 0 50p
      let const.ones_r = 0
      let const.ones_f = 0
      foreach k 0 1
        let sample_r = length(time) * mean(time lt (0.9n + $k * 1n))
        let sample_f = length(time) * mean(time lt (1.4n + $k * 1n))
        let const.ones_r = const.ones_r + (v(q_rise)[sample_r] gt const.half)
        let const.ones_f = const.ones_f + (v(q_fall)[sample_f] gt const.half)
      end
      setplot const
      destroy all
      let bursts = bursts + 1

      * rise slicer
      let high = ones_r ge 1
      if phase_r eq 0
        let first_r = high
        let direction_r = 2 * high - 1
        let before_r = code_r
        let code_r = code_r + 8 * direction_r
        let phase_r = 1
      else
        if phase_r eq 1
          if high eq first_r
            let before_r = code_r
            let code_r = code_r + 8 * direction_r
          else
            let changed_r = code_r
            let code_r = before_r + direction_r
            let phase_r = 2
          end
        else
          if phase_r eq 2
            if high eq first_r
              let before_r = code_r
              let code_r = code_r + direction_r
              * the coarse step has already decided this code
              if code_r eq changed_r
                let phase_r = 4
              end
            else
              let phase_r = 4
            end
          end
        end
      end
      if phase_r eq 4
        let code_r = code_r + (direction_r lt 0)
        let phase_r = 3
      end

      * fall slicer
      let high = ones_f ge 1
      if phase_f eq 0
        let first_f = high
        let direction_f = 2 * high - 1
        let before_f = code_f
        let code_f = code_f + 8 * direction_f
        let phase_f = 1
      else
        if phase_f eq 1
          if high eq first_f
            let before_f = code_f
            let code_f = code_f + 8 * direction_f
          else
            let changed_f = code_f
            let code_f = before_f + direction_f
            let phase_f = 2
          end
        else
          if phase_f eq 2
            if high eq first_f
              let before_f = code_f
              let code_f = code_f + direction_f
              if code_f eq changed_f
                let phase_f = 4
              end
            else
              let phase_f = 4
            end
          end
        end
      end
      if phase_f eq 4
        let code_f = code_f + (direction_f lt 0)
        let phase_f = 3
      end

      * the ladder ends, and a bound on the bursts
      if (code_r lt 0) + (code_r gt 63) + (code_f lt 0) + (code_f gt 63) gt 0
        echo "training left the ladder"
        let failed = 1
        let phase_r = 3
        let phase_f = 3
        let code_r = mid_code
        let code_f = mid_code
      end
      let turns = turns + 1
      if turns ge 16
        echo "training did not end within 16 bursts"
        let failed = 1
        let phase_r = 3
        let phase_f = 3
      end
    end
  else
    * residual offset, against the idle level that the codes were trained on
    let residual_r = abs(flip_r - idle)
    let residual_f = abs(flip_f - idle)
  end
  let stage = stage + 1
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
