Driver code range against the specification's target range
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include netlists/driver.sp

* SUPPLY AND STATIC INPUTS
* Every input comes through 100 ohm. The code bits follow the step source, which the sweep below
* steps from 0 to 15. The half segments and emphasis are off, as on a calibration edge.
Vdd vdd 0 {vdd}
Vstep step 0 0
Bb0 b0_s 0 v = {vdd} * (floor(v(step) + 0.5) - 2 * floor((v(step) + 0.5) / 2))
Rb0 b0_s b0 100
Bb1 b1_s 0 v = {vdd} * (floor((v(step) + 0.5) / 2) - 2 * floor((v(step) + 0.5) / 4))
Rb1 b1_s b1 100
Bb2 b2_s 0 v = {vdd} * (floor((v(step) + 0.5) / 4) - 2 * floor((v(step) + 0.5) / 8))
Rb2 b2_s b2 100
Bb3 b3_s 0 v = {vdd} * (floor((v(step) + 0.5) / 8) - 2 * floor((v(step) + 0.5) / 16))
Rb3 b3_s b3 100
Vhigh high_s 0 {vdd}
Rhigh high_s high 100
Rlow low 0 100

* PULL-UP WITH d HIGH, PULL-DOWN WITH d LOW, PADS AT VDD/2
Xup high low low high low low low low b0 b1 b2 b3 b0 b1 b2 b3 pad_up vdd 0 driver
Vpad_up pad_up 0 {vdd/2}
Xdown low low low high low low low low b0 b1 b2 b3 b0 b1 b2 b3 pad_down vdd 0 driver
Vpad_down pad_down 0 {vdd/2}

* Plain iteration fails on the first operating point, and every later code starts from the last.
.option klu noopiter
.control
dc Vstep 0 15 1
let vsup = v(vdd)[0]
let g_pullup = abs(i(vpad_up)) / (vsup - v(pad_up))
let g_pulldown = abs(i(vpad_down)) / v(pad_down)

* TARGET RANGE
* The union of the short and long channels' targets
let g_weak = 1 / 53
let g_strong = 1 / 42.3
let margin = 15

* CODES AT THE ENDS OF THE TARGET RANGE
* The weak end is the first crossing of 53 ohm from code 0 and the strong end the last crossing of
* 42.3 ohm below code 15, each interpolated in conductance, so that a step that loses strength
* counts against the range. Beyond the code range the side's mean step extrapolates.
foreach side pullup pulldown
  let g = g_$side
  let step_mean = (g[15] - g[0]) / 15
  if step_mean le 0
    let step_mean = 1e-12
  end

  if g[0] ge g_weak
    let code_weak = (g_weak - g[0]) / step_mean
  else
    let code_weak = 15 + (g_weak - g[15]) / step_mean
    let k = 15
    while k ge 1
      if g[k] ge g_weak
        if g[k - 1] lt g_weak
          let code_weak = k - 1 + (g_weak - g[k - 1]) / (g[k] - g[k - 1])
        end
      end
      let k = k - 1
    end
  end

  if g[15] le g_strong
    let code_strong = 15 + (g_strong - g[15]) / step_mean
  else
    let code_strong = (g_strong - g[0]) / step_mean
    let k = 0
    while k le 14
      if g[k] lt g_strong
        if g[k + 1] ge g_strong
          let code_strong = k + (g_strong - g[k]) / (g[k + 1] - g[k])
        end
      end
      let k = k + 1
    end
  end

  let z_code0 = 1 / g[0]
  let z_code15 = 1 / g[15]
  let step_ms = 1000 * step_mean
  echo "z_code0_ohm_$side = $&z_code0"
  echo "z_code15_ohm_$side = $&z_code15"
  echo "step_ms_$side = $&step_ms"
  echo "code_weak_$side = $&code_weak"
  echo "code_strong_$side = $&code_strong"
  if code_weak lt margin
    let margin = code_weak
  end
  if 15 - code_strong lt margin
    let margin = 15 - code_strong
  end
end
echo "code_margin = $&margin"
.endc
.end
