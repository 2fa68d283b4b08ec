.subckt dqs_receiver pad vref gate ibias out level gate_held vdd vss

* BIAS
* ibias sets both tails. A self-biased complementary pair was used before, but at ss, -40 C and
* 1.14 V its nmos and pmos thresholds take almost the whole supply, so it ran on about 5 uA a
* side and passed no edge with the tap 70 mV below the long channel's swing centre.
XN4 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 100 uA, long for mirror accuracy

* INPUT PAIR
* nmos pair with a current tail and rppd loads. Its DC gain is set by rppd and stays near its
* gain at 1 GHz, and its output is differential, so a tap well off the swing centre moves the
* crossing point and not the stage's operating point.
XN1 o1p pad tail1 vss sg13_lv_nmos w=3u l=0.13u ng=1 m=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wide for a low gate-source voltage at ss, -40 C
XN2 o1r vref tail1 vss sg13_lv_nmos w=3u l=0.13u ng=1 m=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ matches XN1
XN3 tail1 ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 150 uA, 1.5x XN4
XR1 vdd o1p vss rppd w=0.5u l=12u b=0 $ 6.4 kohm, about 0.5 V drop at 75 uA
XR2 vdd o1r vss rppd w=0.5u l=12u b=0 $ matches XR1

* SECOND STAGE
* nmos pair with a pmos mirror, to a single-ended full swing
XN11 mirror o1r tail2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small, the input pair's load
XN12 x o1p tail2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XN11
XN13 tail2 ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 200 uA, enough for x to fall within the sine's short high time at a low tap
XP11 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small, for a fast mirror pole
XP12 x mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XP11

* FULL SWING
XN5 dqsb x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ trip set high with XP5
XP5 dqsb x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 4x XN5, trims the duty cycle with XN7

* LEVEL
* Taken before the gate, so the logic can read the idle pad with the gate closed.
XN9 level dqsb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest devices, off the DQS path
XP9 level dqsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XN9

* HOLD
* The logic drops its gate while DQS still toggles, and the gate is held open until the
* receiver has seen DQS low for longer than any low phase of the burst: held = gate OR (held
* AND (recent1 OR recent3)). recent1 follows DQS at once on its rising edge and recent3 follows
* its falling edge late. Each of the two slow stages discharges a gate load through rppd, so
* the hold spreads with rppd and not with the current of a starved MOS, which spread it 2.1 to
* 1 from slow to fast. Their other edge is fast, so each high phase of DQS resets the chain and
* the hold is timed from the last fall. An inverter after each slow node keeps the slow ramp
* away from the next stage and the gate.
XN21 hold_a1 dqsb hold_r1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on dqsb, small against XR21
XR21 hold_r1 vss vss rppd w=0.5u l=30u b=0 $ about 16 kohm, half the hold
XP21 hold_a1 dqsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast reset, small load on dqsb
XC21 vss hold_a1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate load of the slow stage
XN22 hold_b1 hold_a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, the slow node's only load
XP22 hold_b1 hold_a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XN22
XN23 hold_a2 hold_b1 hold_r2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN21
XR23 hold_r2 vss vss rppd w=0.5u l=30u b=0 $ as XR21
XP23 hold_a2 hold_b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast reset
XC23 vss hold_a2 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XC21
XN24 hold_b2 hold_a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XN22
XP24 hold_b2 hold_a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XN22
XN25 recent3 hold_b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit inverter
XP25 recent3 hold_b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN25
XN26 recent1 hold_b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XN25
XP26 recent1 hold_b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN25

* GATE
* heldb = NOT (gate OR (held AND (recent1 OR recent3))), a static gate with no ratioed fight.
* It changes only while DQS is low: it rises with the logic's gate in the low preamble and
* falls once DQS has stayed low for the hold. If the gate fell while DQS is high, out would fall
* at once and the last pulse would be cut short.
XN31 heldb gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, off the DQS path
XN32 heldb held hold_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked, 2x XN31
XN33 hold_n recent1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN32
XN34 hold_n recent3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN32
XP31 hold_p gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked, drives XP7's gate
XP32 heldb held hold_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XP31
XP33 hold_q recent1 hold_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XP31
XP34 heldb recent3 hold_q vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XP31
XN35 held heldb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ feedback only
XP35 held heldb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN35
XN36 gate_held heldb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the route to the read FIFO
XP36 gate_held heldb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XN36

* OUTPUT
XN7 out dqsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets the falling edge, duty-cycle trim with XP5
XN8 out heldb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds out low while the gate is closed
XP7 stack heldb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ static while the gate is open, wide so that the stack costs little
XP8 out dqsb stack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ next to out, so stack stays charged

.ends dqs_receiver
