Calibration comparator, oneshot and half-supply reference behind a test edge
.include corner.spice
.include comparator.sp
.include oneshot.sp
.include vref_half.sp
.include latch_mux.sp
.include predriver.sp
.include driver_leg.sp

.param edge=1 polarity=1 swp=0 erly=0 tedge=2.2n dcstep=0
.param prelevel={dcstep*polarity*0.005 + (1-dcstep)*(1-2*edge)*vdd/2}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u

* CLOCKS
* ck rises at 0, 1, 2 ns, the test edge is launched on the one at 2 ns
Vck ck_src 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck ck_src ck 100
Vckq ckq_src 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
Rckq ckq_src ckq 100

* STATIC CONTROLS
Vedge edge_src 0 {edge*vdd}
Redge edge_src cal_edge 100
Vswap swap_src 0 {swp*vdd}
Rswap swap_src swap 100
Vearly early_src 0 {erly*vdd}
Rearly early_src early 100
Ven en_src 0 {vdd}
Ren en_src enable 100

* ARM
* low from the start to clear the latches; it rises 200 ps before the launching ck edge, after the replica
* edge of the previous ckq cycle has passed the oneshot
Varm arm_src 0 pwl(0 0 1.8n 0 1.84n {vdd})
Rarm arm_src arm 100

* LAUNCH PATH
* latch_mux on ck, weight-8 predriver and leg into 200 fF and 50 ohm to the rail the line rested at
Vld0 ld0_src 0 {(1-edge)*vdd}
Rld0 ld0_src ld0 100
Vld1 ld1_src 0 {edge*vdd}
Rld1 ld1_src ld1 100
Xlm ld0 ld1 ck lq vdd 0 latch_mux
Xlpd lq vdd 0 vdd vdd 0 0 lpg lng vdd 0 predriver weight=8
Xlleg lpg lng lpad vdd 0 driver_leg weight=8
Clpad lpad 0 200f
Rline lpad lrest 50
Vrest lrest 0 {(1-edge)*vdd}

* REPLICA PATH
* latch_mux on ckq and weight-8 predriver, with a dummy leg whose pad sits on 20 fF
Xrlm edge_b cal_edge ckq rep_q vdd 0 latch_mux
Xrpd rep_q vdd 0 vdd vdd 0 0 rep_pg rep_ng vdd 0 predriver weight=8
Xrleg rep_pg rep_ng rep_pad vdd 0 driver_leg weight=8
Crep rep_pad 0 20f

* ONESHOT
Xos rep_q rep_pg rep_ng cal_edge arm early edge_b strobe vdd 0 oneshot

* REFERENCE
Xref vref vdd 0 vref_half

* TEST EDGE
* the plateau follows an unloaded copy of the reference, so loading of vref by the comparator shows up as
* lost overdrive; sensing vref itself would close a loop through the swap gates
Xrefcopy vref_copy vdd 0 vref_half
Eplat plat 0 vref_copy 0 1
Vstep step plat pulse({prelevel} {polarity*5m} {tedge} 30p 30p 10n 20n)
Rsrc step pad 50
Cpad pad 0 200f

* COMPARATOR
* reset is tied to arm, the outputs carry 5 fF of logic each
Xcmp pad vref swap enable strobe arm ibias decision valid vdd 0 comparator
Cdec decision 0 5f
Cval valid 0 5f

.control
set ndec = 0
set nwrong = 0
set nmissing = 0
set worst_time = 0
set worst_swing = 1000
set worst_kick_pad = 0
set worst_kick_vref = 0

* REFERENCE ERROR
* vref against vdd/2 with the comparator enabled on it
op
let vref_error = 1000*(v(vref) - v(vdd)/2)
echo "vref_error_mv = $&vref_error"

* PREAMP GAIN
* operating point with the pad held on the plateau
alterparam dcstep = 1
foreach s 1 -1
  alterparam polarity = $s
  reset
  op
  let gain = (v(xcmp.pb_p) - v(xcmp.pb_m))/(v(xcmp.ap) - v(xcmp.am))
  let swing = 1000*abs(v(xcmp.pb_p) - v(xcmp.pb_m))
  if $s = 1
    echo "preamp_gain = $&gain"
    echo "preamp_swing_mv = $&swing"
  else
    echo "preamp_swing_neg_mv = $&swing"
  end
end
alterparam dcstep = 0
alterparam polarity = 1

* STROBE TIMING
* a real edge is launched on the ck edge at 2 ns, first with the normal trigger, then with the early tap
foreach e 1 0
  alterparam edge = $e
  foreach x 0 1
    alterparam erly = $x
    reset
    tran 5p 2.9n
    linearize v(lpad) v(strobe) v(vdd)
    let dt = time[1] - time[0]
    let n = length(time)
    let vhalf = v(vdd)[0]/2
    let lwin = (time ge 1.8n) and (time lt 2.7n)
    let lhigh = vecmax(v(lpad)*lwin)
    let llow = vecmin(v(lpad)*lwin + 2*(1 - lwin))
    let lmid = (lhigh + llow)/2
    let lafter = (time ge 1.95n) and (time lt 2.7n)
    if $e = 1
      let tlaunch = 1.95n + dt*n*mean(lafter*(v(lpad) lt lmid))
    else
      let tlaunch = 1.95n + dt*n*mean(lafter*(v(lpad) gt lmid))
    end
    let tstrobe = 1.95n + dt*n*mean((time ge 1.95n)*(v(strobe) lt vhalf))
    if tstrobe > 2.85n
      echo "no strobe for edge $e early $x"
      let nm = $nmissing + 1
      set nmissing = "$&nm"
    end
    if $x = 0
      let delay = 1e12*(tstrobe - tlaunch)
      set tnormal = "$&tstrobe"
      let tedge = tlaunch - 15p
      let tlate = tstrobe + 300p
      if $e = 1
        echo "strobe_delay_ps = $&delay"
        set tedge_rise = "$&tedge"
        set tlate_rise = "$&tlate"
      else
        echo "strobe_delay_fall_ps = $&delay"
        set tedge_fall = "$&tedge"
        set tlate_fall = "$&tlate"
      end
    else
      let advance = 1e12*($tnormal - tstrobe)
      if $e = 1
        echo "early_advance_ps = $&advance"
      else
        echo "early_advance_fall_ps = $&advance"
      end
    end
  end
end

* DECISIONS
* +-5 mV in both swap orders behind a rising and a falling test edge, placed on the launched edge; the
* run goes on to 2 ns after the edge, and the strobe is searched for only before its pulse ends
alterparam erly = 0
foreach e 1 0
  alterparam edge = $e
  if $e = 1
    alterparam tedge = $tedge_rise
    set tlate = $tlate_rise
  else
    alterparam tedge = $tedge_fall
    set tlate = $tlate_fall
  end
  foreach s 1 -1
    alterparam polarity = $s
    foreach w 0 1
      alterparam swp = $w
      reset
      tran 5p 4.5n
      linearize v(pad) v(vref) v(strobe) v(decision) v(valid) v(xcmp.pb_p) v(xcmp.pb_m) v(xcmp.ap) v(xcmp.am) v(vdd)
      let dt = time[1] - time[0]
      let n = length(time)
      let vhalf = v(vdd)[0]/2
      let after = time ge 1.95n
      let plateau = v(pad)[n-1]
      let rail = (1 - $e)*v(vdd)[0]
      let padmid = (plateau + rail)/2
      if $e = 1
        let tpad = 1.95n + dt*n*mean(after*(v(pad) lt padmid))
      else
        let tpad = 1.95n + dt*n*mean(after*(v(pad) gt padmid))
      end
      let tstrobe = 1.95n + dt*n*mean(after*(time lt $tlate)*(v(strobe) lt vhalf))
      let tvalid = 1.95n + dt*n*mean(after*(v(valid) lt vhalf))
      let bit = v(decision)[n-1] gt vhalf
      let expect = ($s*(1 - 2*$w)) gt 0
      let nd = $ndec + 1
      set ndec = "$&nd"
      if tvalid > 4.45n
        echo "no valid for edge $e sign $s swap $w"
        let nm = $nmissing + 1
        set nmissing = "$&nm"
      end
      if bit ne expect
        echo "wrong decision for edge $e sign $s swap $w"
        let nw = $nwrong + 1
        set nwrong = "$&nw"
      end
      let took = 1e9*(tvalid - tpad)
      if took > $worst_time
        set worst_time = "$&took"
      end
      let istrobe = floor((tstrobe - time[0])/dt)
      let swing = 1000*(v(xcmp.pb_p)[istrobe] - v(xcmp.pb_m)[istrobe])*(2*expect - 1)
      if swing < $worst_swing
        set worst_swing = "$&swing"
      end
      let kwin = (time ge tstrobe - 20p) and (time le tvalid)
      let i0 = floor((tstrobe - 20p - time[0])/dt)
      let kick_pad = 1000*vecmax(abs(v(pad) - v(pad)[i0])*kwin)
      let kick_vref = 1000*vecmax(abs(v(vref) - v(vref)[i0])*kwin)
      if kick_pad > $worst_kick_pad
        set worst_kick_pad = "$&kick_pad"
      end
      if kick_vref > $worst_kick_vref
        set worst_kick_vref = "$&kick_vref"
      end
    end
  end
end
echo "decision_ns = $worst_time"
echo "decisions = $ndec"
echo "wrong_decisions = $nwrong"
echo "missing_events = $nmissing"
echo "swing_at_strobe_mv = $worst_swing"
echo "kick_pad_mv = $worst_kick_pad"
echo "kick_vref_mv = $worst_kick_vref"
.endc
.end
