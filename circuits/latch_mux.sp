.subckt latch_mux d0 d1 clk q vdd vss

* LATCH CLOCKS
* Minimum inverters, only the latch setup and hold depend on them
XMCA1 lb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCA2 lb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCB1 lt lb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCB2 lt lb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* MUX CLOCKS
* ckt passes an always-on transmission gate and ckb an inverter, so that both phases switch together.
* The inverter drives 25 um of mux clock gates, fanout about 2.5 (inverter_delay_tt.txt: 36 ps at fanout 2).
* The gate width was then trimmed in simulation until ckt and ckb cross within 4 ps.
XMCT1 clk vdd ckt vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMCT2 clk vss ckt vdd sg13_lv_pmos w=3u m=2 l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMCC1 ckb clk vss vss sg13_lv_nmos w=2.25u m=2 l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
XMCC2 ckb clk vdd vdd sg13_lv_pmos w=3u m=3 l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* LATCH ON D0, OPEN WHILE CLK HIGH
* Clocked input inverter 0.6/1.2 stacked, with half a period to settle, and a weak clocked keeper
XMLA1 lap d0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMLA2 x0 lb lap vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMLA3 x0 lt lan vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLA4 lan d0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLA5 y0 x0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLA6 y0 x0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLA7 lafp y0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMLA8 x0 lt lafp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMLA9 x0 lb lafn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLA10 lafn y0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LATCH ON D1, OPEN WHILE CLK HIGH
XMLB1 lbp d1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMLB2 x1 lb lbp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMLB3 x1 lt lbn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLB4 lbn d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLB5 y1 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLB6 y1 x1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLB7 lbfp y1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMLB8 x1 lt lbfp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMLB9 x1 lb lbfn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLB10 lbfn y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* RETIMING LATCH ON D1, OPEN WHILE CLK LOW
XMLC1 lcp y1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMLC2 x3 lt lcp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMLC3 x3 lb lcn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLC4 lcn y1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLC5 y3 x3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLC6 y3 x3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLC7 lcfp y3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMLC8 x3 lb lcfp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMLC9 x3 lt lcfn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLC10 lcfn y3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* MUX DATA BUFFERS
* Fanout about 5 into the mux, settled while the other input is selected
XMZ1 z0 y0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMZ2 z0 y0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMZ3 z3 y3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMZ4 z3 y3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* OUTPUT MUX
* Clocked inverters drive q directly, about 70 fF of predriver inputs and wire.
* Clock devices sit next to q so that the stack is already charged when the clock arrives.
* PMOS 18 um against NMOS 7 um gives equal q rise and fall.
XMX1 xap z0 vdd vdd sg13_lv_pmos w=3.6u m=5 l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
XMX2 q ckt xap vdd sg13_lv_pmos w=3.6u m=5 l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
XMX3 q ckb xan vss sg13_lv_nmos w=3.5u m=2 l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMX4 xan z0 vss vss sg13_lv_nmos w=3.5u m=2 l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMX5 xbp z3 vdd vdd sg13_lv_pmos w=3.6u m=5 l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
XMX6 q ckb xbp vdd sg13_lv_pmos w=3.6u m=5 l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
XMX7 q ckt xbn vss sg13_lv_nmos w=3.5u m=2 l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMX8 xbn z3 vss vss sg13_lv_nmos w=3.5u m=2 l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
.ends
