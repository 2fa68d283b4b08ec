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
Vhalf half_en 0 {vdd}
Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0

Xdrv d drive term half_en pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad vdd 0 driver

.control
* Loop state lives in the const plot, because every op opens a new plot.
* Vectors are created there first and updated as const.NAME from the op plots.
op > /dev/null
setplot const
let vsup = op1.v(vdd)
let vp = op1.v(pad)
let h = 1
let code = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let up = 0
let dn = 0
let share_up = 0
let share_dn = 0
let gon_pu = 0
let gon_pd = 0
let gnohalf_pu = 0
let gnohalf_pd = 0
let gmax_pu = 0
let gmax_pd = 0
let rshare_pu = 0
let rshare_pd = 0
let ia = 0
let ib = 0
op > /dev/null
while h ge 0
  alter vhalf dc = h * vsup
  let const.code = 0
  while code lt 16
    let const.b0 = code % 2
    let const.b1 = floor(code / 2) % 2
    let const.b2 = floor(code / 4) % 2
    let const.b3 = floor(code / 8) % 2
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
    if code = 15
      let const.share_up = (v(xdrv.xl1.drp) - vp) / (vsup - vp)
    end

    * pull-down with data low
    alter vd dc = 0
    op > /dev/null
    let const.dn = vp / abs(i(vpad))
    if code = 15
      let const.share_dn = (vp - v(xdrv.xl1.drn)) / vp
    end

    set cs = "$&code"
    if h = 1
      echo "z_pu_ohm_code$cs = $&up"
      echo "z_pd_ohm_code$cs = $&dn"
    else
      echo "z_pu_ohm_nohalf_code$cs = $&up"
      echo "z_pd_ohm_nohalf_code$cs = $&dn"
    end
    if code = 0
      if h = 1
        let const.gon_pu = 1e3 / up
        let const.gon_pd = 1e3 / dn
      else
        let const.gnohalf_pu = 1e3 / up
        let const.gnohalf_pd = 1e3 / dn
      end
    end
    if code = 15
      if h = 1
        let const.gmax_pu = 1e3 / up
        let const.gmax_pd = 1e3 / dn
        let const.rshare_pu = share_up
        let const.rshare_pd = share_dn
      end
    end
    let const.code = code + 1
  end
  let const.h = h - 1
end

* TERMINATION, BOTH HALVES ON AT HALF THE CODE
alter vdrive dc = 0
alter vterm dc = vsup
alter vhalf dc = vsup
op > /dev/null
let const.code = 0
while code lt 16
  let const.b0 = code % 2
  let const.b1 = floor(code / 2) % 2
  let const.b2 = floor(code / 4) % 2
  let const.b3 = floor(code / 8) % 2
  alter vpu0 dc = b0 * vsup
  alter vpu1 dc = b1 * vsup
  alter vpu2 dc = b2 * vsup
  alter vpu3 dc = b3 * vsup
  alter vpd0 dc = b0 * vsup
  alter vpd1 dc = b1 * vsup
  alter vpd2 dc = b2 * vsup
  alter vpd3 dc = b3 * vsup
  alter vpad dc = vp + 0.05
  op > /dev/null
  let const.ia = i(vpad)
  alter vpad dc = vp - 0.05
  op > /dev/null
  let const.ib = i(vpad)
  let const.up = 0.1 / abs(ia - ib)
  set cs = "$&code"
  echo "z_term_ohm_code$cs = $&up"
  let const.code = code + 1
end

* HIGH IMPEDANCE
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
echo "rppd_share_pu = $&rshare_pu"
echo "rppd_share_pd = $&rshare_pd"
.endc
.end
