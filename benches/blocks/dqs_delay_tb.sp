DQS delay line, delay against code for both edges
.include corner.spice
.include dqs_delay.sp

* SUPPLY
Vdd vdd 0 {vdd}

* INPUT
* 1 GHz, 50 ps edges, 100 ohm source
Vin source 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
Rin source in 100

* CODE
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
Vc0 k0 0 {vdd*b0}
Vc1 k1 0 {vdd*b1}
Vc2 k2 0 {vdd*b2}
Vc3 k3 0 {vdd*b3}
Vc4 k4 0 {vdd*b4}
Vc5 k5 0 {vdd*b5}
Rc0 k0 c0 100
Rc1 k1 c1 100
Rc2 k2 c2 100
Rc3 k3 c3 100
Rc4 k4 c4 100
Rc5 k5 c5 100

X1 in c0 c1 c2 c3 c4 c5 out outb vdd 0 dqs_delay

* two slicer clock inputs of about 10 fF and the read_fifo clock
Cout out 0 25f
Coutb outb 0 25f

.option noinit
.control
set first = 1
set max_step = -1e9
set min_step = 1e9
set max_skew = 0
set max_outb = 0
set failures = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bits = $code
  let bit0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit3 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit4 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit5 = bits - 2*floor(bits/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  reset
  tran 5p 5n
  let half = 0.5*mean(v(vdd))

* second edge of each kind, after one full cycle of the switched loads
  let rise = -1
  let fall = -1
  let comp = -1
  meas tran rise trig v(in) val=half rise=2 targ v(out) val=half rise=2 > /dev/null
  meas tran fall trig v(in) val=half fall=2 targ v(out) val=half fall=2 > /dev/null
  meas tran comp trig v(in) val=half fall=2 targ v(outb) val=half rise=2 > /dev/null
  let rise = rise*1e12
  let fall = fall*1e12
  let comp = comp*1e12
  echo "code $code rise $&rise fall $&fall outb $&comp"
  let missing = (rise lt 0) + (fall lt 0) + (comp lt 0)
  if missing > 0
    let count = $failures + 1
    set failures = "$&count"
  end

  let skew = abs(rise - fall)
  let outb_error = abs(comp - rise)
  let worst_skew = max($max_skew, skew)
  let worst_outb = max($max_outb, outb_error)
  set max_skew = "$&worst_skew"
  set max_outb = "$&worst_outb"
  if $first = 1
    set rise0 = "$&rise"
    set fall0 = "$&fall"
    set first = 0
  else
    let step_rise = rise - $last_rise
    let step_fall = fall - $last_fall
    let high = max(max($max_step, step_rise), step_fall)
    let low = min(min($min_step, step_rise), step_fall)
    set max_step = "$&high"
    set min_step = "$&low"
  end
  set last_rise = "$&rise"
  set last_fall = "$&fall"
  destroy all
end

let range_ps = min($last_rise - $rise0, $last_fall - $fall0)
let max_step_ps = $max_step
let min_step_ps = $min_step
let skew_ps = $max_skew
let outb_skew_ps = $max_outb
let delay_code0_ps = $rise0
let failed_codes = $failures
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "skew_ps = $&skew_ps"
echo "outb_skew_ps = $&outb_skew_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "failed_codes = $&failed_codes"
.endc
.end
