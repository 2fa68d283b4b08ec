Write eye on the long channel
=============================

The write eye at the last DRAM pin of the long channel was 240 mV high at the
slow corner against the specification's 300 mV (313 mV at tt, 337 mV at fast).
We traced it to the channel, not to the driver's edge, and added a write mode
with two post-cursor de-emphasis taps. The slow eye is now 408 mV.

Cause
-----

The pulse response was taken at dq_dram4 with the transistor serializer and
driver at the calibrated code of each corner (6 at tt, 8 at slow, both with
the half bit) through ``chan_long``, with ``benches/blocks/write_pulse.sp``.
The cursors of an isolated one, one UI apart from its peak, are:

===========  ====  ====  ===  ===  ===  ===  ===  ===
Corner       -1    0     1    2    3    4    5    6
===========  ====  ====  ===  ===  ===  ===  ===  ===
tt (mV)      72    730   28   72   52   43   26   15
slow (mV)    59    664   16   64   47   38   22   12
===========  ====  ====  ===  ===  ===  ===  ===  ===

The far end reaches only 68% of its swing at the delay of the isolated one's
peak at slow (70% at tt) and then creeps up over about 5 ns. The largest
post-cursors sit at 2 to 4 UI, where the four 1.2 pF loads return their
charge, and the first one is small. In the lane's PRBS the worst one is the
first one after the 22 zeros ahead of the sequence (675 mV against the 570 mV
threshold at slow) and the worst zero follows a run of five ones (434 mV).

The driver's edge is not the cause. At slow the leg gate edges are 58 to
77 ps (20 to 80%) and the pad edge 37 to 46 ps, against a far-end edge of
198 ps (20 to 50%) at both tt and slow. The far-end step responses of the two
corners, normalised to their swings, agree within 1%. Slow loses its extra
margin to the 5% lower supply and to falling edges that arrive about 40 ps
after rising ones at the last pin (22 ps at tt), which narrows isolated zeros
by about 50 ps.

Taps
----

The eye with taps was first estimated on the slow run's own waveform v(t), as
(1 - a1 - a2) v(t) + a1 (vdd - v(t - UI)) + a2 (vdd - v(t - 2 UI)). This
reproduces the measured 240 mV with no tap. One tap at 1 UI reaches only
337 mV (a1 about 0.15), because it cannot reach the post-cursors at 2 to 4 UI.
Taps at 1 and 2 UI reach about 390 mV.

The two tap segments are carved out of the always-on leg, with weights 1.75
(post1) and 1.5 (post2) of its 6.83. Each comes as a pair of legs: a plain copy
that follows d while emphasis is low and a tap copy that follows the
complement of the bit sent one or two UI earlier while it is high. One copy of
each pair is always on, so the output resistance and the termination do not
depend on the mode (the small-signal resistance at VDD/2 moves by at most
1.6% between modes), and calibration, which runs in the normal mode, is
unchanged. Because the tap weights are fixed, they are a larger share of a
fast driver (code 4) than of a slow one (code 8).

The serializer makes post1 and post2 in 1 GHz cells like the data cell, on
ckb, an unused slice port. The cells sample the inverted 500 MHz pairs at the
ck rising edge, about 250 ps before the pairs change, so one flip-flop gives
the second tap, and ck drives the data cell alone. A spare cell's clock pin on
each tap stands for the load of the driver input, so the taps leave about
10 ps after dq_data in the lane (20 ps in write_tb, whose clocks enter through
100 ohm).

Results
-------

Lane write deck (17 words of PRBS7 after two words of zeros, 127 bits
compared), long channel, last DRAM pin, schematic. Codes 6, 8 and 4 with the
half bit at tt, slow and fast.

==========  ===========================  ===========  ==========  ==========  ======
Corner      Circuit and mode             Height (mV)  Width (UI)  Energy      Errors
                                                                  (pJ/bit)
==========  ===========================  ===========  ==========  ==========  ======
tt          first cut                    313          0.66        5.72        0
slow        first cut                    240          0.58        5.18        0
fast        first cut                    337          0.67        6.17        0
tt          taps built, emphasis low     314          0.66        6.22        0
slow        taps built, emphasis low     238          0.58        5.63        0
fast        taps built, emphasis low     338          0.67        6.73        0
tt          emphasis high                433          0.75        6.89        0
slow        emphasis high                408          0.76        6.15        0
fast        emphasis high                393          0.71        7.53        0
==========  ===========================  ===========  ==========  ==========  ======

The energy is that of the whole slice supply in the write deck. The tap cells
of the serializer switch in both modes and add 0.45 to 0.56 pJ/bit. Emphasis
adds 0.52 to 0.80 pJ/bit more, mostly the current through the tap and main
legs while they oppose each other on repeated bits into the unterminated bus,
so the normal mode stays the choice for the short channel.

The tap inverters are cells with the data on their clock pins, so each holds
its power-up state until its data has moved both ways. The first bits of the
first write after power-up can see wrong tap levels. The two taps together are
29% of the drive at code 4 with the half bit, so the main legs still set the
level. Calibration runs in the normal mode and moves the data long before the
first write.
