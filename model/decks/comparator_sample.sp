Model input, the plateau comparator's sampling instant before its strobe on a falling test edge
.include corner.spice
.include circuits/comparator.sp
.option noinit

* The preamp lags its input, and the StrongARM decides on the preamp's output, so on a falling test
* edge the comparator does not decide on the pad at its strobe but on the pad of some time before
* (the falling pad undershoots and rises back through vref_half at the strobe). The comparator here
* sees a pad that leaves vdd, reaches 30 mV above vdd/2 in 40 ps and then ramps down through vdd/2
* at 0.25 mV/ps, crossing it at 1.16 ns. The strobe is moved by bisection until the decision turns;
* the pad's crossing lies that long before the strobe's 50% point. The strobe is rebuilt as a ramp
* with the 20 to 80% time of the oneshot's strobe after a falling test edge in the comparator deck
* (-D edge_fall=..., seconds). A rising test edge is not searched: the cal bench's transistor
* decisions on rising edges read as if sampled at the strobe (doc/notes.rst, calibration bench).

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Btemp temp_c 0 v=temper
Ibias vdd ibias 100u
Ven enable_source 0 {vdd}
Ren enable_source enable 100
Vhalf half 0 {vdd/2}

* PAD
Vpad pad 0 pwl(0 {vdd} 1n {vdd} 1.04n {vdd/2+30m} 1.28n {vdd/2-30m})

* STROBE, placed by alter before each run as a pulse of one volt, scaled to vdd
Vstrobe strobe_unit 0 pulse(0 1 1.1n 100p 100p 600p 10n)
Bstrobe strobe_source 0 v={vdd}*v(strobe_unit)
Rstrobe strobe_source strobe 10

* COMPARATOR, pad on the plus input, reset high
Xcomparator pad half 0 enable strobe vdd ibias decision valid vdd 0 comparator
Cdecision decision 0 5f

.control
if $?edge_fall = 0
  echo "failed measure: edge_fall is not given" > comparator_sample.txt
  quit 1
end
op > /dev/null
setplot const
let vsup = op1.v(vdd)
let ramp = $edge_fall / 0.6
let cross = 1.16n

* The strobe's 50% point lies s after the pad's crossing. A late strobe sees the pad below vdd/2
* and decides 0. The search keeps low where the decision is still 1 and high where it is 0, from
* -60 ps to 260 ps. Step 0 tries the low end, step 1 the high end, the later steps the middle.
let low = -60p
let high = 260p
let s = 0
let td = 0
let up = 0
let early_ok = 0
let late_ok = 0
let step = 0
while step lt 10
  if step eq 0
    let s = low
  else
    if step eq 1
      let s = high
    else
      let s = (low + high) / 2
    end
  end
  let td = cross + s - ramp / 2
  alter @vstrobe[pulse] = [ 0 1 $&td $&ramp $&ramp 600p 10n ]
  tran 2p 2.2n 0 10p
  let w = (time ge const.cross + const.s + 580p) and (time le const.cross + const.s + 620p)
  let const.up = mean(v(decision) * w) / mean(w) gt const.vsup / 2
  setplot const
  destroy all
  if step eq 0
    let early_ok = up eq 1
  end
  if step eq 1
    let late_ok = up eq 0
  end
  if step gt 1
    if up eq 0
      let high = s
    else
      let low = s
    end
  end
  let step = step + 1
end

let before = (low + high) / 2
echo "* the falling pad's crossing before the strobe's 50% point at which the decision turns" > comparator_sample.txt
if early_ok eq 0
  echo "failed measure: the earliest strobe did not decide on the pad before its crossing" >> comparator_sample.txt
end
if late_ok eq 0
  echo "failed measure: the latest strobe did not decide on the pad after its crossing" >> comparator_sample.txt
end
echo "sample_before_fall_s = $&before" >> comparator_sample.txt
.endc
.end
