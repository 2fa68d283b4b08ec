Model input, write edge responses at the last DRAM pin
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
Vdd vdd 0 {vdd}
Vdrive drive_s 0 {vdd}
Rdrive drive_s drive 100
Rterm term 0 100
Btemp temp_c 0 v=temper

* CODE SOURCES
* One set a channel, altered below from -D long_pu, long_pd, short_pu, short_pd (half-LSB units).
Vlh lh_s 0 0
Rlh lh_s long_pu_half 100
Vl0 l0_s 0 0
Rl0 l0_s long_pu0 100
Vl1 l1_s 0 0
Rl1 l1_s long_pu1 100
Vl2 l2_s 0 0
Rl2 l2_s long_pu2 100
Vl3 l3_s 0 0
Rl3 l3_s long_pu3 100
Vmh mh_s 0 0
Rmh mh_s long_pd_half 100
Vm0 m0_s 0 0
Rm0 m0_s long_pd0 100
Vm1 m1_s 0 0
Rm1 m1_s long_pd1 100
Vm2 m2_s 0 0
Rm2 m2_s long_pd2 100
Vm3 m3_s 0 0
Rm3 m3_s long_pd3 100
Vsh sh_s 0 0
Rsh sh_s short_pu_half 100
Vs0 s0_s 0 0
Rs0 s0_s short_pu0 100
Vs1 s1_s 0 0
Rs1 s1_s short_pu1 100
Vs2 s2_s 0 0
Rs2 s2_s short_pu2 100
Vs3 s3_s 0 0
Rs3 s3_s short_pu3 100
Vth th_s 0 0
Rth th_s short_pd_half 100
Vt0 t0_s 0 0
Rt0 t0_s short_pd0 100
Vt1 t1_s 0 0
Rt1 t1_s short_pd1 100
Vt2 t2_s 0 0
Rt2 t2_s short_pd2 100
Vt3 t3_s 0 0
Rt3 t3_s short_pd3 100

* WRITE MODES
* The long channel is written with the de-emphasis taps, the short one without.
Vemphasis_on on_s 0 {vdd}
Ron on_s emphasis_on 100
Roff emphasis_off 0 100

* DATA AND TAPS
* One rising edge at 2 ns and one falling edge at 14 ns (50% points), 40 ps ramps through 100 ohm.
* post1 and post2 carry the complement of the data one and two UI later, so each response is that
* of a data change with its taps.
Vd d_s 0 pwl(0 0 1.98n 0 2.02n {vdd} 13.98n {vdd} 14.02n 0)
Vpost1 post1_s 0 pwl(0 {vdd} 2.48n {vdd} 2.52n 0 14.48n 0 14.52n {vdd})
Vpost2 post2_s 0 pwl(0 {vdd} 2.98n {vdd} 3.02n 0 14.98n 0 15.02n {vdd})

* DRIVERS AND CHANNELS
* The pads carry the comparator's idle input (27 fF) and the read side (15 fF), as in the lane write.
* Each driver takes the data and taps through its own 100 ohm, so that its edges do not depend on
* whether the other channel is in the run.
.if (long == 1)
Rd_long d_s d_long 100
Rpost1_long post1_s post1_long 100
Rpost2_long post2_s post2_long 100
Xlong d_long post1_long post2_long drive term emphasis_on long_pu_half long_pd_half long_pu0 long_pu1 long_pu2
+ long_pu3 long_pd0 long_pd1 long_pd2 long_pd3 pad_long vdd 0 driver
Cidle_long pad_long 0 42f
Xlong_channel pad_long dram1 dram2 dram3 dram4 0 chan_long
.endif
.if (short == 1)
Rd_short d_s d_short 100
Rpost1_short post1_s post1_short 100
Rpost2_short post2_s post2_short 100
Xshort d_short post1_short post2_short drive term emphasis_off short_pu_half short_pd_half short_pu0 short_pu1 short_pu2
+ short_pu3 short_pd0 short_pd1 short_pd2 short_pd3 pad_short vdd 0 driver
Cidle_short pad_short 0 42f
Xshort_channel pad_short dram_short 0 chan_short
.endif

* The operating point goes straight to gmin stepping, which plain iteration ends in anyway.
.option noopiter
.control
set wr_singlescale
set wr_vecnames
set appendwrite
if $?long_pu = 0
  set long_pu = 13
end
if $?long_pd = 0
  set long_pd = $long_pu
end
if $?short_pu = 0
  set short_pu = $long_pu
end
if $?short_pd = 0
  set short_pd = $short_pu
end
setplot const

* CODES
* Legs m/2 and half segment m%2 of each setting m
let m = $long_pu
alter vlh dc = (m % 2) * vsup
alter vl0 dc = (floor(m / 2) % 2) * vsup
alter vl1 dc = (floor(m / 4) % 2) * vsup
alter vl2 dc = (floor(m / 8) % 2) * vsup
alter vl3 dc = (floor(m / 16) % 2) * vsup
let m = $long_pd
alter vmh dc = (m % 2) * vsup
alter vm0 dc = (floor(m / 2) % 2) * vsup
alter vm1 dc = (floor(m / 4) % 2) * vsup
alter vm2 dc = (floor(m / 8) % 2) * vsup
alter vm3 dc = (floor(m / 16) % 2) * vsup
let m = $short_pu
alter vsh dc = (m % 2) * vsup
alter vs0 dc = (floor(m / 2) % 2) * vsup
alter vs1 dc = (floor(m / 4) % 2) * vsup
alter vs2 dc = (floor(m / 8) % 2) * vsup
alter vs3 dc = (floor(m / 16) % 2) * vsup
let m = $short_pd
alter vth dc = (m % 2) * vsup
alter vt0 dc = (floor(m / 2) % 2) * vsup
alter vt1 dc = (floor(m / 4) % 2) * vsup
alter vt2 dc = (floor(m / 8) % 2) * vsup
alter vt3 dc = (floor(m / 16) % 2) * vsup

* A 40 ps step bound moves the pin by at most 3.4 mV against 20 ps (slow, long channel).
tran 5p 26n 0 40p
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
  echo "kind = write" > write_{$file}.txt
  echo "channel = $file" >> write_{$file}.txt
end
if long
  echo "emphasis = 1" >> write_long.txt
end
if short
  echo "emphasis = 0" >> write_short.txt
end
foreach file $channels
  echo "vdd_v = $&const.vsup" >> write_{$file}.txt
  echo "temp_c = $&temp" >> write_{$file}.txt
  echo "ui_s = 500e-12" >> write_{$file}.txt
  echo "rise_time_s = 2e-9" >> write_{$file}.txt
  echo "fall_time_s = 14e-9" >> write_{$file}.txt
end
if long
  let pin_v = v(dram4)
  echo "table pu{$long_pu}_pd$long_pd" >> write_long.txt
  wrdata write_long.txt pin_v
end
if short
  let pin_v = v(dram_short)
  echo "table pu{$short_pu}_pd$short_pd" >> write_short.txt
  wrdata write_short.txt pin_v
end
.endc
.end
