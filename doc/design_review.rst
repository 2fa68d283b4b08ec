Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. They worked concrete cases
by reading and arithmetic, without simulation. A second set of cases came
later from reading the plan and the specification. Each finding that held is
listed below with its fix and with the test or run that covers it. No limit of
the specification was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An RC one-shot set to 250 ps at tt gives about 309 ps at slow and
       201 ps at fast, because rppd and cap_cmim spread an RC by 1.54 to 1,
       more than the 1.5 to 1 that the strobe delay allows.
     - serious
     - The strobe is timed by ckq through a replica of the launch path (a
       latch_mux copy and a weight-8 predriver and leg). The oneshot only arms,
       selects the edge and shapes one pulse.
     - lane_long calibration at tt, slow and fast prints the strobe delay
       (pad 50% crossing to strobe) and the plateau of each final comparison.
   * - 2
     - A comparison tells only on which side of the match a code lies, so a
       plain search rounds down, by up to a whole code (10% at fast), which
       breaks the 12% limit with the other terms.
     - serious
     - A half-LSB segment of the always-on leg (half_enable) is off during
       calibration edges only, so the search lands on the nearest code.
     - lane_long calibration prints the codes and the impedance of each side
       at tt, slow and fast.
   * - 3
     - At slow on a 42.3 ohm short line the ideal code is 13.4 and code 15 is
       only 22 mV above VDD/2, so an offset of the wrong sign fails a
       one-order bracket and the default code is kept.
     - serious
     - G_on about 11 mS and G_lsb about 1.5 mS leave about 2.5 codes beyond
       both ends of the target range. The bracket is taken in both input
       orders.
     - lane_long calibration brackets in both orders at every corner. The
       slow short-line case is the cal bench, not built yet.
   * - 4
     - The terminated DQS pad idles near the receiver threshold, so offset
       and crosstalk clock the slicers and the FIFO ring counter before and
       after a burst.
     - serious
     - The DRAM sends a twelve-cycle low preamble and postamble (eight in the
       first cut), dqs_gate opens and closes inside them, the ring counter is held in reset while
       the gate is closed, and the receiver compares with its own ladder tap.
     - lane_long read at tt, slow and fast: the DRAM releases DQS to the
       termination before and after the burst, and the read goes through the
       gated DQS path.
   * - 5
     - A 6 pF lumped load or a short open line passes the bracket and is
       calibrated to a wrong impedance with good status.
     - moderate
     - Plateau check with an early strobe about 100 ps sooner.
     - logic bench on the link model: a 6 pF lumped load and a short open
       line both end with the failure status (row logic_short_line).
   * - 6
     - A trace fitted to its loss mostly by skin effect reads 63.5 to 67.9 ohm
       over 200 to 300 ps, so both targets leave their rows.
     - moderate
     - At least 70% of each trace's 1 GHz loss sits in dielectric branches.
     - chan bench (rows short_loss, long_loss, short_target, long_target)
       with the impedance at 200 and 300 ps printed.
   * - 7
     - Without its largest load the delay line still spans 250 ps or more,
       and the eye repeats every UI, so wake-up does not move.
     - moderate
     - The fault that must move a model row is the weight-8 pull-down leg left
       open (wakeup_short). The delay-line fault aims at dqs_range.
     - The delay-line fault (tests/faults, c5 bank unconnected) fails
       dqs_range at tt and fast. At slow the 31 lower units still span
       569 ps, so the row holds there; dqs_monotonic fails at every corner.
       The weight-8 pull-down fault first stopped the short channel's wake-up
       at slow (model bench). It now fails the driver deck's row
       driver_code_range at every corner, at a few CPU seconds a corner.

Second review
-------------

These cases came from reading the plan and the specification again, without
simulation. Each was worked against the first cut as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - At fast on a 48.8 ohm line the ideal code is 4.05. With half a code of
       comparator offset one search returns 5 and the other 4, and the mean
       rounds to 5 (7.7%). The true bound of the mean of two rounded codes is
       a whole code, not the half code of the budget, so the total reaches
       12.4%.
     - serious
     - Fixed. Each side has its own half bit (pu_half, pd_half), the logic
       keeps m = c0 + c1 + 1 in half-LSB units and sets legs m / 2 and the
       half bit exactly, and termination halves m inside the driver. The odd
       steps of m land within 0.011 LSB of the midpoint at tt, slow and fast.
     - driver block deck (write_impedance.sp, every m from 0 to 31); logic
       bench offset sweep (row logic_cal_codes); cal bench at the logic's own
       setting (rows cal_*).
   * - 2
     - The plateau check on the final code and the next flips on a healthy
       line whose ideal code sits near a threshold, because the early strobe
       sees the line a little higher.
     - moderate
     - The check uses, in each input order, the code below that order's
       threshold and the code one step above it. The early tap now comes 87
       to 92 ps before the strobe at tt, slow and fast, clear of the
       package's impedance bump, and the model's line table is taken behind
       the real driver.
     - cal bench prints no_plateau for both channels at every corner on
       transistors; model bench (the logic trains only if no healthy side is
       flagged).
   * - 3
     - Nothing ties the strobe to the test edge through the serializer, so a
       slice whose one-shot fires on the wrong ckq edge can still pass every
       row.
     - serious
     - Fixed. The oneshot arms while cal_arm is high and dq_data sits at the
       hold level, and fires on the first replica edge after dq_data moves to
       the test level, so the data itself marks the test edge. cal_arm is a
       level that the logic may raise at any time in the hold.
     - comparator bench (8 comparisons back to back, both edges, cal_arm
       raised in the hold); cal bench, one comparison a corner through the
       whole serializer8 with its strobe delay printed.
   * - 4
     - Gate training cannot see the preamble, so in a noiseless simulation it
       can open the gate on an idle DQS and still pass.
     - serious
     - Built. The bench DRAM sends twelve-cycle preambles and postambles,
       and the logic trains the gate and read latency on training words
       checked against their position, with vref_dqs 40 to 60 mV below the
       idle level, taking the middle of the passing gate cycles. The slicers
       sit 47.5 mV above the idle level during gate training, so a gate
       opened on the idle DQS fails on its extra ring position.
     - logic bench with an idle DQS before and after a burst, and its
       wake-ups on the slow block-run set (the long channel trains at all 313
       DRAM delays from 4.8 to 36 ns in 0.1 ns steps, 157 before); the byte-
       lane testbench's long DQS path case; lane reads at every corner with
       the gate and read timing from the codes file.
   * - 5
     - A two-word read FIFO leaves a word valid for about 4.5 ns against reads
       every 4 ns, so some DQS phases leave about 0.25 ns of margin.
     - moderate
     - Fixed: a four-word FIFO with a 16-position ring counter and
       read_word[1:0]. Each word is valid 12.78 to 12.81 ns at slow, and
       three or four read latencies pass at every one of 16 DQS phases (read
       delays 4.50 to 16.75 ns after a word's first DQS edge).
     - read_fifo block deck at tt; ``make fifo-phase`` at slow (outside CI,
       doc/fifo_phase.rst); lane_long read at tt.

Review of the first lane
------------------------

The first lane was read as a whole after it landed: leaves, level netlists,
lane bench, pending list, eyes at tt and one clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - L1
     - Reads fail at every corner (19, 28 and 2 of 127 bits at tt, slow and
       fast) with the DQS delay, Vref and read latency fixed by the bench.
     - serious
     - The lane takes every code from the logic trained on the model: drive
       legs and half bits, Vref taps, vref_dqs, DQS delay, gate and read
       timing. At slow on the long channel the model's delay code put the
       slicer clocks 36 ps (rise) and 17 ps (fall) from their eye centres,
       with no read error (signoff sim of lane_long, schematic).
     - lane_long read at every corner (rows prbs_long_read_typical,
       prbs_long_read).
   * - L2
     - The write eye at the last DRAM pin is 240 mV at slow against 300 mV.
     - serious
     - Fixed. The cause is the long channel's loss at its four loads (post
       cursors of 64, 47 and 38 mV at 2 to 4 UI at slow), not the driver's
       edge. The driver has a post-cursor de-emphasis write mode with taps at
       1 and 2 UI carved out of its always-on leg, so its impedance does not
       change. The lane writes the long channel in that mode: 408 mV and
       0.76 UI at slow with the model's codes (signoff sim of lane_long).
     - lane_long write at slow (row eye_height).
   * - L3
     - CI took about 55 minutes for the long lane alone, with up to 36
       ngspice runs on 8 cores.
     - serious
     - The lane bench keeps to four ngspice runs at once and no longer runs
       a transistor SAR: it takes the model's codes, and the cal bench
       confirms them with 33 short comparisons a corner. The read deck drops
       its unused clock sources and saves only what it writes.
     - CI wall time.
   * - L4
     - The plateau check flags the healthy long line at every corner,
       because the early tap comes about 140 ps before the strobe.
     - moderate
     - The early tap comes from a replica on ck with a current ramp, 87 to
       92 ps before the strobe at tt, slow and fast. At the crossed corners
       it moves with temperature (49 to 54 ps at cold_slow, 132 ps at
       hot_fast; doc/crossed.rst), which is listed in signoff/pending.
       A healthy short line at slow still falls back from the controller
       package's reflection at the early strobe, by about 1.5 codes on the
       stronger side, so the check takes c - 2 and c + 2 (plan: c - 1);
       no healthy side is flagged with the advance anywhere from 80 to
       120 ps at tt, slow and fast on the model.
     - cal bench prints no_plateau on both channels (0 at slow after the
       change; doc/notes.rst, calibration bench).
   * - L5
     - The slicer resolves 10 mV in 345 ps at slow against 250 ps.
     - moderate
     - Not mended (339 ps after the finger split). The read eye at the slicer
       input at slow is 405 ps wide, 390 ps at +-5 mV, and 3 mV resolves
       within 392 ps, so the read margin holds.
     - slicer block deck; slicer bench (rows slicer_*_residual).
   * - L6
     - The DQS path moves about 350 ps against DQ from tt to slow, so a
       slice trained cold keeps a stale sampling point when it warms.
     - moderate
     - Retraining from retained codes runs on the model (2.9 to 3.6 us,
       both channels, with each stored edge tried first). Drift cases in
       temperature and supply at the corner's process run in the model
       bench (U5).
     - model bench (rows retrain and retrain_drift_cases)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - R1
     - A falling test edge strobed on a ckq fall comes 750 ps late.
     - serious
     - The replica's data follows cal_edge, so the test's edge always comes
       on a ckq rise, and the test bit sits at a position sent on a rising
       ck.
     - lane_long calibration prints the strobe delay on both edges.
   * - R2
     - A gate-training tap midway between the driven-low and idle levels sits
       on the troughs of the attenuated DQS.
     - serious
     - The logic trains the gate with vref_dqs 40 to 60 mV below the idle
       code (register IDLE).
     - logic Icarus byte-lane test; logic bench on the link model, with an
       idle DQS before and after a burst (row logic_trained_errors).
   * - R3
     - Gate and latency trained on PRBS fail before a delay exists, and a
       self-synchronising checker accepts a burst slipped by a word.
     - serious
     - The logic trains gate and latency on training words checked against
       their position.
     - logic Icarus byte-lane test.
   * - R4
     - A logic that drops the +1 of m = c0 + c1 + 1 lands a whole code off
       and still passes one-target rows.
     - serious
     - The logic keeps m in half-LSB units and the driver takes one half bit
       a side. The cal bench judges the logic's own final setting.
     - logic bench sweep across one code in tenths with offsets up to
       +-40 mV on the slow and fast driver tables (row logic_cal_codes,
       0.5 LSB); logic Icarus calibration sweep (540 cases).
   * - R5
     - The plateau check asks for code 16, which wraps to code 0.
     - moderate
     - Codes outside 0 to 15 are skipped and the other order's pair stands
       for them, in the logic and in the lane bench.
     - logic Icarus calibration test (a case with c0 = 14).
   * - R6
     - The cal bench's confirmations would cost about 80 CPU minutes a
       corner.
     - moderate
     - The comparison deck holds the final latch_mux, driver, calibration
       level and channel and ends at the decision: 14.3 CPU s at slow. The
       cal bench takes 16 to 20 CPU minutes a corner with its model run.
     - CPU figures in doc/notes.rst.
   * - R7
     - cal_arm raised early in the hold fires the strobe at once.
     - moderate
     - Fixed: the oneshot is armed from the data, and cal_arm raised early
       in the hold only primes it.
     - comparator bench, 8 comparisons back to back with cal_arm raised at
       the start of each hold, at tt, slow and fast.

Review of the trained slice
---------------------------

The slice trained by the logic on the model was read as a whole after it
landed, with lines, offsets and drifts that no bench used run on the model, and
the read waveforms of the lanes checked bit by bit against the burst that the
DRAM sent. T1 to T4 and T8 are mended, and T7 is mended in the logic. T5, T6
and T9 are built as far as the rows below say, and what still fails stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Every read lost the first bits of its burst. The DQS path took 1.3 to
       3.0 ns from pad to slicer clock while DQ goes straight to the slicers,
       so DQS edge k sampled bit k + N with N of 2 to 6, and the DRAM's DQS
       had no edge before its first data bit. The lanes' read check searched
       every shift, and PRBS7 from the all-ones seed starts with six zeros,
       so 2 to 4 unsampled bits went unseen.
     - serious
     - The bench DRAM sends a DDR5-style preamble (twelve cycles of DQS low,
       then four toggling edges) and a 1.5-cycle postamble. The receiver ends
       in one NOR and the delay line has 14 loaded stages with nmos-gate
       units and no input buffer, so the sample point lags its bit by at
       most 4 UI at every code at tt, slow and fast (2.41 ns at the worst,
       slow, code 63). The logic trains a bit alignment of 0 to 7 bits after
       the FIFO and checks training words and PRBS in position on every bit.
       The lanes compare read and write bit for bit at the trained latency
       and alignment, on a burst whose first and last bits are ones.
     - lane_long and lane_short reads and writes at every corner (rows
       prbs_*); dqs_delay bench; logic bench alignment cases; Icarus
       byte-lane cases with lags of 0 to 4 UI and shifted bursts.
   * - T2
     - The de-emphasis write mode was a bench port. A calibration with it on
       holds the line off the rail through the tap segments and lands near
       91 ohm on the 50 ohm line with good status.
     - serious
     - MODE[0] drives dq_emphasis. The sequencer holds it low through every
       comparison (wake-up calibration and retraining's tracking step) and
       restores it afterwards. The model refuses a comparison made with the
       mode on, so a logic that leaves it on cannot calibrate there.
     - cal bench comparison from a calibration with the mode requested on,
       and one with dq_emphasis forced high at code c, which must read
       stronger; logic bench cases write_mode_* at tt, slow and fast; Icarus
       byte-lane case.
   * - T3
     - The idle DQS level under which gate training places vref_dqs was
       written into the logic by the model before every wake-up. The register
       resets to tap 32, 2 to 8 taps from the real idle level.
     - serious
     - The receiver has a static level output (dqs_level). With the DRAM idle
       and the gate closed, the logic binary-searches vref_dqs on it and
       stores the flip in IDLE on every wake-up and retraining. Nothing
       writes the register from outside.
     - logic bench cases idle_level_* at every corner's inputs; lanes print
       the tap found and the idle level at the pad.
   * - T4
     - The model, lane and cal benches shared a store of model runs under
       build/, keyed by a hash that left out some inputs. It once handed the
       weight-8 fault the unfaulted run.
     - serious
     - The store is gone. Each bench that needs the logic's codes runs its
       own block decks and model in its own run folder: the cal bench only
       the calibration decks, a lane only its own channel's (each channel
       is read at its own calibrated setting). To pay for the repeated
       runs, the decks hold blocks whose inputs are static through a run
       (terminating and gating predrivers, select decoders) at an operating
       point of the run's own cells, and end after their last measurement.
     - .ci/run CPU table; the weight-8 fault fails driver_code_range.
   * - T5
     - The offset cancellation was never exercised on transistors: the
       model's comparator offsets were zero and no bench had mismatch.
     - serious
     - A comparator_offset bench finds the threshold about VDD/2 in each
       input order and on both test edges by bisection, on eight mismatch
       samples at tt, slow and fast, and row comparator_swap_residual judges
       the mean of the two orders (3 mV). The model takes an offset for each
       edge and order. The cal bench runs the offset deck on the eight
       samples itself, puts the worst sample's offsets into the model's DQ0
       and runs every transistor comparison on that sample: 33 of 33
       decisions agree at every corner. The residual misses 3 mV (3.75, 4.86
       and 3.65 mV on the worst sample at tt, slow and fast): the falling edge's preamp lag follows the pad's side and
       vref_half's own mismatch does not reverse with the swap. Pending.
     - comparator_offset bench (row comparator_swap_residual); cal bench on
       the worst sample.
   * - T6
     - A short open line at fast calibrated with good status, and the model
       aborted on short lines at tt and fast.
     - serious
     - The model keeps a line it cannot solve as unsolved, and the calibration
       ends with the time-out status and the default code. The logic bench
       sweeps open 50 ohm lines of 1 to 3 cm and a 6 pF load at every
       corner's inputs. The 1 cm line and the 6 pF load fail cleanly at
       every corner (c + 2 is taken as code 15 from c = 14), and the
       boundary is 2 cm at every corner. The open 1.5 cm line still
       calibrates with good status at fast: the early sample sits on the
       package's bump and cannot see a two-code move. A late tap 30 to 40 ps
       after the strobe with the half segment in the check is the estimated
       fix, not built. Pending.
     - logic bench (open_line_* figures, row logic_short_line).
   * - T7
     - Retraining after a large drift reported trained while reads failed.
     - serious
     - Retraining follows an edge beyond its window to the end of the code
       range, fails on a lost edge, on a window cut to under half its stored
       width or on errors in a closing check burst, and the sequencer then
       runs a full centring. A drift bench trains the long channel with the
       DQS path, receiver and slicer at 27 C and 1.2 V, then reads and
       retrains at 125 C, 1.14 V and at -40 C, 1.26 V: every case ends
       trained with no read error at tt, slow and fast. The model bench
       now runs these cases and a supply step at every corner (U5).
     - model bench at every corner (row retrain_drift_cases); sequencer and
       byte-lane tests; link tests.
   * - T8
     - Wake-up at slow on the short channel trained with error flags at some
       DRAM delays.
     - moderate
     - The failing bands are the DQ bit edges. The coarse scan crossed them
       only through the scan's self-synchronising checker, which the
       in-position check of T1 replaced, so no scan change was needed. The
       logic bench sweeps DRAM delays on both channels at every corner's
       inputs and four seeds, and counts a window of a UI or more as a miss:
       376 wake-ups, none missed.
     - logic bench (row logic_wakeup_sweep); Icarus byte-lane case with
       bands between the coarse codes.
   * - T9
     - At the crossing ss, 1.14 V, -40 C the slicer never resolved, the DQS
       receiver lost the long channel's DQS with its tap low, the comparator
       made wrong decisions and the early tap left its window.
     - serious
     - The slicer's tail is boosted below ground at each evaluation, and it
       resolves 10 mV within 213 ps at every corner and crossing. The DQS
       receiver is an nmos pair with rppd loads and a mirror stage, and
       passes every tap from 90 mV below to 40 mV above the centre
       everywhere, with its duty cycle 32 ps off at cold_slow against 20.
       The read FIFO deck converges at cold_slow with KLU. A comparator
       repair (wider swap-gate drivers, more preamp gain, a stiffer
       vref_half and an early-tap ramp copied from a longer device) held the
       early tap at 88 to 113 ps at every crossing but still made wrong
       decisions at cold_slow and broke the cal bench's agreement on the
       worst mismatch sample, so it was not taken. What still fails is in
       doc/crossed.rst and signoff/pending.
     - make crossed, recorded in doc/crossed.rst.


Review of the edges
-------------------

The slice after the trained-slice repairs was read as a whole again, with the six lane reads
checked bit by bit and measured for read timing at the pad, cases that no bench uses run on the
project's benches and model (another PRBS7 seed, words of all ones and all zeros, a 45 ohm line,
open lines between the sweep's points, eight more mismatch seeds, a supply step), and one
clean-clone CI run timed. U2, U3 and U8 are mended. U1 is measured and
mended at tt and slow. U4 and U5 are built, and the clean-clone CI run judges them. U5's row
retrain is missed, and U6 and U7 stand in signoff/pending with their figures and attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - U1
     - Read timing was never compared between the model and the
       transistors. At fast the sampling instants lay 63 to 93 ps late of
       the transistor eye's centre.
     - serious
     - The lane read measures each slicer's setup and hold margin at the pad
       and the offset of its sampling instant (clock crossing plus the
       slicer's aperture) from the eye centre, and the model takes the
       receiver's delay at the trained vref_dqs from a delay table. Met at
       tt and slow on both channels. At fast the trained DQS delay window
       starts at code 0 and the eye continues below it, so the logic centres
       a cut window about 55 ps late (44.9 to 89.9 ps, margin 0.227 UI on
       the long channel). That needs a delay unit tied to the clock period
       or more range, and stands in the pending list.
     - rows read_margin_* and read_centre_* from lane_long and lane_short
       at every corner; measure tests of read_timing
   * - U2
     - The comparison with the write mode requested could not fail.
     - moderate
     - One tree deck with dq_emphasis forced high at code c, where the
       mode-off comparison reads weaker: it reads stronger at every corner
       (at c + 1 both read stronger, so that code shows nothing).
     - cal bench at every corner (emphasis_hazard_misses)
   * - U3
     - dq_emphasis_b had no source in the IP.
     - serious
     - An inverter inside the driver makes the complement, and the port is
       gone from driver and slice. A test reads the slice's ports and fails
       on any input that is neither a port of sucal_top nor a listed bench
       clock, bias, supply or pad.
     - make test (slice ports, with a planted undriven input on a copy);
       lanes and cal bench
   * - U4
     - One slicer clock passes after every burst.
     - moderate
     - The lanes counted two after every burst: one from the released
       pad's rise through vref_dqs and one when the gate then closed, because
       dqs_gate moves in 4 ns slots and the window between the last DQS edge
       and the released pad's crossing is 2.2 to 2.8 ns. The logic now drops
       the gate burst_words slots after it opens, while DQS still toggles,
       and the receiver holds it open until DQS has stayed low for its hold
       (0.95 to 1.39 ns, model bench runs); the FIFO holds its reset off on
       its own clock. The model takes both holds.
     - logic bench cases gate_close_* (all pass on the refreshed input
       sets); lane_long at slow (signoff sim, schematic); rows
       read_clocks_after_* (pending until both channels run at every corner)
   * - U5
     - Row retrain is judged on a retraining with no drift.
     - moderate
     - The model bench runs three drift cases of the long channel at every
       corner: trained at 27 C and 1.2 V, then read and retrained at 125 C,
       1.14 V and at -40 C, 1.26 V, and trained at 27 C, 1.26 V, then read
       and retrained at 27 C, 1.14 V. Only the DQS path (code 63, with the
       corner's table scaled to it), the receiver and the slicer (selects cut
       to the selected group) run at an end, and an end at the corner's own
       condition takes the corner's runs, for 1.65 to 1.82 CPU minutes a
       corner. Row retrain takes the slowest case and is missed: 10.8 us at tt, 31.3 us at slow
       and 30.7 us at fast (there the hot end and the supply step go through
       a full centring),
       model on schematic block runs; every case ends trained with no read
       error. The drift bench stays outside CI as ``model.sh drift``.
     - model bench at every corner (rows retrain and retrain_drift_cases);
       retrain in the pending list
   * - U6
     - Open lines between the sweep's points calibrated with good status up
       to two codes low.
     - serious
     - The logic bench sweeps in 1 mm steps (85 sides missed at the three
       corners' inputs in the CI run of 34d211d). A late tap (295 misses) and a half-code check on
       the early strobe (36 misses) were built on a branch, and neither was
       taken, because the cal bench then disagreed with the model.
     - logic bench, row logic_short_line (pending)
   * - U7
     - The swap residual reached 6.5 mV on other mismatch seeds.
     - serious
     - Wider swap gates, neutralising capacitors and vref_half strings of
       four times the area met 3 mV at tt and fast (3.72 mV at slow), and
       were not taken for the same reason as U6. The model's comparator
       sampling instant and offsets must first be taken behind the driver
       on both edges.
     - comparator_offset bench, row comparator_swap_residual (pending)
   * - U8
     - CI took 241 CPU minutes, and the weight-8 fault reran the model
       bench at every corner.
     - moderate
     - The weight-8 fault fails the driver deck's row driver_code_range.
       The lane decks take their sources without breakpoints and the held
       selects' off gates as DC leakage currents.
       The clean-clone CI run of 34d211d took 23 minutes on 8 cores and
       167 CPU minutes (156.5 of ngspice), against 232.
     - .ci/run, which prints its CPU minutes
   * - U9
     - README figures that the named run did not make.
     - minor
     - The results table, the codes and read timing tables, the text figures
       and the eye plots are regenerated from the clean-clone CI run of
       34d211d, which they name.
     - README against that run's logs

Later findings
--------------

Faults found in transistor runs after the review of the trained slice.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - A DRAM at 3, 6 or 9 cm sampling DQ on its own DQS loses up to 23 of
       127 written bits.
     - minor
     - None. The stubs skew DQS against DQ there, and the limits judge the
       DRAM at 12 cm. The README says so.
     - lane_long write runs
   * - F2
     - Long channel, slow: at the idle vref_dqs tap the DQS path loses the
       first preamble pulse, so the first delay scan finds no eye.
     - serious
     - The first scan runs at the gate-training tap. The slicer's sink is
       held, so a narrow first pulse still gives a fast first decision.
     - rows prbs_*_read_first_scan; weak first pulse testbench case
