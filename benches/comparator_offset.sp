Calibration comparator threshold about vdd/2 in each input order, one mismatch sample
.include circuits/comparator.sp
.include circuits/vref_half.sp

* Source stepping finds each run's operating point in 40% of the iterations of gmin stepping
* and moves no offset by more than 0.1 uV.
.option noinit noopiter gminsteps=0

* The comparator and vref_half are connected as in the calibration netlist. The oneshot and its
* replicas are left out and the strobe is a bench ramp placed where the oneshot puts it, 250 ps after
* the pad's 50% crossing with a 100 ps 20 to 80% edge (its slow-corner edge), because the strobe path
* more than triples the cost of a comparison and its mismatch moves the strobe in time, not the
* threshold. The cal bench runs its comparisons on the worst sample with the whole calibration block.

* CALIBRATION COMPARATOR
* The kit draws mismatch in the order of the instances, so these two come first and in the
* calibration netlist's order. The cal bench puts them first in its comparisons, which then carry
* this sample's draws for the comparator and vref_half.
Xvref_half vhalf vdd 0 vref_half
Xcomparator pad vhalf cal_swap cal_enable strobe cal_arm ibias decision valid vdd 0 comparator
Cw_vhalf vhalf 0 5f
Cdecision decision 0 5f
Cvalid valid 0 5f

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u

* PAD
* The driver and line as a Thevenin source, 45 ohm against 45 ohm, into 200 fF of pad and ESD and the
* read side's 15 fF. Each run starts from an operating point with the pad at the hold level, as after
* the logic's hold, and the test edge leaves at 0.4 ns. The control block sets the hold level and
* the plateau by alter.
Vpad pad_source 0 pwl(0 0 0.4n 0 0.5n 0.6)
Rpad pad_source pad 22.5
Cpad pad 0 215f

* STROBE
* Placed by alter as a ramp of one volt, scaled to vdd.
Vstrobe strobe_unit 0 pwl(0 0 0.617n 0 0.783n 1)
Bstrobe strobe_source 0 v={vdd}*v(strobe_unit)
Rstrobe strobe_source strobe 10
Cw_strobe strobe 0 5f

* CONTROLS
* cal_arm is the latch reset. It is low at the operating point and rises before the test edge.
Varm arm_source 0 pwl(0 0 0.1n 0 0.14n {vdd})
Rarm arm_source cal_arm 100
Vswap swap_source 0 0
Rswap swap_source cal_swap 100
Ven enable_source 0 {vdd}
Ren enable_source cal_enable 100


.control
op > /dev/null
setplot const
let vsup = op1.v(vdd)
let vhalf = op1.v(vhalf)
let half = vsup/2

* SEARCH
* Bisection of the plateau in each input order, on a rising and on a falling test edge. A ramp of
* the plateau would need one comparison for each resolution step across the range, about 500 here,
* where the bisection needs 9. The first case searches vdd/2 +- 64 mV in 9 steps. The others start
* +- 16 mV about a guess from the cases before (the other order mirrors the offset, the other edge
* shifts both orders alike) and need 7 steps; a threshold found at either end of that window is
* searched again over the whole range. Every search ends between two measured pad levels 0.25 mV
* apart, and their midpoint is taken. A threshold outside the whole range leaves one side of it
* without a decision, and the figures are then printed as failed.
let width = 64m
let steps = 9
let near_width = 16m
let near_steps = 7
let t_edge = 0.4n
let t_plateau = t_edge + 100p
let ramp = 100p/0.6
let t_strobe = t_edge + 50p + 250p
let s0 = t_strobe - ramp/2
let s1 = t_strobe + ramp/2
let t_stop = t_strobe + 1.2n
alter @vstrobe[pwl] = [ 0 0 $&s0 0 $&s1 1 ]
let pad_v = 0
let above = 0
let resolved = 0
let unresolved = 0
let comparisons = 0
let failed = 0
let offset = vector(4)
let case = 0
while case lt 4
  let edge = floor(case/2)
  let order = case - 2*edge
  let swap_v = order*vsup
  alter vswap dc = $&swap_v
  let hold = edge*vsup
  let guess = 0
  if case eq 1
    let guess = -offset[0]
  end
  if case eq 2
    let guess = offset[0]
  end
  if case eq 3
    let guess = offset[1] + offset[2] - offset[0]
  end
  let try = 0
  if case gt 0
    let try = 1
  end
  while try ge 0
    if try eq 1
      let low = guess/1000 - near_width
      let high = guess/1000 + near_width
      let count = near_steps
    else
      let low = -width
      let high = width
      let count = steps
    end
    let pad_above = 1
    let pad_below = -1
    let step = 0
    while step lt count
      let level = half + (low + high)/2
      alter @vpad[pwl] = [ 0 $&hold $&t_edge $&hold $&t_plateau $&level ]
      tran 2p $&t_stop 0 20p
      let w_strobe = (time ge const.t_strobe - 10p) and (time le const.t_strobe + 10p)
      let const.pad_v = mean(v(pad)*w_strobe)/mean(w_strobe)
      let w_end = time ge const.t_stop - 20p
      let const.resolved = (mean(v(valid)*w_end)/mean(w_end)) gt const.half
      let decided = (mean(v(decision)*w_end)/mean(w_end)) gt const.half
      let const.above = decided ne const.order
      setplot const
      destroy all
      let unresolved = unresolved + 1 - resolved
      let comparisons = comparisons + 1
      if above eq 1
        let high = (low + high)/2
        let pad_above = pad_v
      else
        let low = (low + high)/2
        let pad_below = pad_v
      end
      let step = step + 1
    end
    let missed = (pad_above gt 0.99) + (pad_below lt 0)
    let try = try - 1
    if missed eq 0
      let try = -1
    end
  end
  let failed = failed + missed
  let offset[case] = 1000*((pad_above + pad_below)/2 - half)
  let case = case + 1
end

* FIGURES
* An offset is the pad level at which the decision turns, less vdd/2, so it includes vref_half's own
* error. The mean of the two orders is what the swapped searches leave on that edge, and the row
* takes the edge that leaves more; offset_order0_mv and offset_order1_mv are that edge's.
let rise_order0 = offset[0]
let rise_order1 = offset[1]
let fall_order0 = offset[2]
let fall_order1 = offset[3]
let rise_residual = abs(rise_order0 + rise_order1)/2
let fall_residual = abs(fall_order0 + fall_order1)/2
let order0 = rise_order0
let order1 = rise_order1
let residual = rise_residual
if fall_residual gt rise_residual
  let order0 = fall_order0
  let order1 = fall_order1
  let residual = fall_residual
end
let reference = 1000*(vhalf - half)
if failed eq 0
  echo "offset_order0_mv = $&order0"
  echo "offset_order1_mv = $&order1"
  echo "swap_residual_mv = $&residual"
  echo "rise_offset_order0_mv = $&rise_order0"
  echo "rise_offset_order1_mv = $&rise_order1"
  echo "fall_offset_order0_mv = $&fall_order0"
  echo "fall_offset_order1_mv = $&fall_order1"
else
  echo "a threshold lies outside vdd/2 +- 64 mV"
  echo "offset_order0_mv = failed"
  echo "offset_order1_mv = failed"
  echo "swap_residual_mv = failed"
end
echo "vref_half_error_mv = $&reference"
echo "unresolved_comparisons = $&unresolved"
echo "comparisons = $&comparisons"
.endc
.end
