.subckt dqs_receiver pad vref gate ibias out vdd vss

* INPUT AMPLIFIER
* Complementary self-biased pair. The pad half drives amp and the vref half sets both tail
* gates, so the two edges pass through mirror-image nmos and pmos paths. A current tail from
* ibias was not used because its node follows the higher gate and slews back slowly when the
* pad falls, which moved the duty cycle by up to 75 ps between slow and fast.
* widths from a duty-cycle sweep over tt, slow and fast, kept small for the pad load
XN1 amp pad ntail vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN2 tailbias vref ntail vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* pmos pair over 3x the nmos pair, ID/W near 0.6 V at 0.13u is 20.6 against 10.5 uA/um
* (sg13_lv_nmos_gmid_tt.txt, sg13_lv_pmos_gmid_tt.txt)
XP1 amp pad ptail vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XP2 tailbias vref ptail vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XN3 ntail tailbias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP3 ptail tailbias vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* BIAS PIN
* The amplifier needs no reference current, so ibias only sinks into a diode.
* 100 uA at about 25 uA/um holds the pin near 0.6 V (sg13_lv_nmos_gmid_tt.txt)
XN4 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* FULL SWING
* a weak pmos sets the trip point a little low, which centres the duty cycle over corners
XN5 dqs amp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP5 dqs amp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* GATE
* Gate must change only while DQS is low. If it falls while DQS is high, out falls at
* once and the last pulse is cut short.
XN6 nand dqs stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN7 stack gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP6 nand dqs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP7 nand gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT
XN8 out nand vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP8 out nand vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends dqs_receiver
