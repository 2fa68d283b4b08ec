Model input, leg gate levels of the terminating pad driver at a setting
.include corner.spice
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include netlists/driver.sp

* SUPPLY AND STATIC INPUTS
* As in the read deck: drive low, term high, data low, emphasis off, the setting on both sides
Vdd vdd 0 {vdd}
Rdrive drive 0 100
Vterm term_s 0 {vdd}
Rterm term_s term 100
Rd d 0 100
Remphasis emphasis 0 100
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

* DRIVER
* The pad sits at vdd/2 behind 50 ohm. The gate levels do not depend on it.
Xterm d d d drive term emphasis half half b0 b1 b2 b3 b0 b1 b2 b3 pad vdd 0 driver
Vpad pad_s 0 {vdd/2}
Rpad pad_s pad 50

.csparam vsup = {vdd}
.option noopiter
.control
if $?setting = 0
  set setting = 13
end
setplot const
let code = floor($setting / 2)
let bit = code % 2
alter vb0 dc = bit * vsup
let bit = floor(code / 2) % 2
alter vb1 dc = bit * vsup
let bit = floor(code / 4) % 2
alter vb2 dc = bit * vsup
let bit = floor(code / 8) % 2
alter vb3 dc = bit * vsup
alter vhalf dc = ($setting % 2) * vsup
op > /dev/null

* Every node, one "name = volts" line each
set width = 200
print all > term_levels.txt
.endc
.end
