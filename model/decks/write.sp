Model input, write edge responses at the last DRAM pin
.include corner.spice
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include netlists/driver.sp
.include channel/channel.sp

* SUPPLY AND STATIC INPUTS
Vdd vdd 0 {vdd}
Vdrive drive_s 0 {vdd}
Rdrive drive_s drive 100
Rterm term 0 100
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
Btemp temp_c 0 v=temper

* DATA
* One rising edge at 2 ns and one falling edge at 14 ns (50% points), 40 ps ramps through 100 ohm
Vd d_s 0 pwl(0 0 1.98n 0 2.02n {vdd} 13.98n {vdd} 14.02n 0)
Rd d_s d 100

* DRIVERS AND CHANNELS
* The pads carry the comparator's idle input (27 fF) and the read side (15 fF), as in the lane write.
Xlong d drive term half b0 b1 b2 b3 b0 b1 b2 b3 pad_long vdd 0 driver
Cidle_long pad_long 0 42f
Xlong_channel pad_long dram1 dram2 dram3 dram4 0 chan_long
Xshort d drive term half b0 b1 b2 b3 b0 b1 b2 b3 pad_short vdd 0 driver
Cidle_short pad_short 0 42f
Xshort_channel pad_short dram_short 0 chan_short

.control
set wr_singlescale
set wr_vecnames
set appendwrite
if $?settings = 0
  set settings = 13
end
op > /dev/null
setplot const
let vsup = op1.v(vdd)
let temp = op1.v(temp_c)
let code = 0
let half = 0
let bit = 0
foreach file long short
  echo "kind = write" > write_{$file}.txt
  echo "channel = $file" >> write_{$file}.txt
  echo "vdd_v = $&vsup" >> write_{$file}.txt
  echo "temp_c = $&temp" >> write_{$file}.txt
  echo "ui_s = 500e-12" >> write_{$file}.txt
  echo "rise_time_s = 2e-9" >> write_{$file}.txt
  echo "fall_time_s = 14e-9" >> write_{$file}.txt
end

* One transient a setting, in half-LSB units (legs m/2, half segment m%2)
foreach m $settings
  let const.code = floor($m / 2)
  let const.half = $m % 2
  alter vhalf dc = half * vsup
  let const.bit = code % 2
  alter vb0 dc = bit * vsup
  let const.bit = floor(code / 2) % 2
  alter vb1 dc = bit * vsup
  let const.bit = floor(code / 4) % 2
  alter vb2 dc = bit * vsup
  let const.bit = floor(code / 8) % 2
  alter vb3 dc = bit * vsup
  tran 5p 26n 0 10p
  linearize v(dram4) v(dram_short)
  let pin_v = v(dram4)
  echo "table pu{$m}_pd$m" >> write_long.txt
  wrdata write_long.txt pin_v
  let pin_v = v(dram_short)
  echo "table pu{$m}_pd$m" >> write_short.txt
  wrdata write_short.txt pin_v
  setplot const
end
.endc
.end
