.subckt slicer inp vref clk q qb vdd vss

* STRONGARM CORE
* tail switch, 780 ohm um at 0.1 V from inverter_delay_tt.txt gives about 50 ohm, under 25 mV drop at 0.5 mA
XMT tail clk vss vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* input pair near gm/ID 10 at 0.13u and VGS 0.6 V from sg13_lv_nmos_gmid_tt.txt, about 250 uA a side; wider adds kickback on the pad
XM1 p inp tail vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2 n vref tail vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
* nmos half of the latch, half the input width so it does not load p and n
XM3 outn outp p vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4 outp outn n vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* pmos half of the latch, wider gave no speed at a balance point near 0.57 V
XM5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PRECHARGE AND EQUALIZE
* small output precharge to limit clock feedthrough, 500 ps of precharge is ample
XM7 outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM8 outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* internal nodes carry the input drain capacitance
XM9 p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM10 n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The equalizers remove the millivolts left by the last decision, which otherwise act as hysteresis.
XM11 outp clk outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM12 p clk n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT BUFFERS
* The latch is not hung directly on outp and outn, because its state-dependent Miller load gave more than 10 mV of hysteresis.
* identical inverters, pmos wide so they trip early on a falling output
XM13 setn outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM14 setn outn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM15 setp outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM16 setp outp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* SET RESET LATCH
* set and reset pull-downs, twice the keeper pmos so they win the ratio at the slow corner
XM17 qb setn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM18 q setp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* keeper inverters, pmos sized to drive about 5 fF of next-stage input
XM19 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM20 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM21 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM22 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends slicer
