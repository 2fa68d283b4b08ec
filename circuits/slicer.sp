.subckt slicer inp vref clk q qb vdd vss

* STRONGARM CORE
* The input pair sits at the terminated level near VDD/2, which at ss, -40 C and 1.14 V is only about
* 40 mV above its threshold. Its sources therefore go to a boosted node (sink) that is kicked below
* ground at each evaluation, see BOOST.
* tail switch, one 4u finger is enough once its source is driven below ground
XMT tail clk sink vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input pair, two 4u fingers each, for offset; wider only adds kickback and load on p and n
XM1 p inp tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
XM2 n vref tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
* nmos half of the latch, a quarter of the input width so it does not load p and n
XM3 outn outp p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 outp outn n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pmos half of the latch, small because its drains load the outputs in the common-mode discharge
XM5 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PRECHARGE AND EQUALIZE
* small output precharge to limit clock feedthrough, 500 ps of precharge is ample
XM7 outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM8 outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Internal nodes are precharged too, so that the last decision leaves no millivolts on them.
XM9 p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM10 n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* The equalizers remove the millivolts left by the last decision, which otherwise act as hysteresis.
XM11 outp clk outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM12 p clk n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BOOST
* While clk is low, kick is high and XMR holds sink at ground, so XCB charges to VDD. When clk rises,
* kick falls and takes sink 0.3 to 0.4 V below ground, which raises the input pair's gate drive by as
* much and speeds the common-mode discharge about fourfold at ss and -40 C. XMR's gate is then at
* ground, so it also clamps sink at about one threshold below ground. The pn junctions on sink, tail,
* p and n are forward biased by at most 0.4 V and carry no current of note.
* kick inverter, nmos sized to pull XCB down within about 60 ps at slow
XMKN kick clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=2
* pmos wide enough that kick is back at VDD within the 500 ps of precharge
XMKP kick clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* sink reset, 4u so that sink is back at ground within a 250 ps precharge. The fall slicer
* evaluates for as long as the DQS rests, and its first precharge is the first preamble pulse,
* which the long channel narrows to under 400 ps. With a 2u reset and sink left floating through
* the rest, the first decision took 170 to 600 ps at slow.
XMR sink kick vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* sink hold, a weak always-on nmos that keeps sink near ground through a long evaluation instead
* of letting it drift up to the input pair's source level, and gives sink a DC path for the
* operating point. Long and narrow so that it takes little of the kick.
XMH sink vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* about 100 fF, large against the 25 fF or so on sink and tail, so that most of the kick reaches
* them and the evaluation's own charge moves sink little
XCB kick sink cap_cmim w=8.1u l=8.1u

* OUTPUT BUFFERS
* The latch is not hung directly on outp and outn, because its state-dependent Miller load gave more than 10 mV of hysteresis.
* identical inverters, pmos wide so they trip early on a falling output
XM13 setn outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM14 setn outn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM15 setp outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM16 setp outp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* SET RESET LATCH
* A one sets qb low and q follows through its inverter, a zero pulls q low directly.
* The qb keeper is weak so that the set device wins early, the q inverter strong for the rising q,
* and the reset device wide enough to overcome it.
XM17 qb setn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM18 q setp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* q inverter, 3u pmos for the rising q into about 10 fF of route and next-stage input
XM19 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM20 q qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* qb keeper
XM21 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM22 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends slicer
