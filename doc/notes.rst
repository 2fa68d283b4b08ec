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
- The writes pass at every corner, but the slow write eye at the last DRAM pin
  is 240 mV high against 300 mV. Not addressed yet.
- The kit's resistor model prints a warning that ``V(i1,c)`` exceeds vmax for
  every rppd body above the substrate. The model sets no usable vmax, so the
  warning carries no information. The lane logs are large for this reason.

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
