write driver impedance
.include corner.spice
.include predriver.sp
.include driver_leg.sp
.include driver.sp

* SUPPLIES AND PAD
Vdd vdd 0 {vdd}
Vpad pad 0 {vdd/2}

* DRIVER INPUTS
* Static levels, changed by the sweep below.
Vd ds 0 {vdd}
Rd ds d 100
Vdrive drive 0 {vdd}
Vterm term 0 0
Vemphasis emphasis 0 0
Vpost1 post1 0 0
Vpost2 post2 0 0
Vpuh pu_half 0 0
Vpdh pd_half 0 0
Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0

Xdrv d post1 post2 drive term emphasis pu_half pd_half pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad vdd 0 driver

.control
* Loop state lives in the const plot, because every op opens a new plot.
* Vectors are created there first and updated as const.NAME from the op plots.
op > /dev/null
setplot const
let vsup = op1.v(vdd)
let vp = op1.v(pad)
let m = 0
let code = 0
let bh = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let up = 0
let dn = 0
let gup = 0
let gdn = 0
let gup1 = 0
let gdn1 = 0
let gup2 = 0
let gdn2 = 0
let err_up = 0
let err_dn = 0
let worst_up = 0
let worst_dn = 0
let share_up = 0
let share_dn = 0
let gnohalf_pu = 0
let gnohalf_pd = 0
let gon_pu = 0
let gon_pd = 0
let gmax_pu = 0
let gmax_pd = 0
let ia = 0
let ib = 0
let iu = 0
let tu = 0
let td = 0
let tz = 0

* DRIVE, HALF-LSB UNITS M = 0 TO 31
* Legs take m/2 rounded down and the half segment the remainder, on both sides.
while m lt 32
  let const.code = floor(m / 2)
  let const.bh = m % 2
  let const.b0 = code % 2
  let const.b1 = floor(code / 2) % 2
  let const.b2 = floor(code / 4) % 2
  let const.b3 = floor(code / 8) % 2
  alter vpuh dc = bh * vsup
  alter vpdh dc = bh * vsup
  alter vpu0 dc = b0 * vsup
  alter vpu1 dc = b1 * vsup
  alter vpu2 dc = b2 * vsup
  alter vpu3 dc = b3 * vsup
  alter vpd0 dc = b0 * vsup
  alter vpd1 dc = b1 * vsup
  alter vpd2 dc = b2 * vsup
  alter vpd3 dc = b3 * vsup

  * pull-up with data high
  alter vd dc = vsup
  op > /dev/null
  let const.up = (vsup - vp) / abs(i(vpad))
  if m = 31
    let const.share_up = (v(xdrv.xl1.drp) - vp) / (vsup - vp)
  end

  * pull-down with data low
  alter vd dc = 0
  op > /dev/null
  let const.dn = vp / abs(i(vpad))
  if m = 31
    let const.share_dn = (vp - v(xdrv.xl1.drn)) / vp
  end

  set ms = "$&m"
  echo "z_pu_ohm_m$ms = $&up"
  echo "z_pd_ohm_m$ms = $&dn"

  * placement of the odd step between its even neighbours, in codes
  let const.gup2 = gup1
  let const.gdn2 = gdn1
  let const.gup1 = gup
  let const.gdn1 = gdn
  let const.gup = 1e3 / up
  let const.gdn = 1e3 / dn
  if m ge 2
    if m % 2 = 0
      let const.err_up = (gup1 - (gup + gup2) / 2) / (gup - gup2)
      let const.err_dn = (gdn1 - (gdn + gdn2) / 2) / (gdn - gdn2)
      if abs(err_up) gt abs(worst_up)
        let const.worst_up = err_up
      end
      if abs(err_dn) gt abs(worst_dn)
        let const.worst_dn = err_dn
      end
    end
  end
  if m = 0
    let const.gnohalf_pu = gup
    let const.gnohalf_pd = gdn
  end
  if m = 1
    let const.gon_pu = gup
    let const.gon_pd = gdn
  end
  if m = 31
    let const.gmax_pu = gup
    let const.gmax_pd = gdn
  end
  let const.m = m + 1
end

* TERMINATION AT THE CALIBRATED CODE M
* Both sides on at m/2 in half-LSB units: legs m >> 2 and the half segment (m >> 1) & 1.
* Each side at VDD/2 from the supply and pad currents, and the pair as the small-signal resistance.
alter vdrive dc = 0
alter vterm dc = vsup
let const.m = 2
while m lt 32
  let const.code = floor(m / 2)
  let const.bh = m % 2
  let const.b0 = code % 2
  let const.b1 = floor(code / 2) % 2
  let const.b2 = floor(code / 4) % 2
  let const.b3 = floor(code / 8) % 2
  alter vpuh dc = bh * vsup
  alter vpdh dc = bh * vsup
  alter vpu0 dc = b0 * vsup
  alter vpu1 dc = b1 * vsup
  alter vpu2 dc = b2 * vsup
  alter vpu3 dc = b3 * vsup
  alter vpd0 dc = b0 * vsup
  alter vpd1 dc = b1 * vsup
  alter vpd2 dc = b2 * vsup
  alter vpd3 dc = b3 * vsup
  alter vpad dc = vp
  op > /dev/null
  let const.iu = abs(i(vdd))
  let const.tu = (vsup - vp) / iu
  let const.td = vp / abs(iu + i(vpad))
  alter vpad dc = vp + 0.05
  op > /dev/null
  let const.ia = i(vpad)
  alter vpad dc = vp - 0.05
  op > /dev/null
  let const.ib = i(vpad)
  let const.tz = 0.1 / abs(ia - ib)
  set ms = "$&m"
  echo "z_term_pu_ohm_m$ms = $&tu"
  echo "z_term_pd_ohm_m$ms = $&td"
  echo "z_term_ohm_m$ms = $&tz"
  let const.m = m + 2
end

* OUTPUT RESISTANCE IN BOTH WRITE MODES
* Data high after a run of ones, so the taps pull down while emphasis is on. The small-signal
* resistance at the pad must not depend on the mode.
alter vdrive dc = vsup
alter vterm dc = 0
alter vd dc = vsup
foreach mcal 9 13 17 21
  let const.m = $mcal
  let const.code = floor(m / 2)
  let const.bh = m % 2
  let const.b0 = code % 2
  let const.b1 = floor(code / 2) % 2
  let const.b2 = floor(code / 4) % 2
  let const.b3 = floor(code / 8) % 2
  alter vpuh dc = bh * vsup
  alter vpdh dc = bh * vsup
  alter vpu0 dc = b0 * vsup
  alter vpu1 dc = b1 * vsup
  alter vpu2 dc = b2 * vsup
  alter vpu3 dc = b3 * vsup
  alter vpd0 dc = b0 * vsup
  alter vpd1 dc = b1 * vsup
  alter vpd2 dc = b2 * vsup
  alter vpd3 dc = b3 * vsup
  alter vemphasis dc = 0
  alter vpad dc = vp + 0.05
  op > /dev/null
  let const.ia = i(vpad)
  alter vpad dc = vp - 0.05
  op > /dev/null
  let const.ib = i(vpad)
  let const.tz = 0.1 / abs(ia - ib)
  echo "z_out_plain_ohm_m$mcal = $&tz"
  alter vemphasis dc = vsup
  alter vpad dc = vp + 0.05
  op > /dev/null
  let const.ia = i(vpad)
  alter vpad dc = vp - 0.05
  op > /dev/null
  let const.ib = i(vpad)
  let const.tz = 0.1 / abs(ia - ib)
  echo "z_out_emphasis_ohm_m$mcal = $&tz"
end
alter vemphasis dc = 0

* HIGH IMPEDANCE
alter vdrive dc = 0
alter vterm dc = 0
alter vpad dc = vp
op > /dev/null
let const.ia = 1e9 * abs(i(vpad))
echo "hiz_leak_na = $&ia"

* SUMMARY
let glsb_pu = (gmax_pu - gon_pu) / 15
let glsb_pd = (gmax_pd - gon_pd) / 15
let ghalf_pu = gon_pu - gnohalf_pu
let ghalf_pd = gon_pd - gnohalf_pd
echo "g_on_pu_ms = $&gon_pu"
echo "g_on_pd_ms = $&gon_pd"
echo "g_lsb_pu_ms = $&glsb_pu"
echo "g_lsb_pd_ms = $&glsb_pd"
echo "g_half_pu_ms = $&ghalf_pu"
echo "g_half_pd_ms = $&ghalf_pd"
echo "half_step_error_pu_lsb = $&worst_up"
echo "half_step_error_pd_lsb = $&worst_dn"
echo "rppd_share_pu = $&share_up"
echo "rppd_share_pd = $&share_dn"
.endc
.end
