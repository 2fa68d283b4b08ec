write path testbench
.include corner.spice
* Write mode: 0 plain, 1 with the de-emphasis taps
.param emphasis_on=0
.include latch_mux.sp
.include predriver.sp
.include driver_leg.sp
.include serializer8.sp
.include driver.sp

* SUPPLIES
Vdds vdds 0 {vdd}
Vddd vddd 0 {vdd}
Vmid mid 0 {vdd/2}

* CLOCKS
* ck, ck2 and ck4 rise together at 1 ns as ckb falls, and all enter through 100 ohm.
Vck cks 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Vckb ckbs 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
Vck2 ck2s 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
Vck4 ck4s 0 pulse(0 {vdd} 1n 40p 40p 1960p 4n)
Rck cks ck 100
Rckb ckbs ckb 100
Rck2 ck2s ck2 100
Rck4 ck4s ck4 100

* WRITE DATA
* Sixteen bytes of PRBS7 (x^7 + x^6 + 1, seed all ones), w0 sent first. Each word changes 200 ps after a rising ck4 edge.
Vw0 w0s 0 pwl(0 {1*vdd} 5.20n {1*vdd} 5.24n {0*vdd} 9.20n {0*vdd} 9.24n {0*vdd} 
+ 13.20n {0*vdd} 13.24n {0*vdd} 17.20n {0*vdd} 17.24n {1*vdd} 21.20n {1*vdd} 21.24n {0*vdd} 
+ 25.20n {0*vdd} 25.24n {1*vdd} 29.20n {1*vdd} 29.24n {1*vdd} 33.20n {1*vdd} 33.24n {0*vdd} 
+ 37.20n {0*vdd} 37.24n {0*vdd} 41.20n {0*vdd} 41.24n {1*vdd} 45.20n {1*vdd} 45.24n {1*vdd} 
+ 49.20n {1*vdd} 49.24n {1*vdd} 53.20n {1*vdd} 53.24n {0*vdd} 57.20n {0*vdd} 57.24n {1*vdd} 
+ 61.20n {1*vdd} 61.24n {0*vdd})
Vw1 w1s 0 pwl(0 {1*vdd} 5.20n {1*vdd} 5.24n {0*vdd} 9.20n {0*vdd} 9.24n {0*vdd} 
+ 13.20n {0*vdd} 13.24n {1*vdd} 17.20n {1*vdd} 17.24n {1*vdd} 21.20n {1*vdd} 21.24n {1*vdd} 
+ 25.20n {1*vdd} 25.24n {1*vdd} 29.20n {1*vdd} 29.24n {1*vdd} 33.20n {1*vdd} 33.24n {0*vdd} 
+ 37.20n {0*vdd} 37.24n {1*vdd} 41.20n {1*vdd} 41.24n {0*vdd} 45.20n {0*vdd} 45.24n {0*vdd} 
+ 49.20n {0*vdd} 49.24n {0*vdd} 53.20n {0*vdd} 53.24n {0*vdd} 57.20n {0*vdd} 57.24n {1*vdd} 
+ 61.20n {1*vdd} 61.24n {1*vdd})
Vw2 w2s 0 pwl(0 {1*vdd} 5.20n {1*vdd} 5.24n {0*vdd} 9.20n {0*vdd} 9.24n {0*vdd} 
+ 13.20n {0*vdd} 13.24n {0*vdd} 17.20n {0*vdd} 17.24n {1*vdd} 21.20n {1*vdd} 21.24n {0*vdd} 
+ 25.20n {0*vdd} 25.24n {0*vdd} 29.20n {0*vdd} 29.24n {1*vdd} 33.20n {1*vdd} 33.24n {0*vdd} 
+ 37.20n {0*vdd} 37.24n {0*vdd} 41.20n {0*vdd} 41.24n {1*vdd} 45.20n {1*vdd} 45.24n {1*vdd} 
+ 49.20n {1*vdd} 49.24n {0*vdd} 53.20n {0*vdd} 53.24n {1*vdd} 57.20n {1*vdd} 57.24n {1*vdd} 
+ 61.20n {1*vdd} 61.24n {0*vdd})
Vw3 w3s 0 pwl(0 {1*vdd} 5.20n {1*vdd} 5.24n {0*vdd} 9.20n {0*vdd} 9.24n {1*vdd} 
+ 13.20n {1*vdd} 13.24n {1*vdd} 17.20n {1*vdd} 17.24n {0*vdd} 21.20n {0*vdd} 21.24n {1*vdd} 
+ 25.20n {1*vdd} 25.24n {1*vdd} 29.20n {1*vdd} 29.24n {1*vdd} 33.20n {1*vdd} 33.24n {1*vdd} 
+ 37.20n {1*vdd} 37.24n {0*vdd} 41.20n {0*vdd} 41.24n {1*vdd} 45.20n {1*vdd} 45.24n {1*vdd} 
+ 49.20n {1*vdd} 49.24n {0*vdd} 53.20n {0*vdd} 53.24n {0*vdd} 57.20n {0*vdd} 57.24n {0*vdd} 
+ 61.20n {0*vdd} 61.24n {1*vdd})
Vw4 w4s 0 pwl(0 {1*vdd} 5.20n {1*vdd} 5.24n {0*vdd} 9.20n {0*vdd} 9.24n {1*vdd} 
+ 13.20n {1*vdd} 13.24n {0*vdd} 17.20n {0*vdd} 17.24n {0*vdd} 21.20n {0*vdd} 21.24n {1*vdd} 
+ 25.20n {1*vdd} 25.24n {0*vdd} 29.20n {0*vdd} 29.24n {1*vdd} 33.20n {1*vdd} 33.24n {1*vdd} 
+ 37.20n {1*vdd} 37.24n {1*vdd} 41.20n {1*vdd} 41.24n {0*vdd} 45.20n {0*vdd} 45.24n {1*vdd} 
+ 49.20n {1*vdd} 49.24n {1*vdd} 53.20n {1*vdd} 53.24n {1*vdd} 57.20n {1*vdd} 57.24n {0*vdd} 
+ 61.20n {0*vdd} 61.24n {0*vdd})
Vw5 w5s 0 pwl(0 {1*vdd} 5.20n {1*vdd} 5.24n {1*vdd} 9.20n {1*vdd} 9.24n {0*vdd} 
+ 13.20n {0*vdd} 13.24n {0*vdd} 17.20n {0*vdd} 17.24n {1*vdd} 21.20n {1*vdd} 21.24n {0*vdd} 
+ 25.20n {0*vdd} 25.24n {1*vdd} 29.20n {1*vdd} 29.24n {0*vdd} 33.20n {0*vdd} 33.24n {1*vdd} 
+ 37.20n {1*vdd} 37.24n {0*vdd} 41.20n {0*vdd} 41.24n {1*vdd} 45.20n {1*vdd} 45.24n {1*vdd} 
+ 49.20n {1*vdd} 49.24n {1*vdd} 53.20n {1*vdd} 53.24n {1*vdd} 57.20n {1*vdd} 57.24n {1*vdd} 
+ 61.20n {1*vdd} 61.24n {1*vdd})
Vw6 w6s 0 pwl(0 {1*vdd} 5.20n {1*vdd} 5.24n {0*vdd} 9.20n {0*vdd} 9.24n {0*vdd} 
+ 13.20n {0*vdd} 13.24n {0*vdd} 17.20n {0*vdd} 17.24n {0*vdd} 21.20n {0*vdd} 21.24n {0*vdd} 
+ 25.20n {0*vdd} 25.24n {0*vdd} 29.20n {0*vdd} 29.24n {1*vdd} 33.20n {1*vdd} 33.24n {0*vdd} 
+ 37.20n {0*vdd} 37.24n {0*vdd} 41.20n {0*vdd} 41.24n {0*vdd} 45.20n {0*vdd} 45.24n {0*vdd} 
+ 49.20n {0*vdd} 49.24n {0*vdd} 53.20n {0*vdd} 53.24n {1*vdd} 57.20n {1*vdd} 57.24n {1*vdd} 
+ 61.20n {1*vdd} 61.24n {0*vdd})
Vw7 w7s 0 pwl(0 {0*vdd} 5.20n {0*vdd} 5.24n {0*vdd} 9.20n {0*vdd} 9.24n {0*vdd} 
+ 13.20n {0*vdd} 13.24n {1*vdd} 17.20n {1*vdd} 17.24n {0*vdd} 21.20n {0*vdd} 21.24n {1*vdd} 
+ 25.20n {1*vdd} 25.24n {0*vdd} 29.20n {0*vdd} 29.24n {0*vdd} 33.20n {0*vdd} 33.24n {0*vdd} 
+ 37.20n {0*vdd} 37.24n {1*vdd} 41.20n {1*vdd} 41.24n {1*vdd} 45.20n {1*vdd} 45.24n {1*vdd} 
+ 49.20n {1*vdd} 49.24n {1*vdd} 53.20n {1*vdd} 53.24n {0*vdd} 57.20n {0*vdd} 57.24n {0*vdd} 
+ 61.20n {0*vdd} 61.24n {1*vdd})
Rw0 w0s w0 100
Rw1 w1s w1 100
Rw2 w2s w2 100
Rw3 w3s w3 100
Rw4 w4s w4 100
Rw5 w5s w5 100
Rw6 w6s w6 100
Rw7 w7s w7 100

* DRIVER MODE AND CODE 15
* Every leg of the mode switches, so each predriver edge can be measured.
Vdrive drive 0 {vdd}
Vemphasis emphasis 0 {emphasis_on*vdd}
Vterm term 0 0
Vpu_half pu_half 0 {vdd}
Vpd_half pd_half 0 {vdd}
Vpu0 pu0 0 {vdd}
Vpd0 pd0 0 {vdd}
Vpu1 pu1 0 {vdd}
Vpd1 pd1 0 {vdd}
Vpu2 pu2 0 {vdd}
Vpd2 pd2 0 {vdd}
Vpu3 pu3 0 {vdd}
Vpd3 pd3 0 {vdd}

* DEVICE UNDER TEST
Xser w0 w1 w2 w3 w4 w5 w6 w7 ck4 ck2 ck ckb q post1 post2 vdds 0 serializer8
Xdrv q post1 post2 drive term emphasis pu_half pd_half pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad vddd 0 driver

* PAD LOAD
Cpad pad 0 200f
Rterm pad mid 50

.tran 2p 69.5n 0 5p

.control
run > /dev/null
let vh = v(vdds)[0]/2
let v20 = 0.2*v(vdds)[0]
let v80 = 0.8*v(vdds)[0]
let tstart = 4.5e-9
let tstop = 68.5e-9

* CLOCK-TO-OUT OF THE 1 GHZ CELL
* Odd edges counted from tstart are falling ck edges.
let nr = 0
let nf = 0
let sr = 0
let sf = 0
let tmin = 1
let tmax = 0
let j = 1
while j le 128
  let te = tstart + (j - 1) * 0.5e-9 - 0.2e-9
  meas tran tck when v(ck)=vh td=te cross=1 > /dev/null
  meas tran tq when v(q)=vh td=tck cross=1 > /dev/null
  let dt = tq - tck
  if dt lt 0.35e-9
    if j % 2 = 1
      let nf = nf + 1
      let sf = sf + dt
    else
      let nr = nr + 1
      let sr = sr + dt
    end
    if dt lt tmin
      let tmin = dt
    end
    if dt gt tmax
      let tmax = dt
    end
  end
  let j = j + 1
end
let tcq_rise = 1e12 * sr / nr
let tcq_fall = 1e12 * sf / nf
let dcd = abs(tcq_rise - tcq_fall)
let tcq_min = 1e12 * tmin
let tcq_max = 1e12 * tmax
echo "tcq_after_rise_ps = $&tcq_rise"
echo "tcq_after_fall_ps = $&tcq_fall"
echo "tcq_min_ps = $&tcq_min"
echo "tcq_max_ps = $&tcq_max"
echo "dcd_ps = $&dcd"

* CLOCK-TO-OUT OF THE TAP CELLS
* A failed meas keeps its old value, so tp is cleared first and a negative dt is dropped.
let tcq_q = 1e12 * (sr + sf) / (nr + nf)
foreach tap post1 post2
  let n = 0
  let st = 0
  let j = 1
  while j le 128
    let te = tstart + (j - 1) * 0.5e-9 - 0.2e-9
    meas tran tck when v(ck)=vh td=te cross=1 > /dev/null
    let tp = 0
    meas tran tp when v($tap)=vh td=tck cross=1 > /dev/null
    let dt = tp - tck
    if dt gt 0 and dt lt 0.35e-9
      let n = n + 1
      let st = st + dt
    end
    let j = j + 1
  end
  let skew = 1e12 * st / n - tcq_q
  echo "skew_ps_$tap = $&skew"
end

* LEG GATE EDGES, 20 TO 80 PERCENT
let emin = 1e3
let emax = 0
if v(emphasis)[0] gt vh
  set gates = ( pgm ngm pgb1 ngb1 pgb2 ngb2 pgh ngh pg1 ng1 pg2 ng2 pg4 ng4 pg8 ng8 )
else
  set gates = ( pgm ngm pga1 nga1 pga2 nga2 pgh ngh pg1 ng1 pg2 ng2 pg4 ng4 pg8 ng8 )
end
foreach gate $gates
  let r1 = 0
  let r2 = 0
  let f1 = 0
  let f2 = 0
  meas tran r1 when v(xdrv.$gate)=v20 td=tstart rise=2 > /dev/null
  meas tran r2 when v(xdrv.$gate)=v80 td=r1 rise=1 > /dev/null
  meas tran f1 when v(xdrv.$gate)=v80 td=tstart fall=2 > /dev/null
  meas tran f2 when v(xdrv.$gate)=v20 td=f1 fall=1 > /dev/null
  let er = 1e12 * (r2 - r1)
  let ef = 1e12 * (f2 - f1)
  if r1 = 0 or r2 = 0 or f1 = 0 or f2 = 0
    echo "no edge found on $gate"
  end
  echo "rise_ps_$gate = $&er"
  echo "fall_ps_$gate = $&ef"
  if er lt emin
    let emin = er
  end
  if ef lt emin
    let emin = ef
  end
  if er gt emax
    let emax = er
  end
  if ef gt emax
    let emax = ef
  end
end
echo "gate_edge_min_ps = $&emin"
echo "gate_edge_max_ps = $&emax"

* PAD LATENCY FROM A KNOWN TRANSITION
let tref = tstart + 6 * 0.5e-9
meas tran tpad when v(pad)=vh td=tref cross=1 > /dev/null
let lat = tpad - tstart - 7 * 0.5e-9
let lat_ps = 1e12 * lat
echo "pad_latency_ps = $&lat_ps"

* BIT ORDER CHECK AT MID-BIT
* Comparisons are written as gt and lt, because a bare > on a let line redirects its output.
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
let wrong = 0
let tap_wrong = 0
let hmin = 10
let lmax = -10
let k = 0
while k lt 128
  let ts = tstart + lat + (k + 0.5) * 0.5e-9
  meas tran vs find v(pad) at=ts > /dev/null
  let got = vs gt vh
  if got ne pattern[k]
    let wrong = wrong + 1
  end
  * A tap inverter is a cell with the data on its clock pin, so it holds its power-up state until
  * the data has moved both ways. The taps are compared from the third word on.
  if k ge 16
    let tsq = tstart + (k + 0.5) * 0.5e-9 + 1e-12 * tcq_q
    meas tran vs1 find v(post1) at=tsq > /dev/null
    meas tran vs2 find v(post2) at=tsq > /dev/null
    if (vs1 gt vh) eq pattern[k - 1]
      let tap_wrong = tap_wrong + 1
    end
    if (vs2 gt vh) eq pattern[k - 2]
      let tap_wrong = tap_wrong + 1
    end
  end
  if pattern[k] gt 0.5
    if vs lt hmin
      let hmin = vs
    end
  else
    if vs gt lmax
      let lmax = vs
    end
  end
  let k = k + 1
end
echo "wrong_bits = $&wrong"
echo "tap_wrong_bits = $&tap_wrong"
echo "pad_high_min_v = $&hmin"
echo "pad_low_max_v = $&lmax"

* ENERGY PER BIT
let t1 = tstart + lat
let t2 = t1 + 128 * 0.5e-9
meas tran qs integ i(vdds) from=t1 to=t2 > /dev/null
meas tran qd integ i(vddd) from=t1 to=t2 > /dev/null
let es = -1e12 * qs * v(vdds)[0] / 128
let ed = -1e12 * qd * v(vddd)[0] / 128
let et = es + ed
echo "energy_serializer_pj = $&es"
echo "energy_driver_pj = $&ed"
echo "energy_per_bit_pj = $&et"
.endc
.end
