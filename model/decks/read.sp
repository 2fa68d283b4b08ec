Model input, read edge responses at the slicer input
.include corner.spice
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include netlists/driver.sp
.include channel/channel.sp

* CHANNELS
* Both channels unless model.sh sets one of them to 0 in its copy of the deck
.param long = 1 short = 1
.csparam long = {long}
.csparam short = {short}
.csparam vsup = {vdd}

* SUPPLY AND STATIC INPUTS
* The pad driver terminates: drive low, term high, data low.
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
Btemp temp_c 0 v=temper

* DRAM DRIVER
* Enabled driving low at 1 ns, rising at 11 ns, falling at 21 ns, released at 31 ns
* (50% points), 150 ps edges into 40 ohm, as the channel's read driver.
Vdram dram_s 0 pwl(0 0 10.925n 0 11.075n {vdd} 20.925n {vdd} 21.075n 0)
Venable enable 0 pwl(0 0 0.975n 0 1.025n 1 30.975n 1 31.025n 0)
.model dram_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e9

* LONG CHANNEL, LAST LOAD DRIVING
.if (long == 1)
Xlong d d d drive term emphasis half half b0 b1 b2 b3 b0 b1 b2 b3 pad_long vdd 0 driver
Cread_long pad_long 0 42f $ slicers, route and the comparator's idle input
Xlong_channel pad_long dram1 dram2 dram3 dram4 0 chan_long
Xlong_dram long_pin dram_s dram_driver
Slong long_pin dram4 enable 0 dram_switch
.endif

* SHORT CHANNEL
.if (short == 1)
Xshort d d d drive term emphasis half half b0 b1 b2 b3 b0 b1 b2 b3 pad_short vdd 0 driver
Cread_short pad_short 0 42f
Xshort_channel pad_short dram_short 0 chan_short
Xshort_dram short_pin dram_s dram_driver
Sshort short_pin dram_short enable 0 dram_switch
.endif

* The operating point goes straight to gmin stepping, which plain iteration ends in anyway.
.option noopiter
.control
set wr_singlescale
set wr_vecnames
set appendwrite
if $?setting = 0
  set setting = 13
end
setplot const
let code = floor($setting / 2)
let half = $setting % 2
let bit = code % 2
alter vb0 dc = bit * vsup
let bit = floor(code / 2) % 2
alter vb1 dc = bit * vsup
let bit = floor(code / 4) % 2
alter vb2 dc = bit * vsup
let bit = floor(code / 8) % 2
alter vb3 dc = bit * vsup
alter vhalf dc = half * vsup
tran 5p 41n 0 10p
* A uniform grid, because the raw steps may repeat the last time point
linearize
let temp = v(temp_c)[0]
set channels = ( )
if long
  set channels = ( $channels long )
end
if short
  set channels = ( $channels short )
end
foreach file $channels
  echo "kind = read" > read_{$file}.txt
  echo "channel = $file" >> read_{$file}.txt
  echo "vdd_v = $&vsup" >> read_{$file}.txt
  echo "temp_c = $&temp" >> read_{$file}.txt
  echo "ui_s = 500e-12" >> read_{$file}.txt
  echo "term_pu = $setting" >> read_{$file}.txt
  echo "term_pd = $setting" >> read_{$file}.txt
  echo "enable_time_s = 1e-9" >> read_{$file}.txt
  echo "rise_time_s = 11e-9" >> read_{$file}.txt
  echo "fall_time_s = 21e-9" >> read_{$file}.txt
  echo "release_time_s = 31e-9" >> read_{$file}.txt
  echo "table response" >> read_{$file}.txt
  let pad_v = v(pad_{$file})
  wrdata read_{$file}.txt pad_v
end
.endc
.end
