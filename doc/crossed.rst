Crossed corners
===============

The locked corners tie process, supply and temperature together: slow is ss with wcs
passives at 1.14 V and 125 C, fast is ff with bcs passives at 1.26 V and -40 C. The
specification's ranges also allow the crossings below, so we run each block's shortest
deck at them once, outside CI, with ``make crossed`` (``benches/crossed.sh``). These runs
are a record next to the locked corners and add no signoff row.

========= ========= ================ ====== ====== ==============================================
Crossing  MOS, dio  res, cap, hbt    VDD    Temp   Reason for supply and temperature
========= ========= ================ ====== ====== ==============================================
cold_slow ss        wcs              1.14 V -40 C  slow process at the cold end
hot_fast  ff        bcs              1.14 V 125 C  fast process, hot, at low supply
ss_bcs    ss        bcs              1.14 V 125 C  weakest MOS against the lowest rppd
ff_wcs    ff        wcs              1.26 V -40 C  fastest MOS against the largest rppd and cap_cmim
========= ========= ================ ====== ====== ==============================================

For ss_bcs we take the supply and temperature at which the MOS are weakest, because
that is where a MOS part of a path weighs most against its rppd and cap_cmim. The
driver leg's rppd share is lowest there, since the MOS on-resistance rises far more
from 27 C to 125 C than rppd does (tc1 of 170 ppm/K, under 2%). For ff_wcs we take the
end where the MOS are fastest, so MOS-timed paths run furthest ahead of RC-timed ones
(the half-supply reference and the Vref ladder against the comparator and selects).

Decks
-----

The script writes a corner header in the form of signoff's (the kit's corner sections,
``.temp`` and ``.param vdd``) and a ``.spiceinit`` with one thread and the kit's OSDI
models into one folder a crossing. It copies ``circuits/*.sp`` and ``netlists/*.sp``
there, because the block decks include ``corner.spice`` and their cells by bare name.
``benches/dqs_delay.sp`` gets ``.include corner.spice`` after its title and its
``circuits/`` includes made bare, as signoff would supply them. No deck is shortened.

=============== ========================================= ===============================================
Deck            File                                      Blocks judged
=============== ========================================= ===============================================
comparator      ``benches/blocks/comparator_tb.sp``       comparator, oneshot, vref_half
slicer          ``benches/blocks/slicer_tb.sp``           slicer
dqs_delay       ``benches/dqs_delay.sp``                  dqs_delay
write           ``benches/blocks/write_tb.sp``            latch_mux, predriver, serializer8 bit order
write_impedance ``benches/blocks/write_impedance.sp``     driver_leg
dqs_receiver    ``benches/blocks/dqs_receiver_tb.sp``     dqs_receiver
vref            ``benches/blocks/vref_tb.sp``             vref_ladder, vref_select
read_fifo       ``benches/blocks/read_fifo_tb.sp``        read_fifo at the committed phase (2 ns, latency 4)
=============== ========================================= ===============================================

The budgets are those of the block table in the architecture. The dqs_delay range and
step are both judged at every crossing, because a crossing lies outside the corners
that the table names. The slicer is judged on its 10 mV case (clock to q within
250 ps, no wrong decision). The runs go deck by deck, every crossing of a deck before
the next, with at most two ngspice runs at once. ``crossed.sh RUN_FOLDER DECK ...``
runs only the named decks.

The script prints every figure of every run, a verdict per deck and crossing, and the
CPU seconds. A run that ends with an ngspice error, a failed operating point, a missing
figure or an unguarded failed measure is an error, and its figures are not judged. It
exits with 1 when a run is in error, 2 when every run simulated but a budget was missed,
and 0 otherwise.

Results
-------

Run: ``make crossed`` on the schematic at the committed revision a42ce5c, 23.4 minutes
on the shared machine, 2,756 CPU s (46 CPU minutes) of ngspice. Exit status 1, with two
runs in error and eight runs missing a budget. F marks a missed budget, E a run that
failed to simulate.

============= ======================== ============ ============= ============= ============= =============
Block         Figure                   Budget       cold_slow     hot_fast      ss_bcs        ff_wcs
============= ======================== ============ ============= ============= ============= =============
comparator    decisions                >= 8         8             8             8             8
comparator    wrong_decisions          = 0          1 F           0             0             0
comparator    missing_events           = 0          0             0             0             0
comparator    decision_ns              <= 2.0       1.07          0.68          0.98          0.595
comparator    swing_at_strobe_mv       >= 20        -17.44 F      12.51 F       4.167 F       11.42 F
comparator    preamp_gain              >= 4         5.115         3.88 F        3.036 F       7.935
oneshot       strobe_delay_ps          200 to 300   285           270           285           265
oneshot       strobe_delay_fall_ps     200 to 300   290           280           290           270
oneshot       early_advance_ps         80 to 120    115           130 F         130 F         100
oneshot       early_advance_fall_ps    80 to 120    215 F         150 F         215 F         115
vref_half     vref_error_mv            abs < 1      -0.00053      -1.968 F      -0.07444      -0.00205
slicer        tcq_rise_10mv_ps         0 to 250     none F        186           339 F         172
slicer        tcq_fall_10mv_ps         0 to 250     none F        157           305 F         155
slicer        wrong_10mv               = 0          8 F           0             0             0
dqs_delay     failed_codes             = 0          E             0             0             0
dqs_delay     range_ps                 >= 500       E             717.1         1117          621.1
dqs_delay     max_step_ps              <= 25        E             13.07         19.96         11.4
dqs_delay     min_step_ps              > 0          E             9.206         14.77         7.737
latch_mux     tcq_max_ps               < 150        130.9         95.95         137.4         77.28
latch_mux     dcd_ps                   abs < 15     1.807         0.8528        1.787         0.5619
predriver     gate_edge_min_ps         >= 30        50.65         42.76         58.81         31.34
predriver     gate_edge_max_ps         <= 80        68.14         56.4          76.8          42.19
serializer8   wrong_bits               = 0          0             0             0             0
driver_leg    rppd_share_pu            >= 0.75      0.8012        0.815         0.7373 F      0.8746
driver_leg    rppd_share_pd            >= 0.75      0.8053        0.7519        0.7159 F      0.8514
dqs_receiver  delay_rise_ps            > 0          none F        208.6         358.4         191.2
dqs_receiver  delay_fall_ps            > 0          none F        200.8         349.5         195.9
dqs_receiver  dcd_ps                   abs < 20     none F        7.81          8.914         -4.708
dqs_receiver  closed_edges             = 0          0             0             0             0
dqs_receiver  open_edges               > 0          0 F           6             6             6
vref_ladder   tap_error_mv             < 3          0.0002824     0.2893        0.2435        0.001417
vref_select   settle_ns                <= 100       48.86         34.56         38.15         45.28
read_fifo     checked_bits             = 64         E             64            64            64
read_fifo     wrong_bits               = 0          E             0             0             0
read_fifo     word0_window_ns          >= 12        E             12.77         12.79         12.76
read_fifo     word1_window_ns          >= 12        E             12.76         12.79         12.77
read_fifo     word2_window_ns          >= 12        E             12.78         12.8          12.76
read_fifo     word3_window_ns          >= 12        E             12.78         12.8          12.77
============= ======================== ============ ============= ============= ============= =============

The write path, vref ladder and select pass at every crossing, and so do the oneshot's
strobe delays and the comparator's decision time.

CPU seconds a run: comparator 95 to 107, slicer 41 to 62, dqs_delay 187 to 249, write
190 to 279, write_impedance 29 to 49, dqs_receiver 2, vref 27 to 44, read_fifo 63 to 92.

Failures
--------

We list what failed and the cause where the runs show it. The mending belongs to each
block.

- dqs_receiver, cold_slow: the output never rises (no edge while the gate is open, so
  no delay and no duty cycle). At DC the amplifier still switches near 0.6 V, but in the
  1 GHz run its output only swings from 0.49 V to 1.13 V, and the full-swing inverter
  after it reaches 0.18 V at most. The amplifier's pull-down is too slow at ss, -40 C
  and 1.14 V. The swings come from a separate transient of the same deck at this
  crossing, outside ``make crossed``.
- slicer, cold_slow: no case toggles q within 450 ps, so every resolution time is
  missing and 7 or 8 of 15 decisions are wrong in every case, 100 mV included. In a
  separate run of the deck outside ``make crossed``, in the 100 mV case the first
  (positive) decision sets q 335 ps after the clock, and the following negative
  decision never pulls setp up, so q stays high.
- slicer, ss_bcs: 10 mV resolves in 339 ps (rise) and 305 ps (fall), against 250 ps.
- comparator, cold_slow: one wrong decision (falling edge, negative sign, swapped
  inputs), with the preamp output at the strobe 17 mV on the wrong side.
- comparator: the preamp swing at the strobe misses 20 mV at every crossing (4.2 to
  12.5 mV, and -17 mV at cold_slow), although the DC preamp swing with the pad held on
  the plateau is 15 to 40 mV. The preamp gain misses 4 at hot_fast (3.88) and ss_bcs
  (3.04).
- oneshot: the early tap comes 130 to 215 ps before the strobe at cold_slow, hot_fast
  and ss_bcs, against 80 to 120 ps. The falling-edge figure is the larger one every time.
- vref_half, hot_fast: 1.97 mV below VDD/2 with the comparator on it, against 1 mV.
- driver_leg, ss_bcs: rppd carries 73.7% (pull-up) and 71.6% (pull-down) of the leg at
  VDD/2, against 75%. The pull-down at hot_fast is close to the edge (75.2%).
- dqs_delay, cold_slow: the run failed to simulate. With ``.option noopiter
  gminsteps=0`` the deck leaves the operating point to source stepping, which fails at
  -40 C, and every code then reads NaN. The same deck with gmin stepping allowed found
  the operating point and gave a code-0 delay of 1179 ps (rising), so the failure is the
  deck's and the line's range and step at this crossing are not known.
- read_fifo, cold_slow: the run failed to simulate (gmin and source stepping both fail,
  timestep too small at node gate). Note that the deck still prints
  ``checked_bits = 64`` and ``wrong_bits = 0`` after the failed run, so the exit status
  of ngspice must be read before either figure.

What was not run: read_fifo at one phase only, as committed (the full phase sweep is
``make fifo-phase``). The dqs_delay block deck (``benches/blocks/dqs_delay_tb.sp``) is
longer than the signoff deck and was left out. Every deck in the list above ran at all
four crossings.

Comparator and oneshot after the strobe was armed from the data
----------------------------------------------------------------

The oneshot was then rebuilt to arm from the data, with its early tap from a replica on
ck and a current ramp, and the comparator deck was rewritten around it. Its new version
(``benches/blocks/comparator_tb.sp``) was run once at each crossing with the corner
headers of ``make crossed``, outside CI, on the schematic, one ngspice run at a time
(113 to 161 CPU s a run).

============= ======================== ============ ============= ============= ============= =============
Block         Figure                   Budget       cold_slow     hot_fast      ss_bcs        ff_wcs
============= ======================== ============ ============= ============= ============= =============
comparator    decisions                >= 8         7 F           8             8             8
comparator    wrong_decisions          = 0          2 F           0             0             0
comparator    missing_events           = 0          1 F           0             0             0
comparator    decision_ns              <= 2.0       1.03          0.67          0.94          0.58
comparator    swing_at_strobe_mv       >= 20        -102.7 F      8.11 F        3.66 F        15.6 F
comparator    preamp_gain              >= 4         5.11          3.88 F        3.04 F        7.93
oneshot       strobe_delay_ps          200 to 300   234           241           241           239
oneshot       strobe_delay_fall_ps     200 to 300   259           254           267           252
oneshot       early_advance_ps         80 to 120    53.5 F        132.5 F       105.5         105.5
oneshot       early_advance_fall_ps    80 to 120    49 F          132 F         109           98.5
vref_half     vref_error_mv            abs < 1      -0.00052      0.0142        0.0268        -0.00070
============= ======================== ============ ============= ============= ============= =============

The early tap now holds at ss_bcs and ff_wcs, where process and temperature cancel as
they do at the locked corners, and moves with temperature at the other two. Its ramp
current is copied from the comparator's bias diode, which runs in weak inversion at
about 0.3 V, so the copy runs about 25% low at cold_slow and 20% high at hot_fast. At
cold_slow the comparator now misses the decision of its first test edge at 8 ns and
makes two wrong ones (28 and 36 ns, falling edges), one more than before. Neither is
mended. The strobe delays stay inside 200 to 300 ps at every crossing.

DQS receiver after the tap-range repair
---------------------------------------

The receiver was rebuilt after it held the slicer clocks in the lane's slow read with its
tap 26 mV below the DQS swing's centre (doc/notes.rst, DQS receiver tap range). Its block
deck (``benches/blocks/dqs_receiver_tb.sp``, with the new tap-range case) was run at
cold_slow outside ``make crossed``, on the schematic. The full-swing pulse case now passes
there (413 and 415 ps, -1.8 ps of duty-cycle distortion), where the old receiver passed no
edge. On the long channel's 1 GHz swing it passes every edge with the tap from 30 mV below
to 40 mV above the centre, 9 of 10 edges with the tap 50 mV low and none with it 70 mV low,
so the new case ``low_tap_edges`` fails at cold_slow. At tt, slow and fast it passes from
90 mV below to 70 mV above. Not mended further.

After the slicer and DQS receiver repairs
-----------------------------------------

Run: ``benches/crossed.sh`` on revision 4cbf328 (schematic) for the slicer, dqs_delay,
write, write_impedance and dqs_receiver decks, 6,051 CPU s, two ngspice runs at once. The
run was stopped in the vref deck, so that the clean-clone CI run started beside it kept the
machine; the vref and read_fifo decks are therefore not in this record. The comparator deck
was not run again, because the comparator, oneshot and vref_half are those of the record
above. The read_fifo deck on the same read_fifo circuit, with KLU, passed at all four
crossings in a run of the DQS receiver's repair (64 bits checked, 0 wrong, every word window
12.76 to 12.80 ns), and the vref blocks have not changed since the first record.

============= ======================== ============ ============= ============= ============= =============
Block         Figure                   Budget       cold_slow     hot_fast      ss_bcs        ff_wcs
============= ======================== ============ ============= ============= ============= =============
slicer        tcq_rise_10mv_ps         0 to 250     194           159           213           118
slicer        tcq_fall_10mv_ps         0 to 250     160           128           178           100
slicer        wrong_10mv               = 0          0             0             0             0
dqs_delay     failed_codes             = 0          0             0             0             0
dqs_delay     range_ps                 >= 500       888.4         690.0         954.3         529.4
dqs_delay     max_step_ps              <= 25        22.06         16.08         22.53         12.47
dqs_delay     min_step_ps              > 0          6.94          6.53          7.98          4.52
latch_mux     tcq_max_ps               < 150        132.7         96.81         141.1         77.88
latch_mux     dcd_ps                   abs < 15     1.611         0.804         1.152         0.544
predriver     gate_edge_min_ps         >= 30        50.63         42.72         58.70         31.24
predriver     gate_edge_max_ps         <= 80        68.08         56.14         76.99         41.93
serializer8   wrong_bits               = 0          0             0             0             0
driver_leg    rppd_share_pu            >= 0.75      0.801         0.815         0.737 F       0.875
driver_leg    rppd_share_pd            >= 0.75      0.805         0.752         0.716 F       0.851
dqs_receiver  delay_rise_ps            > 0          224.6         177.0         235.4         154.3
dqs_receiver  delay_fall_ps            > 0          256.5         166.3         216.1         171.2
dqs_receiver  dcd_ps                   abs < 20     -31.9 F       10.7          19.3          -16.9
dqs_receiver  closed_edges             = 0          0             0             0             0
dqs_receiver  open_edges               > 0          6             6             6             6
dqs_receiver  tap 90 mV low, edges     = 10         10            10            10            10
============= ======================== ============ ============= ============= ============= =============

The slicer now resolves 10 mV within its budget at every crossing, with no wrong decision in
any case from 1 to 100 mV, and the DQS receiver passes the long channel's DQS with its tap
90 mV below the swing's centre everywhere. The untrained kickback case against a 1 kohm,
1 pF reference, printed only, makes 7 wrong decisions at ff_wcs, where it made none before:
the boosted slicer kicks back harder, and the Vref training takes it out with the offset.

What still fails at the crossings: the DQS receiver's duty cycle at cold_slow (-31.9 ps), the
driver leg's rppd share at ss_bcs, and the comparator and early tap of the record above.

After the review of the edges
-----------------------------

Run: ``bash benches/crossed.sh RUN comparator write write_impedance`` on the schematic at
revision 3ddc43e, two ngspice runs at once, 2,628 CPU s. The driver now makes the complement
of dq_emphasis itself, and the comparator deck judges vref_half with the pad at either rail as
well as on the plateau. The comparator, oneshot and vref_half are those of the record above,
with the early ramp's current copies 8% narrower (Design notes, calibration strobe). Exit
status 1: the comparator run at cold_slow is an error, because one test edge gets no decision.

============= ======================== ============ ============= ============= ============= =============
Block         Figure                   Budget       cold_slow     hot_fast      ss_bcs        ff_wcs
============= ======================== ============ ============= ============= ============= =============
comparator    decisions                >= 8         7 E           8             8             8
comparator    wrong_decisions          = 0          1 E           0             0             0
comparator    missing_events           = 0          1 E           0             0             0
comparator    decision_ns              <= 2.0       1.025         0.673         0.94          0.578
comparator    swing_at_strobe_mv       >= 20        -101.6 E      8.18 F        3.66 F        15.78 F
comparator    preamp_gain              >= 4         5.11          3.88 F        3.04 F        7.93
oneshot       strobe_delay_ps          200 to 300   234           241           241           239
oneshot       strobe_delay_fall_ps     200 to 300   260           255           266           252
oneshot       early_advance_ps         80 to 120    39.5 E        122.5 F       93.5          89.5
oneshot       early_advance_fall_ps    80 to 120    31 E          124 F         92            85.5
vref_half     vref_error_mv            abs < 1      -0.0005       -1.956 F      -0.074        -0.002
latch_mux     tcq_max_ps               < 150        132.7         96.8          141.1         77.9
predriver     gate_edge_max_ps         <= 80        68.1          56.1          77.0          41.9
serializer8   wrong_bits               = 0          0             0             0             0
driver_leg    rppd_share_pu            >= 0.75      0.801         0.815         0.737 F       0.875
driver_leg    rppd_share_pd            >= 0.75      0.805         0.752         0.716 F       0.851
============= ======================== ============ ============= ============= ============= =============

- The write path and the driver leg give the figures of the record above, so the inverter inside
  the driver changes nothing at the crossings.
- vref_half sits 1.96 mV below vdd/2 at hot_fast with the pad held at 0 and 1.85 mV above with it
  at vdd, and within 0.015 mV on the plateau. This is the difference between the two earlier
  comparator decks: the off swap gates leak between the pad at a rail and the reference at ff and
  125 C, and a calibration hold keeps the pad at a rail for 32 ns against vref_half's settling of
  about 20 ns.
- The early tap moved with the narrower current copies to 31 to 39.5 ps before the strobe at
  cold_slow and 122.5 to 124 ps at hot_fast, so its spread over the crossings grew.
- Two attempts at the comparator and the early tap were built on branches and not taken (Design
  notes, Comparator swap gates and vref_half for the crossed corners, and Oneshot bias and the
  plateau check), because the cal bench then disagreed with the model.

DQS receiver with the held gate
-------------------------------

Run: ``bash benches/crossed.sh RUN dqs_receiver`` on the schematic at revision 8d7249d, two
ngspice runs at once, 217 CPU s. The receiver holds the logic's gate open until DQS has stayed
low for its hold, and its block deck drops the gate inside the toggling and stops DQS as a read
does. Exit status 2: dcd_ps misses its budget at cold_slow and ss_bcs.

============= ======================== ============ ============= ============= ============= =============
Block         Figure                   Budget       cold_slow     hot_fast      ss_bcs        ff_wcs
============= ======================== ============ ============= ============= ============= =============
dqs_receiver  delay_rise_ps            > 0          232.0         182.3         243.3         158.4
dqs_receiver  delay_fall_ps            > 0          263.3         170.1         222.2         174.5
dqs_receiver  dcd_ps                   abs < 20     -31.2 F       12.3          21.1 F        -16.1
dqs_receiver  closed_edges             = 0          0             0             0             0
dqs_receiver  low/centre/high taps     = 10 each    10            10            10            10
dqs_receiver  hold_ps                  (none)       1661          1018          1344          1109
dqs_receiver  release_margin_ps        > 0          604           1340          962           1245
============= ======================== ============ ============= ============= ============= =============

- The held gate closes 1.02 to 1.66 ns after the last output fall, and at least 604 ps before the
  released pad's crossing of the tap (cold_slow), 2.2 ns after the last DQS fall.
- dcd_ps was -31.9, 10.7, 19.3 and -16.9 ps in the record above. ss_bcs moved from 19.3 to
  21.1 ps and now misses, most likely from the hold chain's load on dqsb. It was not trimmed.
