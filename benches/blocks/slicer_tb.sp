slicer testbench, 10 mV steps at three input common modes
.include corner.spice
.include slicer.sp

.param rpad=50 cpad=200f rref=1k cref=2p cload=5f

Vdd vdd 0 {vdd}

* CLOCK
* 1 GHz, first rising edge 50% at 1.02 ns
Vclk clks 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Rclk clks clk 100

* MID RANGE, VREF 0.6 V
* The pad is a 50 ohm source with 200 fF of pad and ESD, the reference a 1 kohm tap with 2 pF at the select output.
* Data is +10 mV at odd clock edges and -10 mV at even ones, changing at the falling edges.
Vinm insm 0 pulse(0.61 0.59 1.5n 40p 40p 960p 2n)
Rinm insm inpm {rpad}
Cinm inpm 0 {cpad}
Vrefm refsm 0 0.6
Rrefm refsm vrefm {rref}
Crefm vrefm 0 {cref}
Xmid inpm vrefm clk qm qbm vdd 0 slicer
Cqm qm 0 {cload}
Cqbm qbm 0 {cload}

* LOW END, VREF 0.35 V
Vinl insl 0 pulse(0.36 0.34 1.5n 40p 40p 960p 2n)
Rinl insl inpl {rpad}
Cinl inpl 0 {cpad}
Vrefl refsl 0 0.35
Rrefl refsl vrefl {rref}
Crefl vrefl 0 {cref}
Xlow inpl vrefl clk ql qbl vdd 0 slicer
Cql ql 0 {cload}
Cqbl qbl 0 {cload}

* HIGH END, VREF 0.85 V
Vinh insh 0 pulse(0.86 0.84 1.5n 40p 40p 960p 2n)
Rinh insh inph {rpad}
Cinh inph 0 {cpad}
Vrefh refsh 0 0.85
Rrefh refsh vrefh {rref}
Crefh vrefh 0 {cref}
Xhigh inph vrefh clk qh qbh vdd 0 slicer
Cqh qh 0 {cload}
Cqbh qbh 0 {cload}

.tran 1p 18n

.control
run
linearize v(clk) v(qm) v(ql) v(qh) v(inpm) v(vrefm)

* RESOLUTION TIME AT EDGES 9 (positive) AND 10 (negative)
* On a 1 ps grid, the count of samples on the old side of 0.6 V after the edge gives the crossing time.
* An edge that does not toggle q within 450 ps is printed as -1.
let clk9 = mean(v(clk)[9000,9100] lt 0.6) * 101
let clk10 = mean(v(clk)[10000,10100] lt 0.6) * 101
foreach case m l h
  let rise_count = mean(v(q$case)[9000,9450] lt 0.6) * 451
  let fall_count = mean(v(q$case)[10000,10450] gt 0.6) * 451
  let rise_ok = (rise_count lt 450) * (v(q$case)[9000] lt 0.6)
  let fall_ok = (fall_count lt 450) * (v(q$case)[10000] gt 0.6)
  let tcq_rise_$case = rise_ok * (rise_count - clk9 + 1) - 1
  let tcq_fall_$case = fall_ok * (fall_count - clk10 + 1) - 1
end

* KICKBACK DURING THE EVALUATION AT EDGE 9
let kick_pad_mv = (0.61 - vecmin(v(inpm)[9000,9450])) * 1e3
let kick_ref_mv = (vecmax(v(vrefm)[9000,9450]) - vecmin(v(vrefm)[9000,9450])) * 1e3

* WRONG DECISIONS AT EDGES 2 TO 16
* q is read at the start of the next rising clock edge, at the end of its hold.
foreach case m l h
  let wrong_$case = 0
  let k = 2
  while k le 16
    let bit = v(q$case)[(k + 1) * 1000] gt 0.6
    let want = (k - 2 * floor(k / 2)) gt 0.5
    if bit ne want
      let wrong_$case = wrong_$case + 1
    end
    let k = k + 1
  end
end

echo "tcq_rise_ps = $&tcq_rise_m"
echo "tcq_fall_ps = $&tcq_fall_m"
echo "wrong_mid = $&wrong_m"
echo "tcq_rise_low_ps = $&tcq_rise_l"
echo "tcq_fall_low_ps = $&tcq_fall_l"
echo "wrong_low = $&wrong_l"
echo "tcq_rise_high_ps = $&tcq_rise_h"
echo "tcq_fall_high_ps = $&tcq_fall_h"
echo "wrong_high = $&wrong_h"
echo "kick_pad_mv = $&kick_pad_mv"
echo "kick_ref_mv = $&kick_ref_mv"
.endc
.end
