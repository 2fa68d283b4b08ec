.subckt dqs_receiver pad vref gate ibias out level vdd vss

* INPUT AMPLIFIER
* Complementary self-biased pair. The pad half drives amp and the vref half sets both tail
* gates, so the two edges pass through mirror-image nmos and pmos paths. A current tail from
* ibias was not used because its node follows the higher gate and slews back slowly when the
* pad falls, which moved the duty cycle by up to 75 ps between slow and fast.
XN1 amp pad ntail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ twice the first cut for bandwidth at slow
XN2 tailbias vref ntail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches XN1
XP1 amp pad ptail vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=2 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 3.3x XN1, ID/W 20.6 against 10.5 uA/um
XP2 tailbias vref ptail vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=2 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ matches XP1
XN3 ntail tailbias vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ tails wide, so the pairs keep their gate drive
XP3 ptail tailbias vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ at the low input level of the long channel

* Load amp against tailbias with a transmission gate, which carries no current at balance.
* It holds the DC gain near the gain at 1 GHz. Without it the DC gain is 16 against 3 at
* 1 GHz (slow), so a tap some tens of mV off the swing centre parks amp beyond the next
* stage's trip and the long channel's 1 GHz swing no longer crosses it.
XN10 amp vdd tailbias vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ DC gain 4.8 (slow) to 3.8 (fast), 3 dB at 1.4 GHz at slow
XP10 amp vss tailbias vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XN10

* SECOND STAGE
* The same amplifier on amp against tailbias, so its threshold is the first stage's balance
* point at every corner.
XN11 amp2 amp ntail2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, the first stage's load
XN12 tailbias2 tailbias ntail2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XN11
XP11 amp2 amp ptail2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 3x XN11
XP12 tailbias2 tailbias ptail2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches XP11
XN13 ntail2 tailbias2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ tail ratios as in the first stage
XP13 ptail2 tailbias2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=2 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ as XN13
XN14 amp2 vdd tailbias2 vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest width, DC gain about 2.5
XP14 amp2 vss tailbias2 vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XN14

* BIAS PIN
* The amplifier needs no reference current, so ibias only sinks into a diode.
* 100 uA at about 25 uA/um holds the pin near 0.6 V (sg13_lv_nmos_gmid_tt.txt)
XN4 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* FULL SWING
XN5 dqsb amp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ trip near the second stage's balance, kept small because amp2 has little drive
XP5 dqsb amp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN5

* LEVEL
* Taken before the gate, so the logic can read the idle pad with the gate closed.
XN9 level dqsb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest devices, every fF on dqsb narrows the tap range
XP9 level dqsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XN9

* GATE
* out is the NOR of dqsb and the inverted gate, one stage after dqsb instead of an inverter,
* NAND and inverter (80 ps less at slow). The gate must change only while DQS is low. If it
* falls while DQS is high, out falls at once and the last pulse is cut short.
XN6 gateb gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, off the DQS path
XP6 gateb gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN6

* OUTPUT
XN7 out dqsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sets the falling edge, duty cycle -8 ps at slow (-20 ps with 0.4u)
XN8 out gateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds out low while the gate is closed
XP7 stack gateb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ static while the gate is open, wide so that the stack costs little
XP8 out dqsb stack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ next to out, so stack stays charged. 2u loaded dqsb enough to lose the tap 90 mV low at slow

.ends dqs_receiver
