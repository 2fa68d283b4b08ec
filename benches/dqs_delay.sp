DQS delay line, delay of every code on both DQS edges
.include circuits/dqs_delay.sp
.include circuits/slicer.sp

* SUPPLY
Vdd vdd 0 {vdd}

* DQS
* 1 GHz from 100 ohm with 50 ps edges. The second rising and falling edges are measured,
* because at high codes an edge after a long idle level comes out later than one inside a
* 1 GHz train (19 ps at code 63, slow).
Vin source 0 pulse(0 {vdd} 50p 50p 50p 450p 1n)
Rin source in 100

* CODE
Vc0 k0 0 0
Vc1 k1 0 0
Vc2 k2 0 0
Vc3 k3 0 0
Vc4 k4 0 0
Vc5 k5 0 0
Rc0 k0 c0 100
Rc1 k1 c1 100
Rc2 k2 c2 100
Rc3 k3 c3 100
Rc4 k4 c4 100
Rc5 k5 c5 100

Xline in c0 c1 c2 c3 c4 c5 clk_rise clk_fall vdd 0 dqs_delay

* SLICERS
* as in read_path, with the pad held just above vref so that every clock decides
Vdq dq_source 0 {0.55*vdd}
Rdq dq_source dq 30
Vvref vref_source 0 {0.5*vdd}
Rvref vref_source vref 1k
Cvref vref 0 1p
Xslicer_rise dq vref clk_rise q_rise qb_rise vdd 0 slicer
Xslicer_fall dq vref clk_fall q_fall qb_fall vdd 0 slicer
Cw_q_rise q_rise 0 5f
Cw_q_fall q_fall 0 5f
Cw_clk_rise clk_rise 0 10f
Cw_clk_fall clk_fall 0 10f

* FIFO CLOCK INPUT
* The first two clock stages of read_fifo stand for the whole FIFO on clk_rise. The whole
* FIFO made each run six times slower and moved no delay by more than 0.1 ps.
XF1N fifo_clk clk_rise 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XF1P fifo_clk clk_rise vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XF2N fifo_ckp fifo_clk 0 0 sg13_lv_nmos w=3u m=2 l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XF2P fifo_ckp fifo_clk vdd vdd sg13_lv_pmos w=4u m=3 l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cfifo_ckp fifo_ckp 0 150f $ about 80 um of flip-flop and enable gates

* Source stepping finds each code's operating point in about a third of the iterations
* of gmin stepping. A looser Newton tolerance saves 5% of the iterations and moves no
* delay by more than 0.003 ps.
.option noinit noopiter gminsteps=0 reltol=1e-2
.control
let supply = @vdd[dc]
let half = 0.5*supply
set failures = 0
set max_step = -1e9
set min_step = 1e9
set max_skew = 0
set max_outb = 0

* Each run ends 2% and 60 ps beyond the previous code's slowest delay. The sweep of all
* 64 codes runs at a 14 ps step bound, which shifts each delay by up to 1.9 ps but each
* step by at most 0.53 ps against a 7 ps bound, because neighbouring codes shift alike
* (slow). Codes 0 and 63 run again at the 7 ps bound for the range and the code-0 delay.
set stop = 3.8e-9
set bound = 14p
let run = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 0 63
  setplot const
  if run gt 63
    set bound = 7p
  end
  if run eq 63
    set stop63 = "$stop"
  end
  if run eq 64
    set stop = 3.8e-9
  end
  if run eq 65
    set stop = "$stop63"
  end
  let bits = $code
  let level0 = supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let level1 = supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let level2 = supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let level3 = supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let level4 = supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let level5 = supply*(bits - 2*floor(bits/2))
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  alter vc5 dc = $&level5
  tran 5p $stop 0 $bound

  let rise = -1
  let fall = -1
  let comp = -1
  meas tran rise trig v(in) val=half rise=2 targ v(clk_rise) val=half rise=2 > /dev/null
  meas tran fall trig v(in) val=half fall=2 targ v(clk_rise) val=half fall=2 > /dev/null
  meas tran comp trig v(in) val=half fall=2 targ v(clk_fall) val=half rise=2 > /dev/null
  let rise = rise*1e12
  let fall = fall*1e12
  let comp = comp*1e12
  if run lt 64
    echo "code $code rise $&rise fall $&fall outb $&comp"
  else
    echo "code $code at 7 ps, rise $&rise fall $&fall outb $&comp"
  end
  let missing = (rise lt 0) + (fall lt 0) + (comp lt 0)
  if missing gt 0
    let count = $failures + 1
    set failures = "$&count"
  end

  let slowest = max(max(rise, fall), comp)
  let next_stop = 1.575e-9 + 1.02e-12*slowest + 60e-12
  set stop = "$&next_stop"

  * steps and skews from the sweep, range and code-0 delay from the 7 ps runs
  if run lt 64
    let skew = abs(rise - fall)
    let outb_error = abs(comp - rise)
    let worst_skew = max($max_skew, skew)
    let worst_outb = max($max_outb, outb_error)
    set max_skew = "$&worst_skew"
    set max_outb = "$&worst_outb"
    if run gt 0
      let step_rise = rise - $last_rise
      let step_fall = fall - $last_fall
      let step_comp = comp - $last_comp
      let high = max(max(max($max_step, step_rise), step_fall), step_comp)
      let low = min(min(min($min_step, step_rise), step_fall), step_comp)
      set max_step = "$&high"
      set min_step = "$&low"
    end
    set last_rise = "$&rise"
    set last_fall = "$&fall"
    set last_comp = "$&comp"
  end
  if run eq 64
    set rise0 = "$&rise"
    set fall0 = "$&fall"
    set comp0 = "$&comp"
  end
  if run eq 65
    set rise63 = "$&rise"
    set fall63 = "$&fall"
    set comp63 = "$&comp"
  end
  destroy all
  setplot const
  let run = run + 1
end

* FIGURES
* A code without all three delays leaves the specification's figures unprinted.
let failed_codes = $failures
echo "failed_codes = $&failed_codes"
if $failures = 0
  let range_ps = min(min($rise63 - $rise0, $fall63 - $fall0), $comp63 - $comp0)
  let max_step_ps = $max_step
  let min_step_ps = $min_step
  let skew_ps = $max_skew
  let outb_skew_ps = $max_outb
  let delay_code0_ps = $rise0
  echo "range_ps = $&range_ps"
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "skew_ps = $&skew_ps"
  echo "outb_skew_ps = $&outb_skew_ps"
  echo "delay_code0_ps = $&delay_code0_ps"
end
.endc
.end
