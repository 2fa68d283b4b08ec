Model input, driver pad current against pad voltage at every code and half bit
.include corner.spice
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include netlists/driver.sp

* SUPPLY AND STATIC INPUTS
* Every input comes through 100 ohm from a source that the sweep below alters.
Vdd vdd 0 {vdd}
Vhalf half_s 0 0
Rhalf half_s half 100
Vb0 b0_s 0 0
Rb0 b0_s b0 100
Vb1 b1_s 0 0
Rb1 b1_s b1 100
Vb2 b2_s 0 0
Rb2 b2_s b2 100
Vb3 b3_s 0 0
Rb3 b3_s b3 100
Vhigh high_s 0 {vdd}
Rhigh high_s high 100
Rlow low 0 100
Btemp temp_c 0 v=temper

* PULL-UP WITH d HIGH, PULL-DOWN WITH d LOW
* pu and pd take the same bits and half bit, because in drive mode only the side selected by d
* conducts. Emphasis is off, as in calibration, so every tap segment follows d.
Xup high low low high low low high half half b0 b1 b2 b3 b0 b1 b2 b3 pad_up vdd 0 driver
Vpad_up pad_up sweep 0
Xdown low low low high low low high half half b0 b1 b2 b3 b0 b1 b2 b3 pad_down vdd 0 driver
Vpad_down pad_down sweep 0
Vfraction fraction 0 0
Esweep sweep 0 fraction 0 {vdd}

.option klu
.control
set wr_singlescale
set wr_vecnames
set appendwrite
op > /dev/null

* Loop state in the const plot, because every dc opens a new plot
setplot const
let vsup = op1.v(vdd)
let temp = op1.v(temp_c)
echo "kind = driver" > driver.txt
echo "vdd_v = $&vsup" >> driver.txt
echo "temp_c = $&temp" >> driver.txt
let h = 0
let code = 0
let bit = 0
while h lt 2
  alter vhalf dc = h * vsup
  let const.code = 0
  while code lt 16
    let const.bit = code % 2
    alter vb0 dc = bit * vsup
    let const.bit = floor(code / 2) % 2
    alter vb1 dc = bit * vsup
    let const.bit = floor(code / 4) % 2
    alter vb2 dc = bit * vsup
    let const.bit = floor(code / 8) % 2
    alter vb3 dc = bit * vsup
    dc Vfraction 0 1 0.05
    let pad_v = v(sweep)
    let current_a = i(vpad_up)
    set hs = "$&const.h"
    set cs = "$&const.code"
    echo "table pullup_h{$hs}_c$cs" >> driver.txt
    wrdata driver.txt pad_v current_a
    let current_a = i(vpad_down)
    echo "table pulldown_h{$hs}_c$cs" >> driver.txt
    wrdata driver.txt pad_v current_a
    setplot const
    let const.code = code + 1
  end
  let const.h = h + 1
end
.endc
.end
