Design notes
============

Each entry is a design failure met while building the slice, with its cause
and the fix. Figures are from the block decks in ``benches/blocks`` or from the
lane bench, on the schematic.

Lane
----

- The first lane runs instantiated the whole slice in every deck. A 19 ns
  calibration comparison took over 6 CPU minutes and the read run about 18 CPU
  seconds per simulated ns. The calibration decks now hold only the launch
  path (serializer8, driver), the calibration blocks and the DQ channel, with
  the read side's pad load as a 15 fF capacitor. The write deck holds the
  write path and the read deck the read path with both drivers terminating.
  A comparison now takes about 90 CPU seconds.
- Most of the read deck's first minutes went into its operating point: the
  direct Newton pass failed, then dynamic and true gmin stepping failed, and
  source stepping took about 3,400 iterations. ``.option noopiter`` goes
  straight to gmin stepping, which then converges in about 600 iterations
  (36 s against 180 s). Nodesets on the ladder taps and ``rshunt`` did not help.
- cal_arm first rose 300 ps before the test edge. At the slow corner the
  replica edge of the previous ckq cycle arrives up to 430 ps after that ckq
  edge, which is 320 ps before the test edge, so the strobe could fire one
  cycle early. cal_arm now rises 100 ps before the test edge.
- The plateau check first compared the final code and the next with the early
  strobe. On the healthy long line at tt the final code sits next to the
  threshold, and the early strobe flipped it. The check now uses, in each input
  order, the code below that order's threshold and the code one step above it.
  The pull-down side still flags no plateau at tt, because the early strobe
  comes about 90 ps after the pad edge (an advance of about 140 ps instead of
  about 100 ps), while the falling pad is still moving. Not fixed yet: the
  oneshot's early tap must come later.
- The first lane reads failed at every corner (19 of 127 bits wrong at tt, 28 at
  slow, 2 at fast). A tt run at DQS delay code 26 gave 1 wrong bit. Sampling
  the pad against the slicer taps at each slicer clock edge of that run showed
  the rise clock 150 ps ahead of its eye centre and the fall clock 208 ps
  ahead, on the data transitions; the earlier folded-eye reading had put code
  16 there. The DQS receiver and delay line alone, driven with that run's pad
  waveform, move 13.6 ps a code at tt, so code 39 puts the rise clock 25 ps
  after its centre and the fall clock 35 ps before its own (tt run of the lane
  at code 39: at least 197 ps of timing margin and 61 mV at the sampling
  instants, on the schematic).
- At code 39 the slicers made no error, yet 19 read bits were wrong. The last
  rise and fall bits of every word reached the two-word FIFO after the ck4 edge
  that read it: the FIFO's 4.4 ns window, which a 177 ps later DQS had moved
  past the fixed read edge. Fix: the four-word FIFO, read 11.4 ns after the
  first DQS edge of each word, near the middle of its passing read delays
  (4.50 to 16.75 ns at slow). The tt lane then read 0 of 127 bits wrong.
- The lane's calibration ran up to twelve comparisons at once (four searches,
  each with its bracket and first step side by side), on 8 cores shared with
  the other corners. The searches now make one comparison at a time each and
  the plateau comparisons run four at a time, so the bench never has more
  than four ngspice runs. A comparison took about 110 s of wall time at tt on
  the loaded machine. In the clean-clone CI run of revision 72489dd the lane
  took 159.5 CPU minutes over its three corners in 108 ngspice runs, about
  53 CPU minutes a corner, and the whole CI run 50 minutes on 8 cores.
- The writes passed at every corner, but the slow write eye at the last DRAM pin
  was 240 mV high against 300 mV. The cause was the long channel's loss at its
  four loads, not the driver's edge, and the fix is the post-cursor de-emphasis
  write mode (see "Driver: half bit per side and post-cursor de-emphasis" and
  doc/write_eye.rst).
- The lane no longer runs a transistor SAR. It runs the model bench in its own folder and
  takes every code from the codes file (drive legs and half bits, Vref taps, vref_dqs, DQS
  delay, and the gate, FIFO and read-word timing in time from the read request). The long
  channel is written with the post-cursor de-emphasis on, the short one without. With the
  codes of the last CI run's model bench at slow, given to the lane by hand, the long
  channel wrote with 417 mV and 0.76 UI at the last pin and 6.19 pJ/bit, and the short
  channel with 767 mV and 0.80 UI and 5.81 pJ/bit, both without error (schematic,
  ``signoff sim`` of lane_long and lane_short at slow). The write deck took about 8 minutes
  of wall time and the read deck about 19 (1,124 CPU s) on the shared machine.
- In that slow run the long channel read 53 of 127 bits wrong at vref_dqs code 28, a tap
  26 mV below the centre of the 270 mV DQS swing: the slicer clocks toggled three times and
  then stopped. The short channel at vref_dqs 32 read without error, with its slicer clocks
  10 to 18 ps from the eye centres at the model's delay code 28. Cause and fix are under
  "DQS receiver tap range". With the rebuilt receiver the same slow long read gave no error.
- The lane and cal benches of one corner share one model run, kept in ``build/model_runs``
  under the hash of the cells, the corner header and the model's sources
  (``benches/model_run.sh``), because each would otherwise repeat the same 9 CPU minutes.
  In the clean-clone CI run of revision 76b3058 the long lane took 82.3 CPU minutes over its
  three corners, the short lane 53.4 (its slow corner stopped before the decks, untrained),
  the shared model runs 26.3 and the cal bench 35.9. The whole run took 48 minutes on
  8 cores and 303 CPU minutes of ngspice. The store has since been removed (see Benches, at the
  end), because a shared result can hide a fault.
- The model bench now takes the same shared run (``model_run.sh --figures``), which saved
  its own 33 CPU minutes. In the clean-clone CI run of revision e49360a the planted
  weight-8 fault then did not reach wakeup_short: signoff's copy of the project carried
  the store of unfaulted runs, and the key hashed the cells but not the levels that the
  decks include (``netlists/driver.sp``, where the fault sits), so the faulted bench took
  the unfaulted run (0 s, 1 of 9 items). Fix: the key also hashes ``netlists/*.sp`` and
  ``channel/channel.sp``. With it, ``signoff sim`` of the model bench at slow in a copy of
  the tree made one run, and after the fault's patch a second one under another key in
  the same store, where wakeup_short ended at 200 us (untrained) against 39.3 us. That
  CI run otherwise took 50 minutes on 8 cores and 324 CPU minutes
  of ngspice (lane_long 102.9, lane_short 96.5, cal 42.6, shared model runs 30.1, slicer
  23.5, dqs_delay 9.9, comparator 9.3, dqs_delay fault 9.0).
- The kit's resistor model prints a warning that ``V(i1,c)`` exceeds vmax for
  every rppd body above the substrate. The model sets no usable vmax, so the
  warning carries no information. The lane logs are large for this reason.

Lane read deck, CPU time
------------------------

- The read deck spends most of its time loading devices, not solving. At
  slow (one thread, sparse solver, 10 ps step bound) it took 1,291 CPU s for
  12,699 time points and 39,016 Newton iterations. The matrix load took
  959 s, the factorization 187 s and the solve 54 s. About 3,300 PSP devices
  are evaluated at every iteration.
- The step bound sets the number of time points. With the 10 ps bound 7,923 of
  the 12,699 steps are exactly 10 ps, and the deck takes 124 points a ns while
  idle and 136 during the burst, so truncation error hardly ever shortens a
  step.
- Most of the load time goes to blocks that do not move during a read. Short
  runs at slow gave 23.5 ms of load an iteration for the whole deck, 14.5 ms
  with the two drivers replaced by 33 ohm resistors and 16.2 ms with the three
  Vref selects replaced by a short to tap 32. The drivers (38%) and the
  selects (31%) sit at fixed codes for the whole run. ngspice evaluates every
  OSDI device at every iteration, and we found no option that leaves a quiet
  block at its operating point, so this share can only go with a change of
  circuit. Not changed.
- The bench's ck, ckb, ckq and ck2 sources are connected to nothing but their
  own 50 ohm resistors in the read deck. Each corner of their pulses is a
  breakpoint, eight a ns, and ngspice shortens the step after every one of
  them: 2,931 of the 12,699 time points lay within 5 ps of such a corner.
  Leaving the four sources out (only ck4 reaches the read path) cut the
  points to 10,668 and the iterations by 14%, and moved no slicer clock
  instant by more than 0.61 ps.
- A 20 ps step bound cut the iterations by 31% at slow, but the DQS path came
  out 4 to 5 ps later at every slicer clock edge (up to 5.65 ps) and the pad
  level at the sampling instants moved by up to 4.3 mV. The error builds up
  along the receiver and the 64-unit delay line. A 13 ps bound gave 1.9 ps and
  1.5 mV at slow. A 12 ps bound gave 1.4 ps and 1.2 mV at slow and 1.7 ps and
  0.8 mV at tt, but 2.2 ps and 1.5 mV at fast, where the clocks came out
  2.0 ps late on average. An 11 ps bound gave 1.1 ps and 0.5 mV at fast. The
  read deck uses 11 ps.
- KLU took the deck from 1,291 to 1,024 CPU s at slow (17,108 fill-ins
  against 30,467) and moved no clock instant by more than 0.23 ps. Its
  operating point fails at fast: dynamic gmin, true gmin and source stepping
  all fail, with or without ``noopiter`` and with ``gminsteps=20``, and the
  transient stops with "timestep too small". The sparse solver converges
  there in 384 iterations. At tt the KLU operating point took 4,100
  iterations (about 90 s) against 630, and left the fall slicer and the
  FIFO's fall input buffer in the other state. KLU is not used.
- ``.option gminsteps=0`` (source stepping) took the operating point at slow
  from about 1,750 to 250 iterations under KLU, but failed at fast. Not used.
- Saving every node (the default inside ``.control``) took 1.88 GB per read
  run. A ``save`` of the vectors that ``wrdata`` writes brings it to 0.28 GB
  and changes no figure.
- Moving the DRAM burst, the gate, the FIFO reads and the stop time one ck4
  cycle (4 ns) earlier, with the twelve-cycle preamble unchanged, saves 4 ns
  of 96. It was not run alone: the runs below carry it together with the
  other changes and were compared with the unshifted deck, 4 ns apart.
- CPU seconds on this machine depend on the load of the other runs: nearly
  the same sparse deck cost 24 ms of load an iteration in one run and 29 ms in
  another. The iteration count is the steadier measure of a setting.
- Without the unused clocks, with the short ``save`` and the 4 ns shift, the
  read deck took 29,441 iterations at slow with a 12 ps bound (39,524 before),
  30,878 at tt (41,904) and 31,020 at fast (42,250), and 33,698 at fast with
  an 11 ps bound. The read errors, bits and offsets were the same as before
  at every corner.

CPU time, one thread, read deck as CI writes it: 1,291 s at slow, 1,152 s at
tt, 1,409 s at fast. Without the unused clocks, 12 ps bound, short ``save``,
4 ns shift: 1,228 s at slow, 1,064 s at tt, 1,168 s at fast (a busier
machine), and 1,103 s at fast with the 11 ps bound.

Channels
--------

* Dielectric poles placed at and above 1 GHz could not carry the required
  conductance. At 75% of 3.5 dB in 5 cm the short trace needs about 0.27 mS/mm
  at 1 GHz (a loss tangent near 0.3), and a causal R-C branch adds at least
  2G/omega of low-frequency capacitance, so the outer capacitor came out
  negative. We spread the poles from 0.2 to 5 GHz and the generator now refuses
  a fit with a negative outer L or C.
* Removing the dielectric R-C branches to show the loss split gave only 61.5%
  dielectric share on the short trace. The branches hold about 57% of the 1 GHz
  capacitance, so without them the trace is a 66 ohm line in 45 ohm
  terminations and the mismatch adds loss. We measure the split instead with
  each branch replaced by its 1 GHz capacitance (lossless dielectric, 75.0%)
  and with lossless conductors (73.1% short, 74.3% long).
* With the design impedance set to the nominal value, the pad impedance at
  250 ps came out about 43 ohm (short) and 48.5 ohm (long), because the
  dielectric relaxation keeps lowering the impedance after the edge. We set the
  1 GHz design impedance to 46.96 and 51.72 ohm, which puts the 250 ps figures
  at 45.0 and 50.0 ohm.
* A single dielectric pole at 0.5 GHz let the plateau droop by about 2.1 ohm
  between 200 and 300 ps (frequency-domain model of the ladder). Three poles at
  0.2, 1 and 5 GHz with 25% of the loss in the skin sections cut this to about
  1.7 ohm.
* The dispersive dielectric lets the fast part of the edge travel at about
  4 ps/mm, so the reflection of the first load on the long channel starts to
  show at the pad about 350 ps after the edge, earlier than the 440 ps given by
  the 6 ps/mm delay at 1 GHz. It is half way down at about 400 ps. A strobe
  later than about 330 ps would see it.
* In a .control foreach loop, ``meas tran ... at={115+$delay}p`` is not
  evaluated and the measure fails as out of interval. The chan_target deck
  spells each measure out.

Write path
----------

- A single-finger MOS of 100 um or more (ng=1, no m) switched far slower in the kit
  model than the same width split into fingers: an inverter into a leg PMOS gate gave a
  47 ps edge with one 112 um finger and 17.6 ps with m=8 fingers of 14 um, at the same
  total widths. The first predriver sizing therefore looked weight dependent (pg rise
  31 ps at weight 0.5, 64 ps at weight 8) although every width scaled with weight.
  Fix: every device wider than 4 um in latch_mux, predriver and driver_leg is split into
  ng=1 fingers of at most 4 um with m.
- pg and ng are both inversions of d in drive mode, so the predriver data path needs an
  odd number of inverting stages; a two-stage path is not possible. The first three-stage
  version (NAND-NAND-INV for pg, NOR-NOR-INV for ng) turned the leg NMOS on about 30 ps
  before the PMOS was off at weight 8 and had unequal turn-on delays. Fix: one shared
  input inverter, then OAI21 (pg) and AOI21 (ng) gates skewed so that each half turns off
  15 to 25 ps before the other half turns on, then the gate buffers.
- latch_mux with the clocked-inverter mux driving an internal node and an output
  inverter gave 135 to 145 ps clock-to-out into 40 fF at tt. The stacked mux into the
  large output inverter was the slow step. Fix: the mux drives q directly, fed by small
  data buffers, with its clock devices next to q; 86 to 98 ps into the real driver input
  at tt.
- A mux clock pair made of two inverters (ckt) and one inverter (ckb) made the q edge
  time depend on the data direction by one inverter delay. Fix: ckt through an always-on
  transmission gate and ckb through one inverter, trimmed until they cross together.
- ngspice control language: vectors made by let belong to the current plot and are lost
  after the next op, so a code sweep with one op per point found no loop variables.
  Fix: loop state is created in the const plot first and updated as const.NAME.
- ngspice control language: a `meas` inside .control prints `name = value`, which would
  mix with the figures. Fix: every meas is redirected to /dev/null. The "Doing analysis
  at TEMP = ..." line is printed by ngspice itself and cannot be switched off.
- ngspice control language: `let got = vs > vh` is read as `let got = vs` with its output
  redirected to a file named vh, so the bit check flagged all 128 bits as wrong although
  the sampled pad levels were right. Fix: comparisons in the decks use gt, lt, ge, le.
- The first write bench ran 16 minutes for 69 ns with a 2 ps step bound. A 5 ps maximum
  step (the solver still shortens it on edges) brought it to about 7 minutes.

Driver: half bit per side and post-cursor de-emphasis
-----------------------------------------------------

- The driver had one half_en input for the half-LSB segment of both sides, so the
  calibrated mean could only be set as a whole code per side plus a shared half
  step, which rounded a second time. Fix: pu_half and pd_half, one per side. The
  logic sets legs m >> 1 and half bit m & 1 from m = c0 + c1 + 1. Termination
  halves m, so the half segment's term enables come from code bit 0 of its side
  (legs m >> 2, half (m >> 1) & 1). write_impedance.sp prints every m from 0 to
  31: the odd steps land within 0.011 LSB of the midpoint at tt, slow and fast.
- The slow write eye (240 mV, lane write deck) was first taken for a slow
  driver edge. The decks showed otherwise: leg gate edges are 59 to 77 ps
  (20 to 80%) at slow, the pad edge is 37 to 46 ps, and the far-end step
  response normalised to the swing is the same at tt and slow within 1% (20 to
  50% in 198 ps at both). The far end reaches 68% of its swing at the delay
  of an isolated one's peak and creeps up over about 5 ns, so the worst one is
  the first one after the 22 zeros ahead of the PRBS (675 mV against a 570 mV
  threshold at slow) and the worst zero follows a run of ones. Slow loses a further 20 to 30 mV to the
  5% lower supply and to falling edges that come about 40 ps after the rising
  ones at the last pin (22 ps at tt).
- A one-tap post-cursor de-emphasis was estimated first, as (1 - a) v(t) +
  a (vdd - v(t - UI)) on the slow run's own waveform. This reproduces the run's
  240 mV at a = 0 and peaks at 337 mV near a = 0.15, because the pulse response
  has a small first post-cursor (18 mV) and its largest ones at 2 to 4 UI (63,
  45, 36 mV), which come from the four loads. A second tap at 2 UI gives
  390 mV in the same estimate. Fix: two tap segments (post1 and post2) carved
  out of the always-on leg.
- A superposition of the measured rising and falling step responses predicted
  338 mV for the plain slow write against the 240 mV of the transistor run.
  Isolated bits leave the serializer and predriver shorter than two separate
  edges would make them (even and odd bit boundaries differ by about 13 ps at
  dq_data, and each leg half turns on 15 to 40 ps late by design). The tap
  weights were therefore chosen from the run's own waveform and then confirmed
  with transistor runs.
- The taps need the complement of the delayed data, and no leaf inverts. A
  latch_mux with its inputs tied to 1 and 0 and the data on its clock pin is an
  inverter (the DQS path already uses the same cell this way), and a latch_mux
  with both inputs joined is a flip-flop. The inversion sits ahead of the
  1 GHz cells, so post1 and post2 leave cells like the data cell.
- The first tap version ran its two flip-flops and two tap cells on ck. Five
  cells on the bench's 50 ohm ck source made q leave 26 ps later at slow (23 ps
  at fast), and through write_tb's 100 ohm the 1 GHz cell's clock-to-out rose
  from 109 to 137 ps to 142 to 175 ps at slow, past the 150 ps budget. The
  strobe replica on ckq would not have followed the shift. Fix: the tap cells
  run on ckb, an unused slice port. Sampling the inverted pairs at the ck
  rising edge, about 250 ps before they change, needs one flip-flop instead of
  two, and ck carries the data cell alone again (q 143 ps after the ck source
  edge at slow, against 141.5 ps before the taps).
- The tap inverters hold their power-up state until their data has moved both
  ways. write_tb first counted 13 wrong tap bits at every corner, all in the
  first word (bits 2 to 8), while the data sat at its first word from time 0.
  The check now starts at the third word.
- Fixed tap weights are a larger share of a fast driver (code 4) than of a slow
  one (code 8). Weights of 1.9 and 1.5 gave 396 mV at slow but an estimated
  349 mV at fast. 1.75 and 1.5 gave 396 mV at slow and 392 mV at fast, and
  1.5 and 1.75 gave 396 mV at slow, so the slow eye was no longer limited by
  the tap weights.
- The tap cells drive one predriver each while the data cell drives the whole
  driver input, so post1 and post2 left about 31 ps ahead of dq_data at slow.
  A spare latch_mux clock pin on each tap (about 50 fF) brought them within
  2 ps and the slow eye from 396 to 407 mV (taps on ck). With the taps on ckb,
  whose three cells slow its edge, the spare loads leave the taps 10 ps late
  (408 mV) and without them the taps are 19 ps early (398 mV), so the spare
  loads stay. A wider AOI pull-down in the predriver (0.7 to 1.0 um a weight),
  which turns the NMOS half on earlier, gained only 3 mV and was not kept, so
  the predriver is unchanged.
- ngspice: mod() is not known in a parameter expression and stops the run
  with a fatal error. Use the % operator.
- ngspice: meas max gives the value but no time. The pulse deck finds a peak
  where the deriv() vector crosses zero after the pulse has passed a quarter
  of its swing.
- ngspice: ${name} is not expanded in echo. A foreach variable must end its
  token (skew_ps_$tap).
- CPU time, one thread, on a loaded machine. The lane write deck (19 words,
  83 ns) took 411 s at slow before the taps and 570 s after them (542 s with
  emphasis low), 555 s at tt and 577 s at fast with emphasis. write_tb took
  174 s at slow before the taps and 417 to 480 s after them. write_pulse.sp
  takes about 300 s and write_impedance.sp about 130 s at each corner.

- dq_emphasis_b was a port of the driver and of the slice, and every bench made it from
  dq_emphasis. Nothing in the IP drove it, so on silicon an input left low would turn off
  the plain copies of both tap segments (3.25 of the always-on leg's 7.33 weights, about
  44% of G_on) whenever the write mode is off. Fix: a minimum inverter in the driver makes
  the complement, and the port is gone from the driver and the slice. ``make test`` runs
  ``tests/slice_ports.py``, which fails on any slice port that is neither a port of
  sucal_top (bit by bit at a DQ count of 1) nor one of the bench's clocks, biases, supplies
  and pads. It fails on a copy of the slice with an input that nothing drives
  (``tests/faults/slice_undriven_input.patch``) and on the slice that still had
  dq_emphasis_b.
- The lane write's operating-point deck (``benches/held.py``) kept only the cells inside
  the driver, so the new inverter was left out and its output floated there. The deck now
  keeps the driver's own transistors on static nets as well.
- With the inverter placed first in the driver, the cal bench at slow (``signoff sim``,
  schematic) read two short pull-down comparisons weaker where the model reads them
  stronger (codes 11 and 10 on the normal strobe, pads -5.7 and +11.2 mV from vref_half
  against -6.7 and +10.0 mV before). The comparisons run on a mismatch sample, and the kit
  draws mismatch in the order of the instances, so every predriver and leg took another
  draw and the pads moved by about 1 mV and the pad edges by 4 ps. The inverter now comes
  last in the driver, and the cal bench at slow prints every line that the tree before
  the change (7ab1d7f) prints at slow: 33 of 33 decisions agree, the same pads and strobe
  delays, settings 0.77 to 3.37% from the targets.
- lane_long at slow (``signoff sim``, schematic, no mismatch) gives the figures of the CI
  run of 44c51f5 with the complement made inside: codes 8 and 8 with the half bit, 50.39 and
  51.07 ohm, 0 write and 0 read errors in 128 bits each way, eye 411.1 mV and 0.759 UI at
  the last DRAM pin, model eye 3.9% above it, 6.15 pJ/bit, delay code 33, vref_dqs 26,
  idle tap 29 at 547.7 mV. That run had the inverter first in the driver, which changes
  only the order of the instances in a run without mismatch.

Driver code range
-----------------

- The weight-8 pull-down fault reran the model bench at every corner to fail
  wakeup_short, about 5 CPU minutes a corner in the CI run of 44c51f5. A code short of
  the target range shows in the driver alone, so the fault now fails a row of a short
  deck. ``benches/driver.sp`` sweeps the code of both sides with the pad held at VDD/2,
  the half segments and emphasis off as on a calibration edge, and takes the fractional
  code at 53 ohm (first crossing from code 0) and at 42.3 ohm (last crossing below code 15)
  by interpolating the conductance. A step that loses strength then counts against the
  range. Row driver_code_range asks for at least two codes between the target range and
  each end of the code range, the margin that the bracket in both input orders needs
  against the comparator's offset.
- ``signoff sim`` of the driver bench, schematic: the least margin is 5.71 codes at tt
  (pull-up's 53 ohm end at code 5.71, 42.3 ohm end at 8.89), 3.32 at slow (pull-down's
  42.3 ohm end at code 11.68) and 3.99 at fast (pull-up's 53 ohm end at code 3.99). Code 0
  with the half segment off gives 97.3, 113.0 and 83.9 ohm on the pull-up at tt, slow and
  fast, and the mean step is 1.50, 1.29 and 1.74 mS.
- With the weight-8 fault applied to a copy, the margin is -4.12 codes at tt, -10.02 at
  slow and -0.29 at fast, so the row fails at every corner.
- CPU time, one thread, ``/usr/bin/time``: 4.7 s at slow (16 operating points of two
  drivers in one DC sweep).

Calibration comparator, oneshot and vref_half
---------------------------------------------

- The swap gates are at a 0.6 V common mode, so both devices sit near threshold. A first cut with 1u/2u
  gates and a single-stage preamp still had the preamp input lagging the pad by several millivolts and
  the preamp output on the wrong side 250 ps after the edge. The fix was three changes. The nmos in the
  gate went to L = 0.2u, which gives 31 uA/um at VGS 0.6 V against 20 uA/um at 0.13u. The gates and
  the pairs use four fingers to halve the drain junctions. The preamp was split into two stages of gain
  about 2.3 each.
- A falling test edge was the slowest case. With a small pmos in the swap gate the preamp input stayed
  near vdd, the first-stage tail rose to 0.45 V and the pair starved for about 200 ps. The pmos was widened
  to 14u. This is still the case with the least margin (4.8 mV of 21 mV at the strobe, slow corner).
- An nmos-only swap gate meant to clamp the high side made the falling case worse. Subthreshold
  conduction lets the preamp input creep up to vdd before the edge, and the pull-down at VGS 0.6 V is slow.
  It was dropped. A resistor tail for a faster common-mode recovery was also worse, because its current
  is far too high before the edge. It was dropped as well.
- The StrongARM first drove the NAND SR latch directly. With +12 mV at its input it sat near mid-rail for
  about 150 ps, the latch resolved first and its kick decided the StrongARM the wrong way. Small
  inverters now sit between the StrongARM and NOR latches. The StrongARM latch devices went from 1u to
  2u and the tail from 2u to 3u.
- A strobe through a transmission-gate select and a NOR took 115 ps from rep_pg, which put the strobe
  345 ps after the pad edge. A single OAI stage with its static pmos at the output side was no better,
  because the inner node discharged through the on device. The static device now sits at vdd. For a
  falling edge rep_ng is passed straight to strobe through a transmission gate. The strobe now comes
  265 to 295 ps after the pad edge, and about 275 ps at tt. That is 25 ps above the target, because the
  oneshot needs about 50 ps from rep_pg against 25 ps from leg gate to pad.
- At the slow corner the arm chain (select, NAND latch, enable NAND, NOR, inverter) opened the rep_ng
  pass gate only after rep_ng had started to rise, so the strobe was late and did not reach the rail. The
  chain was cut to three gates after trig_b and widened. The ng_b inverter got a 2u pull-up.
- With arm 500 ps before the launching ck edge, the replica edge of the previous ckq cycle (330 ps after
  ckq at tt, 430 ps at the slow corner) arrived after arm and fired the strobe one cycle early. The bench
  now raises arm 200 ps before the launching ck edge. arm has to rise later than the previous ckq
  rising edge plus the replica delay and earlier than the next ckq rising edge.
- The bench first took the plateau source from vref itself. That closed a positive loop through the swap
  gates (a pad below ground turns the off gates on), and the operating point put vref at -0.86 V. The
  plateau now follows an unloaded vref_half copy.
- In ngspice a parameter named sgn collides with the sgn() function ("Misplaced operator"). It was
  renamed polarity.
- meas prints its own "name = value" lines. The deck takes crossing times from vector arithmetic instead,
  by counting the time a signal spends below its threshold within a window. The strobe window must end
  before the strobe pulse falls, or the count runs on.

Calibration strobe armed from the data, and the early tap
---------------------------------------------------------

- The early tap could not be set with gate delay. The first oneshot took it from the replica
  latch_mux output, 140 ps (rising) and 155 ps (falling) ahead of the strobe at tt and 100 to
  115 ps at fast. Every gate stage of the replica spreads 0.73 (fast) to 1.4 (slow) against tt
  (the weight-8 predriver takes 152, 207 and 290 ps), so an advance made of gates spreads 1.9 to 1,
  against the 1.5 to 1 of its 80 to 120 ps range. An rppd and cap_cmim RC spreads 0.81 to 1.23
  (fast to slow), which is no better. Fix: an early replica on ck, 250 ps ahead of the strobe
  replica, with a current-starved inverter between its latch_mux and its predriver. Its currents
  are copies of the bench bias (ibias_comparator), so it gives back about 150 ps as C dV / I, which
  moves only with the capacitors and the supply. The advance is 101 to 109 ps at tt, slow and fast.
- A ramp placed after the predriver copy needed its own detector inverter, which added gate delay,
  and the ramp bent near the threshold as the source left saturation. The early path kept about
  65 ps more gate delay than the strobe path, and the advance moved with the corner. With the ramp
  ahead of the predriver copy, the predriver's input stage is the detector, and the early path is
  the strobe path plus the ramp.
- The first ramp source was a mirror of the comparator's bias diode, which runs in weak
  inversion at 0.3 V. A switch on its source side dropped 11 mV and took a third of the current.
  The copies now come from pmos and nmos diodes of about 17 uA in strong inversion, with the switches on
  the ramp side. A pmos enable between source and ramp pinned the source drain at about 0.68 V and
  dumped its charge into the ramp as the trigger started, and an nmos enable starved the ramp above
  0.5 V. The starved inverter needs neither.
- The strobe replica pulse of the previous ckq cycle is still active when the test bit reaches
  dq_data at the slow corner (replica_pg low until about 160 ps after ck, dq_data moves at about
  120 ps), so a gate opened by the data level alone would fire at once. The ready latch sets only
  while the chosen trigger is idle.
- Clearing the done latch from cal_arm reopened the gates for a moment when cal_arm fell, because
  done cleared before ready. The strobe fired again on the active trigger, set done, and the next
  comparison got no strobe (slow corner). done is now held by ready and clears after it.
- The done path (five stages from the trigger to the gates) closed the gates about 200 ps after
  the early trigger went idle at the slow corner, so the next trigger passed and a third strobe
  pulse appeared. done_b now comes from one AOI stage.
- The ready path (data inverter, pass-gate mux, NAND3, latch) opened the early gate only 67 ps
  before its trigger at the slow corner. One NAND4 for each edge, with data at the top of the
  stack, and stronger trig_b and ready drivers give at least 110 ps at slow.
- The early predriver copy without its dummy leg ran about 80 ps faster than the strobe replica,
  more than the ramp path adds, and the advance came out highest at slow. With the full weight-8
  leg the copy is exact and the remaining spread is about 15 ps.
- The falling strobe, rep_ng through a pass gate, came 15 to 30 ps earlier against the pad than
  the rising one, because the pad falls about one stage later than it rises. The strobe delay was
  188 ps on a falling edge at slow behind the real driver. The falling strobe now takes rep_pg
  inverted into its own 12u pull-up. Taking rep_ng inverted instead added 65 ps and put the
  falling strobe at 305 ps at slow.
- The strobe replica latch drove one predriver where the launch latch drives six and the oneshot,
  and ran about 20 ps early. replica_q now carries 45 fF, which puts the strobe delay at 238 to
  270 ps at every corner.
- The strobe pull-down is a four-high stack, one level for each trigger. With 0.5 to 2 um devices
  the strobe took about 700 ps to fall at slow, the StrongARM was still evaluating when cal_arm
  rose for the next comparison with the pad at its rail, and valid came up before the test edge.
  The gate devices of the stack are now 4 um, which pull strobe down once done closes the gates,
  and the trigger devices stay 1 um, so they do not fight the pull-up on the trigger edge.
- Switching cal_swap while the pad sits at a rail pulled vref_half down by 16 mV at fast, which
  then recovered with a time constant near 20 ns (2.4 pF against 10 kohm). The charge of the
  preamp inputs, which follow the pad, goes to vref when the swap gates turn over. The comparator
  bench changes the order only while the pad is on the plateau. In calibration the logic changes
  cal_swap during the hold, with the pad at a rail, and a comparison 32 ns later would still see
  about 3 mV of it. Not addressed in the comparator or vref_half.
- ngspice control: ``compose v values 1 -1 1`` reads ``1 -1`` as one expression and gives 0. The
  decks code signs as 0 and 1.
- The comparator bench sets the line end from a short first run. A one-point correction with the
  divider's large-signal slope left the plateau 0.7 mV (rising) and 1.5 mV (falling) off at slow,
  because the driver is not linear. Two points 0.1 V apart give the slope at the operating point,
  and the plateau within 0.3 mV of vdd/2 plus or minus 5 mV.
- A 20 ps maximum step instead of 5 ps cut the comparator bench from 259 to 111 CPU seconds at
  tt, and moved the strobe delay by 1 ps and the advance by 1.3 ps.
- The comparator bench (benches/comparator.sp) first took 85 to 100 CPU seconds at slow by
  /usr/bin/time on a quiet machine, with 4 ns between comparisons and the six-leg driver. The
  ten-leg driver with emphasis adds about 35% and the load of the shared machine up to 60%. With
  3 ns between comparisons where nothing but the plateau changes it took 124 CPU seconds at slow,
  149 at tt and 163 at fast under signoff sim (8 comparisons, 2 early ones and the plateau
  setting run, 46 ns in all). ngspice's own count at slow was 15,800 Newton iterations on
  4,000 time points, 87% of it in device evaluation, and a 40 ps step bound instead of 20 ps
  changed neither the count nor the figures.
- Not changed, and seen on the way: at the slow corner the StrongARM input at the normal strobe is
  on the wrong side by up to 1.9 mV for a -5 mV plateau (falling edge, inputs swapped), because the
  preamp is still recovering from the pad's swing. The decision still comes out right within
  0.96 ns.
- Open: the advance moves with temperature at the crossed corners (comparator block deck,
  schematic): 53.5 and 49 ps (rising and falling) at cold_slow, 132.5 and 132 ps at hot_fast,
  105.5 and 109 ps at ss_bcs, 105.5 and 98.5 ps at ff_wcs. The signoff corners pair ss with 125 C
  and ff with -40 C, where process and temperature cancel. The ramp current copied from the
  comparator's bias diode runs about 25% low at cold_slow and 20% high at hot_fast against tt.
  That diode works in weak inversion at about 0.3 V with 10 um fingers, while the copy has 4 um
  fingers and sits at 0.45 to 0.67 V of drain, so both the narrow-width threshold and the
  drain-induced barrier lowering come in through exp(dV / n kT/q). A copy with 10 um fingers took
  the spread from 122 to 190 uA down to 163 to 208 uA. A copy at the diode's drain voltage as
  well, or a bias current of its own in strong inversion, would remove most of the rest. The
  strobe delay stays at 234 to 267 ps at all four crossings.

- With the early tap 105 to 108 ps before the strobe, the early comparison fell about
  130 ps after the pad's crossing, on the controller package's impedance bump, where code
  c - 1 of a healthy line sits within about 1 mV of vref_half. The link model then flagged
  no plateau on healthy sides and the logic did not train (both channels at tt, the short
  one at every corner, model bench with the line table behind the driver). Fix: the ramp's
  current copies were made about 8% narrower (3.12 and 2.0 um fingers), which puts the
  advance at 87.3 and 90.5 ps at tt, 91 and 92 ps at slow and 88 and 91.5 ps at fast
  (least and greatest over the test edges, comparator bench under ``signoff sim``, schematic, and the same in the CI run of revision 76b3058), away
  from the bump and inside the 80 to 120 ps of the plan. The strobe delays did not move.
  A first step to 3.05 and 1.95 um gave 81 and 86.5 ps at tt.

Calibration bench
-----------------

- The first comparison deck left the final latch_mux to its operating point. With
  the clocks low, both latches that reach q are closed, and the operating point
  put q and the long line at vdd while the bench held the data at 0. The line then
  took more than 2 ns to discharge through the pull-down, and the pad sat at 0.58 V
  when the test edge left at 3 ns (slow). A ``.nodeset`` on the latch nodes did
  not hold: the operating point went through dynamic gmin stepping and came out in
  the other state all the same. Fix: ``.ic`` on the data latches of the cell (y0,
  y1, y3) at the hold level, which the transient's operating point keeps. The line
  then starts settled at the rail, as after the logic's hold of 32 ns.
- The comparison through the whole serializer8 first let the tree's latches take
  their operating point and flushed them with the hold word. The long line was
  still at 0.13 V when the test edge left at 9 ns, and the pad sat 61 mV above
  vref_half at the strobe against -8.5 mV for the same trial behind the final
  latch_mux alone, so the decision flipped. The tree's data latches now start at
  the hold level as well. Both runs then give the same plateau (-8.5 mV) and
  strobe delay (242 ps) at slow, 234 and 236 ps at tt, and 236 ps at fast.
- The model bench runs the read-side decks as well (ladder, DQS path), so a cal
  bench that lists only the six cells of the calibration path hands it a netlist
  without vref_ladder, and the model bench stops. The cal bench lists all twelve
  cells, as the model bench does.
- The model bench builds the model from ``$(pwd)``, so the cal bench calls it from
  the project root.
- Slow corner, with the model bench's own comparator deck (strobe 240 ps rising and
  268 ps falling, early tap 108 ps sooner). The model reads pull-up code c - 1
  stronger on the early strobe on both channels (long +5.9 mV at code 7, short
  +19.2 mV at code 9), so the logic flags no plateau on both pull-up sides and keeps
  the default setting (m 16, status 8). The transistors read both codes weaker (pad
  -10.6 mV and +9.6 mV at the strobe's crossing), so the bench fails on four
  decisions, and the short pull-up's default setting is 15.8% from its target.
  Cause: the model takes the line's impedance at 132 ps from a 30 ps step through
  50 ohm, which puts the controller package's bump (57.5 ohm from 110 to 130 ps,
  52 ohm at 150 ps) at full height at the early strobe. The real driver's edge is
  far slower and rounds the bump off. The same happens at tt (long pull-up code 5,
  model +2.2 mV, transistors -9.3 mV), and both pull-up sides again end with
  status 8, which leaves the long pull-up 10.3% from its target. Not resolved: the
  model's early plateau needs a line response to the driver's own edge, or the
  early tap must clear the bump.
- Fast, short pull-down at code 6 (the logic's code in both orders): the pad sits
  4.5 mV above vref_half at the strobe (7.7 mV in the model), yet the transistor
  comparator reads the code stronger in both input orders, while the model reads it
  weaker. The error is the same in both orders, so it is not an input offset that
  the swap cancels. A probe of the comparator showed the cause. The falling pad
  undershoots to 34 mV below vref_half about 120 ps after its edge and is still
  rising through the strobe (4.3 mV above at the strobe's crossing, 15.8 mV above
  180 ps later). The preamp output lags by about 40 ps and still reads 14 mV below
  at the strobe, so the StrongARM decides on the undershoot. The model takes a
  settled plateau at the strobe instant and sees neither the undershoot nor the
  preamp's lag. Not resolved.
- Tt, short pull-down at code 8 with the normal strobe (the logic's codes 7 and 8):
  the model puts the plateau 1.2 mV above vref_half and reads the code weaker in
  both orders, and the transistors put it 2.5 mV below and read it stronger. Over
  all normal-strobe comparisons the two plateaus differ by 1.1 to 3.7 mV at slow,
  0.3 to 3.7 mV at tt and 1.0 to 3.6 mV at fast, so a code whose plateau lies
  within about 4 mV of vref_half can go either way. On the early strobe they differ
  by up to 16.5 mV.
- Fast, long pull-down at code 5, order 1 (the logic's codes 5 and 4): the model's
  plateau sits on vref_half (0.0 mV), and its comparator noise and strobe jitter
  draws decide the trial (weaker with seed 1, stronger with two of six seeds). The
  transistors put it 3.1 mV below and read it stronger. The tt short pull-up at
  code 6 on the early strobe, order 1, is the same case (model -0.2 mV, read
  stronger with four of six seeds, transistors -2.0 mV and weaker).
- On the short channel the early strobe of a rising edge falls on the package's
  bump, so code c - 1 sits close to vref_half there on transistors as well: 2.0 mV
  below it at tt, and at slow 9.6 mV above it at the strobe's crossing, where the
  comparator still read it weaker. The transistors' plateau check passed on both
  channels at every corner, with little margin on the short channel's pull-up.
- The first runs took the logic's codes from ``sucal_link wakeup`` on the stored
  input sets ``tests/cases/model_lane_{slow,tt,fast}``, before the model bench's
  comparator deck ran. Those sets assume an early tap 80 ps before the strobe,
  while the transistor oneshot puts it 106 to 110 ps before on a rising edge and
  102 to 114 ps on a falling one at the three corners. No early decision
  changed, and at fast the short pull-down at code 6 disagreed in the same way.

CPU time, one thread, slow corner, by ``/usr/bin/time``: one comparison deck
(long channel, pull-up at code 8, final latch_mux, 5.2 ns) 14.3 CPU s, the
comparison through the whole serializer8 (11.2 ns) 49.7 CPU s, the channel target
deck 1.8 CPU s. The 32 comparisons, the serializer8 run, the two impedance
operating points and the channel deck took 644 CPU s at slow, 645 at tt and
716 at fast with two runs at once, without the model bench. The whole bench
under ``signoff sim`` with the work tree's model bench, two runs at once, took
954 CPU s at slow (15.9 CPU minutes), 1088 at tt (18.1) and 1068 at fast (17.8).

- CI run of revision 76b3058 (clean clone, schematic), after the early tap moved to about
  90 ps and the line table was taken behind the driver: at tt every one of the 33 transistor
  decisions agrees with the model, no side is flagged, and the logic's settings lie 0.02 to
  3.4% from the targets. At slow one decision disagrees: the short pull-up at code 9 on the
  early strobe, where the pad sits 5.1 mV above vref_half on transistors and 6.2 mV in the
  model, but the transistor comparator reads the code weaker. The model reads it stronger,
  flags no plateau on that side, and the logic keeps its default setting, 15.8% from the
  target. At fast two decisions disagree, the short pull-down at code 6 in both orders, as
  before. Both cases are the preamp's lag: the StrongARM decides on the pad level of about
  40 ps before the strobe, where the pad is still on the other side of vref_half. The model
  does not carry that lag yet.

- Comparator sampling instant on both edges, tried on 2026-12-20 and not kept. A deck
  searched by bisection for the strobe position at which the decision turns on a pad
  that leaves its rail and then ramps through vdd/2 at 0.25 mV/ps, with the strobe
  rebuilt from the comparator deck's 20 to 80% edges (100 and 116 ps at slow). The
  pad's crossing lay 20.6 ps (rising) and 35.6 ps (falling) before the strobe at slow,
  21.9 and 35.6 at tt, 24.4 and 33.1 at fast. With the model taking the line at that
  instant, it agreed with 27, 31 and 30 of the 32 transistor decisions of the CI run
  of 76b3058 at slow, tt and fast (plateau check with c - 1), against 31, 32 and 30
  at the strobe itself. On the decisions of the cal bench runs at slow and fast with
  c - 2 (below) it agreed with 30 of 32 at slow, where the short pull-up at code 10
  (pad 2.4 mV below vref_half at the strobe, still falling back from the package's
  reflection) reads weaker on transistors but stronger 20.6 ps earlier, and 32 of 32
  at fast.
- Comparator sampling instant on a falling test edge (fix). A probe of the fast case
  (short pull-down at code 6, normal strobe) shows where the lag sits: the pad crosses
  vref_half upwards about 20 ps before the strobe's 50% point, the preamp input (after
  the swap gates) about 8 ps later, the first stage's output about 25 ps later and the
  second stage's about 37 ps after the strobe, so the StrongARM integrates a second
  stage that still reads 14 to 17 mV below. The falling pad rises out of its undershoot
  through the strobe, so the lag turns the decision; on a rising edge the cal bench's
  decisions show no such lag. The model now reads the line ``sample_before_fall_s``
  before the strobe on a falling test edge only, from the falling half of the deck
  above (2.9 CPU s at slow, one ngspice run). Cal bench, work tree under
  ``signoff sim``, schematic: at slow the same codes and all 33 decisions agree; at
  fast the short pull-down moves from m 13 to m 12 (codes 5 and 6), all 33 decisions
  agree and the settings lie 1.2 to 4.3% from the targets (long pull-up 1.15,
  pull-down 4.28, short pull-up 3.26, pull-down 2.33). The model's plateau at its
  sampling instant is printed beside the transistors' pad at the strobe, so the two
  no longer describe the same instant on a falling edge.
- The logic bench's input sets (``tests/cases/model_lane_*``) held estimates for the
  comparator, slicer and FIFO and a line table behind an ideal step, which puts the
  package's reflection at full height at the early strobe; with the falling sample
  instant the short channel then flagged no plateau at slow and fast on them. They
  are now copied from the model bench's block runs at each corner by
  ``model/refresh_cases.sh``. On the new slow set the long channel's wake-up at the
  logic bench's DRAM delay of 20 ns ended untrained (centring failed, status 0x8).
- Gate training on the slow input set kept a gate that opened on the idle DQS. With
  ``vref_dqs`` 5 codes below the idle level the idle DQS reads high, so such a gate
  clocks the ring once before the preamble and the burst lands one position (2 bits)
  late. The training check compares bit 0 of each word, which the DQS path places 3 bits
  into its burst word at code 16 at slow, so a 2-bit slip changes only the first word,
  whose bit 0 is then the extra position's sample. The slicers sat at the idle code,
  where the idle DQ reads 1 at slow (0.5742 V against the idle tap's 0.5748 V and the
  rise slicer's offset of -3.7 mV), so a gate opened well before the preamble passed.
  The gate just before the preamble failed at every latency, because its extra sample
  fell on the preamble's low DQ, and the search stopped there and kept the early gate
  (slot 2 at a DRAM delay of 7.6 ns, slot 5 at 20 ns). The gate then closed before the
  DQS cycles of the last word read in a 16-word PRBS burst had reached the FIFO, so that
  word failed at every DQS delay code (status 0x8). On ``sucal_link wakeup`` the long
  channel trained at 157 of the 313 DRAM delays from 4.8 to 36 ns in 0.1 ns steps at
  slow. tt failed the same way at 13.0 to 13.3 ns (long) and 13.7 to 14.0 ns (short).
  There the idle DQ lies 0.2 mV below the rise slicer's threshold, so the extra sample
  read 1 in some bursts and 0 in others. Fix: the slicers sit 5 codes (47.5 mV) above
  the idle code during gate and latency training, so the extra position reads 0 against
  the first training word's ones and every gate opened on the idle DQS fails. The
  passing gates are now the ones that open in the preamble, up to about two DQS cycles
  into the burst, with no gap. All 313 delays then train with no read error and retrain
  without error on the long channel at slow, tt and fast, and on the short channel at tt
  and fast. The same holds on the long channel at slow for seeds 2, 3 and 4 (4.8 to 36
  ns in 0.4 ns steps). At the model bench's DRAM delay of 4.8 ns every code and figure
  of ``wakeup`` is unchanged at all three corners on both channels.
- The model's FIFO was not at fault. From the slow block figures, a word can be read
  from 4.03 ns (3.5 ns to the fall clock of its last position, 472 ps write delay, 62.5
  ps setup) to 16.91 ns after its first DQS edge. The transistor FIFO's sweep
  (doc/fifo_phase.rst) gives 4.11 to 16.91 ns. At every gate that opens in the preamble,
  four consecutive latencies pass the training check. The model's spurious edge, when a
  gate opens while the pad is above the tap, matches the receiver's NAND gate, and so
  does the loss of clocks that are still in the delay line when the gate's reset reaches
  the ring.
- The byte-lane test drew an undriven DQ at random and had a DQS path of 0.05 ns plus
  0.02 ns a code. That put bit 0 of each word at its own burst bit, where a one-position
  slip fails every word, so the test could not show the failure. A first change made the
  released DQ read 1 at the idle code and below, and the old logic still passed: the
  extra sample of the gate just before the preamble was still drawn at random. Fix: DQ
  reads 0 while the DRAM drives the preamble and postamble, and a new case wakes the
  lane up with the DQS path 1.75 ns longer. The old logic fails it (gate 6, opened on
  the idle DQS, passes, gate 7 fails, wake-up untrained, 5896 error flags at 8 lines).
  The new logic picks gate 9, opened 6.1 ns into the preamble, with no error flag at 1
  and 8 lines.
- Open, short channel at slow: the DQS delay scan can miss a crossing. The model's own
  scan (``sucal_model read``, seeds 1 to 3) fails only at codes 16 to 19 and 42 to 44,
  so each failing band is 3 to 4 codes wide and never meets the coarse codes 0, 8, ...
  56. The first scan then passes at every code (window 0 to 63, centre 31), and a later
  scan can see one band and not the other (window 20 to 63, centre 41, one code from the
  band at 42). Over 4.8 to 36 ns in 0.1 ns steps with seed 1, 22 of 313 wake-ups trained
  with 3 to 18 error flags. With seed 2, the wake-ups at 23.6 and 24.0 ns ended with the
  Vref coarse scan failing at delay code 41 (status 0x8). The old logic shows the same
  read errors at the delays where it trained (6.5, 7.5, 10.3 to 12.0 and 26.5 ns). This
  is separate from gate training and not fixed here. It needs a delay scan that cannot
  step over a band of three codes, for example a full scan of single codes, at about 50
  more bursts a scan. Closed later without a change to the scan: the bands are the DQ bit
  edges, and the coarse run crossed them only through the scan's self-synchronising
  checker, which the in-position check replaced (see "DQS delay scan at every DRAM delay").
- Open, model: the model applies ``dqs_gate`` to the DQS pad at the ck4 edge plus
  ``gate_delay_s`` (402 ps at slow, ck4 to the release of the ring counter). On
  transistors the gate reaches the receiver's output NAND about 200 ps after the ck4
  edge. A pad crossing only reaches that NAND after most of the receiver's 469 ps.
  Against the pad, the model's gate is therefore an estimated 0.4 to 0.6 ns late, which
  moves the DRAM delays at which the gate opens on an edge. In the model the trained
  gate opens 3.8 to 7.7 ns after the preamble reaches the pad (slow, long channel, all
  313 delays, channel delay 1.12 ns), so a shift of this size keeps it inside the 12 ns
  preamble. The 0.4 to 0.6 ns comes from the netlist and the receiver's delay, not from a
  run, because no deck gives the receiver's gate-to-output delay yet.

- Time of the link work: one ``sucal_link wakeup`` about 0.37 CPU s, a 313-delay sweep
  about 105 CPU s a corner and channel, ``make logic`` 24 to 33 s, the logic bench
  under ``signoff sim`` about 8 CPU s (no ngspice).
- Plateau check with c - 2 (fix). On the short channel at slow the pad behind a
  healthy line is still falling back from the controller package's reflection at the
  early strobe: behind pull-up code 12 it is 0.625 V at 146 ps against 0.599 V at
  250 ps (line table of the model bench at slow), about 1.5 codes. A healthy line
  then reads up to about 1.5 codes stronger on the early strobe, and c - 1 flips. A
  lumped load or a line that opens reads weaker early, which c + 2 catches. The
  check now takes c - 2 and c + 2 (the plan had c - 1), in the logic, the model's
  reference search and the cal bench. With only ``early_advance_s`` changed in the
  CI run's input sets of 76b3058, c - 1 flagged 2 to 7 healthy short-channel sides at
  slow for an advance of 80 to 110 ps and 2 to 5 at tt for 95 to 110 ps; c - 2
  flags none at slow, tt or fast anywhere from 80 to 120 ps. The logic's Icarus
  tests still flag the lumped load and the short line, and the logic bench's 6 pF
  and open short line cases end with the failure status. ``sucal_link wakeup`` with
  seeds 2 to 9 on those input sets trained all 48 wake-ups (both channels, three
  corners; 35.6 to 47.3 us).
- Cal bench at slow after the fix (``signoff sim`` of the work tree, schematic):
  33 comparisons, every decision agrees with the model, no side flagged, settings
  0.38 to 2.15% from the targets (long pull-up 0.77, pull-down 2.15, short pull-up
  2.02, pull-down 0.38). 17.0 CPU minutes with its model run, 6.2 minutes of wall.
  The model bench in the same run trains the short channel at slow in 36.5 us.
- Short lane at slow after both fixes (``signoff sim`` of the work tree, schematic,
  codes from the model): pull-up code 10 and pull-down code 10 with the half bit
  (45.9 and 45.2 ohm), 0 of 127 write bits and 0 of 127 read bits wrong, write eye
  753 mV and 0.79 UI at the last DRAM pin, model eye 9.5% above it, 5.74 pJ/bit,
  DQS swing 465 mV at the pad. 20.0 CPU minutes, 13.5 minutes of wall.

- The slicer aperture was an estimate of 20 ps. The model's slicer deck now moves a
  40 mV pad step through the rise slicer's flip point by bisection (7 steps after
  both ends, about 5 ps) and takes the pad's crossing against the clock's at the
  turn: 68 ps after the clock at slow, 54 ps at tt and 39 ps at fast (schematic). The
  whole deck took 33.2 CPU s at slow, 35.4 at tt and 43.3 at fast.

- The comparison with the write mode requested could not fail while the logic holds
  dq_emphasis low, because its deck is then the mode-off deck. One more tree comparison
  runs with dq_emphasis forced high at code c of order 0 on the long pull-up, and it must
  read stronger where the mode-off comparison reads weaker. With the mode on, the tap
  segments follow post1 and post2, the complement of the hold bits, and pull the held line
  towards the test level. At slow (``signoff sim``, schematic) the hold sits at 0.241 V and
  the pad 114.3 mV above vref_half at the strobe at code 8, against -7.7 mV with the mode
  off, so the code reads stronger. At tt the forced comparison at code 6 holds at 0.260 V
  and puts the pad 120.6 mV above vref_half, and at fast it reads stronger as well, so the
  bench passes at all three corners with 33 of 33 decisions agreeing. At code c + 1 (9) the
  forced comparison at slow puts the pad 130.4 mV above vref_half (a deck run alone, with
  the inverter still first in the driver) and reads stronger, as it does with the mode off,
  so that code cannot show the hazard.
- The tree's tap cells keep their power-up state until their data has moved both ways, so
  the forced deck starts them at the hold level with ``.ic``: the inverter cells' latches at
  their tied inputs and the tap flip-flops at the complement of the hold level.
- CPU time of the forced comparison, one thread, ``/usr/bin/time``: 28.1 s at slow. The
  whole bench under ``signoff sim`` at slow with two runs at once took 519 CPU s, against
  467 CPU s for the tree before the change in the same hour.

Vref ladder and select
----------------------

* The first vref_select was a six-level binary tree of 2u/4u transmission gates
  on a 96 uA ladder. It settled from code 0 to 63 in 82 ns at tt, too close to
  the 100 ns budget. Six switches in series near mid range (about 2 kohm each)
  and the other two selects recovering through the same high resistance kept
  the ladder sagging for tens of ns. Fix: a two-level select (8 groups of 8
  taps, each level steered by a 3-to-8 predecoder) with 3u/8u switches, and a
  ladder of 57 ohm units (167 uA). Settling became 41 ns at tt and 49 ns at slow.
* In ngspice control blocks, ``let x = (a > b)`` fails with "ambiguous output
  redirect" because ``>`` is taken as a redirection. Use ``gt`` and ``lt``.
* ``meas`` inside a control block prints its own ``name = value`` line, which
  collides with the figure lines of a deck. The block deck takes the settled
  tap voltage as a vector mean over a window instead.
* At slow (125 C) the taps sit up to 0.28 mV high with three selects attached,
  against 0.4 uV for the bare ladder, so the cause is leakage of the 192
  tap switches into the taps (not split further). It is well inside 3 mV.
* A code jump on one select disturbs the other two by tens of mV (0 to 63:
  up to 47 mV at tt and 55 mV at fast), because its 1 pF is charged from the
  shared ladder. A one-code step at the worst boundary (31 to 32, where all
  eight group nodes jump by seven taps) still moves them by 3.5 mV at tt.
  The other outputs are back within 1 mV 47 ns (tt), 57 ns (slow) and 39 ns
  (fast) after the 0 to 63 jump. Not fixed. Codes should be changed while the
  other outputs are not in use, or with about 100 ns left for them to recover.

DQS receiver and delay line
---------------------------

* dqs_receiver, first cut (nmos pair from ibias, pmos mirror load, inverter): duty-cycle
  distortion was -114 ps at tt. The amplifier output swung from 0.04 V to 1.20 V, far from
  symmetric about the inverter trip point, and the mirror turned off slowly on the falling
  edge. Resistive clamps and a wider inverter pmos could trim it to zero at tt only.
* dqs_receiver, fixed-tail variants (resistive preamplifier, mirror or mirror-OTA second
  stage): once trimmed at tt the distortion moved to +75 ps at slow and -74 ps at fast. With
  vref fixed, the tail node follows whichever gate is higher, collapses to about 0.08 V while
  the pad is low and slews back slowly when the pad falls, so the two edges see different
  transconductance. Feeding the same stage a complementary vref gave 0 ps, which confirmed
  the cause.
* dqs_receiver, tail with a large decoupling capacitor (pseudo-differential pair): the pad
  device carries several times more current at 0.87 V than at 0.6 V, so the push and pull
  slopes at the output differ and the distortion was -150 to -380 ps.
* dqs_receiver fix: complementary self-biased amplifier (nmos and pmos pairs on pad and vref,
  pad half drives the output, vref half drives both tail gates). Widths were swept at tt,
  slow and fast together. Distortion is now within 10 ps at all three corners. ibias is no
  longer needed by the amplifier and only sees a diode load.
* dqs_receiver: the full-size amplifier (3u/8u pairs) loaded the pad with 28 fF at the trip
  point because of the Miller effect on the pad half. Quarter-size pairs give 4 to 9 fF with
  the same distortion.
* dqs_delay, first cut (units as pairs of 3.2 fF cmim capacitors on adjacent nodes through
  transmission gates, 128 capacitors): 26 ps a step and 1.1 ns at code 0 at tt, and 75 s a
  code in ngspice. A unit costs about 4 ps per fF with a 1u/2u inverter once the slower edge
  into the next stage is counted, twice the load-only figure of inverter_delay_tt.txt. Fix:
  one capacitor per unit (63 units and one spare), balanced over odd and even nodes.
* dqs_delay with nmos-only switches: the transient operating point failed (timestep too
  small) whenever a unit was off, because its capacitor plate floated. Fix: a 0.3u nmos
  grounds every unselected plate.
* dqs_delay with nmos-only switches: an nmos passes the rising node edge only up to about
  VDD - VT, and the rise-fall skew reached 25 ps at slow. Fix: transmission gates.
* dqs_delay: the outb error against out grew with the code, because the slow edge at the last
  loaded node reached the splitter (inverter in one branch, pass gate in the other). Fix: two
  unloaded inverters before the splitter, and the pass gate trimmed to 0.8u/1.6u.
* Benches: ngspice prints every meas result as a line with "=", and the operating point
  table at each transient. Redirect meas to /dev/null and set .option noinit so that only the
  figures carry "=".
* dqs_delay: the first full sweep at slow gave a largest step of 25.9 ps (limit 25 ps) at the
  carries 39 to 40 and 55 to 56. A unit on n16 is worth less than one inside the chain,
  because the stage after n16 carries no switched load and so adds little delay for a slower
  input edge, and c2 had its fourth unit there. Fix: the spare unit moved to n16 and the c2
  unit to n12, which brought these steps from 25.9 ps to 21.6 ps at slow.
* dqs_delay bench: 64 codes at 2 ps maximum step took about 40 minutes a corner on the
  shared machine. A 5 ps maximum step moves every delay by about 0.3 ps and every step by
  under 0.1 ps, and runs 2.5 times faster, so the bench uses it.

DQS receiver tap range
----------------------

* dqs_receiver, self-biased pair with a full-swing inverter: the lane's read at slow on the
  long channel (vref_dqs code 28, 0.539 V, 26 mV below the swing centre) passed three DQS
  edges and then held the slicer clocks. The pad is a clean 1 GHz sine there (0.565 V, 134 mV
  peak, harmonics under 1 mV). The receiver alone on that pad waveform, with the real ladder,
  select and delay line, showed the cause. The amplifier's DC gain is 16 but only 3 at 1 GHz
  (3 dB point 212 MHz at slow), so a tap 26 mV low moves amp's mean by about 0.4 V while its
  1 GHz swing is only about 0.4 V peak. Amp swung 0.03 to 0.75 V around a balance point of
  0.65 V, and the inverter after it, whose trip sits low on purpose, only came down to 0.49 V.
  The bias itself was not the limit. The same failure comes at tt and fast with the tap
  70 mV low.
* A second self-biased stage on amp against tailbias, with no other change, did not help,
  because the first stage still saturates on the DC offset. Every stage before the signal
  is large must have a DC gain close to its gain at 1 GHz.
* Fix: a transmission gate (0.3u/0.5u nmos and pmos) between amp and tailbias. It carries
  no current at balance, so the threshold stays where it was, and it holds the DC gain at
  3.8 to 4.8 with the 3 dB point at 1.4 GHz (slow). A second amplifier of the same kind,
  on amp against tailbias with a 0.15u/0.5u gate, takes the threshold from the first
  stage's balance point at every corner, and two inverters bring it to full swing. The
  first stage was doubled (1.5u/5u pairs) and its tails widened (4u/16u) for bandwidth at
  slow. With the first stage at 2/3 of that size (1u/3.5u pairs, 12.3 fF at the pad at
  tt against 19.9 fF) the receiver passed the tap 80 mV low at slow but not 90 mV low, so
  we kept the larger stage for margin.
* Result on the long channel's sine (schematic, ``benches/blocks/dqs_receiver_tb.sp`` and
  a sweep outside it): every edge passes with the tap from 90 mV below to 70 mV above the
  swing centre at tt, slow and fast, and with a 270 mV peak sine from 70 mV below to 40 mV
  above. The old receiver passed no edge with the tap 70 mV low at any of the three corners,
  and none with it 40 mV high at slow.
* On the lane's own slow pad waveform (tap 28 from the ladder and select, delay code 25) the
  new receiver toggled on every DQS cycle to the end of the 40 ns run, 481 ps (rise) and
  492 ps (fall) from the pad's crossing of the tap. The lane's read deck at slow, rerun with
  the same codes and only the receiver changed, read 0 of 127 bits wrong (53 before), with
  64 slicer clocks of each kind from 21 to 85 ns.
* The model's receiver deck (``model/decks/dqs_receiver.sp``, tap at VDD/2, termination
  setting 13) now gives 338 and 330 ps (long) and 310 and 303 ps (short) at tt, and 463 and
  475 ps (long) and 422 and 435 ps (short) at slow. The old receiver gave 397 and 369 ps
  (long) and 340 and 325 ps (short) at tt, and 539 and 511 ps (long) and 453 and 462 ps
  (short) at slow. The committed model inputs in ``tests/cases/model_lane_*`` still hold the
  old receiver's delays.
* Costs: the pad load at the trip point rose from 4 to 9 fF to 15 to 23 fF, and the static
  current from 11 to 23 uA to 41 to 67 uA (slow to fast, ibias diode not counted).
* cold_slow (ss, wcs, 1.14 V, -40 C): the full-swing pulse case now passes (413 and 415 ps,
  -1.8 ps of duty-cycle distortion). On the long channel's sine the receiver passes every
  edge with the tap from 30 mV below to 40 mV above the centre, 9 of 10 with it 50 mV low and
  none with it 70 mV low. Wider first-stage loads and a longer or larger second stage did
  not change that, because the first stage's 3 dB point falls to 680 MHz there.
* CPU time at slow, one thread: ``dqs_receiver_tb.sp`` 19.1 s (10.8 s before the tap range
  runs were added). The diagnosis deck (receiver, ladder, select and delay line on the
  lane's pad waveform of 6,657 points, 40 ns) took 216 s (old receiver) and 224 s (new).
  The lane's read deck at slow took 1,124 s, and the model's receiver deck 47 s (slow) and
  49 s (tt).

DQS delay line signoff bench
----------------------------

* The block deck (``benches/blocks/dqs_delay_tb.sp``) took 421 CPU s at
  slow on the shared machine, against a budget of 300 CPU s a corner. Each
  code ran 5 ns of a 1 GHz train with a 5 ps step bound, and the bound set
  the number of time points. The signoff deck (``benches/dqs_delay.sp``)
  changes the code with ``alter`` in one process, ends each run 2% and 60 ps
  after the previous code's slowest delay, and bounds the step at 7 ps. With
  the block deck's 25 fF loads it moves no delay by more than 0.46 ps and no
  step by more than 0.07 ps at slow. The signoff deck takes 200 CPU s at slow
  through ``signoff sim`` (schematic).
* A coarser step with tighter truncation-error control did not pay. In a
  1 GHz train some node of the chain is always switching, so there is no
  quiet stretch to step over. A 20 ps bound with trtol 1 to 3, reltol 1e-4 or
  gear moved the delays by 2 to 11 ps, and an 8 ps bound moved code 0 by
  0.65 ps.
* Each code's operating point took about 400 Newton iterations with dynamic
  gmin stepping (0.76 s, about 49 s a corner). ``.option noopiter
  gminsteps=0`` goes to source stepping, which takes about 86 iterations.
  The delays agree within 0.01 ps.
* At code 63 (slow) the first rising edge after a long low level comes out
  18.8 ps later than the second rising edge of a 1 GHz train (2474.5 ps
  against 2455.7 ps, 25 fF loads). Edges 3 ns apart give 2475.0 ps (rise)
  and 2479.3 ps (fall). The difference builds up along the chain, about
  2 ps on each odd stage and 0.8 ps on each even one, and stays under 1 ps up
  to code 33. A 1 pF capacitor on every code line and its complement did not
  change it, so the shared code lines do not carry it. The bench measures the
  second edges, as the block deck did. Not fixed: the first DQS edge of a
  read burst follows the low preamble and sees this extra delay at high
  codes.
* Real loads: both slicers and the read_fifo clock input add about 15 ps
  (rising) and 26 ps (falling) to the clk_rise delays and 12 ps to clk_fall
  against 25 fF, and move range and steps by under 0.1 ps. The whole read_fifo made each run six
  times slower, so the deck holds its first two clock stages. They give the
  whole FIFO's delays within 0.03 ps (codes 0, 1, 62 and 63 at slow).
* signoff resolves a deck's ``.include`` against the deck's folder and then
  the project root. A bare ``.include slicer.sp`` failed, and a bare
  ``.include dqs_delay.sp`` from ``benches/`` quietly named the deck itself.
  The deck includes ``circuits/NAME.sp``.
* Planted fault (c5 bank unconnected): codes 32 to 63 repeat the delays of
  codes 0 to 31 exactly. The range falls to 379 ps at tt and 258 ps at fast,
  but stays at 569 ps at slow, where a unit is worth about 18 ps, so
  dqs_range fails at tt and fast only. The review's estimate of 250 to 370 ps
  left out the slow corner. dqs_monotonic fails at every corner (a step of
  -570 ps at slow).

Slicer and its signoff bench
----------------------------

- The slicer used single fingers of 16 um (tail), 12 um (input pair) and 6 um
  (nmos latch), against the 4 um finger rule. Split into 4 um fingers with m it
  became about 40 ps slower at slow, because a 4 um finger carries about 27%
  less current per um than a 12 um one at VGS 0.5 V (narrow-width effect of
  the kit model, op of sg13_lv_nmos at ss, 125 C). The nmos latch went to 4u,
  the pmos latch to 1u, and the set/reset latch was resized (weak qb keeper,
  2u q inverter, 4u reset device). With matched 50 ohm sources at VDD/2 the
  slicer now resolves 10 mV in 339 ps (q rising) and 305 ps (q falling) at
  slow, against 354 ps and 286 ps for the single-finger cut
  (benches/blocks/slicer_tb.sp, schematic).
- Leaving p and n without precharge made the slow decision about 25 ps faster,
  but the outputs then kept up to 46 mV of the last decision with the 0.5u
  output precharge, and with 1u precharge and equalizers the threshold still
  moved by about 3 mV with the last decision. The p and n precharge stays.
- On the same StrongARM at slow, a NOR set/reset latch gave 351 to 395 ps for
  a rising q against 306 ps for the cross-coupled latch, and a push-pull latch
  with a second inverter on each side 396 ps against 394 ps. The series pmos
  and the extra load on the buffer outputs cost more than the fight that they
  remove. Neither was kept.
- The 250 ps budget for 10 mV at slow is not met. The input pair sits at the
  terminated idle level (0.57 V at slow), close to threshold, and sizing moves
  the resolution time little. The read margin holds all the same: the read eye
  at the slicer input at slow (long channel, termination codes 8/8, taps at
  code 32, PRBS7 from the last DRAM) is 182 mV high and 405 ps wide, and still
  390 ps wide at +-5 mV, while the slicer resolves 3 mV within 392 ps. Of 128
  bits none was wrong, and the slowest clock-to-q was 258 ps.
- The block deck first took half the supply before ``linearize``. The new plot
  no longer held it, every comparison was silently false and every case read
  zero wrong decisions. It is taken after ``linearize`` now.
- With the 1 pF of the select output (instead of 2 pF) as the reference, the
  untrained kickback offset exceeds 3 mV, so the 1 mV and 3 mV toggles all
  decided one way. The resolution cases now use matched sources on both inputs,
  and a separate case keeps the 1 kohm and 1 pF reference for the kickback.
- The default sparse solver took 203 CPU s for 6 ns of the ladder, two selects
  and two slicers, KLU 8.5 s. The slicer bench sets ``.options klu``. The
  selects' 592 devices still take most of the load time (about 5 ms an
  iteration at slow).
- At the first decisions of a clocked run the vref taps at the slicer inputs
  sit about 4 mV below their clocked steady state, which they reach with a time
  constant of about 13 ns at slow. The slicers' gate charge in the clocked
  state differs from the operating point, and the select and ladder present
  about 13 kohm to the 1 pF at mid range at slow. A read burst after an idle
  clock starts from the same state. The bench counts the first two decisions
  of each burst in training and in the flip-point searches alike.
- The training state machine first applied its final code correction on every
  pass, so a slicer that had finished kept stepping while the other trained.
  The correction is now made once, on the way to the finished state.
- Decisions at the flip point are metastable at slow. Reading q 550 ps after
  its edge instead of 800 ps moved a flip point by 1 mV and one trained code.
  The bench reads q 800 ps after its edge.
- ``let const.x = ...`` fails when const.x does not exist yet, and the figure
  then prints empty. Every loop variable is created in the const plot first.
- CPU time of benches/slicer.sp at slow, one mismatch sample: 45 s (seed 1,
  14 bursts), 57 s and 62 s (seeds 3 and 2, 15 and 16 bursts) on the shared
  machine. The first cut (three decisions a burst, 18 bursts) took 87 s.

Slicer and read FIFO
--------------------

- The first slicer hung the NAND set/reset latch directly on the StrongARM outputs. The NAND whose output
  swings during a decision couples back through its Miller capacitance, and this gave more than 10 mV of
  hysteresis (toggling +-10 mV stuck at the previous decision, while static +-5 mV decided correctly).
  Identical inverters now buffer both outputs, so the load is the same at every evaluation, and the latch is a
  cross-coupled inverter pair with nmos set and reset pull-downs.
- With 1 um precharge devices the StrongARM outputs still differed by about 5 mV after 500 ps of precharge, and
  that residue acted as memory of the last decision. Two pmos equalizers (outp to outn, p to n), on during
  precharge, removed it.
- Kickback differs between the pad (50 ohm with 200 fF) and the reference tap (1 kohm with 2 pF), so it is not
  common mode. Without training it shifts the slicer threshold by about +5 mV at 0.6 V and by about +10 mV at
  0.85 V, and the untrained bench makes wrong decisions at 0.85 V. A clock-coupled compensation capacitor on
  the inputs did not help and was dropped. Vref training has to absorb this offset.
- The nmos input pair does not evaluate within the 500 ps clock-high phase at 0.35 V and 0.45 V common mode
  (input pair below threshold). It works from 0.5 V up. A pmos pair would fail at the top end in the same way.
- Sizing sweeps of the StrongARM (input 8 to 20 um, latch and output stages) left the 10 mV resolution time
  near 250 ps at tt and 345 ps at slow. The latch regenerates around a balance point near VDD/2 with about
  0.15 V of overdrive (time constant near 35 ps). A double-tail latch was tried and was slower (about 330 ps
  at tt).
- In an ngspice control block, ``>`` in a ``let`` line is an output redirection and silently wrote files named
  ``0.6``. Comparisons use ``gt`` and ``lt``.
- The ``meas ... failed!`` message of ngspice contains ``=`` signs. The slicer deck counts samples on a 1 ps
  linearized grid instead of using ``meas``.
- The first FIFO capture scheme closed the fall-bit latches at the next DQS rising edge. The postamble has no
  rising edge after the last falling edge, so the last fall bit would never be held. Both bits of a DQS cycle
  are now written while clk is low and held at the next rising edge, or by the gate closing after the burst.
- The FIFO bench first read word 0 on an odd ck4 edge, where read_word selects word 1 (21 wrong bits). The
  first read edge index must be even.

Link model
----------

- The first driver I-V deck put all 64 code and half-bit settings in one dc
  sweep, 64 driver instances on one swept node. It took 230 CPU s at slow with
  the default sparse solver and 1.9 GB, then 75 s with ``.option klu``, almost
  all in subcircuit and parameter expansion (57 s) and the operating point. Fix:
  one driver per side, the codes altered in a control loop with one dc sweep of
  21 points each, one table per setting. 58 CPU s at slow.
- ``echo "$&vsup"`` after ``linearize`` or a later analysis failed, because the
  vector lived in an earlier plot. Fix: the decks keep such values in the const
  plot (``setplot const`` and ``op1.v(...)``) or compute them after
  ``linearize``. ``write_$file.txt`` in a foreach is read as the variable
  ``file.txt``. Fix: ``write_{$file}.txt``.
- ngspice wrote the last time point of the read transient twice, and the reader
  refused the file because time must rise. Fix: the read and write decks
  ``linearize`` before ``wrdata`` (5 ps grid).
- The DQS path deck at slow failed its fall measure at codes 59 to 63, because
  the second fall of the slicer clock came after the 4.5 ns stop time. The
  deck writes a line the reader refuses in that case, and the file was
  refused. Fix: stop at 5 ns, and codes 56 to 63 were run again (rows 56 to
  58 repeated to 0.01 ps).
- Superposing 508 bits of a clock pattern from the slow write responses
  (setting 17) gave a DQS whose mean sat 74 mV above vdd/2. The 12 ns window
  of the falling response ends 0.8 mV short of the rail, and the shortfall of
  each pair of edges accumulates. Fix: the rising and falling steps of each
  pair get finals of equal size, blended over the last tenth of the window.
  The same applies to the read pair (enable and release) and (rise and fall).
- The first DQS path deck drove the receiver with 150 ps edges of full swing
  (0.33 to 0.87 V) and measured from the pad to the slicer clocks. At tt,
  code 26, it gave 1442 and 1443 ps, while the lane's read at tt (code 26)
  shows 1594 ps (rise) and 1554 ps (fall) from the pad's crossing of the tap to
  the slicer clocks. The long channel leaves the 1 GHz DQS at about +-0.15 V
  around 0.6 V with slow edges, and the receiver is then about 140 ps slower.
  A 1 GHz sine of +-0.15 V gave 1560 and 1531 ps. Fix: the delay line is
  measured from the receiver output (a CMOS edge whatever the pad), and the
  receiver alone behind each channel with the DRAM's DQS and the termination
  (dqs_receiver.sp). At tt on the long channel the receiver takes 402 and
  373 ps, so the model's path at code 26 is 1581 and 1548 ps, 13 and 6 ps from
  the lane.
- The first read check compared ``read_data`` with the burst bit for bit and
  failed at every DQS delay code. The DQS path takes 1.8 to 3.0 ns from pad to
  slicer clock at slow (code 0 to 63, receiver behind the long channel), and
  1.3 to 2.1 ns at tt, while DQ goes straight to the slicers, so each rise
  slicer clock samples a DQ bit three to six places (two to four at tt) after
  the bit sent with its own DQS edge. ``read_data`` holds the
  burst shifted by that many bits, and the last bits are never sampled because
  DQS stops. Where the rise and fall clocks fall in different UIs after their
  edges, one bit is sampled twice and its neighbour never. This is the
  circuit's behaviour, not the model's. The reference check now searches the
  shift. Not fixed in the design: the logic's gate and latency training on
  words of all ones and zeros must allow a bit shift, or the DQ path needs a
  matching delay.
- The FIFO ring counter was only sent back to its reset position when a clock
  arrived while the gate was closed. The gate closes in the postamble, where
  DQS has no edge, so a second burst started where the first had left the
  counter. Fix: a cycle with the gate closed or ``fifo_reset`` high resets the
  counter at its start.
- Plateau check on the healthy long line at slow: with the strobe 232 ps after
  the pad edge and the early tap 100 ps before it, the early comparison falls
  132 ps after the edge, on the controller package's bump (the chan bench
  shows 55 to 60 ohm from 105 to 135 ps after the source edge). The model
  flags no plateau on 15 of the 16 sides of the lane at slow, because code
  c - 1 then sits within 0.1 mV of vref_half. With the early tap 80 ps before
  the strobe (152 ps after the edge, 52 ohm) it flags none, and with 120 ps
  it flags 11. A transistor run of the driver at code 8 on the long channel at
  slow gave the pad 0.586 V at 132 ps, against 0.590 V from the model. Not
  fixed: the early advance belongs to the oneshot, and the comparator file
  here holds the lane's strobe delays, not a block run.
- Write eye, model against transistors, slow, setting 17, long channel, last
  DRAM pin: the model gives 387 mV and 0.749 UI. A transistor run of 254 PRBS7
  bits through the driver alone (ideal 40 ps data edges into the predriver, no
  serializer, 107 CPU s) gave 337 mV and 0.675 UI, and the lane with the whole
  serializer gave 240 mV and 0.58 UI. The falling edge after a short high bit
  comes about 50 ps earlier in the transistor run than the isolated falling
  edge predicts, so the driver is not linear enough for plain superposition,
  and the serializer costs a further 97 mV. Not fixed. Next step: edge
  responses through the final latch_mux on even and odd bit positions, and
  responses that depend on the time since the previous edge.

- The ladder deck's operating point at tt printed "singular matrix" and "Pivot
  for step not found" warnings on a ladder node before it converged. The taps
  came out at the ideal ratios (0.3 V plus 9.524 mV a code). Not followed up.
  A failed operating point would leave the taps out of the file, which the
  reader refuses.

CPU time of the model decks at slow, one thread: line.sp 1.5 s, driver_iv.sp
58 s, write.sp 39 to 44 s a setting (both channels), read.sp 51 to 57 s (both
channels), dqs_receiver.sp 31 s (both channels), dqs_path.sp 42 to 50 s for each
group of eight codes (eight groups), ladder.sp 4.1 s. At tt: 1.5, 59, 41, 66, 33,
45 to 59 and 3.1 s. Checks outside the decks: the PRBS7 transistor run at slow
107 s, the driver transient at code 8 and the sine-driven DQS path at tt under
10 s each.

- The link model read the long channel clean at slow at vref_dqs 31 and 32 with DQS delay
  code 32, where the transistor lane loses the first preamble pulse and reads 65 of 128 bits
  wrong. In lane_long at slow (schematic) the receiver passes that pulse (295 ps at its
  output), and the delay line at code 32 swallows it. A block run of the receiver and delay
  line (``dqs_pulse.sp``) now finds by bisection the narrowest receiver output pulse that
  still makes a clk_rise pulse, at codes 0, 32 and 63, and the model drops both clock edges
  of a narrower pulse. Schematic block runs, receiver output width at 50% of the narrowest
  pulse that passed (the widest lost one 2.5 to 3.4 ps below it, 9.8 ps at fast code 0):

  ======  ========  ========  ========
  Corner  Code 0    Code 32   Code 63
  ======  ========  ========  ========
  slow    210.6 ps  329.3 ps  455.2 ps
  tt      145.9 ps  235.9 ps  325.2 ps
  fast    111.1 ps  171.7 ps  240.3 ps
  ======  ========  ========  ========

- At slow the model's first pulse is 326.5 ps at the receiver output at tap 31 (410.3 ps
  above the tap at the pad) and 303.4 ps at tap 32. The model loses it at tap 31 from code
  32 and at tap 32 from code 25, and at code 32 it makes one rise and one fall clock fewer
  and reads 65 of 128 bits wrong at alignment 1, as the transistor lane does. At codes 0, 8
  and 24 the pulse passes in the model (the minimum there is 210.6, 240.3 and 299.6 ps), and
  taps 24 to 27 read clean at codes 31 to 33. The model's first pulse is 31.5 ps wider than
  the transistor lane's, so its margin at code 32 is 2.8 ps against 34.3 ps on transistors.
- The minimum is for one pulse after a settled low. Later pulses of the burst in the model
  are 390 to 418 ps wide at slow on the long channel, so at tap 31 the model also loses the
  second pulse from code 50 (65 clocks) and passes none of the burst from code 60. The delay
  line does the same in a train. With ``dqs_path.sp``'s circuit at slow and a 1 GHz DQS
  whose receiver output pulses are 382, 402 or 463 ps wide, clk_rise follows every pulse at
  code 44 (382 ps), at code 50 (402 ps) and at code 63 (463 ps), and none at code 50 (382
  ps) or at codes 56 and 63 (402 ps). The model's minimum there is 378.0, 402.4, 426.8 and
  455.2 ps at codes 44, 50, 56 and 63. These runs (6.6 CPU s each) are not in a bench.
- Wake-up on the model (long and short, slow, tt and fast) ends with the same codes and
  times as with the rule left out, except the long channel's retraining at fast (4.32 against
  4.272 us).

CPU time of ``dqs_pulse.sp`` at slow, one thread, in the model bench's pool: 14.7, 18.0 and
20.1 s at codes 0, 32 and 63, each the operating point and ten transients (4.2 ns, then nine
ending 600 ps after the wide pulse's clk_rise edge). The three codes take 57.7 s at tt and
48.4 s at fast. The drift bench at slow runs them at each of its three conditions, 208 of its
644 CPU s, and both its drift cases end as with the rule left out (model). The logic bench on
the committed input sets with the new files passes every case (train_errors 0,
position_errors 0, sweep misses 0), with ``logic_short_line`` still pending.

Link model on the new driver and calibration strobe
---------------------------------------------------

- The model decks failed after the driver gained its tap inputs, mode pair and one
  half bit a side (``driver d post1 post2 drive term emphasis emphasis_b pu_half
  pd_half ...``). Fix: every deck instantiates the new ports. ``driver_iv.sp`` and the
  read and receiver decks run with emphasis off. ``write.sp`` now takes one setting a
  side and channel (``-D long_pu`` and so on), drives the long channel in its write
  mode with ``post1`` and ``post2`` stepping one and two UI after each data edge, so
  each response is that of a data change with its taps, and writes ``emphasis`` into
  each write file. The superposition needs no change.
- ``min()`` is not an ngspice vector function, and the comparator deck stopped with
  "no such function as min". Fix: ``vecmin``. ``vecmax(a, b)`` of two scalars gave a
  vector of two values, not the larger one, in the FIFO deck. Fix: an explicit
  comparison.
- The first FIFO deck sampled ``read_data`` 400 ps after the capturing ck4 edge and
  took every late capture for a missed one, which put the setup at 269 ps. The
  read_data flip-flops take about 350 ps from ck4 at slow. Fix: the sample is taken
  480 ps after the edge, and the setup is 63 ps at slow.
- The first FIFO deck ran seven 6 ns transients (145 CPU s at slow). Fix: the gate
  release and the write delay come from the first trial, later trials hold the gate
  open and release ``fifo_reset`` at 0.1 ns so that DQS can start sooner, and the
  capture edge sits at 2 ns (five trials of 2.5 ns, 49 CPU s).
- With the comparator file from the calibration level at slow (strobe 240 ps after a
  rising pad edge, early tap 108 to 109 ps sooner) the model flags no plateau on 7 of the 16
  sides of the long channel and 8 of the short, DQ0's pull-up among them, and neither
  channel wakes up (status 0x4, ``wakeup_us`` 200). The same happens at tt (105 ps, 6
  and 6 sides), and at fast the short channel fails (106 ps, 3 sides). The early
  comparison falls about 130 ps after the pad edge, on the controller package's bump.
  With the same inputs and only ``early_advance_s`` changed, in 5 ps steps, the long
  channel trains at 95 ps and below at tt and 100 ps at slow, the short one at 100 ps
  at tt, 95 ps at slow and 105 ps at fast. Not fixed here: the early tap belongs to
  the oneshot, which needs about 90 ps at every corner.
- The logic's codes differ from the model's reference search when the calibration
  ends on a failure (16/17 against 17/17 at slow above), and the bench then runs the
  write deck a second time at the logic's codes, about 26 CPU s more at slow.
- The write deck at a 10 ps step bound took 61 CPU s at slow. At 20 ps it takes 26 s,
  and the long channel's eye for the lane's pattern moved from 428.1 mV and 0.798 UI
  to 426.8 mV and 0.796 UI (setting 17, slow), the 1e-12 opening from 355.9 to 354.7
  mV. Fix: 20 ps. The same bound on the receiver deck moved its rising delay on the
  long channel from 551 to 471 ps, so the read and receiver decks keep 10 ps. The DQS
  path deck moved by at most 1.6 ps at codes 0, 32 and 63 with 10 ps instead of 5 ps,
  at 4.1 instead of 5.7 CPU s a code, and now uses 10 ps.
- Write eye, model against the transistor lane, long channel, lane pattern: with the
  write mode in the responses the model gives 436 mV and 0.78 UI (tt, setting 13),
  427 mV and 0.80 UI (slow, 17) and 416 mV and 0.73 UI (fast, 9 and 10) against 433,
  408 and 393 mV and 0.75, 0.76 and 0.71 UI, so 0.7%, 4.6% and 5.9% high. Without the
  taps at slow the model gives 340 mV and 0.71 UI against 238 mV and 0.58 UI, still
  43% high. Responses taken through serializer8 gave 424 mV (taps) and 354 mV (no
  taps) at slow, so the serializer's edges do not account for the gap without taps.
  Not fixed for the mode without taps, which only the short channel uses.
- The weight-8 pull-down fault, applied to a copy of the new driver (the patch applies
  14 lines lower), fails the pull-down bracket on all 8 lines of the short channel at
  slow, so ``wakeup_short`` stays at 200 us whatever the early advance. At fast the
  bracket holds (code 15 less its weight-8 pull-down still reaches the short line), and
  only the early advance stops the short channel there. The whole model bench on a
  patched copy at slow gave ``wakeup_short`` 200 us with the bracket failed on 8 sides
  of each channel, and left the write rows unmeasured (the write model refused the
  responses), 591 CPU s with the build of the copy.

CPU time of ``signoff sim`` of the model bench, one ngspice at a time, with other
benches loading the machine (load average 4 to 5): 361 s at slow, 441 s at tt and 493 s
at fast. The tt and slow runs include a second write run (about 26 to 42 s), because
their calibration failed, and the fast run includes the rebuild of the link program
after a source change. Per deck, as wall time between the run logs' writes: comparator 35 to 56 s, slicer
15 to 20 s, FIFO about 40 s, write 25 to 29 s, read 68 to 82 s, receiver 46 to 75 s.

CPU time of single deck runs at slow, one thread: ``comparator.sp`` 48 s (51 s at a 10 ps bound and 3 ns
more of idle lead-in), ``slicer.sp`` 14 s, ``fifo.sp`` 49 s, ``write.sp`` 26 s,
``driver_iv.sp`` 64 to 67 s, ``dqs_path.sp`` 4.0 to 4.2 s a code. The driver I-V deck
with the weight-8 fault took 81 s at fast.

Line table behind the driver
----------------------------

- The line table came from an ideal 30 ps step through 50 ohm, which puts the
  controller package's bump (57.5 ohm from 110 to 130 ps) at full height at the
  early strobe. The model then read pull-up code c - 1 stronger on the early strobe
  (long +5.8 mV at code 7, short +19.1 mV at code 9 at slow) where the transistors
  read it weaker (-10.6 mV, +9.6 mV), and both pull-up sides were flagged with no
  plateau at slow and tt. Fix: ``line.sp`` launches the test edges from the last
  latch_mux through the driver into each channel and writes the pad and the driver's
  current for each side.
- Taking ``Z = V / I`` from the sense current of a code-8 edge left the early
  plateau at code 7 (slow, long) 3.6 mV above the same deck run at code 7. The
  driver's current at the early strobe is still below the driver table's current at
  the same pad voltage, because its gates are still settling. Fix: each row is taken
  as the impedance that gives the row's pad level with the driver table's current at
  the deck's code, so the model reproduces the deck's pad at that code.
- The comparator's input gates load the pad during calibration. Without them the
  line deck's pad at code 7 sat 2.5 mV above the cal bench's transistor pad at the
  early strobe (slow, long). Fix: the comparator, enabled and never strobed, is on
  every pad of the line deck. Its strobe net must be tied to ground in the
  instance. A separate capacitor on an unused strobe net left a floating node, and
  the operating point failed.
- One code-8 table per side still left the early plateau 5.1 mV (tt, long pull-up
  code 5) and 5.5 mV (fast, long pull-up code 3) above the transistors, because the
  line's answer during the bump depends on the driver's own impedance. ``Z`` at the
  early strobe was nearly linear in the driver's impedance at vdd/2 (codes 3, 5, 8
  and 12 at tt, within 0.03 ohm), and much less so in the code. Fix: tables at codes
  4 and 12 on each side, interpolated in the driver's impedance.
- The rows were first timed from each pad's own crossing on the channel. The
  comparator file's strobe delays are timed from the crossing into 45 ohm, which
  comes 1 to 7 ps later than on the channels. Fix: the deck runs the same launch at
  code 8 into the comparator deck's load and times every row from that crossing.
- Still open: at tt the short channel's pull-down on the early strobe reads 3.3 to
  3.4 mV below the transistors (codes 6 and 7). The transistor strobe there comes 6
  to 8 ps later after the pad's crossing than the comparator file's delay. The
  preamp's lag (fast, short pull-down at code 6) is not modelled.

CPU time, one thread, ``/usr/bin/time``: ``line.sp`` 132 CPU s at slow (145 at tt),
of which about 60 s is the operating point (ten launch paths with latch_mux, driver
and comparator, eight of them with a channel). An earlier cut with four paths at one
code and no reference edges took 62 CPU s at slow.

Wake-up on the link model with the new line table
-------------------------------------------------

- Model bench, schematic, seed 1. Slow: the long channel trains (42.1 us), the
  short one ends untrained (status 0x4) with the pull-up of six lines and the
  pull-down of two flagged with no plateau. Tt: both channels end untrained
  (status 0x4), with DQ1's pull-up flagged on the long channel and three pull-ups
  and one pull-down on the short one. DQ0, which has no lane spread, passes the
  check on both channels at tt. Fast: the long channel trains (41.9 us, retraining
  3.5 us), the short one ends untrained (status 0x4) with two pull-ups and three
  pull-downs flagged.
- Cause: on both channels the early strobe falls on the controller package's bump,
  which lifts the plateau by about one code step (tt, long channel, DQ1's pull-up at
  code 5: 0.5754 V at the strobe, 0.5988 V at the early tap, against a vref_half of
  0.5996 V). Where the search ends on a code boundary, code c - 1 on the early strobe
  sits within about 1 mV of vref_half, and the comparator noise decides it. The
  transistor pads agree with the model within 4.5 mV on the early strobe (slow 9.6 mV above
  vref_half for the short pull-up at code 9, model 11.4 mV). The transistor
  comparator reads that code weaker only through its preamp's lag. Not resolved:
  the check needs an early tap that clears the bump, or the preamp's lag taken
  into the model from a comparator run.

The model bench (``signoff sim`` with two ngspice runs at once) took 566 CPU s at
slow, 595 at tt and 571 at fast by ``/usr/bin/time``. The README's deck times add
up to about 360 CPU s a corner with the old ``line.sp`` (1.5 s), so most of the rise
is the new deck.

Logic on the link model
-----------------------

- The first wrapper applied ``read_data`` from the lane's closing edge before
  the next rising edge was evaluated, so the logic took each FIFO word in the
  slot it was selected in (``FIFO_LATENCY`` 0 behaviour). Fix: the word is
  applied just after the rising edge, as a flip-flop output changes.
- Gate training failed at all 128 gate and latency pairs on the long channel at
  slow. ``read_data`` holds the burst shifted by 3 to 6 bits at slow (2 to 4 at
  tt), because the DQS path takes 1.8 to 3.0 ns from pad to slicer clock while
  DQ goes straight to the slicers, and the training words are compared on bits
  1 to 6. With the mask on bit 0 only (8'h01), gate and latency train, and the
  DQS delay scan then failed at every code: the last bits of a PRBS burst are
  never sampled because DQS stops, so the last word of every burst holds stale
  bits. With the last PRBS word left out of the check as well, the lane trains
  at fast and slow with no read error. Not fixed in ``rtl``: both changes are
  in the logic (``sucal_centring.sv``).
- With the early tap 100 ps before the strobe (the comparator estimate of the
  model), calibration at slow flags no plateau on every side, as the model's
  notes found, and wake-up ends there. The bench's comparator estimate uses
  80 ps. The oneshot's early tap sets the real figure.
- ``awk`` took ``code[n]`` with ``n`` unset as the key ``""``, not ``0``, and the
  interpolated DQS path started at 0 s. Fix: ``n = 0`` at the start.
- Under the weight-8 pull-down fault the write model refused the slow write
  responses (the falling edge does not settle within its 12 ns window), and the
  bench exited non-zero, so ``wakeup_short`` went unmeasured instead of failing.
  Fix: a write model that refuses its responses leaves only the write figures
  out, and the wake-up figures (200 us, untrained) are still printed.

CPU time of ``benches/model.sh``, one thread a run, build excluded: 252 s at
slow and 231 s at tt (user time of ``signoff sim`` with two runs at once). Single
DQS path codes took 7.1 to 9.3 s at fast, driver_iv.sp 66 s, ladder.sp 5.5 s and
line.sp 1.8 s at fast. The Verilator and model build takes about 72 CPU s once.
``sucal_link logic`` takes about 8 CPU s.

Logic
-----

Figures are from the Icarus tests in ``tests/logic`` (behavioural lines, comparators, DRAM, DQS
path and FIFO, not the link model). No ngspice deck belongs to this block, so no deck was timed.
``make -C rtl lint reset test`` takes about 31 CPU s and ``make -C rtl synth`` about 64 CPU s.

- The first byte-lane run reported zero PRBS errors although the FIFO model received no DQS
  edges, because a testbench expression mixed an unsigned 6-bit code with an int and made the
  DQS delay huge. The reads then returned all zeros, and an all-zero stream satisfies the PRBS7
  recurrence, so a dead read path passed the self-synchronising checker. The checker now counts
  a bit preceded by seven zeros as an error (PRBS7 never holds seven zeros in a row).
- The checkers first took the FIFO words straight from a 250 MHz flip-flop, which left 4 ns at
  the slow corner for the compare, count and saturating add. The words now pass a core register
  first, so those paths get 8 ns, at one more cycle of round trip.
- The FIFO being built retimes its output on ck4, so read_data answers a read_word one slot
  later than the serializer first assumed. Every read latency would then have failed gate and
  latency training. The slot count is now the top parameter FIFO_LATENCY (1 for a retimed FIFO,
  0 for a transparent one), and the byte-lane test runs both.
- Coarse delay runs of equal length went to the lowest, which was the window cut off at code 0.
  Its centre is biased because the eye continues below the range. A run from code 0 now loses a
  tie.
- The retraining search of +-2 codes first tried 5 codes from c - 2 to c + 2. An edge that moved
  by 2 codes outward was then never seen failing and was flagged outside the search. The sweep
  now runs from 2 codes inside to 3 outside.
- The first vref_dqs loop stepped by half the measured rise-minus-fall difference and turned
  round on any step that did not improve it. The difference is quantised to half a delay code and
  one vref_dqs code moves it by about 0.6 half-codes, so equal results were common and the loop
  stopped 4 to 6 codes short, or at its start with the other polarity. The loop now steps by 4
  codes until the sign changes (turning round once if a step makes it clearly worse) and then
  halves the bracket. Both polarities end within one half-code of equal centres.
- A comparison first held the line for 32 ns after the decision of the previous one. The line
  now returns to the hold level right after the test word, because the comparator has latched by
  then, so the hold overlaps the wait for cal_valid. A comparison went from about 13 to about 11
  core cycles, and the byte-lane wake-up in the test from 52 to 48 us (49 us once the FIFO
  output slot was added).
- The reset test first found every output unknown: a variable initialiser does not create a
  negedge, so the asynchronous resets never fired before the first clock. The test now drives
  reset_n low from its initial block.

Retraining time
---------------

Figures are from ``sucal_link wakeup`` on the committed sets ``model_lane_tt``, ``_slow`` and
``_fast`` (model, seed 1, DRAM delay 20 ns). No ngspice deck belongs to this work, so no deck
was timed. One ``sucal_link wakeup`` run takes 0.32 to 0.45 CPU s, ``sucal_link logic`` 5.4 to
6.0 CPU s and ``make -C rtl lint reset test`` about 22 CPU s.

- Retraining took 5.58 us (tt), 5.21 us (slow) and 5.34 us (fast) on the long channel and 4.61
  to 4.79 us on the short one. The tracking step took 0.72 us (13 to 16%), the delay search 1.53
  to 2.26 us (33 to 42%) and the Vref search 2.33 to 2.56 us (44 to 51%). A delay burst costs 23
  core cycles and a Vref burst 29, because each Vref code change waits 8 cycles for the select.
  Cause: each search ran from 2 codes inside the stored edge to 3 outside, so an edge that had
  not moved still cost 4 to 6 bursts. The delay search also went on until the rise-only and
  fall-only classes failed, although retraining uses only the class where both slicers pass.
- Attempt 1 (``sucal_centring.sv``). Retraining now tries each stored edge first. A passing
  edge is followed outward until a code fails, at most 3 codes out, and a failing one inward
  until a code passes, at most 2 codes in. The delay search follows only the class where both
  slicers pass. The range is the same as before (an edge that moved by up to 2 codes is found,
  with its first failing code seen), an edge not found is still flagged (STATUS bit 6, CENTRING
  bit 5) and taken as 3 codes inside or outside, and an unmoved edge now costs 2 bursts. The
  full training, the time-outs, the tracking step and the read check are unchanged.

  ===========  =============  =============  ============  ============  ==============
  Corner       wakeup_us      retrain_us     tracking_us   delay_us      vref_us
  ===========  =============  =============  ============  ============  ==============
  tt long      46.536         3.592          0.720         0.976         1.864
  tt short     46.648         2.944          0.720         0.792         1.400
  slow long    50.592         3.592          0.720         0.976         1.864
  slow short   43.608         2.944          0.720         0.792         1.400
  fast long    47.288         2.944          0.720         0.792         1.400
  fast short   47.496         2.944          0.720         0.792         1.400
  ===========  =============  =============  ============  ============  ==============

  The wake-up figures and codes are the same as before the change. ``train_errors`` and
  ``retrain_errors`` are 0 in all six runs. After retraining the DQS delay moved by 0 or +1
  code and the delay window by at most 1 code at each edge (tt long 39 [28, 51] to 39 [27, 51],
  slow long 25 [18, 33] to 26 [18, 34], fast long 39 [23, 56] to 39 [23, 55]). The slicer taps
  moved by -1 to +1 code and the narrowest slicer window kept 90% (slow long, fast long) to 97%
  of its width after the wake-up, against 89% before the change. The logic bench passes every
  case with ``cal_code_error_lsb`` 0.5, ``short_line_flagged`` 1, ``train_errors`` 0 and
  ``misses`` 0, as before. ``make -C rtl lint reset test`` and ``make -C model test`` pass.
  The Icarus byte-lane retraining went from 514 to 375 cycles (1 line) and from 554 to 386
  (8 lines). The row is met at every corner on both channels, so no further attempt was made.
- Checks beyond the benches (run folder only). Seeds 2 to 9 at every corner and channel: the
  31 runs that wake up retrain in at most 3.59 us (5.62 us before) with no read error. A copy
  of the byte-lane test with every Vref edge moved by -2 to +2 codes and the DQS path by 2
  codes retrained in 502 and 517 cycles (641 and 661 before) without a flag, with the same DQS
  delay and windows as the old search and every tap within a code of its window middle. Edges
  moved by 3 codes (a Vref edge in, a Vref edge out, the DQS path) were flagged as before, and
  the DQS delay followed the 3-code move. ``make -C rtl synth`` passes with 26,684 cells (25,303 before).
- The DQS delay window of the fast short set reaches code 63, so its high edge is flagged as
  outside the search after every retraining. This was the same before the change.
- The wake-up stores the Vref edges found before the vref_dqs loop and the final delay scan.
  Retraining measures them at the final settings, where an edge of the fall slicer's window at
  slow can sit up to 3 codes further out, so some seeds (slow long 3, 5 and 9) end with the
  outside flag without any drift. The old search flagged such runs too (9 of the 31 trained
  runs, against 6 now).
- The link prints no status after retraining, and the read check that follows clears the
  centring flags, so the outside flag must be read before that check.
- Seeds 2 to 9 end the wake-up untrained in 17 of 48 runs (mostly the short channel, and slow
  long seed 7), with calibration status 8 (no plateau) on 1 to 5 sides. The same runs fail
  with the logic as committed, so this comes from the plateau check (L4), not from retraining.

Read FIFO, four words
---------------------

- The four-word FIFO deck first ran with ngspice's default step bound, which
  is the 10 ps print step. It took 6,273 time points and about 205 CPU
  seconds at tt and at slow for 56 ns. A 50 ps bound (``tran 10p ... 0 50p``)
  takes about 2,150 points and 94 CPU seconds at slow (98 at tt), and moves
  every valid-window edge by 10 ps or less. Bounds of 100 and 200 ps saved
  only a further 15%, because the DQS and data edges set most of the steps.
- The valid window of a word is taken from its eight storage latch outputs,
  so a bit is only seen where its stored value changes. The deck therefore
  writes PRBS7, its complement, then PRBS7 again, and measures the second
  turn. Even so, word 2 came out valid from 3.85 ns after its first DQS edge
  against 4.02 ns for the others (tt). A fall latch opens while the fall
  slicer still shows the previous fall bit, and in word 2 that bit (bit 5)
  equalled the word's last fall bit (bit 7), so the latch looked valid about
  170 ps early. Bit 5 of every word is now set to the inverse of bit 7, and
  all four words read 4.02 to 4.03 ns at tt.
- The two-word netlist had a single 6 um ckp pmos. The generator now splits
  any device over 4 um into equal fingers with m.
- CPU time of one FIFO block deck (48 DQS cycles, 8 words read, about 56 ns)
  at slow: 94.5 CPU seconds (user time), against 70 CPU seconds for the
  two-word deck (41 ns, 10 ps step bound). The phase sweep at slow
  (``make fifo-phase``) took 82 such runs, 8,170 CPU seconds.

Crossed corners
---------------

- The first cut of ``benches/crossed.sh`` copied each deck into its crossing folder under
  the block's name, and ``dqs_receiver.sp`` replaced the cell it includes. The deck then
  included itself and ngspice ended on signal 11. Fix: decks are copied as
  ``deck_NAME.sp``, next to the cells.
- ``/usr/bin/time -o`` writes an extra first line when a run ends on a signal or a
  non-zero status. Fix: the CPU time is read from the last line.
- ``benches/blocks/read_fifo_tb.sp`` prints ``checked_bits = 64`` and ``wrong_bits = 0``
  after a transient that failed at its operating point (cold_slow). The script judges no
  figure of a run that ended in error.
- ``benches/dqs_delay.sp`` fails its operating point at ss, -40 C, 1.14 V with
  ``.option noopiter gminsteps=0`` (source stepping only). With gmin stepping the same
  deck converges and gives 1179 ps at code 0.
- ``benches/blocks/dqs_receiver_tb.sp`` at cold_slow: the open-gate delays are guarded by
  -1 before their measures, so the failed measures show as -1e12 ps and not as old values.
- CPU time of ``make crossed`` (a42ce5c, two ngspice at once): 2,756 CPU s, 23.4 minutes.
  Per run: comparator 95 to 107 s, slicer 41 to 62 s, dqs_delay 187 to 249 s, write 190
  to 279 s, write_impedance 29 to 49 s, dqs_receiver 2 s, vref 27 to 44 s, read_fifo 63
  to 92 s.

Measurement program
-------------------

* An eye folded over one UI cut off part of an eye whose crossings do not sit
  on the fold boundary. With a fold of one UI, the test eye (slow rise, fast
  fall, odd boundaries 40 ps late) measured 0.84 UI instead of 0.92 UI, and
  0.64 UI when t0 was given 0.1 ns early. The cause is that the eye runs 40 ps
  past the next bit boundary, and wrapping the phase does not bring that part
  back because the samples beyond the boundary belong to the next bit. We now
  fold every bit from half a UI before its start to half a UI after its end.
  Samples assigned to the wrong bit close the eye there, so the longer fold
  cannot widen it, and the width is capped at one UI.
* The first test set missed two faults, found by editing the code on purpose.
  An eye that ignored the alignment's start sample, and an alignment search
  that tried only the first start sample, still passed every case because in
  every test waveform the data began on the first sample. We added cases with
  three junk bits ahead of the data, which need a start offset of 3.
* A test built with a structured binding over a braced list of pairs did not
  compile, because the braced list has no type of its own. The list is now a
  named vector.

Behavioural stand-ins
---------------------

- The stand-ins were removed on 2026-12-20. The read_fifo stand-in still held two
  words, and the oneshot one had the old ports, so a lane run with either no
  longer matched the slice, and no bench used them. The notes below are kept
  for what they found.

- A deck placed in benches/standins read the transistor leaves from
  circuits/, because ngspice looks for a bare include name in the working
  folder and then along sourcepath, not in the deck's own folder. The run
  folder's .spiceinit now lists /work/main/benches/standins ahead of
  circuits/. A NAME.sp copied into the working folder overrides both, which
  can be used to swap one leaf at a time.
- 64 ideal T lines (one per delay tap) made ngspice stall in breakpoints:
  3 ns ran in under a second, 6 ns did not finish in 5 minutes, and the stall
  set in between 48 and 52 lines on one node. Every line now uses rel=10
  abs=10, and dqs_delay uses six binary sections (11 to 352 ps) after a
  61 ps base line instead of 64 taps. Three delay lines then ran 31 ns in
  1.5 s with the delays within 1 ps.
- Delays through ideal lines lost several ps when the time step was coarse
  (100 ps step: 288 ps for a 300 ps line) while the input edge was a bare
  tanh. Every path is now shaped by two 23 ps RC poles ahead of its line,
  so the step control sees the edge, and the delays hold within 1 ps.
- In the control block, ``let x = a > b`` is taken as output redirection.
  Comparisons use gt and lt.
- meas prints its own ``name = value`` lines (with targ= and trig=), which
  would be read as figures. check.sp takes samples and crossings from a
  linearized 1 ps grid with vector arithmetic instead.
- A deck vector named like a node (half) hid the node in v(half); the
  vref_half output net is now vhalf.
- The read_fifo stand-in spent most of the deck's time in B sources, each
  built from several tanh levels on vdd and vss. Normalized 0 to 1 V levels
  inside the fifo, E buffers between master and slave and shared clock
  phase nodes cut its time about fivefold.
- A 64-term B-source selector in vref_select cost 0.2 ms per load. A switch
  tree cut it fivefold and also draws the ladder current at a code change.
- The strobe came 301 ps after the pad edge. The oneshot triggers now trip
  at 0.35 vdd (rising) and 0.65 vdd (falling), and the pulse is shaped by
  10 ps poles without a line, giving 254 ps.
- A lone high-impedance driver_leg left its pad without a DC path (singular
  matrix in the predriver table sweep). The leg switches now keep a 1e-6
  share of their on conductance, standing for off leakage.

Read DQS path timing
--------------------

DQ goes from the pad straight to the slicers, while DQS passes the receiver, the
delay line and the clock wiring. A slicer therefore samples at the pad time of its
own DQS edge plus the receiver delay behind the channel, the line's delay at the
code and the slicer aperture. We call the whole UIs in that sum the lag N: DQS edge
k samples bit k + N. The preamble has four toggling DQS edges before the first data
edge, so every burst bit is sampled only while N is at most 4, which means a sum
under 2.5 ns. Each edge direction is taken on its own (rising: receiver rise and
clk_rise, falling: receiver fall and clk_fall), and the worse one sets N.

The figures below are from the model's block runs of the schematic in
``tests/cases/model_lane_{tt,slow,fast}`` (receiver behind each channel with the
calibrated termination and the tap at VDD/2, delay line from the receiver output,
slicer aperture), before any circuit change. The trained codes are those that the
logic found on the long channel (40 at tt, 26 at slow, 40 at fast).

=======  =======  ===========  ========  ==========  =========  ========  ========  ========  ============
Corner   Channel  Receiver     Aperture  Line at 0   Line at    Lag at 0  Lag at    Lag at    Last code
                  rise/fall                          trained              trained   63        with N <= 4
=======  =======  ===========  ========  ==========  =========  ========  ========  ========  ============
tt       long     338/330 ps   54 ps     864 ps      1368 ps    2         3         4         63
tt       short    310/303 ps   54 ps     864 ps      1368 ps    2         3         4         63
slow     long     469/481 ps   68 ps     1234 ps     1710 ps    3         4         6         37
slow     short    427/439 ps   68 ps     1234 ps     1710 ps    3         4         5         39
fast     long     243/232 ps   39 ps     617 ps      958 ps     1         2         2         63
fast     short    224/216 ps   39 ps     617 ps      958 ps     1         2         2         63
=======  =======  ===========  ========  ==========  =========  ========  ========  ========  ============

Pad to slicer clock, on the long channel: 1.20 ns at code 0 and 1.71 ns at the trained
code at tt, 1.71 and 2.19 ns at slow, 0.86 and 1.20 ns at fast. With the aperture the
sample lands 1.26, 1.76 (tt), 1.78, 2.26 (slow), 0.90 and 1.24 ns (fast) after the
pad edge.

- At the trained codes the lag is 3 (tt), 4 (slow) and 2 (fast), which is the number of
  first bits that the lanes lost before the preamble had toggling edges. The slow
  corner's trained point is 2.26 ns, 240 ps inside the limit.
- The line spans 2.4 UI at slow (1.24 ns), so three eye windows fall inside the code
  range there: N = 3 below about code 12, N = 4 up to code 37 (39 on the short channel)
  and N = 5 or 6 above. A training that settles in the last window reads every burst
  shifted by a bit at slow. tt and fast have N <= 4 at every code.
- The path is mostly fixed delay. At slow the receiver (481 ps) and the line at code 0
  (1234 ps) are 1.7 ns, against 1.24 ns of range that the specification's 500 ps at fast
  needs at slow. The line's 1234 ps at code 0 pass 2 input buffer stages, 16 loaded
  stages and 4 output stages, and every loaded node carries the drains of its four
  switches at every code.

Shorter read DQS path
---------------------

The receiver and the delay line were rebuilt for less insertion at the same range
and step. Figures are from the schematic: the delay line from ``signoff sim ...
dqs_delay`` at tt, slow and fast, the receiver from
``benches/blocks/dqs_receiver_tb.sp``, and the lag from the model decks
``model/decks/dqs_receiver.sp`` and ``model/decks/dqs_path.sp`` (codes 0, 8, ... 56, 63,
interpolated as the model bench does) with each corner's committed slicer aperture.

- Receiver: the inverter, NAND and output inverter after the dqsb inverter became one
  NOR of dqsb and the inverted gate. The first try (dqsb inverter 0.8u/1.6u, NOR of 1u
  and 4u stacked pmos) passed no edge at slow with the tap 90 mV below the swing centre,
  and neither did the old 0.5u/1u dqsb inverter with a NOR of 0.7u and 3u or of 0.5u
  and 2u. The narrow dqsb pulses of that tap do not survive a heavy dqsb load. The dqsb
  inverter kept 0.5u/1u, the NOR went down to 0.5u and 1.6u, and the level inverter uses
  the smallest devices (0.15u/0.3u). With a 0.4u NOR nmos the duty-cycle distortion was
  -20.1 ps at slow.
- Delay line: the two-inverter input buffer is gone (the receiver's NOR drives the
  first stage) and one restoring stage follows the chain instead of two, with the
  splitter's branches swapped so that out still follows in. The 16 loaded stages
  became 14, and the switches went from 0.6u to 0.4u. On a 12-stage line, 0.4u
  switches took 92 ps off code 0 at slow against 0.6u, and 0.3u another 45 ps but lost
  13% of the range.
- Fewer loaded stages failed at slow. With 8 stages and the old units the edge died by
  n8 at code 63 (n4 swung 0.04 to 0.99 V), and with 12 stages and 3.9 fF units the
  edges were lost at code 63, while 3.3 fF units still passed. A loaded stage that adds
  about 100 ps no longer settles within half a 1 GHz period, so 14 stages were kept.
- The first 14-stage cut kept cap_cmim units (3.7 fF). It met the rows with little to
  spare (513 ps of range at fast, largest step 24.8 ps at slow) and still sampled codes
  59 to 63 with N = 5 at slow. Its range at slow was 2.19 times that at fast, because
  the switched charge is largest (wcs) where the drive is weakest. With the gate of a
  0.52u/0.6u nmos as the unit, the charge follows the process and the ratio fell to
  1.80, which took 168 ps off code 63 at slow for more range at fast.
- Units now go out by rule in the generator: whole units a node first, then the rest
  of each bit half on odd and half on even nodes, on the least loaded node, with the
  spare on the last node.

Delay line rows (``benches/dqs_delay.sp``, 25 fF class loads of two slicers and the
FIFO clock stages):

=======  ===========  ============  ===========  ==========  ==========
Corner   Code 0       Code 63       Range        Largest     Smallest
                                                 step        step
=======  ===========  ============  ===========  ==========  ==========
tt       671 ps       1374 ps       703 ps       16.7 ps     5.8 ps
slow     956 ps       1911 ps       954 ps       22.5 ps     8.1 ps
fast     488 ps       1017 ps       529 ps       12.4 ps     4.8 ps
=======  ===========  ============  ===========  ==========  ==========

Before the change the same bench gave 1234 ps at code 0 at slow and 623 ps at fast,
with 1236 ps of range at slow, 558 ps at fast and a largest step of 21.6 ps at slow.
The largest steps at slow are the carries into codes 48 (22.5 ps) and 32 (21.7 ps) on
the falling edge, against an average of 15.1 ps. The delay is convex in the load: at
slow a unit is worth 11.9 ps at low codes (c1 to c3 switched on from code 0), 14.0 ps
for c5 from code 0 and 16.4 ps for c4 from code 32, because the heavier nodes slow the
next stage's input edge. On the cap_cmim cut, two other placements of the leftover
units (spread evenly along the chain, or toward its ends) took 1 to 3 ps off the
carries into 32 and 48 but raised the carry into 56 from 23.4 to 26.3 ps at slow, so
the placement above was kept.

Receiver (``dqs_receiver_tb.sp``, 0.33 to 0.87 V pulses at 1 GHz, tap 0.6 V):

=======  ================  ===============  ========================
Corner   Delay rise/fall   Duty-cycle        Tap range on the long
                           distortion        channel's sine
=======  ================  ===============  ========================
tt       196/200 ps        -4.3 ps          -90 to +70 mV, 10 of 10
slow     274/282 ps        -7.9 ps          -90 to +70 mV, 10 of 10
fast     151/151 ps        -0.4 ps          -90 to +70 mV, 10 of 10
=======  ================  ===============  ========================

The old receiver gave 351/368 ps and -17.5 ps at slow on the same deck. No edge
passes while the gate is closed at any of the three corners, and ``level`` follows the
pad through the closed periods (5 rising edges at slow and at every crossing). The
input capacitance at the trip point is 15 fF (slow) to 23 fF (fast), as before.

Receiver delay behind the channels (``model/decks/dqs_receiver.sp``, tap at VDD/2,
the committed termination settings 13, 17 and 9):

=======  =================  =================  ================
Corner   Long rise/fall     Short rise/fall    level_offset_v
=======  =================  =================  ================
tt       289/279 ps         261/252 ps         +3.7 mV
slow     402/410 ps         360/367 ps         +2.5 mV
fast     207/195 ps         187/179 ps         +6.2 mV
=======  =================  =================  ================

Before: 338/330, 469/481 and 243/232 ps on the long channel. The level output flips
2.5 to 6.2 mV above the tap.

Lag after the change:

=======  =======  ==========  ===========  ========  ========  ==============  ==================
Corner   Channel  Line at 0   Line at 63   Lag at 0  Lag at    Last code       Eye window centres
                                                     63        with N <= 4     (N at code)
=======  =======  ==========  ===========  ========  ========  ==============  ==================
tt       long     680 ps      1388 ps      2         3         63              2 at 24
tt       short    680 ps      1388 ps      1         3         63              2 at 26
slow     long     976 ps      1936 ps      2         4         63              3 at 22, 4 at 53
slow     short    976 ps      1936 ps      2         4         63              3 at 25, 4 at 56
fast     long     489 ps      1022 ps      1         2         63              1 at 2, 2 at 61
fast     short    489 ps      1022 ps      1         2         63              1 at 5, 2 at 63
=======  =======  ==========  ===========  ========  ========  ==============  ==================

- N <= 4 holds at every code 0 to 63 at tt, slow and fast on both channels, so any
  window the training settles in is sampled in place. The largest sum is 2.41 ns (slow,
  long channel, code 63), 86 ps inside the limit.
- Pad to slicer clock on the long channel now spans 0.96 to 1.68 ns at tt, 1.38 to
  2.35 ns at slow and 0.68 to 1.23 ns at fast (1.20 to 2.03, 1.71 to 2.96 and 0.86 to
  1.42 ns before).
- The first rising edge after a long low level (the preamble's first toggle) comes out
  later than an edge inside a 1 GHz train, by 1.2 ps at code 0, 1.7 ps at code 22,
  14.5 ps at code 53 and 23 ps at code 63 at slow (19 ps at code 63 on the old line).
  With N = 4 that edge samples burst bit 0, so bit 0 is sampled up to 15 ps later than
  the model assumes at the slow corner's N = 4 window centre, and the sum for that edge
  at code 63 is 2.44 ns.

Crossed corners
~~~~~~~~~~~~~~~

``benches/crossed.sh RUN dqs_delay dqs_receiver`` (schematic) gave:

===========  ===============================  ==========================================
Crossing     dqs_delay                        dqs_receiver
===========  ===============================  ==========================================
cold_slow    range 888 ps, step 22.0 ps       pass except the tap 70 mV low (0 of 10
                                              edges), DCD +4.2 ps
hot_fast     range 690 ps, step 16.0 ps       pass, DCD -17.3 ps
ss_bcs       range 954 ps, step 22.5 ps       pass, DCD -7.9 ps
ff_wcs       range 529 ps, step 12.3 ps       pass, DCD -0.4 ps
===========  ===============================  ==========================================

- Every run converged. ``benches/dqs_delay.sp`` found no operating point at cold_slow
  under source stepping with the cap_cmim line (39 of 64 codes failed), and finds one
  at every code with the nmos-gate units. The line has no passive device left, so
  ss_bcs and ff_wcs give the slow and fast figures.
- At cold_slow the receiver passes the long channel's sine with the tap 70 mV low on no
  edge, as the old receiver did. On the same deck the old receiver took 666/692 ps on
  the sine at the centre tap (DCD -27 ps) and the new one 587/627 ps (DCD -39 ps), and
  with the tap 40 mV high the DCD is +159 ps (old) and +205 ps (new).

Lag at the crossings, from the receiver's delay on the sine at the centre tap (about
20 ps under the model deck behind the long channel at slow), the line's clk_rise and
clk_fall delays, and the slow corner's 68 ps aperture, because the slicer's aperture
was not measured at the crossings:

===========  ================  =============  ========  =========  ================
Crossing     Receiver          Line at 0/63   Lag at 0  Lag at 63  Sum at 63
             rise/fall
===========  ================  =============  ========  =========  ================
cold_slow    587/627 ps        911/1799 ps    3         4          2.49 ns
hot_fast     220/225 ps        623/1316 ps    1         3          1.60 ns
ss_bcs       384/387 ps        956/1911 ps    2         4          2.36 ns
ff_wcs       230/204 ps        488/1017 ps    1         2          1.32 ns
===========  ================  =============  ========  =========  ================

N <= 4 holds at every code at the four crossings on these figures, but cold_slow has
only 6 ps to spare at code 63. With the 20 ps by which the model deck exceeds the sine
figure at slow, the top one or two codes at cold_slow would sample with N = 5. The receiver's
slow sine response at cold_slow (the first stage's bandwidth falls there) is the cause.

CPU time
~~~~~~~~

One thread, slow corner, ``/usr/bin/time``, on a loaded machine
(load average 4 to 8): ``model/decks/dqs_receiver.sp`` 109 and 129 s (two runs, the
level sweep included), ``model/decks/dqs_path.sp`` 11.1 to 16.0 s a code,
``benches/blocks/dqs_receiver_tb.sp`` 48 s. The crossed runs took 341 to 505 CPU s for
``benches/dqs_delay.sp`` and 51 to 59 s for the receiver deck.

Planted fault
~~~~~~~~~~~~~

``tests/faults/dqs_delay_largest_load_open.patch`` was regenerated for the new line
and applied with ``patch -p1`` to a copy of the tree. ``signoff sim ... dqs_delay
--corner fast`` on that copy gave a range of 224 ps (dqs_range
fails) and a smallest step of -226 ps (dqs_monotonic fails).

Read timing on transistors
--------------------------

A slicer samples DQ at its clock's VDD/2 crossing plus its aperture. The clock is the
pad's crossing of vref_dqs, plus the receiver's delay from that crossing, plus the delay
line at the trained code. The logic finds the DQS delay window on the model, with the
model's DQ responses at the slicer, and takes the middle of the passing codes. The
transistor read then samples at the model's codes, so the distance of its sampling
instant from the transistor eye's centre is the model's error plus any bias of the
window itself.

The lane read measures this at the pad (``sucal_measure read_timing``). For each slicer
it takes every DQ crossing of that slicer's own Vref over the burst, and for each
sampling instant between the first and last crossing the time since the last crossing
(setup) and to the next one (hold). The smallest of each over the burst give the margins,
and (setup - hold) / 2 is how far the sample lies after the eye centre. A crossing counts
once the difference has passed 5 mV on the other side. The read must have exactly the
burst's crossings in the window and 64 samples a slicer, or the figure fails. The same
command counts each slicer's clocks beyond the 66 DQS edges of its direction that the
DRAM sends.

Sources of error in the model's sampling instant:

- Receiver. The model moves the pad crossing to the trained tap, but its receiver delay
  was measured from the crossing of a tap at VDD/2. A lower tap gives the rising pad more
  overdrive after its crossing and the falling pad less, so the two edges move apart.
  The logic trained vref_dqs to 29 at tt (576 mV, 24 mV below VDD/2), 31 at fast and 24 to
  26 at slow (about 60 mV below) on the committed input sets.
- Delay line. Its table comes from a deck with 25 fF clock loads in place of the slicers
  and the FIFO, driven by a receiver on an ideal 35 ohm pulse.
- Window. At fast the delay line spans 529 ps, just over one UI, and the passing window
  on the committed input sets runs from code 0 (long 0 to 30, short 0 to 35). The eye
  continues below code 0, so the middle of the passing codes lies late of the model's
  own eye centre by half the part cut off. With about 340 ps of window (tt's width) at
  8.4 ps a code, that is about 5 codes or 40 ps. At tt and slow the window lies inside the
  range (tt 14 to 45, slow 22 to 44 on the long channel).

lane_long at tt (7ab1d7f, schematic, read deck of the lane run): pad crossing of vref_dqs
to slicer clock 1244.6 ps rising and 1182.2 ps falling (medians over the burst) against
the model's 1233.4 and 1169.5 ps, so the transistor clocks come 11 to 13 ps later. The
margins are 196.7/203.5 ps (rise, setup/hold) and 188.0/208.7 ps (fall), 0.376 UI, and
the samples lie 3.4 and 10.4 ps early. The clocks number 67 of each kind: the released
pad rises through vref_dqs at 87.2 ns and clocks clk_rise at 88.95 ns, and the gate
closing at 89.2 ns ends that pulse with a clk_fall at 90.32 ns.

lane_long at fast (7ab1d7f, schematic): the clocks come 11 ps (rising) and 9 ps (falling)
later than the model's, while the samples lie 78.4 ps (rise) and 44.9 ps (fall) late, with
113.5 ps of hold on the rise slicer (0.227 UI). The window trained on the model ran from
code 0 to 30, so most of the offset is the cut window, not the model's delays.

Lane reads after the change
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` of lane_long and lane_short at each corner, one at a time, schematic, with
the model's receiver taken at the trained tap (84ee4e8). Margins are setup/hold at the pad,
the offset is positive when the sample lies after the eye centre, and the last column is
the transistor's pad-to-clock delay less the model's (rising/falling, medians over the
burst):

=======  =======  ==========  =====  ========  ===================  ===================  ======  =============
Corner   Channel  Window      Code   vref_dqs  Rise margins,        Fall margins,        Margin  Clock less
                                               offset               offset                       the model's
=======  =======  ==========  =====  ========  ===================  ===================  ======  =============
tt       long     13 to 45    29     29        197/203, -3.4 ps     188/209, -10.4 ps    0.376   +11/+6 ps
tt       short    11 to 49    30     29        233/237, -2.2 ps     223/246, -11.7 ps    0.445   +8/+6 ps
slow     long     21 to 43    32     26        203/191, +6.2 ps     169/173, -2.0 ps     0.338   +12/+14 ps
slow     short    19 to 45    32     26        237/230, +3.4 ps     226/232, -3.0 ps     0.451   +12/+12 ps
fast     long     0 to 30     15     31        270/114, +78.4 ps    231/141, +44.9 ps    0.227   +11/+8 ps
fast     short    0 to 32     16     27        283/181, +51.2 ps    321/141, +89.9 ps    0.283   +14/+8 ps
=======  =======  ==========  =====  ========  ===================  ===================  ======  =============

- Every read and first-scan read has 0 errors, and every row that the lanes met before is
  still met. read_margin_long misses at fast (0.227 UI), read_centre_long and
  read_centre_short miss at fast (78.4 and 89.9 ps), and the clocks after the burst are 2
  at every corner on both channels.
- At tt and slow the samples lie within 12 ps of the eye centre. Before the change the same
  runs gave the same codes and offsets on the long channel at tt and fast, and on the short
  channel at tt vref_dqs 28 with offsets of -8.3 and -1.9 ps, and at fast vref_dqs 31, code
17 and window 0 to 35 with 86.7 and 60.3 ps late and 0.291 UI. The slow corner was not run
before the change. The model's clock error moved
  from +11/+13 to +11/+6 ps on the long channel at tt and from +5/+17 to +8/+6 ps on the
  short one. What remains is common to both edges (8 to 14 ps), most likely the delay line's
  25 fF clock loads in place of the slicers and the FIFO, and was not traced further.
- At fast the windows run from code 0 on both channels, so the trained code sits in the
  middle of a cut window. Moving the model's receiver earlier shows the cut: 150 ps earlier
  on the fast long set, the window runs from 6 to 47, so at the real delays the model's eye
  spans about codes -12 to 29 and its centre lies near code 8.5, 6.5 codes (about 55 ps)
  below the trained code 15. The logic cannot centre a cut window, because it does not know
  the eye's width in codes. The delay line spans 529 ps at fast, and a whole eye (about
  350 ps) lies inside the range only when it starts in the first 180 ps of it. A delay unit
  tied to the clock period, or a range of at least one UI plus an eye at fast, would let the
  logic find both edges. Neither is built.
- A longer range on the same 64 codes does not fit the step limit. One UI plus the fast
  eye (384 ps of setup and hold at the rise slicer on the long channel) is about 880 ps at
  fast. The line's range grows 1.80 times from fast to slow (529 to 954 ps, dqs_delay bench),
  so that would be about 1,590 ps at slow, 25.3 ps a code on average against the limit of
  25 ps, and the largest step runs 1.49 times the average today (22.5 against 15.1 ps). The
  range needs a seventh code bit or a unit tied to the clock period (arithmetic on the figures
  above, no run).

Receiver delay at the trained tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model/decks/dqs_receiver.sp`` now has four more receivers on each pad, with taps at
VDD/2 - 90, - 60, - 30 and + 30 mV, and writes a table of delays against the tap. The
model interpolates it at vref_dqs and holds the outer rows beyond them. The extra receivers
moved the delays at VDD/2 by 0.1 ps at tt. Long channel, model bench runs of the schematic
(rise/fall):

=======  ==============  ==============  ==============  ==============  ==============
Corner   VDD/2 - 90 mV   - 60 mV         - 30 mV         VDD/2           + 30 mV
=======  ==============  ==============  ==============  ==============  ==============
tt       280/249 ps      268/234 ps      262/222 ps      262/214 ps      266/207 ps
slow     368/272 ps      351/269 ps      342/263 ps      340/256 ps      345/250 ps
fast     217/229 ps      211/207 ps      209/195 ps      209/187 ps      213/182 ps
=======  ==============  ==============  ==============  ==============  ==============

Both edges slow down below VDD/2, the falling one most: at tt's trained tap 29 (576 mV) the
fall delay is 220.5 ps against 213.7 ps. At fast the trained tap lies within 5 mV of VDD/2,
so the change does not reach the fast corner's offset. CPU time of the deck at slow, one
thread, in the model bench run: 5.6 s (long) and 3.9 s (short). At tt it took 6.5 s on the
long channel there, against 2.7 s with one receiver in a lane's model run.

DQS gate close (review U4)
~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic closes dqs_gate burst_words + 3 slots after the slot that opens it, and the
released pad then rises through vref_dqs while the gate is still open. That pulse makes one
clk_rise, and the closing gate ends it with one clk_fall, so each read has one clock of
each kind beyond the 66 DQS edges of each direction (lane reads at tt and fast, schematic).
The ring position it writes holds no burst bit.

The logic bench case ``gate_close_CORNER_CHANNEL`` compares the model's gate close at the
receiver with the last DQS edge at the receiver output and the released pad's crossing of
vref_dqs. At the 20 ns DRAM delay of the wake-up cases the window between them is 2.2 to
2.8 ns wide (98.84 to 101.2 ns on the long channel at tt, 98.13 to 100.3 ns on the short),
and the gate closes at 100.3 to 104.4 ns, so every case misses. dqs_gate moves in 4 ns
slots, and the gate slot sits anywhere in the 12 ns low preamble, so no fixed slot count
lands in a window that narrow. One slot earlier would close inside it on the long channel
at tt (100.3 ns) and cut the short channel's last bits there (96.3 ns against 98.13 ns).
A close inside the postamble needs the slice to time it from the DQS (the gate held open
until the burst's last falling edge, or the ring stopped after the burst's edge count).
Neither is built.

DQS gate held by the receiver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault above is mended in the slice. The logic now drops dqs_gate burst_words slots after
the slot that opens it, while DQS still toggles (for another 1.5 to 13.5 ns, wherever the
gate opened in the low preamble), and the receiver holds the gate open until DQS has stayed
low for its hold. The held gate is gate OR (held AND recent), where recent is timed by two
stages that discharge a gate load through rppd from the last DQS fall and are reset fast by
each high phase, so the hold runs from the burst's last fall and spreads with rppd. The read
FIFO takes the held gate and holds it again on its own clock with the same chain, because its
last fall slicer clock arrives later by the delay line and must still write its bits.

The model takes both holds. The receiver's model deck drops its gate at 13.1 ns while DQS
toggles and writes hold_s, the last output fall to the held gate's fall. The FIFO deck drops
its gate while three clk_rise pulses run and writes hold_s from the last clk_rise fall. The
lane closes the receiver's gate at the later of the logic's drop and the hold after the last
output fall, and resets the ring only after the later of that and the FIFO's hold after the
last fall slicer clock. Model bench runs of the schematic, ``signoff sim`` at each corner:

=======  =====================  ===========  ===============
Corner   Receiver hold,         FIFO hold    FIFO gate delay
         long/short
=======  =====================  ===========  ===============
tt       1.165/1.168 ns         1.258 ns     502 ps
slow     1.371/1.391 ns         1.502 ns     626 ps
fast     0.951/0.952 ns         1.022 ns     424 ps
=======  =====================  ===========  ===============

- The FIFO's gate delay was 348 ps at tt and 402 ps at slow before, because the reset now
  comes through the held gate's static gate and inverter.
- CPU time at slow, one thread, ``/usr/bin/time`` in the model bench run: the receiver deck
  28.5 s (long) and 21.6 s (short), which now runs to 19 ns instead of 13.5 ns, and the FIFO
  deck 77.3 s with its hold transient. The receiver deck alone with the full driver (no held
  predrivers) took 104.5 s for the long channel.
- Logic bench (``benches/logic.sh`` on the refreshed input sets, model): every
  ``gate_close`` case passes. On the long channel at tt the logic drops the gate at 92.5 ns,
  DQS toggles at the receiver output from 33.38 to 98.84 ns, the held gate closes at 100.0 ns
  and the released pad crosses vref_dqs at 101.2 ns. The least distance from the held close
  to the release is 0.72 ns (short channel at slow), the largest 1.84 ns (long at fast). The
  other cases are as before (misses 12, the open-line sides).
- lane_long at slow (``signoff sim``, schematic, revision 8d7249d with the logic's gate
  dropped inside the burst): 0 slicer clocks of either kind after the last data edge, 0 of
  128 read and 0 of 128 written bits wrong in position, first-scan read 0 wrong. The logic
  dropped the gate at 77.2 ns after opening it at 13.2 ns. The read trained vref_dqs 24 and
  delay code 31 (26 and 32 before). Margins 175/220 ps (rise, setup/hold) and 200/144 ps
  (fall), 0.288 UI, with the samples 22.5 ps early and 28.3 ps late, so read_margin_long and
  read_centre_long still hold but with less room than the 0.338 UI and 6.2 ps of the run
  before the change. The rise and fall samples now lie on opposite sides of the centre, which
  points at the receiver's duty cycle with the hold chain on dqsb, and was not traced further.
- Crossed corners (``benches/crossed.sh`` at revision 8d7249d, schematic, see Crossed corners,
  section "DQS receiver with the held gate"): hold 1.02 to 1.66 ns, and the held gate closes
  at least 604 ps before the released pad's crossing. dcd_ps now misses at ss_bcs (21.1 ps
  against 19.3 before) as well as at cold_slow.
- Not run yet: lane_long at tt and fast, and lane_short at any corner.

Logic: reads in position
------------------------

Figures are from the Icarus tests in ``tests/logic`` (behavioural lines, comparators, DRAM, DQS
path and FIFO, not the link model). No ngspice
deck belongs to this block, so no deck was timed. ``make -C rtl lint reset test`` now takes about
6.5 minutes (user time 6 min 8 s, most of it the byte-lane test at 8 lines, which now runs 15
wake-ups), and ``make -C rtl synth`` about 2 minutes (27,566 cells at 8 lines).

- With the training burst judged on all eight bits, the first wake-up from reset failed gate and
  latency training. At the reset DQS delay code 16 and the gate-training vref_dqs, the fall clock
  of the test's DQS path sat 7 ps past the eye, so the last bit of each word read either way. One
  gate passed by chance with alignment 3 and every latency at it then failed. Fix: a candidate
  that fails at every alignment, but at some alignment only in bits next to a word boundary, is
  read again with the DQS delay 12 codes (about half a UI) later. The wake-up then trains on the
  eye of a 1 UI lag with alignment 3. Reading every failing candidate twice doubled gate training
  to 2,400 cycles (19 us at 1 line, 5,446 cycles when every candidate failed at 8 lines); reading
  again only the candidates that fail next to a boundary brought it back to 1,200 to 1,400 cycles.
- At a 4 UI lag the gate went to slot 8, 2.1 ns into the preamble. The gate in slot 7 opened
  1.9 ns ahead of the preamble on the idle DQS, but the extra ring position's sample came 2.3 ns
  later, in the preamble's low DQ, so it read 0 and the burst passed with alignment 2 instead of
  0. The middle of the passing gates 7 to 10 was 8. Fix: only consecutive passing gates with one
  alignment form a run, and the gate goes to the middle of the longest run (slot 9, 6.1 ns in).
  The search stops at a failing gate only after a run of two, so a lone early gate does not end it.
- With the slicers 5 codes above the idle tap during gate training, as in the first cut, a gate
  opened on the idle DQS reads 0 at its extra position and passes as a DQS path one cycle shorter,
  because the alignment is free. The slicers now sit 5 codes below the idle tap, so the extra
  position reads the released DQ as 1 ahead of the preamble zeros, and every alignment fails.
- The retraining case expected the DQS delay to follow a 2-code drift exactly, and at 8 lines it
  moved by 1. The testbench's eye edges fell exactly on sample instants (0.120 ns against delays
  in steps of 1 ps), where floating-point rounding decided pass or fail. The testbench eye now
  runs from 0.1205 to 0.3995 ns of the UI, between the 1 ps steps.
- At an idle tap of 20 the gate training failed at 8 lines: the testbench's slicer Vref windows
  were fixed at taps 11 to 17 and up, and gate training puts the slicers at the idle tap minus 5.
  The testbench windows now lie about the idle tap, as the DQ swing does.

Logic: gate training away from the first delay code
---------------------------------------------------

Figures are from the link model's logic bench on the development input sets in
the input sets of the model bench (model, built from block runs), and from the Icarus tests in
``tests/logic`` (behavioural lane, not the link model). No ngspice deck belongs to this
block, so no deck was timed. The logic bench takes about 24 CPU s.

- Gate training failed on the fast input set with the long channel and the DQS receiver
  1 ns later (``read_lag_two_ui_more_fast``). It read the training burst at DQS delay code
  16 and, for a candidate that failed only next to a word boundary, at code 28. Code 16
  sampled on the transitions, and at code 28 a falling DQ crossed the gate-training slicer
  tap so late that the bit after each word of ones read 1. At about 8 ps a code the second
  point was only 96 ps on, against 216 ps at slow. Fix: such a candidate is read again every
  8 codes, up to 7 times (the whole delay range), within a budget of 48 readings a wake-up.
  The case now trains at a lag of 4 UI with 0 read errors.
- With every candidate starting again from the first code, the fast long channel at the
  nominal DRAM delay then failed its delay scan (CENTRING 0x04). One gate passed only at
  code 40, at another sample lag than its neighbours at code 16, so every run had one gate
  and the search chose the first gate, ahead of the preamble. Fix: a code that reads a
  candidate right is kept for the following candidates, and a failing candidate puts the
  delay back.
- In the byte-lane test at lags of 2 and 3 UI, latency 5 failed next to a word boundary at
  the stored code and passed at code 58, 2 UI later, with alignment 0. The latency search
  took its alignment, and the delay scan then trained on an eye cut off at code 63
  (worst distance from the eye middle 56 ps). Fix: latency training starts from the code of
  the longest gate run and takes a latency only at that run's alignment.
- The first byte-lane case for the fix put the late falling DQ at every slicer tap more
  than 2 codes below idle. The trained slicer taps sit about 1.5 codes below the window
  middle, so the final delay scan found a window cut at its low edge and the point ended
  38 ps from the eye middle. The late crossing is now applied 5 codes or more below idle,
  where gate training puts the slicers, as in the model. The rise and fall clock skew per
  vref_dqs code is scaled with the delay step in that case (1.2 ps), because at 3 ps a
  code the skew at the idle tap is 4.5 codes at 8 ps a code, beyond the 2 to 3 codes the
  vref_dqs loop's edge searches follow.

Logic: first DQS delay scan at the gate-training tap
----------------------------------------------------

Figures are from the Icarus tests in ``tests/logic`` (behavioural lane), the logic bench on
the committed input sets (model) and ``signoff sim`` of lane_long at slow (schematic, with the
link model on that run's block runs).

- Centring put vref_dqs back at the idle tap before its first DQS delay scan, after gate
  training had found the alignment 5 codes lower. On the long channel at slow the first
  preamble pulse after the twelve low cycles stays above tap 31 for about 390 ps at the pad,
  the receiver output makes it 295 ps wide (its rising delay exceeds the falling one by 86 ps),
  and the delay line at code 32 swallows it (lane read at tap 31 with the codes file given,
  schematic: 65 slicer clocks for 66 DQS pulses, 65 of 128 bits wrong). The ring then starts
  a DQS cycle late, and no delay code reads the burst at the trained alignment. Fix:
  vref_dqs stays at the gate-training tap through the first scan, and the slicers go to the
  idle tap. The new testbench case with a first pulse that reaches only 2 codes below the idle
  tap fails the wake-up with the old logic (status 0x08, 1,024 read errors) and trains with the
  new one.
- Starting the vref_dqs loop 5 codes lower, the testbench case with the other skew polarity
  stepped the wrong way to tap 7 and ended at its start 0.043 ns off the eye middle: each
  4-code step moved the rise-minus-fall difference by 1 half-code, never "clearly worse" (more
  than 1). The loop now turns round on any step that makes the difference larger, and the case
  ends at tap 39, 0.013 ns off the middle. Every other case ends as before.
- The lane's first-scan read on transistors, run at slow before the fix, read 0 of 128 bits
  wrong: the logic's idle tap on the model was 29, not 31 or 32, because dqs_level flips 18.5 mV
  above the tap (receiver deck, slow) while the pad idles at 574.2 mV (tap 32). The fault needs
  the idle search to land 2 or more codes higher. With the fix the first scan runs 5 codes below
  the idle tap whatever the search finds.
- CPU time at slow, one thread: the first-scan read deck (long channel) 283.8 s, as the
  trained read deck. The lane at slow took 16.5 CPU minutes in all, 7.0 minutes of wall time.

Link model
----------

- With the read burst of the new preamble, the logic then in the tree (its read path
  not yet in position) trained at every corner with 0 errors on its own PRBS counters,
  while 512 to 536 of the 1,024 bits of the first checked burst were not where they
  were sent. Its checker synchronised itself on the received stream, so a burst read
  at the wrong alignment still counted no error. The link now checks the recorded raw
  words against the burst at the codes file's read timing and the logic's alignment
  (``read_position_errors``), and the logic bench fails a case with any bit out of
  position or an alignment other than 4 - N. With the logic's read path in
  position every wake-up case reads in position (model, on the input sets of the
  model bench at tt, slow and fast).
- Gate training fails (CENTRING bit 0, status 0x8) on the fast input set of the long
  channel with the DQS receiver 1 ns later in both edges (logic bench case
  ``read_lag_two_ui_more_fast``). The logic reads the training burst at DQS delay codes
  16 and then 28, with vref_dqs and every slicer five codes below the idle tap (27). The
  model's raw words at each gate slot (``probe/probe.cpp``) show why: at code 28 the
  rise clock of edge 24 samples 4 UI after its bit, but a falling DQ crosses the low
  slicer tap so late that the rise bit after every word of ones still reads 1 (raw words
  ff 01 ff ff 01 00 00 ff for ff 00 ff ff 00 00 00 ff), and code 16 falls on the
  transitions. Neither code reads the burst right at any gate, while the PRBS read with
  the slicers at the middle tap passes from code 24 to 56 (model). The fix is in the
  logic's gate search, below.
- The weight-8 pull-down fault (tests/faults/driver_pulldown_weight8_open.patch) still
  stops the wake-up through the model. With ``driver_iv.sp`` and ``line.sp`` rerun at
  slow on a patched copy of the netlists (156.5 and 273.2 CPU s, one thread, on a
  loaded machine) and the other slow inputs from the committed set, both channels end
  untrained with status 0x4 (calibration), and ``sucal_link calibrate`` on the short
  channel ends with ``calibrated = 0`` and DQ0's pull-down status 2. Schematic block
  runs, model and logic.

Benches
-------

- The model, lane and cal benches shared one model run a corner through a store under
  ``build/model_runs`` (``benches/model_run.sh``), which the project's rules forbid. The store
  and its script are gone. ``benches/model.sh`` now runs in the calling bench's own folder
  (``model`` under the lane's or cal bench's run folder) and runs only the block decks that its
  caller needs: every deck and both channels for the model bench, the calibration decks
  (driver I-V, the line at the strobe, the comparator and its sampling instant) and
  ``sucal_link calibrate`` on each channel for the cal bench, and a lane's own channel for each
  lane. The write deck now runs once, after the wake-up, at the logic's own settings, instead
  of once at the model's reference search and again where the logic differed. The planted
  weight-8 fault, applied to a copy of the tree, fails wakeup_short from the model bench's own
  run (200 us, untrained, ``signoff sim`` at slow).
- CPU seconds of each block deck at the slow corner, timed with ``/usr/bin/time`` on the shared
  machine (four to six other ngspice runs at once), on the schematic. The first column is
  ``signoff sim`` of the model bench before the change,
  the second ``model.sh long`` after it and before the new DQS path, the third the lane_long bench's own model run with the
  new DQS path and logic.

  ==================== ======== ======== ======== ====================
  Deck                 Before   After    Lane     Benches that run it
  ==================== ======== ======== ======== ====================
  line                 266.8    270.5    227.3    model, cal, lanes
  driver_iv            165.2    153.5    162.5    model, cal, lanes
  read                 168.2    162.7    141.3    model, lanes
  dqs_receiver         111.9    110.9    103.0    model, lanes
  dqs_path, 9 codes    102.5    107.1    90.1     model, lanes
  fifo                 102.7    97.3     88.2     model, lanes
  comparator           94.5     89.9     87.4     model, cal, lanes
  slicer               85.1     84.0     81.6     model, lanes
  write                68.0     67.8     68.4     model, lanes
  comparator_sample    9.2      8.9      8.9      model, cal, lanes
  ladder               7.6      6.8      5.6      model, lanes
  all                  1181     1159     1065
  ==================== ======== ======== ======== ====================

  The line, read, receiver and write decks hold both channels in one run, so a lane still pays
  for the other channel, and a lane's model run costs about 18 CPU minutes at slow against the
  plan's 5. The cal bench's model run costs 456 CPU s (comparator 87.8, sample 6.2, driver_iv
  145.7, line 216.5).
- The lane's write check first took bit 0's DQS crossing at the pin as its crossing at the
  driver input plus the delay of DQS's first edge. On the long channel at slow that first edge
  leaves a settled line and reaches the pin 160 ps later than the toggling edges, so the window
  start fell 91 ps before bit 0's crossing instead of 250 ps (0 errors still, but little
  margin). Fix: the estimate only picks bit 0's crossing, the next one of the same direction
  from one UI before it, and the samples start half a UI before that crossing. On the same
  write.dat this gave 0 errors in 128 bits, with the DQS crossings at 0.48 UI of the eye
  (410 mV, 0.76 UI).
- Lane long at slow with the read preamble, the logic's read latency and bit alignment, and the
  new DQS path (``signoff sim`` of lane_long, schematic).
  The logic trained on the lane's own model run with read_alignment 1 (sample lag 3 UI), DQS
  delay code 19 and vref_dqs 30. Read: 0 errors in 128 bits compared in position from the word
  at read_first_s; the same read.dat gives 65 errors at alignment 0 and at 2, and starting one
  word late leaves too few samples, which fails. Write: 0 errors in 128 bits at the last DRAM
  pin; moving the window one UI either way gives 64 errors. Write eye 410 mV and 0.76 UI,
  model eye 426.7 mV (4.0%), 6.13 pJ/bit. The idle DQS pad sat at 574.2 mV before the preamble
  with dqs_level high against vref_dqs 30 (556.7 mV). The logic's idle tap 32 is 574.8 mV and
  the model's idle level 574.2 mV.
- In the same run the read deck took 2,095 CPU s and the write deck 922 CPU s, so the lane cost
  69 CPU minutes at slow (17.7 of them in its model run).
- Cal bench at slow: all 33 transistor decisions agree with
  the model, the comparison through serializer8 with the write mode requested (dq_emphasis 0 at
  that comparison, code 8) reads as the mode-off one, and the four settings are within 2.2% of
  the channel targets. The bench cost 31.2 CPU minutes (7.6 in its model run, 23.6 in 37
  transistor runs of about 40 s each).
- With the model's test bug that leaves dq_emphasis on through the comparisons (applied to a
  copy of the tree, ``signoff sim`` of cal at slow),
  the cal bench fails: the link refused the calibration run with the write mode requested
  (cal_emphasis 1, every side with status 16, code 0). The transistor comparison at that code
  read weaker with the mode on and off alike, so here only the link's refusal failed the bench.
  A comparison at code c + 1 of the mode-off run would not show the taps either: with the mode
  forced on it reads stronger, as it does with the mode off (see "Calibration bench").
- A bare ``printf ..., last > vdd / 2`` in awk redirects to a file named after the threshold
  (the first lane run wrote its idle figures into a file ``0.57``). The comparison is now in
  parentheses.

Model block decks, CPU time
---------------------------

- The line, read, receiver and write decks held both channels in one run, so a lane paid for
  the other channel. Each deck now carries ``.param long = 1 short = 1`` with ``.csparam``
  copies for its control section, and the instances of each channel sit in an ``.if`` block on
  its parameter. ``benches/model.sh`` writes ``DECK_long.sp`` and ``DECK_short.sp`` with the
  other channel set to 0. A lane runs its own channel, the model bench runs both side by side,
  and the cal bench runs the line of both. A short lane also runs the long channel's line,
  because its read responses are taken at the setting of the model's calibration of the long
  channel. The file names in ``inputs`` are unchanged, and a deck run by hand still writes both
  channels.
- The short channel's line run alone spent about 150 CPU s in its operating point at slow:
  plain iteration, dynamic and true gmin stepping failed, and source stepping converged. With
  both channels in the run, dynamic gmin stepping had converged. ``.option noopiter`` goes
  straight to gmin stepping, which converges in 177 iterations (77 CPU s for the whole short
  run against 234 s). The read, receiver and write decks take the same option, and they read
  the supply from a ``.csparam`` instead of running a separate ``op`` ahead of the transient.
- The write deck fed the data and tap inputs of both drivers through one 100 ohm resistor each,
  so each driver's input edge was slowed by the other driver's input load. Alone, a channel's
  edges reached the last DRAM pin 12.7 ps earlier (long and short, rising and falling), with
  the same levels to 0.1 mV. Each driver now has its own 100 ohm from the shared sources, as the
  deck's comment describes, so a channel's response does not depend on the other channel.
- The driver I-V deck ran 32 dc sweeps of 21 points. Each sweep started from a fresh operating
  point (100 iterations of plain iteration that failed, then about 200 of gmin stepping), while
  a pad point took about 3 iterations, so about 85% of the run went into operating points. The
  deck now runs one nested sweep, with the pad inside and a step source outside (16 times the
  half bit plus the code), whose bits reach the driver through behavioural sources and the same
  100 ohm. Every code then starts from the last code's solution. The 21 pad points are kept. The
  table's first column is now named ``pad_fraction`` instead of ``v-sweep``, and the model does
  not read it.
- ``.option noopiter`` in the fifo, comparator and slicer decks gave identical files and saved
  almost nothing (slicer 78.6 s, fifo 82.7 s, comparator 98.8 s, against 81.6, 88.2 and 87.4 s
  in the lane run), so those decks are unchanged. Their time goes into the transients (``rusage``
  at slow: slicer 66.6 of 78.5 s in 15 transients, fifo 62.4 of 90.3 s in 5, comparator 82.4 of
  87.6 s in one), at 10 to 15 ms an iteration, so a cut there means shorter spans or fewer
  bisection steps.

CPU time
~~~~~~~~

CPU seconds at slow, each deck timed alone with ``/usr/bin/time`` on the
schematic netlist of a model bench run at slow, with four to six other ngspice runs on the
machine. Read and receiver are at setting 17, write at pull-up 17 and pull-down 18.

============== ============== ============ ============
Deck           Both channels  Long alone   Short alone
               before         after        after
============== ============== ============ ============
line           223.9          97.8         76.8
read           159.3          66.5         64.6
dqs_receiver   128.7          57.9         51.7
write          54.7           32.5         29.2
driver_iv      172.8          39.9         39.9
============== ============== ============ ============

The driver I-V deck has no channel and runs once. At tt it took 56.2 s. The new line deck run
by hand with both channels took 216.6 s and wrote the old deck's files to 1 nV.

The five decks cost 739 CPU s a corner before, in every bench that ran them. After the change
they cost 295 s in a long lane, 360 s in a short lane, 215 s in the cal bench and 517 s in the
model bench. The other block decks (DQS path, fifo, comparator and its sampling instant, slicer
and ladder) still cost about 360 s a run.

============================================== ========
Whole run at slow                              CPU s
============================================== ========
``signoff sim`` of the model bench             959
``model.sh cal``, two ngspice runs at once     333
``model.sh long``                              718
``model.sh short``                             714
============================================== ========

Accuracy
~~~~~~~~

We compared each per-channel file with the both-channel run's file at slow, row by row and
column by column. The differences come from the time steps, which the solver picks for the
whole circuit.

================== ============================================== ==========================
File               Largest difference                             Runs
================== ============================================== ==========================
line_long.txt      pad 0.64 mV, current 13 uA (pullup_c12),       line2-long, line-both
                   crossings within 0.035 ps
line_short.txt     pad 0.17 mV, current 7 uA (pulldown_c12)       line2-short, line-both
read_long.txt      1.4 uV                                         read3-long, coord
                                                                  model-slow
read_short.txt     74 uV                                          read3-short, coord
                                                                  model-slow
receiver_long.txt  rise 0.15 ps and fall 0.24 ps (of 402, 410 ps) receiver3-long, coord
                                                                  model-slow
receiver_short.txt rise 0.03 ps, fall 0.03 ps                     receiver3-short, coord
                                                                  model-slow
write_long.txt     0.10 mV, crossings within 0.04 ps              write2-long,
                                                                  write-both-new
write_short.txt    1.9 mV on an edge, crossings within 0.4 ps     write2-short,
                                                                  write-both-new
================== ============================================== ==========================

With the per-channel line files in the slow input set, ``sucal_model calibrate`` gives the same
codes on both channels. Every plateau of ``sucal_model plateau`` (both channels and sides,
codes 0 to 15, half bit 0 and 1) moves by at most 0.036 mV and the line impedance at the
strobe by at most 0.007 ohm. The short channel's target impedance moves by 0.009 ohm.

The new driver table equals the old one at every printed digit at slow and at tt (largest
difference 1e-16 A). ``sucal_model calibrate`` on both channels and ``plateau`` on the long
channel at every code and half bit give identical output with the old and the new driver.txt
at both corners.

Model bench
~~~~~~~~~~~

The model bench at slow, model figures on the schematic, before and after:

==================== ============ ============
Row                  Before       After
==================== ============ ============
wakeup_long          44.976 us    44.976 us
wakeup_short         40.28 us     40.28 us
retrain              4.048 us     4.048 us
write_margin_width   0.653614 UI  0.651497 UI
write_margin_height  354.717 mV   355.871 mV
==================== ============ ============

Both channels take the same codes in both runs. The write rows move with the write deck's
separate input resistors. The long channel's model eye went from 426.75 mV and 0.7959 UI to
428.21 mV and 0.7936 UI. The ``model.sh short`` run gave the same short-channel files, codes,
wake-up and model eye as the model bench, and ``model.sh long`` the same for the long channel.

CI time
~~~~~~~

- The clean-clone CI run of 4a0716d (``.ci/run``, 8 cores, SIGNOFF OPEN, 37 of 45 rows met
  with the eight flow rows pending, every fault caught) took 115 minutes and 740 CPU
  minutes of ngspice, against 54 minutes and 336 CPU minutes for 58b0b63. Each bench that
  needs the logic's codes now makes its own model run (12 CPU minutes a lane at slow), the
  machine ran up to 30 ngspice processes at once while six lanes, three cal corners and their
  model runs started together, and the lanes' read decks took 35 to 40 CPU minutes each and
  their write decks about 19. That run also carried one lane_short run at slow outside CI
  for its first 35 minutes.
- The load was not the cause. The long lane's read and write decks of that run, taken again
  at slow outside CI, took 2,294 and 1,182 CPU s against 2,277 and 1,125 in CI, so the
  decks cost what they cost, and the budget has to come out of the decks. About 60% of a
  read deck's CPU time is the PSP evaluation of its 3,300 transistors, and most of its
  10,000 time points are set by the 11 ps step bound rather than by the error control.
- Two changes halve the lane decks. ngspice here is built with KLU, and ``.option klu`` in
  the lane's decks takes about a quarter off them (read 1,768 CPU s, write 899). KLU is not
  taken everywhere: the model's line deck, which is mostly the channel's RLGC ladder, took
  112 CPU s with the default solver and was still in gmin stepping after 300 s with KLU. A
  20 ps step bound in the read and write decks then halves the time points (read 1,091 CPU s,
  write 605). At 20 ps the write's pin crossings move by under 2 ps and the eye height by
  0.4% (408.5 mV against 410.1), and the read's slicer clocks come out 4 to 5 ps late,
  as an earlier note found, while every read_data edge moves by about 1 ps and the 128
  bits read are the same. A 30 ps bound with ``trtol=3`` saved nothing more and put the
  slicer clocks 8 to 11 ps late. Runs: the read and write decks that the CI run of 4a0716d
  wrote for lane_long at slow, run again outside CI with each option (schematic).

Slicer with a boosted tail
--------------------------

- At cold_slow (ss, wcs, 1.14 V, -40 C) the old slicer made 7 or 8 wrong decisions of 15
  in every case, 100 mV included, and at slow and ss_bcs it resolved 10 mV in 339 ps (q
  rising) and 305 ps (q falling) against 250 ps (``make crossed``, schematic). The cause is
  the input pair's gate drive. Its gates sit at the terminated level near VDD/2 (0.57 V at
  1.14 V), and the sg13_lv_nmos threshold is 0.53 V at ss and -40 C (0.47 V at slow), so a
  pair at 0.57 V carries 3 uA/um at cold_slow and 12 uA/um at slow. In a StrongARM every
  charge of the common-mode discharge and of the nmos latch's regeneration passes through
  the pair in series, so at cold_slow the outputs were still near 0.4 V at the end of the
  500 ps evaluation. The latch never completed, the SR latch saw both set inputs in the
  common-mode dip, and a zero after a one never raised setp. Sizing cannot mend this: a
  pmos pair or any other device with its gate at the pad sees the same 0.57 V.
- Fix: the tail switch no longer goes to ground but to a node (sink) that is kicked below
  ground at each evaluation. A local inverter on clk drives a 100 fF cap_cmim (8.1u x 8.1u)
  into sink, and an nmos reset (2u, gate on the inverter output) holds sink at ground while
  clk is low. When clk rises, sink falls 0.3 to 0.4 V below ground (0.35 V at slow, 0.41 V
  at cold_slow, 0.32 V at hot_fast) and stays below -0.17 V to the end of the evaluation.
  The pair's gate drive rises by as much, and with forward body bias its current at
  cold_slow rises about eightfold (25 uA/um at 0.72 V against 3 uA/um at 0.57 V). The reset
  device also clamps sink at about one threshold below ground once its gate is low. The
  junctions on sink, tail, p and n are forward biased by at most 0.4 V.
- With the boost the pair has current to spare, so it went from three 4u fingers a side to
  two (less load on p and n, 33% less gate area on dq and vref), the tail switch from four
  fingers to one, the nmos latch from 4u to 2u, the p and n precharge from 1u to 0.5u and
  the q inverter's pmos from 2u to 3u. Sweeps of each (probe deck of two slicers at 10 and
  100 mV, slow and cold_slow) moved the 10 mV times by under 20 ps except the boost cap
  (55 fF: 232/275 ps at slow, 150 fF: 165/225 ps), the kick inverter (2u nmos: 194/241 ps)
  and the reset device (1u: 241/289 ps, because sink then starts each evaluation 0.1 V
  above ground).
- The first kick inverter (1u/2u) took 250 ps to pull the cap down, and with a 2u pmos the
  kick node only came back to 0.9 V within the precharge, which left sink at 0.14 V and no
  boost. The inverter is now 6u nmos (two 3u fingers) and 4u pmos.
- Block deck (``benches/blocks/slicer_tb.sp``, schematic), 10 mV with matched sources, q
  rising and falling, before and after:

  ========= ============ ============ ============= ============= ==========
  Corner    rise before  fall before  rise after    fall after    wrong 10 mV
  ========= ============ ============ ============= ============= ==========
  tt        -            -            153           128           0
  slow      339          305          207           172           0
  fast      -            -            120           103           0
  cold_slow none         none         194           160           0
  hot_fast  186          157          159           128           0
  ss_bcs    339          305          213           178           0
  ff_wcs    172          155          118           100           0
  ========= ============ ============ ============= ============= ==========

  The crossings are ``bash benches/crossed.sh a run outside CI slicer`` (before:
  ``crossed-0``); tt, slow and fast are the same deck with the locked corners' headers.
  The old slicer was not rerun at tt and fast. ss_bcs is slower than slow because cap_cmim
  is 10% smaller at bcs. Every case from 1 mV to 100 mV now decides without error at every corner and crossing, and so does the low
  end (0.35 V), which failed at every crossing before. The high end (0.85 V against a 1 kohm,
  1 pF reference) still fails as before, because the untrained kickback exceeds its 10 mV.
- Kickback grew. The 10 mV case against a 1 kohm, 1 pF reference (untrained, printed
  only) made no error before at hot_fast, ss_bcs and ff_wcs and now makes 6 or 7 at fast and ff_wcs. Peak
  kickback at 10 mV is 8 to 14 mV on the pad and 12 to 14 mV on that reference (7 to 11 and
  10 to 14 mV before). The charge drawn from an ideal input at the clock edge is 11.9 fC at
  tt against 11.3 fC. The kickback is trained out with the rest of the offset: over the
  bench's mismatch samples the offset before training is mostly positive (about +7 mV on
  average at tt), and the trained codes sit at 29 to 31 against the mid code 32.
- Clock load: 35.8 fF at tt and 34.0 fF at slow against 36.5 and 34.7 fF (charge into clk
  over a rising edge divided by VDD, slicer alone), 2% less. The kick
  inverter's 10 um of gate takes the place of three of the four tail fingers. Input load:
  the pair's gate area on dq and on vref is 1.04 um2 against 1.56 um2 (33% less), and the
  charge drawn from an ideal input at the clock edge is 11.9 fC at tt and 10.8 fC at slow
  against 11.3 and 9.9 fC (5% and 9% more).
- Supply charge: 268 fC a cycle at tt against 146 fC (322 uW against 176 uW a slicer at
  1 GHz), most of it the boost cap and its inverter. That is about 2.3 mW more for the 16
  slicers of a byte lane.
- Signoff slicer bench with mismatch (``signoff sim ... slicer --corner tt,slow,fast
  --samples 8``, schematic): residual at most 7.7 and 8.7 mV
  (rise, fall) at tt, 8.4 and 7.4 mV at slow, 9.1 and 7.1 mV at fast, against 15 mV (the
  README's run of the old slicer: 8.5, 8.5, 10.5 and 9.5 mV). Offset sigma before training at
  tt 5.0 and 7.4 mV (old 4.66 and 6.82 mV), with a mean of about +4 and +7 mV.
- Model bench at slow (``signoff sim signoff/sucal.toml model --corner slow``, 625 CPU s): the model's slicer file gives 2.31 mV of offset on both
  slicers and an aperture of 44.8 ps. Both channels train (trained = 1, no training or
  position errors, retrained without errors), wakeup_long 44.6 us, wakeup_short 38.2 us,
  retrain 3.82 us, write margin 0.65 UI and 356 mV, model eyes 428 mV and 0.79 UI (long).

Slicer: first decision after the DQS rests
-------------------------------------------

Figures are from ``signoff sim`` of lane_long at slow (schematic) and a probe deck of one
slicer at slow, outside CI.

- With the first DQS delay scan moved to the gate-training tap, the logic trained the long
  lane at slow to vref_dqs 26 (25 before) and the fall slicer to tap 31 (30), and the trained
  read lost burst bit 0 (1 of 128). The fall slicer's clock is high, so the slicer evaluates,
  for as long as the DQS rests, and its first precharge is the first preamble pulse, 376 ps
  wide at the slicer clock there. Through a long evaluation sink drifts up from its boosted
  level to about 0.56 V, the first precharge kicks it to about 1.4 V, and the 2u reset did
  not bring it back to ground in time. The first decision (+84 mV) took about 550 ps in the
  lane and the FIFO stored the old 0. In the probe deck the StrongARM decision after an
  evaluation from the operating point took 596, 294, 167 and 127 ps after precharges of 250,
  300, 376 and 450 ps, against 94 ps in steady toggling.
- Fix: the sink reset goes from 2u to 4u, and a weak always-on nmos (0.15u/4u) holds sink
  near ground through a long evaluation. The same probe now gives 119, 107, 100 and 99 ps
  (from the operating point) and 98 to 103 ps in steady toggling. The 4u reset alone made
  the model's FIFO deck lose its operating point at slow (gmin and source stepping failed);
  the hold gives sink a DC path and the deck converges again (31 s).
- Slicer signoff bench at slow (8 mismatch samples, schematic): residual 8.42 mV on both
  slicers against 15 mV (8.38 and 7.38 before). dqs_delay at slow as before (954.3 ps range,
  22.5 ps step). In the CI run of 44c51f5 the residuals are 9.21 and 8.21 mV at tt and 10.1
  and 9.1 mV at fast, but the fall slicer's offset before training has a sigma of 11.5 mV at
  tt against 7.4 mV before (rise 5.07 against 5.0). That is a printed figure with no limit,
  and its cause was not looked into.

Slicer signoff bench, CPU time
------------------------------

- ``benches/slicer.sp`` took 86 CPU s at slow for seed 1 on the old slicer (14 bursts)
  and 114 CPU s on the new one (17 bursts), one run alone on the shared machine (load
  average 12 to 19 on 8 cores), with ``/usr/bin/time``. CI had 1.9 CPU minutes a run.
- Nearly all of it is the two vref selects. A burst without them took 1.0 s against 9 s of
  transient, and their 594 devices under the kit's mismatch library take about 9 s to
  parse and expand, once a run. A burst is an operating point (97 iterations) and a 2.45 ns
  transient (about 520 iterations); the operating point is 16% of it.
- The training walked from the mid code in steps of 8 and then of 1, which took 3 to 7
  bursts, and the residual search bisected 32 mV in 5 bursts. The mid-code flip point
  already tells where the trained code lies, so training now starts at the code whose flip
  point it predicts above idle and walks single codes until a code decides idle low and the
  one below it high, usually 2 bursts. That is the same trained code as before, the lowest
  one that decides idle low, checked on both sides. The residual search then knows the
  flip point lies above idle and splits first 0.5 mV above and 0.5 mV below the predicted
  point, then bisects the rest up to 16 mV, usually 2 bursts to a 1 mV interval. q is read
  500 ps after its clock edge instead of 800 ps and the burst ends 20 ps after the last
  read (2.12 ns against 2.45 ns). Reading at 400 ps or 800 ps gave the same codes and
  flip points to 0.01 mV on the sample tried.
- Result: 10 bursts a sample (10 to 13 over the 24 runs of that bench). Slow seed 1:
  55 CPU s against 84 s for the old bench on the old slicer, run side by side (old bench on
  the new slicer 114 s),
  same trained codes (31, 29) and mid-code offsets (0.50 and 12.50 mV), residuals 6.38 and
  0.39 mV against 6.5 and 0.5 mV on the old bench's 1 mV grid. tt seed 3: 57 s, codes 29 and
  29 and offsets 12.20 and 18.20 mV as on the old bench. ``.options gminsteps=0`` saved 4%
  and a 400 ps read another 4%, within the machine's noise, and neither was kept.
- Not reached: 0.6 CPU minutes a run. The floor with both selects in every burst is about
  9 s of parsing and 3 to 4 s a burst on this machine. Going further needs fewer burst
  nanoseconds with the selects in them (for example both slicers clocked on the same edge
  with a pad each, which changes the shared-pad timing that the bench keeps), or the selects
  out of the bursts.

DQS delay scan at every DRAM delay (review T8)
----------------------------------------------

Figures are from the link model (``sucal_link``, Verilated logic) on the committed input sets
``tests/cases/model_lane_{tt,slow,fast}``, which hold schematic block runs of the model bench.
No transistor deck was run for this entry.

- The failing bands of the DQS delay are the DQ bit edges. With every slicer at tap 32, the
  model's own read (``sucal_model read``, seed 1) of the short channel at slow fails at codes 6
  to 10 and 40 to 42, and the sample lag steps from 2 to 3 UI across the first band and from 3
  to 4 UI across the second. A probe of the same read sorts the wrong
  bits of each failing code: every one sits next to a bit of the other value (at code 8, 268
  of 276 before a change of level and 8 just after one), and they are spread over all 16 burst
  words, all eight DQ lines and both slicers. No FIFO slot, word or DQS edge is singled out, so
  the model's FIFO and DQS path are not at fault, and the band width (3 to 5 codes, 45 to 75 ps)
  is the part of the UI that the short channel's edges, the ±8 ps DQ skew and the jitter take.
  The other sets give the same picture: tt short fails at codes 0 to 5 and 45 to 50, tt long
  at 0 to 7 and 39 to 54, slow long at 0 to 12, 35 to 43 and 62 to 63, fast short at 35 to 41
  and fast long at 30 to 44.
- The wake-up could land next to a band because the delay scan's checker then synchronised
  itself on the received stream. The eye one UI later read as a valid PRBS7 stream too, so
  whenever the coarse codes 0, 8, ... 56 missed the band between two eyes the coarse run
  joined both, and the window centre could fall one code from the far band (the old figures
  of 22 of 313 wake-ups with error flags and two untrained). Since the bit alignment landed,
  the checker compares each bit with the burst bit sent in its place at gate training's
  alignment, so only one eye passes. The coarse run cannot cross a band, and the fine steps
  find both of that eye's edges code by code. No change to the scan was needed.
- The old failure was reproduced on purpose, to show that this is the cause. A copy of the
  tree whose checker is self-synchronising again (a deliberate test bug in ``sucal_prbs.sv``,
 ), run with the short channel's DQS receiver 90 ps later in the slow
  set so that the bands (codes 0 to 3 and 34 to 37) miss the coarse codes, took windows of 3
  or 4 to 63 with the centre at 33, one code from the band. Of 60 wake-ups (four seeds, 15
  delays each), 10 ended untrained (status 0x8) and 5 trained with 3 to 440 read errors. The
  logic as committed, on the same set, trains all 120 wake-ups of both channels with no error,
  in windows of 3 or 4 to 33 or 34 (centre 18 or 19). With the receiver 45 ps later, or on the
  committed set, coarse codes land in both bands and the self-synchronising copy passes too,
  which is why the failure came and went with the inputs and why the sweep on the committed
  sets alone would not catch it.
- The sweep therefore fails a wake-up whose window spans one UI or more of DQS path (the
  dqs_path table at the window's two codes), because such a window holds two eyes and the bit
  edge between them. The slow corner's sweep also wakes the short channel with its receiver
  90 ps later at four DRAM delays and four seeds. On the self-synchronising copy all 16 of
  these miss: 4 end untrained, and the 12 that train take windows of 898 to 922 ps, 3 of them
  with 3 to 425 read errors (65,967 errors in all, counting every checked bit of an untrained
  wake-up). The logic as committed passes all 16 (windows of 3 to 33 or 34, 431 to 447 ps).
- On the committed sets the delay window never spans a band. Over the logic bench's sweep the
  window runs from code 10 to 12 up to 38 to 40 (slow short), 11 to 13 up to 34 to 35 (slow
  long), 5 to 6 up to 44 to 45 (tt short), 6 to 9 up to 39 to 41 (tt long), and from 0 up to
  33 to 35 (fast short) or 27 to 30 (fast long), where the eye goes on below code 0. The
  trained code lies at least 10 codes from either edge of its window.
- Remaining risk, not seen in any run: gate training reads at the stored delay code (16 after
  reset), and the scan centres the eye of that alignment. An eye cut by code 0 or 63 gives a
  narrower window, whose centre still lies half the window from the band. At fast both
  channels train in the eye cut at code 0, 15 to 18 codes (130 to 150 ps) from the band above
  it.

Runs (logic bench figures are model, from schematic block runs):

- ``sucal_link wakeup`` at 0.1 ns steps from 4.8 to 36 ns (313 delays): slow short seeds 1
  and 2, slow long seed 1, tt short seed 1, 1,252 wake-ups, all trained with no read error
  and no bit out of position (about 1.1 CPU s a wake-up with the
  retraining).
- Logic bench (``benches/logic.sh`` in, and ``signoff sim`` in
  ``sim-logic``, where every logic row is met): 376 sweep wake-ups (360 over the DRAM delays and 16 with the later
  receiver), 0 misses, 0 read errors, 0 bits out of position. The whole bench takes 185 to
  197 CPU s at a machine load of about 14, and took 263 to 315 CPU s at a load of about 20
  before the 16 later-receiver wake-ups were added .
- The Icarus byte-lane test has a case with narrow bands between the coarse codes (bit edges
  closing 51 ps of each UI at codes 19 to 20 and 44 to 45, gate training from code 32). It
  trains in the window 21 to 42 (1 DQ) and 21 to 43 (8 DQ), at most 26 ps from the eye middle,
  with no error flag.

  ====== ======= ===================== =============== =================
  Corner Channel Misses, seeds 1 to 4  Longest wake-up Window edges
  ====== ======= ===================== =============== =================
  tt     short   0, 0, 0, 0            58.9 us         5-6 to 44-45
  tt     long    0, 0, 0, 0            (both channels) 6-9 to 39-41
  slow   short   0, 0, 0, 0            60.9 us         10-12 to 38-40
  slow   long    0, 0, 0, 0                            11-13 to 34-35
  fast   short   0, 0, 0, 0            54.2 us         0 to 33-35
  fast   long    0, 0, 0, 0                            0 to 27-30
  ====== ======= ===================== =============== =================

  Each seed takes 15 DRAM delays, so each row is 60 wake-ups and each corner 120. The slow
  corner adds the 16 wake-ups with the later receiver (0 misses).

- CPU time: one sweep wake-up with its read check takes about 0.6 CPU s (0.75 at a load of
  20), a corner's 120 about 73 to 90 CPU s. A first version with 25 delays a seed (600
  wake-ups) took 470 CPU s for the bench at a load of 20, too close to its 8 minutes, so the
  sweep now takes 15 delays a seed.

Short open lines and the plateau check
-------------------------------------

Figures are from the model on block runs of the schematic: the committed sets
``tests/cases/model_lane_{tt,slow,fast}`` for the driver, the comparator timing and the
channels, and the new ``tests/cases/open_lines_{tt,slow,fast}`` from ``model/open_lines.sh``
(``model/decks/open_line.sp``: open lines of the long channel's trace, 1 to 3 cm in 1 mm
steps, and a 6 pF load, each behind the pad and the controller package, driven at codes 4 and 12
as ``line.sp`` drives the channels). The logic runs are ``sucal_link logic`` in
a run outside CI. A line is called too short on a side when its impedance at the
comparator's sampling instant lies more than 12% from the 3 cm line's, whose reflection returns
more than 80 ps after the strobe at every corner.

- The model aborted on the 1 cm line at every corner. With the driver at code 12 the reflection
  drives the pad to the rail, where the driver current goes to zero and then reverses (fast,
  pull-up, row 155: -79 uA), and the reader refused the file. Where both codes' rows were
  readable, the impedance taken along the driver's impedance between codes 4 and 12 went
  negative for the weakest codes (slow, 240 ps: 231 ohm at code 4 and 486 ohm at code 12 give
  about -100 ohm at code 0), and the plateau solver stopped on it. Fix: such rows and such
  interpolations are kept as NaN. A trial on them is unsolved and gives no decision, so the
  model's search ends with the failure setting and the logic's comparison time-out ends the
  calibration with status 0x10 and the default code. The 1 cm line now ends so on all 16 sides
  at tt, slow and fast, with 16 unsolved comparisons a corner.
- On a healthy line the early strobe reads 0.3 to 1.8 codes on the stronger side (the package's
  reflection), except the long channel's pull-down at fast with the tap 116 to 120 ps early,
  where the early sample falls before the bump and reads up to 0.02 codes weaker. A line whose
  reflection is arriving reads weaker early. Over the 80 to 120 ps window the fast corner's
  1.5 cm line reads 1.25 to 1.6 codes weaker early on the pull-up (75% high at the strobe) and
  0.57 to 1.36 codes on the pull-down (20% high), because the early sample lies on the same
  package bump, 0.6 to 1 code below the plateau. Code c + 2 reads weaker only when the early
  reading moves two codes less the threshold's fraction of a code, so the check passes the
  pull-up in 40% to 78% of threshold positions and the pull-down in 64% to 100%. At tt the
  1.5 cm pull-down (28% high) passes in up to half of them. Logic bench: the 1.5 cm line at fast
  calibrates with good status on all 16 sides (pull-up 1.8 to 2.1 codes low), at tt on 2 of 8
  pull-downs (1.9 and 2.0 codes low).
- Code c + 1 instead of c + 2 caught every pull-up of that line and 7 of 8 pull-downs, but a
  flat line whose threshold lies within the comparator's noise of c + 1 then fails: 7 cases of
  the logic bench's flat-line sweep at slow and fast ended with status 8. A check on whole codes
  in one input order cannot tell an early reading one code weaker from a flat line at the top of
  its code, so c + 2 is kept. Not resolved.
- A 6 pF load at tt ended its pull-up search at code 14 in both orders on some lines, c + 2 was
  off the range in both orders, and only c - 2 was compared. Fix: c + 2 is taken as code 15 from
  c = 14. The 6 pF load now fails on every side at every corner (range or no-plateau status).

- The sweep now runs from 1 to 3 cm in 1 mm steps (``model/open_lines.sh``, 21 open lines and the
  6 pF load a corner). Between the old points the early-strobe check lets more through: 85 sides
  miss (tt 25 on 1.5 to 1.8 cm, slow 12 on 1.7 to 1.9 cm, fast 48 on 1.4 to 1.8 cm; logic bench
  of the clean-clone CI run of 34d211d with these inputs). Two attempts at a mended check, a late tap
  and a half-code check on the early strobe, are in "Oneshot bias and the plateau check, branch
  not taken". The half-code check took the misses to 36, and neither was taken.

CPU time, one thread, ``/usr/bin/time``: ``model/open_lines.sh`` with 22 runs took 610 CPU s at
slow, 755 at tt and 834 at fast, two corners at once on a loaded machine (363, 553 and 532 with
six runs). The logic bench run alone took 155 CPU s of user time with the 1 mm sweep and 143 with
six lines, both after a rebuild of the model programs.

DQS receiver at the crossed corners
-----------------------------------

* Cause at cold_slow (ss, wcs, 1.14 V, -40 C): the complementary self-biased first stage
  needs an nmos and a pmos threshold in series, and at ss and -40 C these take almost the
  whole 1.14 V. Its operating point there (schematic, ``op`` with pad and tap at 0.565 V,
 ) has the nmos tail at 17 mV and the pmos tail at 1.096 V,
  so the tails are not the limit, and the receiver draws about 10 uA against 40 uA at slow.
  The pairs run in weak inversion and the transmission gate that holds the first stage's
  DC gain is nearly off, so a tap 70 mV low parks amp beyond the second stage's range.
* Tried and dropped (``rx/sweep_template.sp``, long channel's sine at cold_slow):
  an rppd of 2.2 to 8.5 kohm instead of either transmission gate, and an rppd of 8.5 to
  34 kohm beside the first stage's gate. Both lowered the gain at 1 GHz so far that no
  tap passed every edge, because the stage's transconductance at cold_slow is a fraction
  of a mS.
* Fix: an nmos pair with a 150 uA tail mirrored from ibias and 6.4 kohm rppd loads, then an
  nmos pair with a pmos mirror and a 200 uA tail to full swing, then the old inverter,
  level inverter and NOR. The first stage's output is differential, so a tap far from the
  swing centre moves the crossing and not the operating point. The current tail keeps the
  transconductance at cold_slow, where the pair runs in weak inversion on a forced
  current. The receiver draws about 350 uA (ibias diode not counted) against 41 to 67 uA.
* Duty-cycle distortion on the full-swing pulse case was the hard part. With the old
  inverter and NOR sizes the new front end gave -42 to -84 ps (fast, tt, slow, cold_slow).
  A diagnosis deck (``rx/diag_template.sp``) shows that the first stage answers a falling
  pad 46 ps later than a rising one at cold_slow and 22 ps later at slow, and the second
  stage is symmetric (39 ps both ways). A 4:1 dqsb inverter and a 1 um NOR nmos trim it.
  The trim moves every corner by about the same amount, so the spread of about 40 ps
  between cold_slow and the hot corners stays. Wider pairs and tails (8 and 12 um pairs,
  10 um bias diode) did not narrow it. Not mended: with the drawn junction areas the
  figures are -31.9 ps at cold_slow and +19.3 ps at ss_bcs.
* Two opposite effects set the spread. At -40 C the first stage saturates deeper with the
  pad high (gate 0.87 V) than with it low (only vref, 0.6 V, on the other side), so it
  recovers later when the pad falls. Halving the load (3.2 kohm) or the tail (75 uA)
  moved cold_slow from -31.9 to +12.2 and +1.7 ps, but the first lost the high tap at
  cold_slow and the second gave +40.3 ps at slow and +64.7 ps at ss_bcs. At 125 C the
  mirror pulls x up more slowly. A 3 um mirror moved every corner by about -16 ps. Every
  variant tried kept 48 to 51 ps between cold_slow and ss_bcs (``rx/c_*/tb_rG*``,
  ``tb_rH*``).

Results of the block deck (``benches/blocks/dqs_receiver_tb.sp`` with the low tap now 90 mV
below the sine's centre, schematic):

=========== ============ ======== ============================= ==================
Corner      Pulse delay  DCD      Sine, rise/fall at the centre  Edges low/centre/
            rise/fall                                            high (of 10)
=========== ============ ======== ============================= ==================
tt          184/190 ps   -5.3 ps  252/208 ps                     10/10/10
slow        239/226 ps   +13.2 ps 319/242 ps                     10/10/10
fast        151/165 ps   -14.2 ps 205/188 ps                     10/10/10
cold_slow   225/257 ps   -31.9 ps 324/255 ps                     10/10/10
hot_fast    177/166 ps   +10.7 ps 234/192 ps                     10/10/10
ss_bcs      235/216 ps   +19.3 ps 331/228 ps                     10/10/10
ff_wcs      154/171 ps   -16.9 ps 206/194 ps                     10/10/10
=========== ============ ======== ============================= ==================

No edge passes while the gate is closed (closed_edges 0, open_edges 6) and ``level``
follows the pad with the gate closed (5 edges) at every corner. The input capacitance
at the trip point is 11.4 to 12.8 fF (15 to 23 fF before). Old receiver at cold_slow on
the same sine: 587/627 ps at the centre tap and no edge with the tap 70 mV low.

Lag at code 63 (receiver on the sine at the centre tap, the larger edge, plus the line at
code 63 from doc/notes.rst, Shorter read DQS path, plus the aperture: 54 ps tt, 39 ps fast,
68 ps elsewhere):

=========== ========= ========== ======== =====
Corner      Receiver  Line at 63 Sum      N
=========== ========= ========== ======== =====
tt          252 ps    1388 ps    1.69 ns  3
slow        319 ps    1936 ps    2.32 ns  4
fast        205 ps    1022 ps    1.27 ns  2
cold_slow   324 ps    1799 ps    2.19 ns  4
hot_fast    234 ps    1316 ps    1.62 ns  3
ss_bcs      331 ps    1911 ps    2.31 ns  4
ff_wcs      206 ps    1017 ps    1.29 ns  2
=========== ========= ========== ======== =====

The sum at cold_slow falls from 2.49 to 2.19 ns. The model deck behind the long channel
read about 20 ps more than the sine figure at slow on the old receiver; that is not taken
again here.

CPU time of the receiver deck: 32 to 39 CPU s a corner (one thread, loaded machine).

Model bench at slow with the new receiver (``signoff sim signoff/sucal.toml model --corner
slow``, schematic): both channels train (trained 1, status 2,
no training, read-position or retraining errors), dqs_delay 31 on both, vref_dqs 26 (long)
and 23 (short), sample lag 3 UI. The receiver behind the channels now takes 340/256 ps
(long) and 305/252 ps (short) against 402/410 and 360/367 ps. Its level output flips
18.5 mV above the tap against 2.5 mV before; the logic's idle-level search takes the tap
where it flips, so that offset moves the trained gate tap by about two ladder steps. Every
model row met at slow (wakeup 45.2 and 47.2 us, retrain 3.82 us).

Read FIFO deck at cold_slow
---------------------------

* ``benches/blocks/read_fifo_tb.sp`` failed its operating point at cold_slow with every
  node NaN after gmin and source stepping (131 CPU s to fail).
  An ``op`` of the same netlist converged with ``.option rshunt=1e12`` under Sparse 1.3
  (8.3 CPU s) and with ``.option klu`` and no shunt (9.1 CPU s). Nodes between two off
  devices of the latch and tri-state stacks see almost no conductance at ss and -40 C,
  and Sparse 1.3 returns NaN on that matrix. Fix: the deck uses KLU, which changes no
  device. With it the deck passes at cold_slow: 64 bits checked, 0 wrong, windows 12.79
  to 12.8 ns (143.7 CPU s, schematic).
* ``benches/crossed.sh ... read_fifo`` with the KLU deck (``crossed-1``): 64 bits checked and
  0 wrong at all four crossings, windows 12.79 to 12.80 ns (cold_slow), 12.76 to 12.78 ns
  (hot_fast), 12.79 to 12.80 ns (ss_bcs) and 12.76 to 12.77 ns (ff_wcs), 92 to 112 CPU s a
  run. At hot_fast, ss_bcs and ff_wcs the windows equal those of the Sparse 1.3 runs in
  doc/crossed.rst to the printed 10 ps.
* The deck printed ``checked_bits = 64`` and ``wrong_bits = 0`` after the failed run. A
  bit that can't be read now counts as wrong and not as checked.

Crossed run
-----------

``bash benches/crossed.sh a run outside CI dqs_receiver read_fifo dqs_delay``
(schematic, two ngspice at once, 1,490 CPU s): exit status 2, no run in error, one budget
missed (dqs_receiver dcd_ps at cold_slow, -31.88 ps). The receiver passes every tap case
at every crossing and its duty-cycle distortion is +10.7 ps (hot_fast), +19.3 ps (ss_bcs)
and -16.9 ps (ff_wcs). The delay line's figures with the new bench: range 888.4, 690.0,
954.3 and 529.3 ps, largest step 22.0, 16.0, 22.7 and 12.4 ps, smallest step 7.06, 6.35,
8.16 and 4.71 ps (cold_slow, hot_fast, ss_bcs, ff_wcs), 210 to 263 CPU s a run. The
read_fifo figures are above.

DQS delay bench CPU time
------------------------

Timed at slow through ``signoff sim`` and ``/usr/bin/time`` on a machine with a load of 13
to 17 on 8 cores, schematic:

* Present deck: 513 CPU s (range 954.295 ps, largest step 22.474 ps, smallest 8.091 ps).
* Each code's operating point takes about 0.85 CPU s (54 s a corner). The transient takes
  the rest: 597 time points for 3.8 ns at a 7 ps bound, every step at the bound and none
  rejected, about 3.1 Newton iterations a point.
* ``.option klu``: no gain (26.0 against 23.4 CPU s on four codes). ``bypass=1`` and saving
  only the three measured vectors: no change. ``reltol=1e-2``: 1788 against 1874
  iterations, delays within 0.003 ps.
* Step bound 10 ps with ``reltol=1e-2``, all 64 codes: 379 CPU s, range 953.837 ps (-0.46),
  largest step 22.656 ps (+0.18), smallest 7.997 ps (-0.09), code 0 956.436 ps (+0.71).
  A 14 ps bound moves single steps by up to 0.43 ps and code 0 by 1.9 ps, a 20 ps bound
  steps by up to 0.76 ps.
* Measuring the first falling edge instead of the second would end each run 500 ps
  sooner, but at code 63 it reads 4.5 ps earlier (1939.1 against 1943.6 ps).
* Fix: the sweep of all 64 codes runs at a 14 ps bound with ``reltol=1e-2``, and codes 0
  and 63 run again at 7 ps. Steps and skews come from the sweep, because neighbouring
  codes shift alike (worst single step 0.53 ps off at slow, code 1 to 2), and the range
  and code-0 delay come from the 7 ps runs. At slow (``ddnew/new.log``, the signoff deck
  run directly, 190 CPU s on a load of about 10): range 954.283 ps (-0.012), largest step
  22.688 ps (+0.214), smallest 8.156 ps (+0.065), skew 34.493 ps (-0.37), outb skew
  9.911 ps (+0.069), code 0 955.723 ps (+0.002). The present deck took 513 CPU s under a
  heavier load (13 to 17) and a 14 ps sweep alone 264 s under the same, so the saving is
  about 45% to 60%, and the 3.5-minute figure should be checked in CI.
* ``signoff sim signoff/sucal.toml dqs_delay`` with the new bench (``sim-dqs_delay-*``):
  tt range 702.68 ps, largest step 17.06 ps, smallest 5.55 ps (231 CPU s, two runs at
  once); slow 954.28, 22.69 and 8.16 ps (202 CPU s, alone, load about 8); fast 529.35,
  12.45 and 4.71 ps (218 CPU s, two runs at once).
* A 20 ps sweep took 182 CPU s but moved single steps by up to 1.7 ps and the skew by
  0.66 ps, so it was not used.
* Planted fault: ``tests/faults/dqs_delay_largest_load_open.patch`` applies to the
  unchanged line (``patch --dry-run``), and on a patched copy ``signoff sim ... dqs_delay
  --corner fast`` gave a range of 223.9 ps (dqs_range missed) and a smallest step of
  -222.67 ps (dqs_monotonic missed), 168.5 CPU s.

Retraining after drift
----------------------

Figures are from the link model (``sucal_link``, seed 1, long channel, DRAM delay 4.8 ns) on the
input sets named with each one, from the Icarus tests in ``tests/logic`` (behavioural lane), and
from ``signoff sim ... drift`` (schematic block runs and the model). Run folders are under
a run outside CI.

- Trained on the committed tt set and read on the slow set (``sucal_link drift --inputs
  model_lane_tt --drifted model_lane_slow``, logic as committed at 5bb6004), the read check
  counted 8,320 errors in 16,384 bits before retraining and 8,320 after it, with 520 of the
  first burst's 1,024 bits out of position both times. The retraining took 4.18 us and ended
  trained with status 0x42 (the outside flag). Cause: the sample point had moved by a whole UI
  (the full training at slow takes alignment 1 where tt took 2), so every stored delay edge
  failed in position. The inward search of 2 codes never saw a pass, each edge was taken as 3
  codes inside, and the outside flag that this raised is not a failure flag. No burst was read
  at the final settings, so nothing caught the errors.
- The same happens on the drift bench's own inputs at slow (logic as committed,
  run on the bench's ``trained``, ``hot`` and ``cold`` sets): at 125 C the edges taken 3 codes
  inside happened to pass (delay 35 to 32, no error), and at -40 C the eye moved 16 codes up,
  the retraining ended trained at delay 38 with 234 errors and 17 bits out of position.
- Fix (``sucal_centring.sv``, retraining paths only). A passing stored edge is followed outward
  until a code fails, as far as the end of the code range, and a failing one inward until a
  code passes, as far as the other edge (the stored high edge for the low search, the new low
  edge for the high search). The delay and every slicer's Vref search work this way. An edge
  3 or more codes out or 2 or more in still raises the outside flag, which now only reports a
  move. An edge not found inside that range is lost and ends the retraining with the delay or
  Vref failure flag. The retraining then reads one PRBS burst at its new settings, and any error
  there sets the delay failure flag. A passing edge at code 0 or 63 is taken as the edge and
  raises the outside flag only if it moved. The committed fast set on the short channel, whose
  retraining with no drift ended with the outside flag (status 0x42), now ends without it (0x02).
- Fix (``sucal_sequencer.sv``). A retraining that ends with a failure flag is followed by a full
  centring (idle level, gate, latency, delay, Vref, alignment and vref_dqs) on the retained
  calibration, then by a retraining from the new edges, which ends with its own check burst. A
  failure there ends untrained with the centring error. The lane therefore never reports trained
  after a retraining whose check burst had an error.
- The check burst costs 28 core cycles, so retraining with no drift takes 0.224 us longer on every
  committed set (``sucal_link wakeup``, DRAM delay 4.8 ns):

  ===========  ==========  ==========
  Set          Before      After
  ===========  ==========  ==========
  tt long      4.000 us    4.224 us
  tt short     3.824 us    4.048 us
  slow long    4.048 us    4.272 us
  slow short   3.824 us    4.048 us
  fast long    3.648 us    3.872 us
  fast short   3.648 us    3.872 us
  ===========  ==========  ==========

  Every run trains and retrains with no read error, before and after. The row retrain (5 us)
  stays met on every committed set. The model bench itself was not run again.
- With the fix, the committed tt-to-slow case runs the full centring: 28.1 us, alignment 1, DQS
  delay 22 (window 11 to 34), 0 errors and 0 bits out of position after it.
- Icarus byte-lane test (1 line): a DQS path that moves every delay edge by 7 codes retrains in
  776 cycles (6.2 us) with status 0x42, no full centring, the delay 7 codes lower and a clean
  read check. A path one UI and 3 codes longer fails the retraining, and the full centring and
  the retraining after it take 4,615 cycles (36.9 us) and train at the new lag with a clean read
  check. The plain retraining case takes 536 cycles (1 line) and 548 (8 lines), within the test's
  625. The sequencer test has a retraining that fails once (track, full, track, trained) and
  one that fails twice (untrained, centring error). ``make -C rtl lint reset test`` and ``make -C
  model test`` pass.

Drift bench
~~~~~~~~~~~

``benches/drift.sh`` (bench ``drift``, every block in cell) makes its own block runs. The long
channel trains with the DQS path, receiver and slicer of the corner's process at 27 C and 1.2 V,
and is then read and retrained with those three blocks at 125 C and 1.14 V (hot) and at -40 C
and 1.26 V (cold). Each condition's header is the corner header with its ``.temp`` line and vdd
parameter replaced, so the process sections stay the corner's. The retained codes survive a
reset of the logic as a host keeps them.

The runs and what each is for:

- Calibration (driver I-V, the line at the strobe, the comparator and its sampling instant), the
  ladder, the FIFO and the read responses run once, at the corner's own header, and serve both
  the training and the drifted reads. At 27 C and 1.2 V the corner's runs stand in for them. None
  of them sets when a slicer samples within the UI: calibration sets the driver and termination
  codes, which the logic takes to match the line at any temperature, the ladder sets the Vref
  taps, the FIFO's delays decide which 4 ns read slot holds a word, and the read responses are
  the DRAM driver and a channel with no die corner into the calibrated termination.
- The DQS path (codes 0, 16, 32, 48 and 63), the slicer (aperture and offsets) and the receiver
  behind the long channel (delays and level offset) run at each of the three conditions. These
  set the sample point and the idle-level search, and are what the drift moves.
- The DQS path runs at every sixteenth code where the model bench runs every eighth. Against
  the eight-code runs at slow (27 C and 125 C), the codes with bit 3 set come out
  5 to 7 ps late at both temperatures alike, so the drift between conditions moves by under 1 ps.

Slow (``signoff sim`` with two ngspice runs at once, schematic and model). The
wake-up trained in 42.2 us at DQS delay 35 (window 23 to 48), alignment 1, with no read error.
From 27 C to 125 C the path at the trained code grew by about 207 ps, the receiver by 4 ps
(rise) and 26 ps (fall), and the slicer aperture fell from 85 to 68 ps; from 27 C to -40 C the
path shrank by about 175 ps and the receiver by 33 and 43 ps. Errors below count the 16 bursts
of a read check (16,384 bits) in position, and position errors the first burst's raw words
(1,024 bits).

The three corners (slow with two ngspice runs at once, tt and fast with
four), trained at 27 C and 1.2 V, every end read and retrained with the seed-1 noise:

=======  ====  =============  ==============  ============  ==========  ======  ============
Corner   End   Errors before  Position errors Errors after  Retraining  Status  DQS delay
                              before                        (us)                (window)
=======  ====  =============  ==============  ============  ==========  ======  ============
tt       hot   0              0               0             7.040       0x42    13 (0-27)
tt       cold  0              0               0             8.448       0x42    36 (20-52)
slow     hot   169            10              0             8.224       0x42    22 (11-34)
slow     cold  2,595          163             0             8.880       0x42    51 (40-63)
fast     hot   571            46              0             24.624      0x02    34 (19-49)
fast     cold  0              0               0             6.704       0x42    14 (0-28)
=======  ====  =============  ==============  ============  ==========  ======  ============

The wake-ups at 27 C and 1.2 V trained in 37.0 us (tt, delay 23, window 7 to 39, alignment 2),
42.2 us (slow, 35, 23 to 48, alignment 1) and 38.4 us (fast, 8, 0 to 17, alignment 3), each with
no read error. Only the fast hot end needed a full centring (marked by its status 0x02, with no
outside flag left from the retraining after it), every retraining ended trained, and none left an
error. The figures are from ``signoff sim`` of the drift bench at each corner, outside CI. The logic as committed at 5bb6004, on the same input sets, ended trained with errors at
two ends: slow cold (234 errors, 17 out of position, delay 38) and fast hot (123 and 10, delay
7). At the other four ends its edges taken 3 codes inside happened to pass (delay 20 and 26 at
tt, 32 at slow hot, 10 at fast cold).

- At fast the delay line's range (about 530 ps) is about one UI, and the eye trained at 27 C
  already runs into code 0 (window 0 to 17, alignment 3). At 125 C its high edge moved 12 codes
  lower, and the first version of the fix kept a window of 0 to 5 with the delay at code 2, 3
  codes from the failing edge, while the rest of the eye lay below code 0. It read clean
  (first run at fast), but with little margin, and a fresh wake-up on the same 125 C set trains at
  alignment 2 with a window of 19 to 49. Fix: a retrained window that code 0 or 63 cuts to
  under half the stored width fails the retraining, and the full centring that follows a failed
  retraining starts from the reset delay code (16) instead of the retained one, so its gate
  training takes the lag that a wake-up takes. A first try without the second part ran the full
  centring from code 2, kept alignment 3 and ended at the same 0 to 5 window. A second try that
  started every full centring from code 16 failed two lag cases of the byte-lane test (lag 0 and
  2 UI trained at 1 and 3), whose wake-ups follow earlier ones, so only the fallback does. With both, the fast hot end retrains through
  the full centring in 24.6 us to delay 34 (window 19 to 49), alignment 2, with no error
  (second run at fast). The other five ends and every committed set give the same figures as before
  this rule, because no window there is cut to under half.
- At tt the eye is 33 codes wide, so neither end reads an error before retraining, and the
  retraining moves the delay 10 and 13 codes to the new centre.

CPU time
~~~~~~~~

CPU seconds of each ngspice run of the bench at slow (bash ``times`` after each run, recorded by the
bench in ``cpu_seconds.txt``), slow corner, on a machine with a load of 18 to 20 on 8 cores:

=================== ======== ======== ========
Run                 27 C     125 C    -40 C
=================== ======== ======== ========
DQS path, 5 codes   68.2     60.9     69.6
slicer              79.4     75.0     100.8
receiver, long      61.5     50.4     50.8
line, long                   110.7
comparator                   84.3
comparator sample            9.4
driver I-V                   42.4
fifo                         86.4
read, long                   79.3
ladder                       7.5
=================== ======== ======== ========

The sum is 1,037 CPU s (17.3 minutes), and ``/usr/bin/time`` of the whole ``signoff sim`` gave
1,044 s with the model runs. That is over the bench's budget of 12 CPU minutes a corner at slow.
The three conditions of the timing blocks cost 617 s and the runs at the corner 420 s; the
calibration runs alone (line, comparator, sample, driver) are 247 s. Not mended: with every deck
as it stands, three conditions of the receiver and slicer alone cost 418 s, so the budget needs
cheaper decks, which are outside this work. A DQS path run with no code (load and operating
point only, slow at 125 C) took 1.9 CPU s, so the path's 12 to 15 s a code is its transient,
and running the five codes in one ngspice run would save only about 8 s a condition.

The same bench took 907 CPU s at tt and 779 at fast (four ngspice runs
at once, load 15 to 19), and 872 at fast with two at once:

=================== ============ ============
Run                 tt           fast
=================== ============ ============
DQS path, 3 x 5     164.3        148.0
slicer, 3           217.0        195.2
receiver, 3         121.7        121.0
line                112.5        83.5
comparator, sample  97.8         83.2
driver I-V          55.0         30.2
fifo                81.7         56.7
read                53.1         55.8
ladder              4.2          5.9
=================== ============ ============

Drift cases in the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench's script is now part of ``benches/model.sh``. The model bench runs three drift
cases of the long channel at its corner's process and passives, and row retrain is judged on the
slowest. The retraining with no drift (``retrain_no_drift_us``) is printed beside it and gates
nothing. Row retrain_drift_cases counts the cases that end untrained, or trained with read errors
or bits out of position after retraining, and each case prints its errors before and after.

=======  ====================  ==========================
Case     Trained at            Read and retrained at
=======  ====================  ==========================
hot      27 C, 1.2 V           125 C, 1.14 V
cold     27 C, 1.2 V           -40 C, 1.26 V
step     27 C, 1.26 V          27 C, 1.14 V
=======  ====================  ==========================

Only the DQS path, the receiver behind the long channel and the slicer run at an end. Every other
input is the corner's. An end at the corner's own temperature and supply (trained at tt, hot at
slow, cold at fast) takes the corner's runs, so each corner runs four ends. To keep the ends
near 2 CPU minutes a corner:

- The DQS path runs at code 63 alone (``dqs_path.sp -D head=1``, which only writes the file's
  head and moves no figure). ``sucal_model drift-path`` scales the corner's table edge by edge,
  d_end(c) = d_corner(c) x d_end(63) / d_corner(63), and the pulse widths by the sum of both
  edges at code 63. Against the drift bench's own runs at slow (``signoff sim`` of the drift bench
  at 2637359, codes 0, 16, 32, 48 and 63 at each end), scaling the 125 C table to 27 C and to
  -40 C this way was within 6.0 and 3.5 ps on the rising edge and 23.5 and 26.8 ps on the falling
  edge, whose 125 C table bends more at the high codes. Scaling both codes 0 and 63 was within
  2.8 to 3.8 ps and 17.8 to 19.4 ps for 8 CPU s more an end. The scaled pulse widths came within
  4 ps of the bench's at codes 0, 32 and 63.
- The slicer's selects keep only the selected group's tap switches and the group switches, with
  the other group lines held at their ladder levels (``light_select``). At slow this took 12.8
  against 37.1 CPU s at 27 C and 12.0 against 27.2 s at 125 C, with the same aperture (39.3 and
  44.8 ps) and flip points 0.11 uV and 0.15 mV from the held selects' (the off switches' leakage
  on the taps at 125 C). The search narrows to 8 mV each side of the corner's flip points and
  37.5 ps each side of its aperture at the same resolution (``slicer.sp -D flip_steps=4
  -D aperture_steps=6``). A result outside that span fails the run.
- The held decoders, group lines and terminating predrivers take the corner's levels scaled to
  the end's supply, since they sit at the rails or on the resistive ladder.

One DQS path run at code 63 took 9.0 to 13.3 CPU s at slow and 27 C, and both codes 0 and 63 in
one run 16.8 s (timed alone, before the bench was built on them).

The drift bench (``signoff sim ... drift``, ``model.sh drift``, outside CI) runs the same ends
with the corner's own codes, pulse runs, held selects and full slicer search, and no write runs.
It was not run after the change.

Figures from ``signoff sim signoff/sucal.toml model --corner C`` at 4afa06b, one corner at a
time (model on schematic block runs, seed 1, DRAM delay 4.8 ns). Errors count the 16 bursts of
a read check (16,384 bits) in position:

=======  =======  =============  ============  ===============  ==============
Corner   Case     Errors before  Errors after  Full centring    Retraining
=======  =======  =============  ============  ===============  ==============
tt       hot      0              0             no               8.848 us
tt       cold     0              0             no               8.272 us
tt       step     822            0             no               10.832 us
slow     hot      482            0             yes              31.272 us
slow     cold     0              0             no               7.440 us
slow     step     1,516          0             yes              30.512 us
fast     hot      1,071          0             yes              30.704 us
fast     cold     0              0             no               7.328 us
fast     step     994            0             yes              28.552 us
=======  =======  =============  ============  ===============  ==============

At tt row retrain is missed at 10.832 us, with 4.048 us without drift, and the ends cost 104
CPU s of ngspice and 4.9 s of the link model (709 s of ngspice for the whole run). The other tt
rows were as before (wakeup_long 41.952 us, wakeup_short 41.744 us, write width 0.63902 UI and
height 343.83 mV). At fast row retrain is missed at 30.704 us, with 4.32 us without drift, and
the ends cost 103 CPU s of ngspice and 4.5 s of the link model (726 s of ngspice for the whole
run). The other fast rows were as before (wakeup_long 42.32 us, wakeup_short 37.224 us, write
width 0.561206 UI and height 301.451 mV). Over the three corners the ends cost 94 to 104 CPU s
of ngspice and 4.5 to 5.1 s of the link model, 1.65 to 1.82 CPU minutes a corner.

Row retrain is missed at slow (31.272 us against 5 us), and the retraining with no drift took
4.048 us. No case ended untrained or with errors or bits out of position after retraining. The
other model rows came out exactly as before the change (wakeup_long 42.584 us, wakeup_short
44.92 us, write width 0.6449 UI and height 353.79 mV). The ends cost 94 CPU s of ngspice and
5.1 s of the link model at slow (path 9 to 14 s, receiver 10 to 12 s and slicer about 7 s an
end), 1.65 CPU minutes, against 209 s of ngspice for the first version with held selects and
the path at codes 0 and 63. The whole model run took 578 CPU s of ngspice.

Comparator, oneshot and vref_half at the crossed corners
--------------------------------------------------------

The repair below was merged and then reverted, so the comparator, oneshot and vref_half are still
those of the crossed-corner record. With it, the cal bench at slow on its worst mismatch sample
(sample 4, residual 6.2 mV) disagreed with the model on 2 of 33 falling-edge decisions: the long
pull-down at code 9 in order 0 read weaker on transistors with the pad 3.9 mV below vref_half at
the strobe, while the model read it 9.8 mV below at its sampling instant, and the short pull-down
at code 10 in order 1 likewise (11.2 mV against 1.6 mV). The swap residual at slow rose from 2.5
to 4.9 mV to 3.7 to 6.2 mV, and cold_slow still made 4 wrong decisions of 8 (``signoff sim`` of
cal and comparator_offset at slow, schematic). The model's falling-edge sampling instant and the
offset rule of the cal bench have to be taken again with the new preamp before it can go in.

Figures are schematic. The unit deck is a scratch deck outside the tree: the comparator alone
behind an ideal 60 ps pad edge through 25 ohm into 200 fF, with vref an ideal vdd/2 source and an
ideal strobe 260 ps after the edge. The AC figures come from an operating point with the pad 5 mV
above vdd/2 and a unit AC source on the pad.

- vref_half, the 1.97 mV against 0.014 mV at hot_fast. The off swap gates leak between vref and the
  pad. The a42ce5c deck took its operating point with the pad near 0 V, where two off nmos gates
  (gate at 0, 0.57 V across) draw current out of vref, and the rewritten deck takes it with the pad
  on the plateau, where nothing leaks. With the pad at 0 V and the committed comparator the leak
  operating point gives -1.969 mV at hot_fast, the a42ce5c figure. In a
  calibration hold the pad sits at a rail for 32 ns, longer than the reference's time constant, so
  the error is there at the strobe, and it does not cancel with the swap. Off current of one swap
  nmos at ff, 125 C, 1.14 V (VGS 0, VDS 0.57 V): 4.1, 12.7 and 23.4 nA/um at L = 0.13, 0.2 and 0.3u;
  a stack of two cuts it by three. Fix: the divider strings went from 20 to 6 kohm (about 95 uA),
  which puts the reference at -0.91 mV (pad at 0) and +0.57 mV (pad at vdd) at hot_fast with the
  12u swap gates. The block deck now judges vref_error as the worst of the operating points with
  the pad at 0, at vdd and on the plateau.
- Swap gates at cold_slow. The input pole (pad to preamp input) is 1.33 GHz at cold_slow against
  5.7 GHz at tt, because both swap devices sit near threshold at vdd/2 (ss, -40 C, 1.14 V). One
  swap nmos at VGS 0.57 V and small VDS gives 14, 54 and 92 uS/um at L = 0.13, 0.2 and 0.3u there,
  and the pmos 5 to 11 uS/um. A 16u nmos at L = 0.3u raised the pole to 2.6 GHz but leaked 7.0 mV
  out of vref at hot_fast (pad at 0), so the gates are 12u at L = 0.2u (1.75 GHz, 2.96 mV before
  the divider change). L = 0.2u has the best ratio of cold conductance to hot leakage of the three.
- Swap gate lines. A falling pad edge couples through the channels of the on swap gates into their
  gate lines. With the 2u stacked pmos of the NOR driving them, straight dipped 100 mV and
  straight_b went 160 mV below ground, and both recovered over more than 200 ps, dragging both
  preamp inputs by up to 5 mV (unit deck, ss_bcs, falling edge). Fix: each line has its own
  4u/8u inverter after a small NOR, which holds it within about 45 mV, back within 10 mV about
  100 ps after the edge.
- Preamp gain. The gain at ss_bcs was 3.04 and at hot_fast 3.88 (bcs rppd, and gm falls at 125 C).
  Fix: the first-stage tail went from 4 to 5 times the diode and the first-stage loads from 1.5 to
  1.9 kohm, the second-stage loads from 4.1 to 4.5 kohm. Operating-point gain: tt 7.3, slow 5.6,
  fast 8.2, cold_slow 6.9, hot_fast 5.35, ss_bcs 4.15, ff_wcs 10.9.
- A second tail of twice the diode (in a crossed run of the deck) gave the same gain with the old loads, but
  it lowered the StrongARM's input common mode to about 0.72 V at slow, and the cal bench at slow
  got no decision in either order for the long line's pull-up at code 9, with the
  plateau 10.9 mV above vref_half: valid never rose within the run. The same comparison with the
  second tail back at 1.33 times decides in 0.89 to 0.93 ns (single comparison deck copied from
  that run, a scratch deck). The second tail is back at 1.33 times.
- Tried and dropped. Larger loads (2.1 and 5.3 kohm) gave a gain of 4.8 at ss_bcs, but the preamp
  then came out of overload later, and at cold_slow the rising-edge swing 240 ps after the edge went
  from -7 to -46 mV (unit deck). Cascodes on the first stage with their gates at vdd made the
  rising-edge recovery at cold_slow worse (-191 mV at 240 ps against -15 mV). A 24u swap pmos helped the falling
  edge by 2 mV and added pad load.
- What still limits cold_slow (crossed run with the 16u L = 0.3u gates, probe of the same deck).
  The pad itself is still 1 to 2 mV from its plateau 250 ps after its crossing, the swap gate adds
  about 10 mV of lag on a falling edge at the strobe, and the preamp is still leaving overload. The
  strobe rises in about 150 ps (20 to 80%), and the StrongARM, at a common mode of 0.7 V, takes 500
  to 700 ps to resolve, so it integrates the preamp output well past the strobe. On the falling
  edge at 28 ns the preamp output crosses zero about 130 ps after the strobe's 50% point, and valid
  comes 1.57 ns after the test edge, after the deck's 1.55 ns window.
- Early tap. The ramp current is copied from the comparator's bias diode (weak inversion, 0.19 to
  0.38 V). With one 10u finger at the diode's 0.5u the copy ran at 17.7 uA at cold_slow, 20.3 uA at
  tt and 21.8 uA at hot_fast (operating point), because its drain sits at 0.45 to 0.64 V and
  drain-induced barrier lowering counts most at 125 C. At L = 0.8u the lower threshold of the longer
  device makes up for it: 19.7, 19.2 and 18.0 uA, and 17.3 (ss_bcs) and 21.5 uA (ff_wcs). With the
  ramp copies at 2.94u (pmos, 6 fingers) and 1.88u (nmos, 4 fingers) the advance from the model deck
  (mean of both edges) is 95 ps at tt, 83 at slow, 105 at fast, 90 at cold_slow, 101 at hot_fast, 84
  at ss_bcs and 103 at ff_wcs. The advance now moves with process (ss low, ff high) where before it
  moved with temperature.
- Crossed runs of the comparator block deck (at revision 00d9f5b, with the second tail at
  twice the diode and before the ramp copies were widened by 4%). cold_slow: 3 wrong decisions and one missing (valid 1.57 ns after the test
  edge at 8 ns), against 2 and 1 before; swing at the strobe -308 mV; gain 7.17; advance 84.5 and
  91 ps. hot_fast: no wrong decision, swing 16.4 mV (8.2 before, the reference no longer sags),
  gain 5.62, advance 100.5 and 102 ps. ss_bcs: no wrong decision, swing 0.14 mV, gain 4.35, advance
  85.5 and 78 ps. ff_wcs: no wrong decision, swing 19.8 mV, gain 11.6, advance 105.5 and 98 ps. The
  strobe delays are 235 to 266 ps. 229 to 355 CPU s a run on the loaded machine. The ramp copies
  were then widened by 4% for the 78 ps at ss_bcs.
- With the 16u L = 0.3u gates (cold_slow and hot_fast only) cold_slow had one wrong and
  one missing decision (-134 mV at the strobe), so the weaker gates that the reference needs cost
  cold_slow two decisions. The larger tail currents lower the StrongARM's input common mode from
  about 0.83 to 0.73 V at cold_slow, which slows its resolution there.
- Comparator signoff bench after the change (revision 1e46bda, ``signoff sim`` at tt, slow and
  fast, schematic). Every row met: no wrong decision, 8 decisions,
  decision time 0.731, 0.985 and 0.581 ns, strobe delay 237 to 258, 242 to 269 and 238 to 251 ps.
  Early advance 100 to 102.5 ps at tt, 87 to 90 at slow and 107 to 113.5 at fast. CPU by
  /usr/bin/time: 182 s at slow (run alone), 208 s at tt and 234 s at fast (run together), against
  about 310 s a corner before (the comparisons are unchanged; the load of the shared machine moves
  these figures by tens of percent). The model deck (model/decks/comparator.sp) took 80 CPU s at
  slow.
- Open: the advance at fast (107 to 113.5 ps) lies where an advance of 105 to 108 ps at tt once put
  the model's early comparison on the controller package's bump (Calibration strobe armed from the
  data, and the early tap). The model and logic benches at fast were not run here.
- Final revision (7cfaf1a). Cal bench at slow (schematic): 33 comparisons, no
  disagreement with the model, no failed comparison, codes 8 and 8 (long, both sides), 10 and 9
  (short pull-up) and 10 and 10 (short pull-down); errors 0.774% (long pull-up), 2.149% (long
  pull-down), 2.02% (short pull-up) and 0.383% (short pull-down). 1,166 CPU s, 362 s wall.
  Comparator bench at slow: every row met, 0.96 ns, strobe delay 242 to 269 ps,
  advance 87 to 90 ps, least overdrive 4.67 mV; 202 CPU s, run beside one crossed run.

Comparator swap gates and vref_half for the crossed corners
------------------------------------------------------------

On the comparator branch (revision cd8ab43, merged without its changes) we took the comparator's
input path and vref_half up again, leaving the preamp's loads and tails and the oneshot as they
were. The tree keeps the comparator and vref_half of before, because the cal bench's transistor
decisions then disagreed with the model at slow and fast (last bullet), which would leave the cal
rows unmeasured there. Figures are schematic. The unit deck is a
scratch deck outside the tree: the comparator and vref_half behind a pad source of 22.5 ohm into
215 fF that leaves the rail with a 100 ps ramp, and a bench strobe ramp whose 50% point is 250 ps
after the pad's, at 5 mV above and below vref_half on each edge.

- Swap gates at cold_slow. With the gates of the first cut the preamp input at the strobe still lay
  12 mV above the pad on a falling edge (input +8.2 mV against a pad 4.1 mV below vref_half) and
  2.8 mV below it on a rising one. The 14u pmos was too weak to finish the pull down from vdd, and
  the first stage's drains, swinging out of overload, kicked back through the pair's gate-drain
  capacitance into the slow input nodes. Fix: 28u pmos and 12u nmos (L = 0.2u) in the swap gates,
  and a 2 by 2 um cap_cmim (6 fF) from each preamp input to the opposite first-stage output, which
  cancels the pair's gate-drain charge. The input then lags by about 1.5 mV (falling) and 1 mV
  (rising) at cold_slow, and the crossed deck makes no wrong decision there.
- The strong swap-line inverters of the reverted repair were tried again and left out. With the
  28u pmos they made the rising-edge lag at cold_slow 6 mV (12u nmos) and 15 mV (8u nmos) in the
  unit deck, against about 1 mV with the small drivers. The small drivers let the lines follow the
  pad edge through the channels for a moment, which drives the on gates harder just when they are
  slowest.
- vref_half. The strings went from 0.5 by 38 um to 2 by 38 um, which is four times the area and a
  quarter of the resistance (about 5 kohm a string, 120 uA at tt). With the pad held at 0 at
  hot_fast the off swap gates pulled the reference 1.97 mV low before; now the worst operating point
  is +0.90 mV with the pad at vdd and -0.74 mV with it at 0. Wider or longer nmos leak more at
  ff and 125 C: 16u at L = 0.2u gave -1.07 mV, 12u at L = 0.3u -1.48 mV (unit deck operating points
  with the new strings), so the nmos stays at 12u, L = 0.2u. The block deck judges vref_error again as
  the worst of the operating points with the pad at 0, at vdd and on the plateau.
- The wider swap gates load the pad. The disabled comparator now adds 47 fF to the pad at tt (small
  signal at 1 GHz, pad at vdd/2, scratch deck) against 27 fF before. The lane, model and write
  benches see it, and they were not run again with it.
- Tried and dropped: a pmos source follower ahead of the first stage, to lift its input common mode.
  At cold_slow the follower's own current source kept only 44 mV and 9 uA, so the shift runs out of
  headroom where the tail does. A second-stage tail at L = 0.13u, for a smaller tail node, carried
  several times its current at slow and the preamp gain fell to 0.2.

Crossed deck (``bash benches/crossed.sh``, comparator deck only, two runs at once, 112 to 160 CPU s
a run), the comparator and comparator_offset benches and the cal bench at tt, slow and fast
(``signoff sim``), all at cd8ab43:

- cold_slow: no wrong decision (two before) and one missing. At the falling edge of 28 ns (+5 mV,
  swapped order) valid rose 1.587 ns after the ck edge, about 1.14 ns after the pad's crossing,
  while the deck allows 1.55 ns and cal_arm clears the latches at 1.6 ns. The preamp output at the
  strobe was 11.1 mV on the wrong side there, and the StrongARM still resolved the right way.
- The swing at the strobe still misses 20 mV at every crossing (-11.1, 4.07, -0.49 and 4.72 mV at
  cold_slow, hot_fast, ss_bcs and ff_wcs), and the preamp gain 4 at hot_fast (3.88) and ss_bcs
  (3.04), unchanged because the stages are. In the unit deck each preamp stage leaves overload
  later than the input settles and costs 1 to 1.5 mV at the strobe on either edge at slow. The gain
  needs larger loads, which deepened the overload in the reverted repair (swing at the strobe and
  cold_slow decisions worse in the unit deck with its 1.9 and 4.5 kohm loads and 5x tail).
- vref_half is within 0.90 mV of vdd/2 at every crossing (hot_fast, pad at vdd), and within 0.05 mV
  with the pad on the plateau.
- Comparator bench, every row met: decision time 0.736, 0.964 and 0.587 ns at tt, slow and fast,
  strobe delay 237 to 258, 242 to 269 and 238 to 250 ps, least overdrive 3.49, 3.19 and 3.67 mV
  (4.67 mV at slow at 7cfaf1a). CPU by ``/usr/bin/time``: 85.5 s at slow beside one other run,
  226 s for tt and fast together. The block deck at slow took 96.8 CPU s.
- Swap residual (eight samples, new draws, because the comparator gained two devices): 1.68 to
  2.69 mV at tt, 2.22 to 3.72 mV at slow (three samples over 3 mV) and 1.36 to 2.25 mV at fast.
  Without mismatch the offset deck gives +2.03 mV (rising) and -2.70 mV (falling) at slow, against
  +1.69 and -3.48 mV before. In scratch copies of the offset deck without mismatch at slow, the
  neutralising capacitors are worth about 0.5 mV rising and 1 mV falling (+2.54 and -3.74 mV with
  the 28u pmos and no capacitors). A 14u pmos with the capacitors gave +1.04 and -2.36 mV, but with
  the 14u pmos the unit deck lost a falling-edge decision at cold_slow.
- Cal bench, not confirmed (design failure of the comparator and model together, not mended). At tt
  (sample 4) all 33 decisions agree. At slow (sample 4) one does not: the short pull-up at code 10
  in order 0 read stronger on transistors with the pad 0.9 mV below vref_half at the strobe, while
  the model put it 2.2 mV below and read it weaker. At fast (sample 8,
  whose falling offsets are -25.2 and +20.7 mV) three do not: the long pull-down at code 4 in order 1
  (pad +25.4 mV on transistors, +20.5 mV in the model), the short pull-up at code 6 in order 1 (+6.4
  and +7.3 mV) and the short pull-down at code 7 in order 0 (-18.7 and -24.9 mV). So the cal rows
  were not measured at slow and fast. On the rising comparisons at slow the model's pad sits 1.2 to
  1.3 mV below the transistors' at the strobe, and in the failing comparison the transistors'
  turning point lay at least 0.5 mV below the offset deck's (0.41 mV below the sample's vref_half).
  The same three cal runs with the earlier comparator and only the wider strings agreed on all 33
  at fast (sample 4) and disagreed at the other two corners. At slow (sample 4) the long pull-down
  at code 9 in order 0 read weaker on transistors with the pad 4.9 mV below vref_half, and the model
  put it 8.7 mV below, as in the reverted repair. At tt (sample 4) the long pull-up at code 6 in
  order 0 disagreed twice, with the last latch_mux and through serializer8 (-7.1 and -7.4 mV against
  -5.9 mV), and the long pull-down at code 6 in order 1 once (+11.3 against +5.5 mV). The earlier
  comparator agreed on all 33 at 23ba677 with the narrow strings, so whether a comparison falls
  between the two pads depends on where the sample's turning points happen to lie. The model's pad
  at its falling-edge sampling instant differs from the transistors' pad at the strobe by up to
  6.2 mV, and the offset deck's turning points differ by 0.5 mV or more from those behind the
  driver, so the sampling instants and the cal bench's offset rule have to be taken again before
  the cal bench can confirm either comparator. That lies in the model, outside this change, and we
  did not take the comparator of cd8ab43 into the tree.

Oneshot bias and the plateau check, branch not taken
-----------------------------------------------------

On the plateau branch (revisions 56fca04 to 18e7b5b, merged without their changes) the early
tap's ramp current and the plateau check were taken up again. Figures are schematic, or the model
on schematic block runs. The tree keeps the oneshot and the early-strobe check of before, because
the cal bench then disagreed with the model at slow.

- Early tap bias. The bench's 100 uA entered a diode of the oneshot's own (twelve 1/0.5 um nmos,
  about 0.25 V of overdrive), the ramp took two of its units (about 17 uA) and the comparator got
  its 100 uA through a copy (25 uA into a pmos diode and four times that out), about 125 uA more
  supply current. Comparator block deck at the crossings (``benches/crossed.sh``, 89 to 141 CPU s a
  run): advance 68.5 and 67 ps at cold_slow, 111.5 and 113 ps at hot_fast, 92.5 and 89 ps at
  ss_bcs, 96.5 and 91 ps at ff_wcs (rising and falling), so 67 to 113 ps against 49 to 132.5 ps on
  the weak-inversion copy, still wider than the 40 ps of the range. The rest is the ramp's own:
  its switch turns on later at ss and -40 C, and the predriver's threshold moves with temperature.
  Comparator bench: advance 92 to 95.5 ps at tt, 88 to 91 at slow, 94 to 98.5 at fast, strobe
  delay 238 to 270 ps, 98, 80 and 119 CPU s.
- The comparator's bias through that copy ran about 4.5% high at slow and 12% high at tt (its
  diode 2.1 and 4.3 mV above the same diode on an exact 100 uA, ``op``), mostly from the drain
  voltage of the nmos copy. Longer pmos devices (10/1 um) did not change it.
- A late tap 30 to 80 ps after the strobe was built and dropped. A transmission gate (6 and
  12 um) hanging 57 to 80 fF of cap_cmim on the strobe replica's latch output gave 30 and 36 ps
  at fast, 52 and 54 ps at tt and 72 and 74 ps at slow with 80 fF. Half of each early ramp current
  instead gave 50 and 52 ps at tt but 26 and 44 ps at slow. On the logic bench's sweep (1 mm steps)
  the late check missed 295 sides: it flags every healthy line whose reflection arrives just after
  the strobe (open lines up to 2.4 cm at tt, 2.8 cm at slow and 2.2 cm at fast), and it passes the
  fast 1.4 to 1.6 cm pull-ups two codes low, because their reflection has arrived before the strobe
  and the pad is flat through the late tap. A line is too short when its reflection arrives before
  the strobe, so the check has to look before it.
- Half-code check on the early strobe. After c - 2 and c + 2, c with the half segment on the normal
  strobe places the threshold within its code, and c + 1 (with the half segment where c with it
  read weaker) must still read stronger on the early strobe, so the compared setting lies half a
  code to a code above the threshold. It costs two comparisons an order and a slice input for the
  half bit of the tested side. The logic bench's sweep then missed 36 sides (tt 12, slow 6, fast 18)
  against 79 with the early check alone on the same inputs, all within 2 mm above 1.9, 2.0 and
  1.8 cm. A line near the boundary moves by one to two codes between the early strobe and the
  strobe, so whole and half codes cannot place the cut at 12% exactly.
- Cal bench at slow (``signoff sim`` of the branch, 41 comparisons, 562 CPU s with its model run,
  about 115 CPU s for the eight added comparisons): all 16 comparisons of the half-code check
  agreed with the model and no side was flagged, but two normal-strobe decisions on the short
  pull-down at c + 1 disagreed (pad 5.7 mV below and 11.2 mV above vref_half at the strobe), since
  the comparator took its bias through the oneshot's copy. With the oneshot and calibration netlist
  of before, 40 of the 41 agreed, and c = 10 with the half segment on the short pull-up in order 1
  (pad 7.1 mV above vref_half against 7.7 mV of offset) disagreed. Both sit within about 1 mV of the
  comparator's turn, so the bench ended without figures at slow.

Both branches of this round failed on the same point. The cal bench fails on any transistor
decision that differs from the model's, and the model's pad at its sampling instant lies up to
6.2 mV (falling edges at fast) and 1.2 to 1.3 mV (rising edges at slow) from the transistors' pad
at the strobe. Any change to the comparator, its bias or its mismatch draws moves the sample's
turning points, and then some comparison at c or c + 1 lands between the two pads. The model's
comparator sampling instant and offsets must be taken from the calibration netlist behind the
driver, on both edges, before the comparator or the oneshot can change again.

Calibration comparator offsets on mismatch samples
--------------------------------------------------

The offset bench (``benches/comparator_offset.sp``, bench comparator_offset, row
comparator_swap_residual) finds the pad level at which the plateau comparator's decision turns, in
each input order and on a rising and a falling test edge, on one mismatch sample a run. The
comparator and vref_half are connected as in the calibration netlist. The pad is a Thevenin source
(22.5 ohm into 215 fF) that leaves the hold rail at 0.4 ns with a 100 ps ramp, and the strobe is a
bench ramp 250 ps after the pad's 50% crossing with the oneshot's slow-corner 20 to 80% edge of
100 ps. Each comparison is its own transient from the operating point with the pad at the hold
rail, as after the logic's hold. The offset is the turning level less vdd/2, so vref_half's own
error is in it.

- The whole calibration block could not be afforded. One comparison of the calibration netlist with
  the driver and the last latch_mux took 18.8 CPU s at slow on a mismatch header (2.2 ns from its
  operating point, 6.4 s of it in parsing and subcircuit expansion), and the calibration block alone
  behind a bench pad 10.9 s, against 18 s for a whole run of about 30 comparisons. The comparator
  and vref_half alone take about 0.4 s a comparison (0.5 s to load the deck, 0.07 s of operating
  point and 0.3 s of transient). The oneshot's mismatch moves the strobe in time, not the threshold,
  and the cal bench runs the worst sample through the whole block.
- A bisection needs 9 comparisons for 0.25 mV over vdd/2 +- 64 mV, where a ramp of the plateau
  would need one for each 0.25 mV step, about 500. The first case searches the whole range, and the
  other three start +- 16 mV about a guess from the cases before in 7 steps (the other order mirrors
  the offset, the other edge moves both orders alike). With +- 8 mV windows in 6 steps the guess
  missed on 2 of 8 samples at slow and the search was run again over the whole range.
- ngspice control: ``if (a gt b) or (c lt d)`` came out true with both terms false, with or
  without the parentheses. The deck adds the comparisons as numbers instead.
- The kit draws mismatch in the order of the instances. With the same seed, a latch_mux and a
  driver placed before the comparator changed vref_half by 0.12 mV and the first preamp stage's
  output difference from 10.33 to 7.47 mV at slow, while placed after it they changed nothing; the
  calibration netlist as it stands, with its replicas and oneshot first, gave -10.50 mV. The cal
  bench therefore writes its own copy of the calibration netlist with the comparator and vref_half
  first and puts the calibration block first in each comparison deck, which gives the offset deck's
  draws (10.33 mV, vref_half within 1 uV), and it checks vref_half in the hold of every order-0
  pull-up comparison against the offset deck's sample.

Figures of ``signoff sim`` of comparator_offset with ``--samples 8`` (schematic, runs outside CI). Offsets in mV at the pad, rising edge order 0 and
order 1, falling edge order 0 and order 1, the residual of the worse edge and vref_half's error:

======= ====== ================ ================= ======== ========
Corner  Sample Rising 0 / 1     Falling 0 / 1     Residual vref_half
======= ====== ================ ================= ======== ========
tt      1      6.01 / -1.75     0.94 / -3.13      2.13     0.92
tt      2      -16.74 / 19.49   -26.79 / 22.13    2.33     0.22
tt      3      12.25 / -6.24    13.19 / -14.37    3.01     1.81
tt      4      -6.99 / 6.24     -11.81 / 4.37     3.72     -1.50
tt      5      4.51 / -1.76     -7.30 / 2.69      2.31     0.17
tt      6      5.26 / 2.25      2.70 / -2.37      3.75     2.40
tt      7      21.00 / -18.99   24.93 / -30.37    2.72     -0.01
tt      8      4.75 / -5.00     4.94 / -12.11     3.59     -1.26
slow    1      7.69 / -2.75     1.72 / -6.44      2.47     0.80
slow    2      -18.30 / 22.23   -28.25 / 20.55    3.85     0.12
slow    3      14.94 / -7.99    12.21 / -16.18    3.47     1.64
slow    4      -7.05 / 7.73     -13.27 / 3.55     4.86     -1.51
slow    5      3.70 / 0.24      -6.53 / -0.45     3.49     0.08
slow    6      5.19 / 3.25      0.22 / -2.94      4.22     2.20
slow    7      24.93 / -21.98   23.69 / -31.93    4.12     -0.09
slow    8      4.94 / -3.75     1.97 / -11.43     4.73     -1.29
fast    1      4.79 / -0.75     -0.32 / -0.73     2.02     0.97
fast    2      -16.20 / 18.74   -26.31 / 23.03    1.64     0.24
fast    3      11.54 / -5.49    14.18 / -13.72    3.02     1.91
fast    4      -6.71 / 5.74     -10.82 / 4.51     3.15     -1.57
fast    5      4.55 / -2.01     -7.57 / 4.14      1.72     0.19
fast    6      5.54 / 1.75      4.18 / -2.22      3.65     2.53
fast    7      19.79 / -17.74   26.41 / -30.86    2.22     -0.01
fast    8      5.54 / -6.00     6.43 / -12.47     3.02     -1.31
======= ====== ================ ================= ======== ========

The worst samples are 6 at tt (3.75 mV), 4 at slow (4.86 mV) and 6 at fast (3.65 mV). The row
holds at 4 of 8 samples at tt and fast and at 1 of 8 at slow.

- The swap leaves more than the 3 mV row at every corner (design failure, not mended). Without
  mismatch the offset deck gives +1.25, +1.69 and +1.02 mV in both orders on a rising edge and
  -2.09, -3.48 and -1.52 mV on a falling one at tt, slow and fast. That is the preamp still
  recovering from the pad's swing from the rail at the strobe: it follows the pad's side, not the
  input order, so the swap cannot cancel it, and it changes sign with the edge. At slow it moves
  with the strobe delay by about 0.035 mV/ps on a falling edge (-4.57, -3.48 and -2.76 mV at 230,
  250 and 270 ps, no mismatch). The second part is vref_half's mismatch, -1.57 to +2.53 mV over the
  24 samples against its own budget of 1 mV: the two rppd strings of 0.5 by 38 um give about
  1.3 mV sigma at the output. A divider of about 16 times the area (for example 2 by 152 um each)
  would bring it to about 0.3 mV sigma; the falling-edge lag needs a faster first preamp stage
  recovery or a later strobe on falling edges. Both sit in the comparator and vref_half, which
  another branch is mending for the crossed corners.
- The reversing offset is large: the offsets of one order span -31.9 to +26.4 mV over the samples
  (about 15 mV sigma), mostly the first preamp pair (10 by 0.2 um). The swap cancels it while
  neither search saturates, but the code range leaves only about 40 mV beyond both ends, which a
  three-sigma sample would use up.

CPU seconds of one run of the offset deck (one sample, both edges and orders, 30 comparisons) at
slow: 8.6 to 11.5 s inside the cal bench (nine runs, 86.8 s, ngspice's own count) and 8.3 to 14.3 s
by ``/usr/bin/time`` by hand, two at once, on a machine with about twenty other ngspice runs,
against the 18 s of the budget. ``signoff sim`` of the bench with eight samples took 135 to
139 CPU s at slow and fast and 107 s at tt (two runs at once).

Cal bench on the worst mismatch sample
--------------------------------------

The cal bench runs the offset deck itself, on the kit's mismatch sections with seeds 1 to 8 and
once without mismatch, in its own run folder, takes the sample with the largest residual, and runs
every transistor comparison on that sample's header. The impedance decks, which give the rows'
figures, stay on the corner's header without mismatch. DQ0 of the model takes the sample's
offsets: the rising ones whole, because the model reads a rising test edge at the strobe, and the
falling ones less the offsets without mismatch, because the model already reads a falling edge
``sample_before_fall_s`` before the strobe, as the sampling deck found it after a swing from vdd.

- With every offset taken less the one without mismatch (first run at slow, sample 4, 32 of 33 decisions agreed. The long pull-up at code 8,
  order 0, normal strobe, read weaker on transistors (pad -7.3 mV from the sample's vref_half) and
  stronger in the model (-7.9 mV against a turn at -8.8 mV). The transistors' turn in order 0 is
  -7.05 mV from vdd/2 by the offset deck, and the model's lay 1.69 mV lower, which is the rising
  lag without mismatch that the subtraction had taken out. The model has no lag of its own on a
  rising edge, so the rising offsets now go in whole.
- Slow, sample 4 (residual 4.86 mV), with the rising offsets whole (``signoff sim`` of cal,
  schematic: DQ0 of the model carries -7.05 and +7.73 mV
  (rising) and -9.75 and +6.99 mV (falling), and all 33 decisions agree with the model. The
  non-reversing part moves both long pull-up searches the same way: the logic finds codes 8 and 8
  (m 17) where it found 7 and 8 (m 16) with the rising lag taken out, and the transistors read
  code 8 weaker in order 0 (pad -7.3 mV from the sample's vref_half), as the model now does. The
  settings lie 0.77 (long pull-up), 1.06, 2.02 and 3.37% from the targets. vref_half in the hold
  of every order-0 pull-up comparison sat within 1 uV of the offset deck's sample.

- Tt, sample 6 (residual 3.75 mV on the rising edge), and fast, sample 6 (3.65 mV, rising): DQ0
  carries +5.26 and +2.25 mV rising and +4.75 and -0.25 mV falling at tt, +5.54 and +1.75 mV rising
  and +5.75 and -0.75 mV falling at fast. All 33 decisions agree at both corners, ``cal-fast``). Sample 6's rising offsets hardly reverse (1.5 mV at
  tt and 1.9 mV at fast against 3.75 and 3.65 mV that do not), so the logic finds equal codes in
  both orders on every side but the short pull-down at fast (long pull-up, long pull-down, short
  pull-up and short pull-down: 6 and 6, 6 and 6, 7 and 7, 7 and 7 at tt; 4 and 4, 4 and 4, 5 and 5,
  5 and 6 at fast). The settings lie 0.29, 0.02, 3.04 and 3.35% (tt) and 1.15, 4.28, 3.26 and 2.33%
  (fast) from the targets. The whole bench took 1284 CPU s at tt and 1354 s at fast with one ngspice
  run at a time.

CPU seconds at slow of one ``signoff sim`` of cal with two runs at once, read from each ngspice
process's own count, with about twenty other ngspice runs on the machine (none of them could be
timed alone while the other corners ran):

===================================================== ======== =================================
Part                                                  CPU s    Before
===================================================== ======== =================================
offset deck, 9 runs (seeds 1 to 8 and no mismatch)    86.8     not run
model block runs (comparator 66.6, sample 6.5,        246.4    about 396 (CI)
driver_iv 30.7, line_long 82.5, line_short 60.1)
channel target                                        1.6
comparisons, four decks of 8 trials (long pull-up     646.8    32 decks of about 38 (CI)
166.2, pull-down 148.3, short pull-up 176.5,
pull-down 155.8)
serializer8 decks (mode off 91.3, requested 87.7)     179.0    two of about 120 (CI)
impedance decks                                       7.8
whole bench (``/usr/bin/time`` of signoff sim)        1186.9   about 1980 (CI)
===================================================== ======== =================================

- A comparison behind the last latch_mux in its own deck (long pull-up, code 8, no mismatch,
  timed side by side on the loaded machine) took 32.2 CPU s with the edge at 3 ns and a 5.2 ns
  span, and 30.9 s with the edge at 2 ns and the stop 1.8 ns after it: the figures did not move
  (strobe 242 ps, pad -8.51 mV, decision 0.874 ns after the pad edge against 0.876 ns). Sharing
  one parse among the eight trials of a deck brings a trial to about 20 s. The time goes into
  device evaluation (23 of 28 s of analysis in ``rusage``), so ``.option klu`` did not help
  (41.0 s against 32.2 s) and was left out. Each trial's operating point fails plain Newton and goes
  through dynamic gmin stepping, about 340 iterations; ``.option noopiter`` took it to 268 in a
  test of the operating point alone, not yet tried on the decisions.
- The bench takes 19.8 CPU minutes at slow, 21.4 at tt and 22.6 at fast, against its budget of 15
  CPU minutes a corner. Left to try: the serializer8 decks still start the word at 5 ns and the edge
  at 9 ns, ``noopiter`` in the comparison decks, and the model's comparator deck (66.6 s for four
  test edges, of which the cal bench needs the strobe delays, the early advance and vref_half).
- The cal bench's 30-minute limit is wall time: at slow with two ngspice runs at once on the
  loaded machine it ran out, and the run above used a
  configuration that only adds ``patience = 3`` (not committed).

CI time after the cheaper decks
-------------------------------

- The clean-clone CI run of 4cbf328 (``.ci/run``, 8 cores, SIGNOFF OPEN, 37 of 47 rows met with
  the ten misses pending, every fault caught) took 72 minutes and 514 CPU minutes of
  ngspice, against 115 and 740 for 4a0716d. The lanes took about 36 CPU minutes a corner, the
  cal bench about 20 with the offset search in it, and the slicer bench about 1 a run.
- CPU was no longer the limit: the machine was idle in part of the run. signoff runs eight
  benches at once, one for each core, and counts a command bench as one while a lane runs up
  to four ngspice processes. The six lanes held six of the eight places from the start to 45 to
  50 minutes, and the three cal corners, the comparator, the 24 slicer samples, dqs_delay, the
  model bench and the logic bench went through the other two. The model bench and dqs_delay
  started only when the lanes ended, and the spec check took 61 minutes, the faults about ten
  more. Not mended: letting signoff run more benches at once than the machine has cores
  (``signoff run -j``) would keep every core busy, and was not tried in a whole CI run.

Lane read deck, held blocks
---------------------------

The lane's read deck now uses held views of the blocks whose inputs stay static through the
read. ``benches/held.py`` makes them in every lane run from the run's own cells
(``lane_cells.spice``, ``netlists/driver.sp``, ``netlists/read_path.sp``) and from an
operating point of those cells at the read's static inputs (``held_op.sp``: both drivers, the
ladder and the three Vref selects, with the same source lines as the read deck). Only the read
deck uses the views. The write deck, the slice operating point and the impedance run are as
before.

- Driver: the ten legs stay, with their gates (pg, ng) held at the operating point. The
  predrivers (792 transistors in the two drivers) are left out. In the read, drive is low,
  term high and the codes are fixed, so every predriver output sits at a rail.
- Vref select: every transmission gate whose channel ends on a ladder tap or on the output
  is kept, on or off, with the cap_cmim. Only the gates' controls (sl, slb, sh, shb) are
  held. The decoder (152 transistors a select) is left out. A select keeps 144 of its 296
  transistors.
- The rule is general. Nets move from the cell's dynamic port (pad, out) through every
  transistor that is on at the operating point, every element that touches a moving net is
  kept, and so is every transistor whose channel ends on a port. A net that an on transistor
  joins to a port is left to its devices. The other nets of the kept elements are held.
- The bench checks that each held select reaches exactly the tap of its code through its on
  gates (``held_views.txt``), and fails otherwise. The planted weight-8 pull-down fault
  reaches the held driver (its leg keeps ng on vss).

Failures met on the way, all at slow on the long channel, schematic, codes of the CI run of
4cbf328 (``SUCAL_CODES``):

- The first view kept only the gates around the selected path (33 elements a select). The
  ladder taps lost the leakage of the other off gates (56 a select) and came out 0.21 mV low at every
  tap (operating point of the held views against the full cells). Over the burst the read
  was the same, but after the DRAM releases DQS the pad crosses vref_d on a slow ramp, so
  dqs_level and the slicer clock edge at the gate's close moved by 3.5 ps (limit 2 ps). Fix:
  every gate with its channel on a tap is kept.
- The second view then held the group nodes g0 to g7 at their operating point. In each group
  one fine gate is on (its control is shared by all eight groups), so the holding pinned one
  tap in every group and changed the ladder's response to the kickback: Vref over the burst
  came out 0.37 mV high on average and up to 1.05 mV off. Fix: a net that an on gate joins to
  a tap is not held.

- The held operating point first ran with the read deck's options (``noopiter`` and KLU). At
  fast KLU's gmin and source stepping failed (singular matrix at a leg's drain) and ngspice
  fell back to a transient op after about 2 CPU minutes. Its result held the leg gates 0.26 mV
  below ground and 0.28 mV above vdd and set the taps 22 uV off. With the default solver and
  ``noopiter`` the op converges by gmin stepping in 13 to 17 CPU s at slow, tt and fast, and
  its held voltages match the KLU op exactly at slow and within 3 nV at tt. The fast read
  below was run with the views of the KLU op.

Read against the CI run's read (``lane_CHANNEL/slow`` of the CI run of 4cbf328),
schematic, compared signal by signal by a script kept with those runs:

============================== =========== =========== =========== =========== =======
Figure                         long, slow  short, slow long, tt    long, fast  limit
============================== =========== =========== =========== =========== =======
read bits differing (17 words) 0           0           0           0           0
slicer clock crossings         0.36 ps     0.27 ps     0.42 ps     0.89 ps     2 ps
read_data edges                0.07 ps     0.62 ps     0.004 ps    0.19 ps     2 ps
dqs_level crossings            0.23 ps     0.27 ps     0.20 ps     0.11 ps     2 ps
vref_r, whole run              0.14 mV     0.02 mV     0.23 mV     0.64 mV     1 mV
vref_f, whole run              0.09 mV     0.03 mV     0.42 mV     0.65 mV     1 mV
read_idle_pad_mv               574.2       574.3       601.1       639.8       1 mV
read_idle_level                1, same     1, same     1, same     1, same
============================== =========== =========== =========== =========== =======

read_idle_pad_mv is the same to 0.01 mV in every case. Vref's mean over the burst moves by
3 uV or less, and the largest differences sit on the kickback's edges.

Every crossing count (134 on each slicer clock and on dqs_level) is the same. The pads
differ by at most 0.38 mV on either channel, on edges, where that is a fraction of a ps. The write deck is the
same deck as before except for its paths, so the write bits cannot change. Runs:
``held-long-slow``, ``held-short-slow``, ``held-long-tt`` and
``held-long-fast`` (read deck alone, timed), and
``base-long-slow`` (the CI run's read deck rerun unchanged, which reproduced the CI read.dat
exactly).

CPU time, read deck at slow, one thread, ``/usr/bin/time`` (user + sys):

- Long channel: 987.7 s before (the CI run's deck, rerun here), 646.8 s with the held
  views (35% less). The first view, which failed above, took 538.6 s.
- Short channel: 620.0 s with the held views, against about 1,000 s in the CI run.
- Long channel at tt 640.4 s and at fast 747.5 s with the held views (not timed before here).
- The held operating point costs 13 to 17 s a lane run.

End to end, ``signoff sim signoff/sucal.toml lane_long --corner slow`` with ``SUCAL_PARALLEL=2``
(``sim-long-slow``, commit d07da4e, before the op's solver change, which
leaves the slow views the same) passed every row. The model gave the CI run's codes, and every
figure the lane printed is the CI run's except read_dqs_swing_mv (280.7 against 280.6), which
no row judges.
- The deck holds about 2,090 transistors against 3,340.

Found, not changed:

- Most of what is left of the selects is 112 off gates a select, kept for their leakage on the
  taps. Replacing them by DC current sources at their operating-point current (taken from a
  small op of the dropped gates with every net held) should bring the read deck to about
  540 s, as the first view did, at the cost of their junction capacitance on the taps.
- The write deck runs to 83 ns. On the long channel at slow the last instant that a write
  figure reads is about 78.5 ns (bit 127's DQS crossing at the pin near 77.9 ns, the eye's
  last UI and the energy window end before it). About 4 ns, 5% of the write deck, is
  simulated for nothing, but the margin on the short channel and at fast was not checked.

Model block runs after trimming
-------------------------------

The model bench (``benches/model.sh all``) made its block runs in 23 ngspice processes and
took 859 CPU s at slow (``sim-model-slow-before``, the starting point, which reproduces the CI
run's codes, wake-up files and every input table exactly). We measured each deck with
``rusage all`` at slow (runs in ``exp``) before trimming:

==================  ======  =========  ========  ========  =================================
Deck                CPU s   parse s    op s      tran s    tran points, iterations
==================  ======  =========  ========  ========  =================================
line_long           103     23         42        36        155, 548
comparator          78      4          4         70        1539, 5631
fifo (5 trials)     85      7          25        59        1017, 3625
slicer (15 runs)    80      4          12        68        1982, 6976
read_long           73      3          2         69        4139, 8339
receiver_long       49      4          8         39        1692, 4493
driver_iv           39      5          35 (dc)   0         672 sweep points
write_long          29      3          1         25        1368, 3148
dqs_path, one code  11.5    1.7        2         8         569, 1850
==================  ======  =========  ========  ========  =================================

- The time goes into device evaluation (matrix load is 80 to 90% of analysis). Parsing costs
  about 6 ms a transistor (the kit's subcircuit expansion), so the line deck with six drivers
  and six comparators spends 23 s before its operating point, and the op of the line deck
  takes 259 iterations of gmin stepping over the whole circuit.
- The read deck spends its time at the 10 ps step bound (4,139 points in 41 ns, two iterations
  each), on a circuit whose terminating driver has only static inputs. Of its 460 transistors,
  396 are predrivers.

Trims
~~~~~

- Read setting of each channel. The short channel's read and receiver runs now take the model's
  calibration of DQ0's pull-up on the short channel (20 at slow, 15 at tt, 11 at fast, against
  17, 13 and 9 on the long channel), as the slice terminates a read with its own channel's
  code. A short lane's model run no longer runs the long channel's line deck (100 CPU s at
  slow).
- The DQS path's nine codes share one run (``-D first=0 -D last=63 -D stride=8``), which
  parses the netlist and finds the first operating point once. The delays came out
  bit-identical to the nine separate runs. At code 63 and slow the last edge measured is at
  about 3.75 ns, so the run now ends at 4.2 ns instead of 5 ns, again with identical delays
  (``exp/path_merged42``). 106 CPU s in nine runs became 75 s in one.
- Held predrivers. Every input of the terminating driver is static through the read and
  receiver runs, and 396 of its 460 transistors are predrivers. ``model.sh`` runs
  ``term_levels.sp`` (the driver alone at the setting, one operating point, 3.5 CPU s) and
  builds ``driver_held``, a copy of ``netlists/driver.sp`` in which each predriver instance is
  replaced by sources at its pg and ng levels; the legs, their wiring and the fault patch's
  lines are left as they are. At slow and setting 17 the long channel's read response moved by
  at most 0.16 mV and the receiver delays by 0.08 ps and 0.01 ps (``exp/read_held10``,
  ``exp/receiver_held10``).
- Held select decoders. The slicer deck's two selects sit at code 32 through the run. The
  ladder run (which holds the same selects at code 32) now also prints its operating point,
  and ``model.sh`` keeps of each select only the transistors whose channels reach its output
  (64 tap and 8 group transmission gates) and the 1 pF filter, with sources on their 32 gate
  lines. The slicer file came out bit-identical (offsets 2.31 mV, aperture 44.8 ps) in 41
  instead of 80 CPU s. A select with elements other than MOS and cap_cmim (an extracted one)
  is run whole.
- The receiver run ends at 13.5 ns instead of 15.5 ns. The last edge it measures is at 12.8 ns
  on the long channel at slow, and the delays did not move.
- The write run's step bound went from 20 ps to 40 ps (30 to 19 CPU s on the long channel):
  the pin moved by at most 3.4 mV (long) and 6.9 mV (short), the write margin by 0.007 UI and
  2.1 mV and the model eyes by 1.2 mV at most.
- The FIFO deck's operating points go straight to gmin stepping (``noopiter``), as plain
  iteration failed in each of its five trials: 85 to 76 CPU s with an identical file.

Tried and left out
~~~~~~~~~~~~~~~~~~

- Read and receiver at a 20 ps step bound (73 to 38 and 49 to 34 CPU s before the predrivers
  were held): the response moved by 1.1 mV and the delays by 0.7 ps, which turned DQ1's
  Vref fall code on the long channel at slow from 30 to 31. Back at 10 ps.
- DQS path at a 20 ps step bound: delays 1.4 to 4.5 ps later. Left at 10 ps.
- FIFO at a 40 ps step bound: write delay 8 ps later. Left at 20 ps.
- Comparator deck at a 40 ps step bound: 1,508 against 1,539 time points, no gain, as the
  truncation error sets the step.
- Line deck: plain iteration before gmin stepping (117 against 103 CPU s), ``.option klu``
  (176 s: the transient took 27 instead of 36 s, but the operating point 1,476 instead of 259
  iterations) and ``gminfactor=100`` (102 s). Left as it was.

CPU seconds
~~~~~~~~~~~

CPU seconds of each ngspice run (user + sys from ``/usr/bin/time``, which ``model.sh`` now
writes as ``cpu.txt`` in each run's folder and sums in ``cpu_seconds.txt``) at slow, with two
runs at once on a machine shared with six to eight other ngspice runs, so a figure can move by
about 5% between runs. Before is ``sim-model-slow-before`` (starting point), after is
``sim-model-slow``:

=========================  ========  =======
Run                        Before    After
=========================  ========  =======
comparator                 85.2      84.3
comparator_sample          7.8       8.3
driver_iv                  41.1      42.1
line_long                  100.0     99.1
line_short                 73.7      73.4
dqs_path, nine codes       106.5     75.9
ladder                     6.9       6.4
slicer                     77.9      41.4
fifo                       84.2      81.3
term_levels, two           not run   7.2
read_long                  67.6      11.8
read_short                 62.5      6.1
receiver_long              48.6      8.0
receiver_short             43.8      6.0
write_long                 29.7      19.1
write_short                23.7      17.1
whole model run            859.2     587.3
=========================  ========  =======

The trimmed run took 748 CPU s at tt (``sim-model-tt``) and 661 s at fast (``sim-model-fast``).
At tt the FIFO deck took 152 s and the line decks 114 and 98 s, so the untrimmed tt and fast
runs were above the slow one too: the CI run's model bench took 2,796 CPU s for its three
corners, so about 970 s for tt and fast together on average.

A lane's model run (``model.sh long`` or ``short``) runs the comparator, driver, its own line,
DQS path, ladder, slicer, FIFO, term_levels and its own read, receiver and write runs. At slow
that is about 480 s for the long lane and 445 s for the short lane, against about 655 s and
715 s before (the short lane also ran the long channel's line). The cal bench's run
(``model.sh cal``) is unchanged.

Same results
~~~~~~~~~~~~

Each trimmed model run (``signoff sim signoff/sucal.toml model --corner C``, schematic, in
``sim-model-slow``, ``sim-model-tt`` and ``sim-model-fast``) was compared file by file with
the CI run's model bench of the starting point:

- Long channel: every entry of ``codes_long.txt`` and ``wakeup_long.txt`` (168 and 278) is the
  same at slow, tt and fast, so wakeup_long_us (41.968, 44.792, 42.904 us) and retrain_us
  (4.448, 4.4, 4.048 us) did not move.
- Every input table of the calibration and the read timing (comparator, driver, both lines,
  dqs_path, ladder, FIFO and at slow and tt the slicer) is identical. At fast the slicer's
  aperture moved from 43.736 to 43.772 ps with the held selects, and its offsets are identical.
  The long channel's read response moved by at most 0.16 mV and its receiver delays by at most
  0.08 ps.
- Short channel: the read and receiver files are now taken at the short channel's own setting
  (20, 15 and 11 instead of 17, 13 and 9). The stronger termination moves the read response
  by up to 13 mV and the receiver's rising delay by 1.3 to 3.6 ps, and some short-channel
  codes move by one step: at slow DQ2, DQ5 and DQ6's rise Vref 31 to 32, the DQS delay 32 to
  33 and delay_low 19 to 20 (the CENTRING register's rise-minus-fall field 1 to 2 half codes,
  no fail flag), at tt DQ7's rise Vref 31 to 30 (and retrain_idle_code 31 to 30), at fast DQ2
  and DQ6's rise Vref 31 to 32. Every status and trained flag is the same. The cause is the
  setting alone: with the trimmed decks at setting 17 the slow short channel's codes and
  wake-up time are exactly the CI run's (``exp/s17``). wakeup_short_us went from 47.728 to
  47.328, 42.824 to 42.648 and 39.784 to 39.56 us (limit 100 us).
- Write figures, from the 40 ps step bound of the write run: write margin width 0.6515 to
  0.6449, 0.6464 to 0.6390 and 0.5673 to 0.5612 UI (limit 0.2 UI, a tenth of the distance is
  0.037 UI or more), height 355.9 to 353.8, 345.7 to 343.8 and 304.1 to 301.5 mV (limit
  120 mV, a tenth is 18 mV or more). Model eye heights: long 428.2 to 427.0, 437.2 to 436.9,
  398.3 to 395.8 mV (at most 0.63%, against the model_eye_long row's distance of at least
  15 points of percent at each corner), short 823.5 to 823.9, 848.0 to 849.0 and 892.1 to
  893.5 mV (at most 0.16%, against at least 9.9 points).
- The weight-8 pull-down fault is caught by the logic's calibration of the short channel
  (status 4, wake-up 200 us); the model's own calibration of the short channel on the CI
  fault run's inputs gives 21, 15 and 11 and exits normally, so the fault run now goes on to
  read at those settings and still fails wakeup_short. It was not rerun.

Not done
~~~~~~~~

- The model run is at 587 CPU s at slow, not 420. What is left is the line decks (parse of six
  drivers and comparators, 23 s, and an operating point of 259 gmin iterations, 42 s, in
  line_long), the comparator deck's 16.7 ns at the truncation-error step, the FIFO deck (at tt
  each of its five operating points takes about 1,200 gmin iterations, 159 of its CPU s there)
  and driver_iv's 672-point sweep.
- The line deck's two reference edges are simulated in both line runs. A reference deck run
  once would save about 30 s in the model bench and the cal bench's run, and nothing in a lane.

Lane runs and the other scripts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- ``model.sh short`` at slow (``short-slow``, the header and netlist of ``sim-model-slow``)
  ran comparator, comparator_sample, driver, line_short, the DQS path, ladder, slicer, FIFO,
  term_levels, read_short, receiver_short and write_short, 444 CPU s, and wrote the same
  ``codes_short.txt`` as the model bench.
- ``benches/crossed.sh`` runs none of the model decks (its list is the block benches), so no
  model deck was run there. ``benches/drift.sh`` runs the model's line, driver, ladder, FIFO,
  comparator, DQS path (codes one a run), slicer, read and receiver decks unchanged by
  ``model.sh``'s held copies; it picks up the shorter DQS path and receiver runs, the FIFO's
  ``noopiter`` and the ladder's extra levels file.
- ``signoff sim signoff/sucal.toml drift --corner slow`` (``sim-drift-slow``) ran with the
  trimmed decks: trained with 0 errors, the hot end read 288 errors (16 bits out of position)
  before retraining and 0 after it (status 2, trained, full centring), the cold end 0 before
  and after.

Cal bench decks after the CI time trim
--------------------------------------

The cal bench's own ngspice runs were profiled at slow (``rusage all``, one trial of the long
pull-up deck, schematic, run folder ``prof``). A trial of the last-mux decks
costs about 26 CPU s: the operating point takes 383 Newton iterations (plain Newton fails after
100, then dynamic gmin stepping), the 3.8 ns transient 1,272 iterations on 333 time points, and
the load of the PSP devices is 80% of both. The time points are spread evenly over the run (about
88 a ns), because the clocks and the two replicas toggle all the time. Parsing the kit takes about
6 s a deck.

What we changed in ``benches/cal.sh``:

- ``.option noopiter`` in the comparison decks and in the bench's own offset decks. Plain Newton
  never converges on these decks, so the operating point now goes straight to gmin stepping and
  reaches the same point with about 100 iterations fewer (383 to 285 a trial). Every figure of the
  long pull-up deck and of offset sample 4 came out the same to the last printed digit.
- The tree decks take the test word in the first ck4 period instead of the second: the word changes
  at 1.2 ns, arm rises at 3 ns and the edge leaves at 5 ns (was 5.2, 7 and 9 ns), 6.8 ns of
  transient instead of 10.8. Arm stays 2 ns ahead of the edge and every clock keeps its phase to
  the edge. At slow the strobe delay stayed at 250 ps and the pad at the strobe moved from -7.82
  to -7.71 mV, 0.66 mV from the sample's rising offset of order 0.
- A deck whose text is the same as one before it takes that run's log. The comparison with the
  write mode requested is the same deck as the plain tree comparison whenever the logic keeps
  dq_emphasis low and finds the same code, as at all three corners of the last CI run, so one
  tree run of about 100 CPU s a corner is saved. With dq_emphasis high the deck differs and runs.
  A name clash of the two plain tree decks (when the code found with the write mode requested
  differs from c) no longer lets both write the same files.

CPU seconds at slow, /usr/bin/time user + sys, before (the CI decks of 4cbf328 rerun in
``before``) and after (the decks of ``sim-cal-slow`` rerun in
``timing``, and ``offset`` for sample 4). The machine ran 10 to 14 ngspice
processes on 8 cores during these runs, so the seconds scatter by about 10%. The iteration counts
above do not.

==================================  ======  =====================================
Deck                                before  after
==================================  ======  =====================================
compare_long_pullup_last            192.4   208.6 (load changed, see below)
compare_long_pulldown_last          178.9   not rerun, same change
compare_short_pullup_last           194.8   not rerun, same change
compare_short_pulldown_last         177.6   not rerun, same change
compare_long_pullup_tree            104.6   73.3
compare_long_pullup_tree_requested  104.6   0 (takes the plain tree deck's log)
offset_sample_4                     16.9    13.1 and 13.7 (nine decks a corner)
==================================  ======  =====================================

The long pull-up deck was then run before and after side by side under the same load
(``pair``): 223.9 CPU s before and 207.1 after, 7.5% less, as the
iteration counts give (1,655 to 1,557 a trial).

The whole bench with its model run took 1,313 CPU s at slow, 1,459 at tt and 1,528 at fast
(signoff sim under /usr/bin/time, same loaded machine). Against the decks above the bench's own
runs lose about 220 CPU s at slow: about 105 for the shared tree run, 31 for the shorter tree
run, 34 for the offset decks and about 50 for the last-mux decks' operating points. That is
about a fifth of the bench's own decks, well short of half.

The bench gives the same results as the CI run of 4cbf328 at every corner
(``sim-cal-{slow,tt,fast}``, schematic): the same offset sample (4 at slow,
6 at tt and fast) with every offset figure to the last digit, the same codes, 33 of 33
agreements, every status, flag and row value (error_pct 0.774, 1.058, 2.020 and 3.370 % at
slow), and every figure of the 32 last-mux comparisons to the last printed digit. Only the
tree comparison moved: its pad at the strobe went from -7.82 to -7.71 mV at slow, by 0.05 mV at
tt and from -17.21 to -16.96 mV at fast, 0.66 mV or more from the sample's offset. Its
strobe delay (250, 234 and 234 ps) and decision stayed, its decision time within 2 ps. The
bench prints one more line, saying which deck took another's log.

What did not work:

- Dropping the last-mux decks' first ck cycle (edge at 1.25 ns instead of 2 ns, arm 1.2 ns ahead
  of the edge) moved the normal strobe by 6 to 20 ps and the early one by up to 24 ps at slow, the
  pad at the strobe by up to 10 mV, and changed three decisions (``after``,
  schematic). Arm alone at 1.2 ns ahead of the edge with the full lead-in gave the same figures as
  before (trial order 0 code 6 early strobe), so it is the ck and ckq cycle ahead of the test
  bit's cycle that matters, most likely through the replicas' first pulses after the operating
  point, which set the oneshot's state. The last-mux decks keep their 2 ns lead-in.
- ``.option klu``: the transient of a trial was 21% faster with the same figures, but its
  operating point took 1,461 iterations instead of 285 (KLU finds the matrix singular at the
  comparator's floating stack node ``vs_y`` during gmin stepping), so a trial cost 39 s instead of
  27 s. Source stepping (``gminsteps=0``) or ``gshunt=1e-12`` with KLU reached another operating
  point (strobe 250 instead of 248 ps, pad 0.11 mV lower) and was not faster.
- Looser tolerances move the figures more than they save: ``chgtol=1e-13`` saved 10% of the
  iterations but moved the strobe by 2 ps and the pad by 0.26 mV, ``abstol=1e-9`` with
  ``vntol=1e-5`` saved 2%, and a 40 ps step bound 3% with the pad 0.014 mV off.
- Holding the predrivers' enable logic (26 of each predriver's 44 devices, whose inputs are static
  through a comparison) at its operating point would take about a third of the devices out of the
  load, but the kit draws mismatch in the order of the instances, so every later device of the
  driver would take other draws than in the offset sample's CI run. The closest comparison at slow
  sits 0.2 mV from the sample's offset (long pull-up, order 0, code 8: pad -7.26 mV against -7.05
  mV), and 0.5 mV of movement turned it in the lead-in trial above, so this was not tried.

The comparison decks' figures depend on the cycles simulated ahead of the test edge, so the
strobe delay that the last-mux decks report is the one after two ck cycles from the operating
point. The tree deck, with four (eight before this change), gives 250 ps at slow where the
last-mux deck gives 248 ps. We did not look further into which node of the oneshot or the
replicas keeps the history.

CPU time of the small block benches
-----------------------------------

We timed the four small decks at slow before and after, each as signoff writes it (the CI run's
``run.sp`` header and ``cells.spice``, the same ``.spiceinit``), with ``ngspice -b`` under
``/usr/bin/time`` on the shared machine, and read ``rusage all`` at the end of each run. Figures are
CPU seconds (user + sys), schematic. The run folders are named (``exp/*`` for the
timed runs, ``sim-*`` for the ``signoff sim`` runs that the figures below are compared from). The
reference for every figure is the CI run of 4cbf328.

========================================= ========== ========== ==================================
Deck at slow                               before     after      change
========================================= ========== ========== ==================================
comparator_offset, sample 1                14.0-15.4  10.5-13.8  source stepping
comparator                                 248.0      223.6      bound of the first run
slicer, sample 1 (10 bursts)               54.6       54.6       not changed
dqs_delay                                  302.7      302.7      not changed
========================================= ========== ========== ==================================

comparator_offset
~~~~~~~~~~~~~~~~~

- Each of the 31 runs of a sample (one operating point for vref_half, then one transient a
  comparison) found its operating point by dynamic gmin stepping, 5,363 of the 16,078 Newton
  iterations of a sample at slow (``exp/off_base``). ``.option noopiter gminsteps=0`` takes source
  stepping instead: 2,194 iterations, 12,909 in all, and 14.0 to 10.5 CPU s (``exp/off_v1``). Two
  more timings side by side on the loaded machine gave 14.5 and 15.4 s before, 13.7 and 13.8 s
  after (``exp/off_base2``, ``off_new2``, ``off_base3``, ``off_new3``).
- Every printed figure of the eight slow samples is the same to the last printed digit as in the
  CI run (``sim-comparator_offset-slow``). At tt and fast (``sim-comparator_offset-tt``,
  ``sim-comparator_offset-fast``) a few figures moved in the last digit, by at most 1e-5 mV
  (1e-4 mV on a 23 mV offset), so every comparison decided as before. The cal bench runs this deck
  for its offsets, so it gains the same.
- A 40 ps step bound instead of 20 ps (``exp/off_v2``) voids the search: the pad is read as the
  mean over 20 ps at the strobe, and a window can then hold no time point. The bound stays.

comparator
~~~~~~~~~~

- The plateau-setting run had no step bound, so ngspice took 5 ps, 925 time points for 4 ns. It
  reads 80 ps means of flat plateaus, and at the 20 ps bound of the comparisons it takes 354
  points and sets the same line-end levels.
- With source stepping as well (``exp/comp_a``) the deck took 218.1 CPU s, but the comparison
  run's operating point then took 496 Newton iterations against 364 by gmin stepping, so the
  deck keeps gmin stepping and changes only the bound of the plateau-setting run.
- Figures against the CI run, ``signoff sim`` at each corner (``sim-comparator-tt``, ``-slow``,
  ``-fast``): every printed figure is the same at tt and slow, and at fast only the smallest
  overdrive moved, by 1e-5 mV. The plateau-setting run now takes 354 time points
  (``exp/comp_final``, 223.6 CPU s).
- The same runs under ``signoff sim`` took 229.3 CPU s at slow, 268.1 at tt and 304.0 at fast on
  the loaded machine (load 7 on 8 cores). A second timing of the old deck at slow took 260.0 s
  (``exp/comp_base2``). ``rusage`` counts only the comparison run here, because ``reset`` clears
  it, and gives 14,640 Newton iterations on 3,914 time points before and after, so the gain is all
  in the plateau-setting run.
- Tried and not kept: the comparison run replays the plateau-setting sequence for 5.3 ns before
  the first arm, and we started it 4 ns later instead, from an operating point with the data
  high and the line end at the first plateau (the plateau-setting run then set its own data, arm
  and line end by ``alter``). This took 8% of the iterations off (13,431 on 3,545 points,
  ``exp/comp_d``) and moved no judged figure at any corner (``sim-comparator-leadin-C``), but the
  smallest overdrive fell from 4.519 to 4.278 mV at tt and from 4.638 to 4.137 mV at fast. Each
  comparison's vref_half at the strobe, at fast (``exp/comp_od_base``, ``exp/comp_od_d``), shows
  why: the plateau setting's rail-to-rail swings leave vref_half about 0.7 mV low at the first
  comparison (-0.02 mV from vdd/2 against +0.71 mV at its operating point), and it recovers
  through the whole run (-0.12 against +0.01 mV at the last). The lead-in is part of the
  conditions that the check runs under, so it stays. Starting 5 ns later left the oneshot
  without a strobe at the first test edge (``exp/comp_c``).
- A 40 ps bound in the comparison run took 3,679 to 3,356 rows but only 1.5% of the CPU
  (``exp/comp_b``), as the notes on the comparator bench found before. Not taken.

slicer
~~~~~~

- Sample 1 at slow took 54.6 CPU s: 4.2 s of parsing and subcircuit expansion, then 10 bursts of
  about 0.9 s for the operating point and 4.3 s for the transient, 139 time points at 3.45
  Newton iterations each and about 9 ms an iteration (``exp/slicer_base``). The time points sit
  around the clock and pad edges, ten or so in each 100 ps with an edge and two or three
  between (``exp/slicer_t``), so the 50 ps bound is seldom the limit.
- Tried, none taken:

  * source stepping: 54.7 s, and the offsets before training moved by 0.012 and 0.016 mV
    (``exp/slicer_s1``);
  * ``noopiter`` alone: 53.3 s, the same figures (``exp/slicer_s3``), within the machine's noise;
  * ``rshunt=1e12``: 62.7 s, plain Newton still fails and gmin stepping takes longer
    (``exp/slicer_s4``);
  * a 100 ps bound: 53.6 s, and one decision of the flip-point search turned, which moved the
    fall offset before training by 1 mV (``exp/slicer_s2``).

- The 500 ps read delay stays, because decisions at the flip point are metastable at slow. The two
  decisions a burst are part of the bench's decision rule, and each sample's burst count is set by
  its search. The selects' 592 transistors take most of each iteration, but their decoders are
  part of the block that the bench checks.

dqs_delay
~~~~~~~~~

- 302.7 CPU s at slow: 66 runs, 18,562 time points, every step at the bound, about 6% of the
  iterations in the operating points (source stepping already).
- On four codes at slow: ``.option klu`` 17.6 against 15.9 s (``exp/dqs_p1``, ``exp/dqs_p0``);
  ``rshunt=1e12`` sends each operating point through gmin stepping, 445 iterations against 61
  (``exp/dqs_rs``); reltol 1e-3 with a 60 ps bound leaves the steps to the truncation error and
  moves delays by up to 27 ps (``exp/dqs_L60``).
- A wider bound for the 64-code sweep, the 7 ps runs of codes 0 and 63 kept:

  ====== ========= ============================ ============================ =============
  bound  corner    largest step (CI 14 ps)       smallest step (CI 14 ps)     CPU s
  ====== ========= ============================ ============================ =============
  18 ps  slow      22.536 (22.523)               7.962 (7.968)                275.8
  18 ps  fast      12.657 (12.4715)              4.1773 (4.4903)              272.0
  24 ps  slow      22.652 (22.523)               8.174 (7.968)                253.5
  ====== ========= ============================ ============================ =============

  At 18 ps single steps moved by up to 0.87 ps (slow) and 1.12 ps (fast) against the 14 ps
  sweep, and the smallest step at fast by 0.31 ps against a tenth of its distance to the limit
  of 0.35 ps, for 9% of the CPU. The bound stays at 14 ps.
- The fault patch ``dqs_delay_largest_load_open`` still applies with ``patch -p1`` to a copy
  (checked with ``--dry-run`` on an archive of this branch). The deck is unchanged, so the CI
  fault run's range of 224 to 412 ps against the 500 ps limit stands.

Model block runs, second round
------------------------------

The first round left one model run (``benches/model.sh all``) at 587 CPU s at slow. Its two
line runs each simulated the line deck's two reference edges (the code-8 launch into the
comparator deck's load, from which every line row is timed) beside their own four test edges,
so a third of each line run repeated the other's work. All figures below are from the
schematic, at slow unless named, with two runs at once on a machine shared with six to ten
other ngspice runs, so a CPU figure can move by 5 to 10% between runs.

Reference edges run once
~~~~~~~~~~~~~~~~~~~~~~~~

- The reference edges of ``line.sp`` now sit in an ``.if`` block on ``.param reference = 1``.
  ``model.sh`` runs them once, alone (``line_reference``, both channels at 0), and that run
  writes both crossings to ``line_reference.txt`` as whole picoseconds and nine more digits,
  because ``echo`` gives only five or six significant digits. Each channel's line run has
  reference set to 0 and takes the crossings as ``-D t_rise_reference`` and
  ``-D t_fall_reference``. Run by hand or by ``drift.sh``, the deck still simulates the
  reference edges itself.
- ``rusage all`` on the long channel's run without the reference edges (``exp/line2/r_whole``):
  23 s of parsing (17 s of it subcircuit and parameter expansion), an operating point of 151
  gmin-stepping iterations (17 s, against 259 iterations and 42 s with the reference edges) and a
  transient of 155 points and 548 iterations (26 s).
- Against the first round's run (``sim-model-slow`` of modeldecks) every row of both line files
  has the same pad voltage within 0.8 uV and the same current within 17 nA, and the rows' delays
  moved by at most 0.18 ps (rising) and 0.04 ps (falling). The rows are the same samples of the
  pad; the reference crossing that times them came 0.17 ps earlier on the rising edge in the run
  of the edges alone, because that run takes its own time steps. The table is read at the strobe
  delay, about 250 ps after the edge on the plateau, where the pad moves by far less than a
  microvolt in 0.18 ps. Every code and wake-up figure, and every other input table, is identical.

=========================  ==========  ==========
Run (CPU s, slow)          Before      After
=========================  ==========  ==========
line_reference             not run     24.2
line_long                  99.1        53.4
line_short                 73.4        42.5
the three line runs        172.5       120.1
whole model run            587.3       516.8
=========================  ==========  ==========

Before is ``sim-model-slow`` of modeldecks, after is ``sim-model-slow`` here. The other decks
did not change. The rest of the 70 s difference (DQS path 76 to 68 s, slicer 41 to 38 s) is
the machine's load. In a lane's model run the reference run replaces the reference edges of its
one line run, so a lane saves about 20 s. The cal bench's run (``model.sh cal``) saves the same
52 s as the model bench.

At tt and fast (``sim-model-tt``, ``sim-model-fast``, against the first round's runs at the
same corners) every code, status and wake-up figure and every input table but the line files is
again identical. The line rows moved by at most 0.9 uV and 19 nA at tt and 1.8 uV and 73 nA at
fast, and their delays by at most 0.33 ps (tt, falling) and 0.24 ps (fast, falling). Read at
the same delay anywhere from 150 to 360 ps, where the strobe and the early strobe fall, the pad
of the new table is within 0.10 mV of the old one at slow and 0.19 mV at tt, against a plateau
that moves by several millivolts for one code of the driver.

=========================  ==========  ==========  ==========  ==========
Run (CPU s)                tt before   tt after    fast before fast after
=========================  ==========  ==========  ==========  ==========
line_reference             not run     26.2        not run     27.7
line_long                  113.8       66.5        107.6       72.5
line_short                 98.1        56.6        94.2        55.5
whole model run            748.1       700.4       661.0       619.8
=========================  ==========  ==========  ==========  ==========

Comparator run ends at 16 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The last window that ``comparator.sp`` reads ends 0.9 ns after its last test edge (15 ns),
  and its strobe search ends at 15.85 ns, so the run now ends at 16 ns instead of 16.7 ns. The
  tail held little: at slow the run took 82.3 CPU s both ways (``exp/comp_slow`` against
  ``sim-model-slow``), at tt 102.7 to 98.6 s and at fast 114.8 to 112.1 s. ``comparator.txt``
  and ``strobe_edges.txt`` are identical at all three corners (the tt and fast model runs above
  include this change, the slow one does not and ``exp/comp_slow`` checks it alone).

Tried and left out
~~~~~~~~~~~~~~~~~~

- Held predriver controls in the line runs. Through a line run every predriver input but the
  data is static, so the 26 of each predriver's 44 transistors that decode drive, term and the
  enables could be held: a ``predriver_held`` kept every transistor with a moving gate or
  channel and put sources on the four static nets those transistors see at their gates
  (pu_on_b, pu_hold_b, pd_on, pd_hold), at the levels of an operating-point run of the driver at
  codes 4, 8 and 12 (8.2 CPU s). The three line runs then took 14.1, 43.5 and 27.7 CPU s
  (``exp/line``), but the plateau 150 to 400 ps after the edge moved by up to 0.55 mV and 15 uA,
  and the crossings by up to 1.2 ps (long channel, fall at code 4, ``exp/line/e1``). The four
  nets are the gates of the data path's wide series transistors, and their Miller kickback on
  the small decoding gates goes when the nets are sources. Holding one level further back
  (keeping the gates that drive those four nets, with drive_b, pd_on_b and pd_hold_b as sources,
  31 of 44 transistors kept) gave the unheld figures within 0.01 mV and 0.01 ps, but its
  operating point took 426 instead of 151 iterations, and the long channel's run took 64.2
  against 56.0 CPU s unheld, side by side (``exp/line2/r_held``, ``exp/line2/r_whole``). Left
  out.
- The DQS path run could end each code once its second clock edge has passed (about 3.3 ns at
  code 0 against 4.2 ns at code 63), which is about 10% of its transient. Not done.
- The FIFO deck's trials 1 to 4 start from the same sources at time 0 (only the clock's start
  changes), so one operating point would serve all four, but ngspice starts every ``tran``
  with its own operating point and has no control-section command to set a node's initial
  condition or nodeset from a previous solution. Not done.

Not done
~~~~~~~~

- The model run is at about 517 CPU s at slow, 700 s at tt and 620 s at fast, about 70, 48 and
  41 s less than after the first round, not the 150 s aimed for. What is left is the FIFO deck's
  five operating points (about 110 of its 168 CPU s at tt), the comparator deck's transient at
  the truncation-error step (about 70 s), the DQS path's nine codes (70 to 80 s), the driver
  sweep (40 to 64 s) and the parsing of the line runs (23 s for a channel's four test edges, at
  about 7 ms a transistor).
- ``model.sh short`` at slow (``short-slow``, on the header and netlist of ``sim-model-slow``)
  ran the reference edges and the short line in 25.5 and 35.9 CPU s and took 414 CPU s in all
  (444 s after the first round), and wrote the same ``codes_short.txt`` and
  ``wakeup_short.txt`` as the model bench and as the first round. ``model.sh long`` and
  ``cal`` take the same line job and were not run. ``drift.sh`` was not run either; it runs its
  own copy of ``line.sp`` with the reference edges in the run, as before.

Lane write deck, end and held predrivers
----------------------------------------

The lane's write deck is trimmed in two steps. The read deck's held selects also leave out
their off gates on the taps of the unselected groups, with their leakage put back as DC
currents. Every figure below is schematic, with the codes of the CI run of 4cbf328 given by
``SUCAL_CODES`` (``lane_CHANNEL/CORNER`` of the CI run of 4cbf328), and each
deck was run alone under ``/usr/bin/time`` with ngspice on one thread.

End of the write
~~~~~~~~~~~~~~~~

The write ran to 83 ns. The last instant that a write figure reads is bit 127's DQS crossing
at the DRAM pin, which is also where the eye's last fold ends (the energy window closes at
76 ns). In the six CI runs it lies at:

======== ========= ========= =========
Channel  slow      tt        fast
======== ========= ========= =========
long     77.76 ns  77.64 ns  77.56 ns
short    77.11 ns  77.00 ns  76.92 ns
======== ========= ========= =========

The burst leaves the serializer at ``first_bit + 128 UI`` (76.5 ns), so the longest flight to
the last instant read is 1.26 ns. The deck now ends 3 ns after the burst, at 79.5 ns, which
is computed from the stream. The measurement programs fail if a sample or an eye fold falls
after the data, so a longer channel cannot pass on a cut run.

- Long channel, slow: ``write.dat`` is identical to the rerun of the CI deck in every column
  up to the new end, and every write figure is the same.
- CPU at slow, long channel: 601.9 s before (the CI run's deck rerun,
  ``base-long-slow``), 576.3 s after (``end-long-slow``).

Held predrivers
~~~~~~~~~~~~~~~

Through the write, drive, term, the codes and the write mode are static. Each predriver is
44 transistors, of which 26 form the mode and code gating (drive_b, pu_on_b, pu_hold_b,
pd_on_b, pd_on, pd_hold_b, pd_hold). ``benches/held.py`` now also makes held views of the
predrivers inside the two drivers of the write deck:

- Two operating points of both drivers at the write's static inputs, with the data inputs
  (dq_data, dq_post1, dq_post2, dqs_data) all low and then all high
  (``write_held_op.sp``), give every net's voltage. Each predriver has exactly one data
  input, which is checked, so the two cases cover every state.
- A net moves if its voltage differs between the two by more than 1 mV. Moving nets then
  grow through every transistor that is on in either case, so the inner nodes of the
  stacks (up, un, dn, dp) move with the edges even where their DC does not.
- Every transistor that touches a moving net is kept, and so is every transistor whose
  channel ends on pg or ng. The other nets of the kept transistors are held at the first
  operating point.

The result is the same on both channels and in either write mode. Every predriver whose
data input moves keeps its 18 data-path transistors, and the gating (26) is held. The two
DQS tap predrivers (XPB1, XPB2 of the DQS driver, input tied low) keep only their output
inverters (4). The de-emphasis predrivers with the write mode off and the disabled switched
legs keep their data path too, because their input still toggles their first stages. The
deck keeps 332 of the drivers' 880 predriver transistors.

Write figures against the CI run (CI, then held views; ``cmpw.sh``). Write bits and eye bits
are the same in every case (0 errors of 128 and of 127).

=================== =============== =============== =============== =============== =============== =========
Figure              long, slow      long, tt        long, fast      short, slow     short, fast     limit
=================== =============== =============== =============== =============== =============== =========
eye_height_mv       408.5 / 411.1   431.4 / 433.7   392.6 / 393.4   747.6 / 750.5   868.9 / 869.9   300 min
eye_width_ui        0.757 / 0.759   0.751 / 0.752   0.707 / 0.708   0.794 / 0.802   0.881 / 0.882   0.55 min
energy_pj_per_bit   6.133 / 6.150   6.866 / 6.878   7.510 / 7.518   5.771 / 5.787   6.886 / 6.895   10 max
model_eye_error_pct 4.8 / 4.2       1.3 / 0.8       1.5 / 1.2       10.1 / 9.7      2.7 / 2.6       20 max
write_dqs_delay_ps  1386.0 / 1383.3 1296.0 / 1294.2 1234.4 / 1233.2 741.1 / 739.1   592.3 / 591.3
=================== =============== =============== =============== =============== =============== =========

The eye rows judge the long channel at slow only. model_eye_error_pct is computed here from
the CI run's model eye height and the new transistor eye, as lane.sh does. Runs:
``held-long-slow``, ``held-long-tt``, ``held-long-fast``, ``held-short-slow``,
``held-short-fast`` (write deck alone, timed). The short channel at tt was not run in time
(its set-up in ``held-short-tt`` was stopped for the deadline before the write deck).

The eye opens by 1 to 2.9 mV and the DQS path is 1 to 3 ps faster. The likely cause is that
the held gating nets are ideal sources, so the stacks' gates no longer kick with the data
edges. Every move is within a tenth of the figure's distance to its limit (10.9 mV, 0.021 UI,
0.39 pJ and 1.5 points on the long channel at slow).

CPU at slow: long channel 407.8 s (``held-long-slow``), against 576.3 s with the end trim
alone and 601.9 s before. Short channel 408.8 s (``held-short-slow``). Long channel at tt
476.4 s and at fast 555.9 s, short channel at fast 649.1 s (not timed
before). The two operating points run in one small deck, which was not timed alone.

Read deck, leakage of the selects' off gates as DC currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held selects kept every gate with its channel on a tap, so that the off gates' leakage
still set the taps. With ``--leak vref_select``, ``held.py`` leaves out the off transistors on a
tap that touch no moving net (the off fine gates of the seven unselected groups, 98 transistors
a select). ``held.py leak`` writes an operating point of those transistors alone, with every
net held at the read's operating point (``read_held_leak.sp`` and ``first_scan_held_leak.sp``,
under a second each), and the views put the current that each net delivers to them back as DC
current sources on the taps and group nodes (about 0.65 nA into a tap and 4.6 nA into a group
node at slow). A select keeps 47 of its 297 elements, against 145.

An earlier trial of this step changed the read FIFO's power-up content, which the read deck's
operating point sets and which no figure reads (the word read before the burst reaches the
FIFO). In the runs below, which also carry the sources without breakpoints, every read_data
edge of the whole run is the same as before, and only the fall slicer's output before the first
DQS edge settles differently (at 2.9 instead of 2.5 ns in the long channel's read at slow,
and with an extra edge at 15 ns in its first-scan read, while the FIFO ignores the preamble).
The figures are given with the sources in the next section.

CI time after the lane decks' trim
----------------------------------

The clean-clone CI run of 34d211d (``.ci/run``, 8 cores, exit 0, SIGNOFF OPEN, 41 of 56 rows met
with the fifteen misses pending, three of three faults caught, ``make test`` passed) took 23
minutes by its own count and 167 CPU minutes of user and system time (``/usr/bin/time -v``),
156.5 of them ngspice, within the 200 CPU minutes. The run of 44c51f5 took 31 and 232 (220 of
ngspice). Every figure is from the schematic or the model on schematic block runs.

============================ ============ ============
Bench, CPU minutes a corner   44c51f5      34d211d
============================ ============ ============
lane_short                    16.4         10.4
lane_long                     16.5         10.2
lane model runs               4.7, 4.6     4.2, 4.1
cal, its model run            8.4, 2.4     7.4, 2.1
model                         5.3          4.7
weight-8 fault                4.9          0.1 (driver deck)
slicer (eight samples)        3.5          3.2
dqs_delay, its fault run      2.0, 1.7     1.8, 1.5
comparator                    2.1          1.8
============================ ============ ============

- The lanes' write, read and first-scan decks run without source breakpoints, and the read
  decks take the selects' unselected off gates as leakage currents (next two sections). The
  weight-8 fault fails the driver deck's row instead of rerunning the model bench.
- The spec check took 1,175 s and the faults 179 s after it.
- A second clean-clone run, of c545309 (the measurement window check, the receiver's
  interpolation and held.py's leak deck shared, no figure changed), gave a values.csv identical
  to that of 34d211d and took 26 minutes and 185 CPU minutes, 172 of them ngspice. The CPU total
  moves by about a tenth between runs on this host, so the margin to the 200 CPU minutes is
  about 15.
- Every read and write bit and every row met in the run of 44c51f5 is met again. With the
  model's receiver delay now taken at the trained tap, the long channel's DQS delay at slow
  moved from 33 to 32, the short channel's vref_dqs from 28, 24 and 31 to 29, 26 and 27 at tt,
  slow and fast, and its DQS delay at fast from 17 to 16. The write eyes moved by up to 4 mV.
- A later machine with two cores would take about 84 minutes of wall time at this CPU total,
  inside CI's 120, before the layout's extracted views and the flow are added.

- The clean-clone CI run of 3b603ac (the held DQS gate and the drift cases merged) judged
  43 of 59 spec items passed. It failed on two pending rows that no longer failed: the
  long channel's slicer clocks after the burst (0 at tt, slow and fast) and the stretch row
  retrain, which gates nothing. Both rows were mended in the pending list after the run,
  and no CI has run on that commit. The short channel still gives one clock after the
  burst at tt (0 at slow and fast), read_centre_long is met at slow at 28.3 ps, and
  read_margin_long drops to 0.214 UI at fast (schematic, lane benches of that run).
  The run caught three of three faults, and ``make test`` passed. It took 61 minutes and
  431 CPU minutes (404.7 of ngspice) while other runs loaded the machine to a load average
  of 17 to 21 on 8 cores. Unchanged decks then cost about 2.5 times their CPU of the run
  of 34d211d (dqs_delay 5.0 against 1.8 CPU minutes a corner), so the figure is not a
  measure of the change. A run on an idle machine is needed before the 200 CPU minutes
  can be claimed again.

Lane decks without source breakpoints
-------------------------------------

ngspice puts a breakpoint on every corner of a pulse or pwl source. At each one it drops to
first order and restarts with a tenth of the shorter of the last step and the gap to the next
breakpoint, so the step needs four or five more points to grow back to the bound. The write
deck's five clocks alone have eight corners a ns, and in the read decks the DRAM's DQS and DQ
sources (150 ps edges) add about six a ns over the burst. In the long lane's decks at slow
(codes of a ``lane_long`` run at slow of 7ab1d7f) the write took 6,266 time points, of which
2,139 were at the 20 ps bound and 2,465 under 10 ps, and the read took 5,956, of which 3,997
were at the bound and 1,403 under 10 ps. The read needs at least 4,750 at the bound.

``unbroken_sources`` (``benches/bench.sh``) rewrites every pulse and pwl V source of a deck as a
B source of the same corners, ``V = pwl(time, ...)``, held flat before the first corner and
after the last. A B source sets no breakpoints, so the error control and the bound place the
steps. The lane's write, read and first-scan decks go through it. The write then takes 4,130
points (2,911 at the bound, 13 under 10 ps) and the read 4,773 (4,706 at the bound). The
stimulus is the same waveform, and ck4's crossings in the read move by 0.1 ps at most.

The read decks also take the held selects' off gates as leakage currents (the section
above). A lane runs its three decks side by side as before, or ``SUCAL_PARALLEL`` at a time in
the order write, read, first-scan.

Figures
~~~~~~~

Each lane below was run with ``signoff sim`` at the corner (schematic, ``SUCAL_PARALLEL=2``),
and its write, read and first-scan decks were also written by the lane script of 7ab1d7f at the
same codes and run alone, as the before case. Both runs take the same codes from the same
model run, so every code is the same. Bits are in position, as the lane compares them.

Before, then after. The errors are those of the write, the read and the first-scan read. Every
row that the lanes judge was met in both cases.

=========================== =============== =============== =============== =============== =========
Figure                      long, slow      short, slow     long, fast      short, fast     limit
=========================== =============== =============== =============== =============== =========
errors of 128 bits          0, 0, 0 / same  0, 0, 0 / same  0, 0, 0 / same  0, 0, 0 / same  0 max
eye_height_mv               411.06 / 410.02 750.50 / 747.27 393.42 / 393.05 869.87 / 867.76 300 min
eye_width_ui                0.7590 / 0.7575 0.8017 / 0.7959 0.7080 / 0.7070 0.8821 / 0.8825 0.55 min
energy_pj_per_bit           6.150 / 6.146   5.787 / 5.783   7.518 / 7.530   6.895 / 6.912   10 max
model_eye_error_pct         3.9 / 4.1       9.8 / 10.3      0.6 / 0.7       2.7 / 3.0       20 max
write_dqs_delay_ps          1383.3 / 1384.1 739.1 / 740.1   1233.2 / 1233.4 591.3 / 591.3
read_idle_pad_mv            574.2 / 574.2   574.3 / 574.3   639.8 / 639.8   623.2 / 623.2
read_dqs_swing_mv           280.7 / 280.4   407.6 / 406.6   288.4 / 288.3   418.2 / 417.1
=========================== =============== =============== =============== =============== =========

The eye rows judge the long channel at slow. The largest move against a row's distance to its
limit is model_eye_short at slow, 0.5 points of 9.7. Every code, read alignment and idle level
is the same, and the 128 bits of each read and write are the same in position.

At slow, every read_data edge after 28.5 ns (the first read is at 29 ns) moves by 2.7 ps at
most, and the slicer clocks by 2.0 ps at most and 0.3 to 1.2 ps later on average, except the
clock edge at the gate's close after the burst, where the pad crosses vref_d on a slow ramp
(up to 6.6 ps, as the held views also found). The slicer outputs come 1.2 to 1.9 ps later on
average. At fast the clocks come 1.3 ps later on average and 3.9 ps at most, read_data 1.3 to
3.5 ps later on average and 4.9 ps at most. vref_r and vref_f move by
0.66 mV at slow and 1.7 mV at fast at most, on the kickback's edges. The write's pin crossings
move by up to 3.8 ps, 0.7 to 1.6 ps later on average. These moves are within the 20 ps bound's
own error against an 11 ps run (4 to 5 ps at the slicer clocks).

CPU
~~~

CPU seconds of each ngspice run (user + sys), logged by ``.ci/cpu`` in the ``signoff sim``
runs and by ``/usr/bin/time`` for the before decks, with other ngspice runs on the machine, so
a figure can move by about 5% between runs:

============================ ============== ============== ============== ==============
CPU s, before / after        long, slow     short, slow    long, fast     short, fast
============================ ============== ============== ============== ==============
write                        155.1 / 116.4  154.2 / 108.9  228.0 / 181.7  228.6 / 177.0
read                         273.2 / 182.8  247.8 / 175.6  325.6 / 260.9  290.8 / 209.4
first-scan read              273.7 / 177.2  247.3 / 172.3  344.1 / 249.0  290.4 / 199.2
operating points, leakage    35.4 / 34.4    34.2 / 35.6    39.9 / 41.3    77.7 / 79.1
lane decks, CPU minutes      12.3 / 8.5     11.4 / 8.2     15.6 / 12.2    14.8 / 11.1
============================ ============== ============== ============== ==============

The long channel's before case at slow is a ``signoff sim`` run of 7ab1d7f. The other before
decks ran alone, and their operating points are those of the after run without the two
leakage decks (0.7 s each), which are otherwise the same decks. Each lane's model run took 3.5
to 4.0 CPU minutes in these runs and is not changed here.

A lane gives back 3.2 to 3.8 CPU minutes a corner, about 21 over the six lane runs if tt
falls between, against the 35 that the CI budget needs from the lanes. Neither tt nor a whole
CI run was run.

Tried and left out
~~~~~~~~~~~~~~~~~~

All on the long channel's read or write deck at slow with the sources above (runs in a
scratch folder, not kept):

- Read at a 30 ps bound: 181 against 219 CPU s, but the slicer clocks came out 7 ps late on
  average and the slicer outputs 12 ps late.
- Write at a 30 ps bound: 129 against 132 CPU s, because 960 of 4,346 steps were rejected.
  The eye came out 3.6 mV lower than the 20 ps deck of 7ab1d7f.
- ``method=gear`` in the read: 211 CPU s, and the slicer clocks 13 ps late.
- ``vntol=1e-5`` or ``1e-4``, ``reltol=2e-3`` in the read: 17,836 to 18,051 Newton
  iterations against about 18,050, so no gain. ``abstol=1e-9`` in the write: more points and
  no gain.

The read now takes 3.8 Newton iterations a time point, almost every point at the 20 ps bound,
and 90% of its time is the devices' load, so the settings have no more to give. What is left
is the number of transistors (the FIFO holds 1,148 of the read deck's about 1,800).

Not done
~~~~~~~~

- The model's block decks (``benches/model.sh``), which every lane, the cal bench and the model
  bench run, use pulse and pwl sources too and could go through ``unbroken_sources``.
- The DQS delay line's switched loads sit at a static code through the read. Of its 64 loads,
  the off ones could leave out their grounding switch and MOS capacitor (about 70 transistors,
  4% of the read deck).
