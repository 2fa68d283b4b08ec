.subckt serializer8 w0 w1 w2 w3 w4 w5 w6 w7 ck4 ck2 ck ckb q post1 post2 vdd vss

* 250 MHZ STAGE
* Each cell pairs word bits four apart (w0 with w4), so that the later stages send w0 to w7 in order.
X4A w0 w4 ck4 s4a vdd vss latch_mux
X4B w1 w5 ck4 s4b vdd vss latch_mux
X4C w2 w6 ck4 s4c vdd vss latch_mux
X4D w3 w7 ck4 s4d vdd vss latch_mux

* 500 MHZ STAGE
X2A s4a s4c ck2 s2a vdd vss latch_mux
X2B s4b s4d ck2 s2b vdd vss latch_mux

* 1 GHZ STAGE
X1A s2a s2b ck q vdd vss latch_mux

* DE-EMPHASIS TAPS
* post1 and post2 carry the complement of the bit sent one and two UI earlier. A cell with its
* inputs tied to 1 and 0 and the data on its clock pin is an inverter, and a cell with both
* inputs joined is a flip-flop. The tap cells run on ckb, which samples the inverted pairs at
* the ck rising edge, about 250 ps before they change, and keeps their load off ck, so that
* q leaves as early as it does without the taps.
XIA vdd vss s2a s2a_b vdd vss latch_mux
XIB vdd vss s2b s2b_b vdd vss latch_mux
XDB s2b_b s2b_b ckb s2b_bd vdd vss latch_mux
X1P s2a_b s2b_b ckb post1 vdd vss latch_mux
X1Q s2b_bd s2a_b ckb post2 vdd vss latch_mux

* TAP LOAD BALANCE
* X1A drives the whole driver input (about 60 fF of predriver gates), X1P and X1Q one tap
* predriver each. The clock pin of a spare cell adds about 50 fF of gate on each tap, so
* that the taps leave with q.
XBP vss vss post1 post1_spare vdd vss latch_mux
XBQ vss vss post2 post2_spare vdd vss latch_mux

* WIRE LOADS
* About 0.2 fF/um of routing: 15 um between cells, 30 um along the ck4 row.
C4A s4a vss 3f
C4B s4b vss 3f
C4C s4c vss 3f
C4D s4d vss 3f
C2A s2a vss 5f
C2B s2b vss 5f
CIA s2a_b vss 3f
CIB s2b_b vss 3f
CDB s2b_bd vss 3f
CK4 ck4 vss 6f
CK2 ck2 vss 4f
CK1 ck vss 2f
CKB ckb vss 4f
.ends
