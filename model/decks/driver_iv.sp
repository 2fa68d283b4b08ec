Model input, driver pad current against pad voltage at every code and half bit
.include corner.spice
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include netlists/driver.sp

* SUPPLY AND STATIC INPUTS
* Every input comes through 100 ohm. The half bit and the code bits follow the step source
* (16 * half + code), which the sweep below steps from 0 to 31.
Vdd vdd 0 {vdd}
Vstep step 0 0
Bhalf half_s 0 v = {vdd} * floor((v(step) + 0.5) / 16)
Rhalf half_s half 100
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
Btemp temp_c 0 v=temper

* PULL-UP WITH d HIGH, PULL-DOWN WITH d LOW
* pu and pd take the same bits and half bit, because in drive mode only the side selected by d
* conducts. Emphasis is off, as in calibration, so every tap segment follows d.
Xup high low low high low low half half b0 b1 b2 b3 b0 b1 b2 b3 pad_up vdd 0 driver
Vpad_up pad_up sweep 0
Xdown low low low high low low half half b0 b1 b2 b3 b0 b1 b2 b3 pad_down vdd 0 driver
Vpad_down pad_down sweep 0
Vfraction fraction 0 0
Esweep sweep 0 fraction 0 {vdd}

* A fresh operating point costs about 200 Newton iterations and a pad point about 3, so every
* code is one step of a single nested sweep, which starts from the last code's solution. The
* first operating point goes straight to gmin stepping, because plain iteration fails here.
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
set appendwrite
dc Vfraction 0 1 0.05 Vstep 0 31 1

* TABLES
* 21 pad points a code, the half bit off for the first 16 codes
let points = 21
let vsup = v(vdd)[0]
let temp = v(temp_c)[0]
let pad_fraction = vector(points) / (points - 1)
setscale pad_fraction
echo "kind = driver" > driver.txt
echo "vdd_v = $&vsup" >> driver.txt
echo "temp_c = $&temp" >> driver.txt
let h = 0
while h lt 2
  let code = 0
  while code lt 16
    let first = points * (16 * h + code)
    let last = first + points - 1
    let pad_v = v(sweep)[first, last]
    set hs = "$&h"
    set cs = "$&code"
    let current_a = i(vpad_up)[first, last]
    echo "table pullup_h{$hs}_c$cs" >> driver.txt
    wrdata driver.txt pad_v current_a
    let current_a = i(vpad_down)[first, last]
    echo "table pulldown_h{$hs}_c$cs" >> driver.txt
    wrdata driver.txt pad_v current_a
    let code = code + 1
  end
  let h = h + 1
end
.endc
.end
