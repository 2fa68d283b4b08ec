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
     - The DRAM sends an eight-cycle low preamble and postamble, dqs_gate
       opens and closes inside them, the ring counter is held in reset while
       the gate is closed, and the receiver compares with its own ladder tap.
     - lane_long read at tt, slow and fast: the DRAM releases DQS to the
       termination before and after the burst, and the read goes through the
       gated DQS path.
   * - 5
     - A 6 pF lumped load or a short open line passes the bracket and is
       calibrated to a wrong impedance with good status.
     - moderate
     - Plateau check with an early strobe about 100 ps sooner.
     - Not built yet: the logic bench cases with a lumped load and a short
       open line.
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
       The wakeup_short fault needs the model and is not built yet.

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
     - Open. Both searches should resolve a quarter code with segments used
       only in calibration, and the mean be rounded once.
     - Listed in signoff/pending. The cal bench with offsets of both signs
       near half a code is not built.
   * - 2
     - The plateau check on the final code and the next flips on a healthy
       line whose ideal code sits near a threshold, because the early strobe
       sees the line a little higher.
     - moderate
     - The lane bench checks, in each input order, the code below that
       order's threshold and the code one step above it on the early strobe.
       The pull-down side still flags the healthy long line at tt, because
       the oneshot's early tap comes too early. Open.
     - lane_long calibration prints no_plateau at every corner; the early
       tap is listed in signoff/pending.
   * - 3
     - Nothing ties the strobe to the test edge through the serializer, so a
       slice whose one-shot fires on the wrong ckq edge can still pass every
       row.
     - serious
     - The lane's calibration now launches every test edge through
       serializer8 on transistors. cal_arm is timed by the bench from the
       serializer's latency; the arm marker through matching latch stages
       belongs to the logic and is not built.
     - lane_long calibration at every corner; the arm marker is listed in
       signoff/pending.
   * - 4
     - Gate training cannot see the preamble, so in a noiseless simulation it
       can open the gate on an idle DQS and still pass.
     - serious
     - Not built yet. Gate training must search with vref_dqs between the
       driven-low and idle levels, use 12-cycle preambles and postambles,
       and take the middle of the three passing cycles.
     - Listed in signoff/pending for the logic.
   * - 5
     - A two-word read FIFO leaves a word valid for about 4.5 ns against reads
       every 4 ns, so some DQS phases leave about 0.25 ns of margin.
     - moderate
     - Holds for the first cut: the FIFO block deck reads word 0 correctly
       from 4.25 to 8.65 ns after the first DQS edge at tt, a window of
       4.4 ns. A four-word FIFO with a 2-bit read_word is not built.
     - read_fifo block deck; listed in signoff/pending.
