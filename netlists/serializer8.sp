.subckt serializer8 w0 w1 w2 w3 w4 w5 w6 w7 ck4 ck2 ck q vdd vss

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

* WIRE LOADS
* About 0.2 fF/um of routing: 15 um between cells, 30 um along the ck4 row.
C4A s4a vss 3f
C4B s4b vss 3f
C4C s4c vss 3f
C4D s4d vss 3f
C2A s2a vss 3f
C2B s2b vss 3f
CK4 ck4 vss 6f
CK2 ck2 vss 4f
CK1 ck vss 2f
.ends
