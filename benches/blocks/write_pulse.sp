write path pulse response at the last DRAM pin
.include corner.spice
.include latch_mux.sp
.include predriver.sp
.include driver_leg.sp
.include serializer8.sp
.include driver.sp
.include channel/channel.sp
* Write mode and calibrated code of the corner (m = 2 code + 1 in half-LSB units)
.param emphasis_on=0 code=8

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCKS
* ck, ck2 and ck4 rise together at 1 ns as ckb falls, and all enter through 50 ohm.
Vck cks 0 pulse(0 {vdd} 980p 40p 40p 460p 1n)
Vckb ckbs 0 pulse({vdd} 0 980p 40p 40p 460p 1n)
Vck2 ck2s 0 pulse(0 {vdd} 980p 40p 40p 960p 2n)
Vck4 ck4s 0 pulse(0 {vdd} 980p 40p 40p 1960p 4n)
Rck cks ck 50
Rckb ckbs ckb 50
Rck2 ck2s ck2 50
Rck4 ck4s ck4 50

* WRITE DATA
* Two words of zeros, then an isolated one, a step up, an isolated zero and a step down, each
* followed by 23 bits that let the line settle. The first bit leaves the tree at 4.5 ns.
Vw0 w0_src 0 pwl(0 0 9.18e-09 0 9.22e-09 {vdd} 1.318e-08 {vdd}
+ 1.322e-08 0 2.118e-08 0 2.122e-08 {vdd} 3.318e-08 {vdd}
+ 3.322e-08 0 3.718e-08 0 3.722e-08 {vdd} 4.518e-08 {vdd}
+ 4.522e-08 0)
Rw0 w0_src w0 100
Vw1 w1_src 0 pwl(0 0 2.118e-08 0 2.122e-08 {vdd} 4.518e-08 {vdd}
+ 4.522e-08 0)
Rw1 w1_src w1 100
Vw2 w2_src 0 pwl(0 0 2.118e-08 0 2.122e-08 {vdd} 4.518e-08 {vdd}
+ 4.522e-08 0)
Rw2 w2_src w2 100
Vw3 w3_src 0 pwl(0 0 2.118e-08 0 2.122e-08 {vdd} 4.518e-08 {vdd}
+ 4.522e-08 0)
Rw3 w3_src w3 100
Vw4 w4_src 0 pwl(0 0 2.118e-08 0 2.122e-08 {vdd} 4.518e-08 {vdd}
+ 4.522e-08 0)
Rw4 w4_src w4 100
Vw5 w5_src 0 pwl(0 0 2.118e-08 0 2.122e-08 {vdd} 4.518e-08 {vdd}
+ 4.522e-08 0)
Rw5 w5_src w5 100
Vw6 w6_src 0 pwl(0 0 2.118e-08 0 2.122e-08 {vdd} 4.518e-08 {vdd}
+ 4.522e-08 0)
Rw6 w6_src w6 100
Vw7 w7_src 0 pwl(0 0 2.118e-08 0 2.122e-08 {vdd} 4.518e-08 {vdd}
+ 4.522e-08 0)
Rw7 w7_src w7 100

* DRIVER MODE AND CODE
Vdrive drive 0 {vdd}
Vterm term 0 0
Vemphasis emphasis 0 {emphasis_on*vdd}
Vpu_half pu_half 0 {vdd}
Vpd_half pd_half 0 {vdd}
Vpu0 pu0 0 {(code % 2)*vdd}
Vpu1 pu1 0 {(floor(code/2) % 2)*vdd}
Vpu2 pu2 0 {(floor(code/4) % 2)*vdd}
Vpu3 pu3 0 {(floor(code/8) % 2)*vdd}
Vpd0 pd0 0 {(code % 2)*vdd}
Vpd1 pd1 0 {(floor(code/2) % 2)*vdd}
Vpd2 pd2 0 {(floor(code/4) % 2)*vdd}
Vpd3 pd3 0 {(floor(code/8) % 2)*vdd}

* DEVICE UNDER TEST
Xser w0 w1 w2 w3 w4 w5 w6 w7 ck4 ck2 ck ckb q post1 post2 vdd 0 serializer8
Xdrv q post1 post2 drive term emphasis pu_half pd_half pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 dq vdd 0 driver
Cq q 0 5f
Cpost1 post1 0 5f
Cpost2 post2 0 5f

* LOAD
* The idle comparator and slicer inputs stand as 42 fF on the pad.
Cidle dq 0 42f
Xchannel dq dram1 dram2 dram3 dram4 0 chan_long

.tran 2p 63n 0 10p

.control
run > /dev/null
let ui = 0.5e-9
let first = 4.5e-9
let one_start = first + 16 * ui
let up_start = first + 40 * ui
let zero_start = first + 64 * ui
let down_start = first + 88 * ui

* SETTLED LEVELS
meas tran low_v avg v(dram4) from=11.5n to=12.5n > /dev/null
meas tran high_v avg v(dram4) from=35.5n to=36.5n > /dev/null
let swing = high_v - low_v
let low_mv = 1e3 * low_v
let high_mv = 1e3 * high_v
echo "low_level_mv = $&low_mv"
echo "high_level_mv = $&high_mv"

* ISOLATED ONE
* The peak is where the slope changes sign after the pulse has passed a quarter of its swing.
let slope = deriv(v(dram4))
let tpk = 0
let tmid = 0
meas tran tmid when v(dram4)=low_v+swing/4 rise=1 from=one_start > /dev/null
meas tran tpk when slope=0 fall=1 from=tmid > /dev/null
if tpk le tmid or tmid le one_start
  echo "no peak found on the isolated one"
end
let delay_ps = 1e12 * (tpk - one_start)
echo "one_peak_delay_ps = $&delay_ps"
* cursors one UI apart, and the sum of those from 9 to 20 UI
let k = -1
let tail = 0
while k le 20
  let tk = tpk + k * ui
  meas tran vk find v(dram4) at=tk > /dev/null
  let h = 1e3 * (vk - low_v)
  if k le 8
    if k lt 0
      set ks = "m1"
    else
      set ks = "$&k"
    end
    echo "one_cursor_mv_$ks = $&h"
  else
    let tail = tail + h
  end
  let k = k + 1
end
echo "one_tail_mv = $&tail"

* STEP UP AT THE SAME DELAY
let tk = up_start + (tpk - one_start)
meas tran vk find v(dram4) at=tk > /dev/null
let fraction = (vk - low_v) / swing
echo "step_fraction_at_peak = $&fraction"

* ISOLATED ZERO
let tpk = 0
let tmid = 0
meas tran tmid when v(dram4)=high_v-swing/4 fall=1 from=zero_start > /dev/null
meas tran tpk when slope=0 rise=1 from=tmid > /dev/null
if tpk le tmid or tmid le zero_start
  echo "no trough found on the isolated zero"
end
let delay_ps = 1e12 * (tpk - zero_start)
echo "zero_trough_delay_ps = $&delay_ps"
* cursors one UI apart, and the sum of those from 9 to 20 UI
let k = -1
let tail = 0
while k le 20
  let tk = tpk + k * ui
  meas tran vk find v(dram4) at=tk > /dev/null
  let h = 1e3 * (high_v - vk)
  if k le 8
    if k lt 0
      set ks = "m1"
    else
      set ks = "$&k"
    end
    echo "zero_cursor_mv_$ks = $&h"
  else
    let tail = tail + h
  end
  let k = k + 1
end
echo "zero_tail_mv = $&tail"
.endc
.end
