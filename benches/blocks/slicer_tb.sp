slicer testbench, resolution time against overdrive and three input common modes
.include corner.spice
.include slicer.sp

Vdd vdd 0 {vdd}

* CLOCK
* 1 GHz, first rising edge 50% at 1.02 ns
Vclk clks 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Rclk clks clk 100

* RESOLUTION, VREF AT VDD/2
* Data is +D at odd clock edges and -D at even ones, changing at the falling edges, for D of 1, 3,
* 10, 30 and 100 mV. The pad is a 50 ohm source with 200 fF of pad and ESD. The reference has the
* same source here, so that kickback is common mode and the slicer's own resolution is measured.
Vref refs 0 {0.5*vdd}
Vin1 ins1 0 pulse({0.5*vdd+1m} {0.5*vdd-1m} 1.5n 40p 40p 960p 2n)
Vin3 ins3 0 pulse({0.5*vdd+3m} {0.5*vdd-3m} 1.5n 40p 40p 960p 2n)
Vin10 ins10 0 pulse({0.5*vdd+10m} {0.5*vdd-10m} 1.5n 40p 40p 960p 2n)
Vin30 ins30 0 pulse({0.5*vdd+30m} {0.5*vdd-30m} 1.5n 40p 40p 960p 2n)
Vin100 ins100 0 pulse({0.5*vdd+100m} {0.5*vdd-100m} 1.5n 40p 40p 960p 2n)
.subckt case ins refs clk q vdd rpad=50 cpad=200f rref=1k cref=1p cload=7f
Rin ins inp {rpad}
Cin inp 0 {cpad}
Rref refs vref {rref}
Cref vref 0 {cref}
Xslicer inp vref clk q qb vdd 0 slicer
Cq q 0 {cload}
Cqb qb 0 {cload}
.ends case
X1 ins1 refs clk q1 vdd case rref=50 cref=200f
X3 ins3 refs clk q3 vdd case rref=50 cref=200f
X10 ins10 refs clk q10 vdd case rref=50 cref=200f
X30 ins30 refs clk q30 vdd case rref=50 cref=200f
X100 ins100 refs clk q100 vdd case rref=50 cref=200f

* KICKBACK, VREF AT VDD/2
* The reference is a 1 kohm tap with the 1 pF of the select output, so kickback is not common mode
* and shifts the untrained threshold.
Xkick ins10 refs clk qk vdd case

* LOW END, VREF 0.35 V
Vinl insl 0 pulse(0.36 0.34 1.5n 40p 40p 960p 2n)
Vrefl refsl 0 0.35
Xlow insl refsl clk ql vdd case

* HIGH END, VREF 0.85 V
Vinh insh 0 pulse(0.86 0.84 1.5n 40p 40p 960p 2n)
Vrefh refsh 0 0.85
Xhigh insh refsh clk qh vdd case

.tran 1p 18n

.control
run
linearize v(vdd) v(clk) v(q1) v(q3) v(q10) v(q30) v(q100) v(ql) v(qh) v(qk) v(xkick.inp) v(xkick.vref)
let half = v(vdd)[0] / 2

* RESOLUTION TIME AT EDGES 9 (positive) AND 10 (negative)
* On a 1 ps grid, the count of samples on the old side of VDD/2 after the edge gives the crossing time.
* An edge that does not toggle q within 450 ps is printed as -1.
let clk9 = mean(v(clk)[9000,9100] lt half) * 101
let clk10 = mean(v(clk)[10000,10100] lt half) * 101
foreach case 1 3 10 30 100 k l h
  let rise_count = mean(v(q$case)[9000,9450] lt half) * 451
  let fall_count = mean(v(q$case)[10000,10450] gt half) * 451
  let rise_ok = (rise_count lt 450) * (v(q$case)[9000] lt half)
  let fall_ok = (fall_count lt 450) * (v(q$case)[10000] gt half)
  let tcq_rise_$case = rise_ok * (rise_count - clk9 + 1) - 1
  let tcq_fall_$case = fall_ok * (fall_count - clk10 + 1) - 1
end

* KICKBACK DURING THE EVALUATION AT EDGE 9
let kick_pad_mv = (vecmax(v(xkick.inp)[9000,9450]) - vecmin(v(xkick.inp)[9000,9450])) * 1e3
let kick_ref_mv = (vecmax(v(xkick.vref)[9000,9450]) - vecmin(v(xkick.vref)[9000,9450])) * 1e3

* WRONG DECISIONS AT EDGES 2 TO 16
* q is read at the start of the next rising clock edge, at the end of its hold.
foreach case 1 3 10 30 100 k l h
  let wrong_$case = 0
  let k = 2
  while k le 16
    let bit = v(q$case)[(k + 1) * 1000] gt half
    let want = (k - 2 * floor(k / 2)) gt 0.5
    if bit ne want
      let wrong_$case = wrong_$case + 1
    end
    let k = k + 1
  end
end

echo "tcq_rise_1mv_ps = $&tcq_rise_1"
echo "tcq_fall_1mv_ps = $&tcq_fall_1"
echo "wrong_1mv = $&wrong_1"
echo "tcq_rise_3mv_ps = $&tcq_rise_3"
echo "tcq_fall_3mv_ps = $&tcq_fall_3"
echo "wrong_3mv = $&wrong_3"
echo "tcq_rise_10mv_ps = $&tcq_rise_10"
echo "tcq_fall_10mv_ps = $&tcq_fall_10"
echo "wrong_10mv = $&wrong_10"
echo "tcq_rise_30mv_ps = $&tcq_rise_30"
echo "tcq_fall_30mv_ps = $&tcq_fall_30"
echo "wrong_30mv = $&wrong_30"
echo "tcq_rise_100mv_ps = $&tcq_rise_100"
echo "tcq_fall_100mv_ps = $&tcq_fall_100"
echo "wrong_100mv = $&wrong_100"
echo "tcq_rise_kick_ps = $&tcq_rise_k"
echo "tcq_fall_kick_ps = $&tcq_fall_k"
echo "wrong_kick = $&wrong_k"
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
