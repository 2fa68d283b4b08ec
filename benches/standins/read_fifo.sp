* Behavioural stand-in for the lane testbench: read_fifo
.subckt read_fifo rise fall clk gate fifo_reset ck4 read_word r0 r1 r2 r3 r4 r5 r6 r7 vdd vss
.func level(x) {0.5+0.5*tanh((x-0.5*v(vdd,vss))/0.03)}

* FLIP-FLOP
* Levels inside the fifo run from 0 to 1 V above vss. Master and slave each
* conduct while their phase input is positive. Enable low recirculates the
* held state, and clear positive resets it.
.subckt flop d enable clear master_open slave_open q vss
.model pass sw vt=0 vh=0.01 ron=200 roff=1e12
Bnext next vss v = (0.5-0.5*tanh(v(clear,vss)/0.03))
+ *(v(enable,vss)*v(d,vss) + (1-v(enable,vss))*v(slave,vss))
Smaster next master master_open vss pass
Cmaster master vss 5f
Ebuffer buffer vss master vss 1
Sslave buffer slave slave_open vss pass
Cslave slave vss 5f
Sclear slave vss clear vss pass
Eq q vss slave vss 1
.ends flop

* LATCH
* Transparent while open is positive.
.subckt latch d open q vss
.model pass sw vt=0 vh=0.01 ron=200 roff=1e12
Shold d held open vss pass
Chold held vss 5f
Eq q vss held vss 1
.ends latch

* INPUT LOADS
Crise rise vss 5f
Cfall fall vss 5f
Cclk clk vss 20f
Cgate gate vss 3f
Cfifo_reset fifo_reset vss 3f
Cck4 ck4 vss 10f
Cread_word read_word vss 5f

* LEVELS
Brise rise_level vss v = level(v(rise,vss))
Bfall fall_level vss v = level(v(fall,vss))
Bone one vss v = 1

* CLOCK PHASES
* A stage that samples on an edge stops at 0.45 vdd on a rising and 0.55 vdd
* on a falling clock, and the stage after it starts at the other level.
Bclk_low clk_low vss v = 0.45*v(vdd,vss) - v(clk,vss)
Bclk_high clk_high vss v = v(clk,vss) - 0.55*v(vdd,vss)
Bck4_low ck4_low vss v = 0.45*v(vdd,vss) - v(ck4,vss)
Bck4_high ck4_high vss v = v(ck4,vss) - 0.55*v(vdd,vss)

* RESET
Bclear clear vss v = 0.5 - level(v(gate,vss))*(1-level(v(fifo_reset,vss)))
Bnever never vss v = -0.5

* RING COUNTER
* One-hot over eight DQS cycles, all clear in reset. The first clk rise after
* reset sets p0, which is fed by the NOR of p0 to p6.
Bstart start vss v = (1-v(p0,vss))*(1-v(p1,vss))*(1-v(p2,vss))*(1-v(p3,vss))
+ *(1-v(p4,vss))*(1-v(p5,vss))*(1-v(p6,vss))
Xp0 start one clear clk_low clk_high p0 vss flop
Xp1 p0 one clear clk_low clk_high p1 vss flop
Xp2 p1 one clear clk_low clk_high p2 vss flop
Xp3 p2 one clear clk_low clk_high p3 vss flop
Xp4 p3 one clear clk_low clk_high p4 vss flop
Xp5 p4 one clear clk_low clk_high p5 vss flop
Xp6 p5 one clear clk_low clk_high p6 vss flop
Xp7 p6 one clear clk_low clk_high p7 vss flop

* RISE WORDS
* Entry k takes the rise slicer at the clk fall of cycle k, half a cycle after
* the slicer updated.
Xrise0 rise_level p0 never clk_high clk_low rise0 vss flop
Xrise1 rise_level p1 never clk_high clk_low rise1 vss flop
Xrise2 rise_level p2 never clk_high clk_low rise2 vss flop
Xrise3 rise_level p3 never clk_high clk_low rise3 vss flop
Xrise4 rise_level p4 never clk_high clk_low rise4 vss flop
Xrise5 rise_level p5 never clk_high clk_low rise5 vss flop
Xrise6 rise_level p6 never clk_high clk_low rise6 vss flop
Xrise7 rise_level p7 never clk_high clk_low rise7 vss flop

* FALL WORDS
* Entry k follows the fall slicer from the clk fall of cycle k to the next clk
* rise. Latches are used because the last fall bit of a burst has no later
* clk rise. That entry closes when the counter is reset, so the gate must stay
* open until the fall slicer has updated after the last DQS edge.
Bopen0 open0 vss v = v(p0,vss)*(1-level(v(clk,vss))) - 0.5
Xfall0 fall_level open0 fall0 vss latch
Bopen1 open1 vss v = v(p1,vss)*(1-level(v(clk,vss))) - 0.5
Xfall1 fall_level open1 fall1 vss latch
Bopen2 open2 vss v = v(p2,vss)*(1-level(v(clk,vss))) - 0.5
Xfall2 fall_level open2 fall2 vss latch
Bopen3 open3 vss v = v(p3,vss)*(1-level(v(clk,vss))) - 0.5
Xfall3 fall_level open3 fall3 vss latch
Bopen4 open4 vss v = v(p4,vss)*(1-level(v(clk,vss))) - 0.5
Xfall4 fall_level open4 fall4 vss latch
Bopen5 open5 vss v = v(p5,vss)*(1-level(v(clk,vss))) - 0.5
Xfall5 fall_level open5 fall5 vss latch
Bopen6 open6 vss v = v(p6,vss)*(1-level(v(clk,vss))) - 0.5
Xfall6 fall_level open6 fall6 vss latch
Bopen7 open7 vss v = v(p7,vss)*(1-level(v(clk,vss))) - 0.5
Xfall7 fall_level open7 fall7 vss latch

* READ MUX
Bword word vss v = level(v(read_word,vss))
Bmux0 mux0 vss v = (1-v(word,vss))*v(rise0,vss) + v(word,vss)*v(rise4,vss)
Bmux1 mux1 vss v = (1-v(word,vss))*v(fall0,vss) + v(word,vss)*v(fall4,vss)
Bmux2 mux2 vss v = (1-v(word,vss))*v(rise1,vss) + v(word,vss)*v(rise5,vss)
Bmux3 mux3 vss v = (1-v(word,vss))*v(fall1,vss) + v(word,vss)*v(fall5,vss)
Bmux4 mux4 vss v = (1-v(word,vss))*v(rise2,vss) + v(word,vss)*v(rise6,vss)
Bmux5 mux5 vss v = (1-v(word,vss))*v(fall2,vss) + v(word,vss)*v(fall6,vss)
Bmux6 mux6 vss v = (1-v(word,vss))*v(rise3,vss) + v(word,vss)*v(rise7,vss)
Bmux7 mux7 vss v = (1-v(word,vss))*v(fall3,vss) + v(word,vss)*v(fall7,vss)

* RETIMING
Xr0 mux0 one never ck4_low ck4_high held0 vss flop
Xr1 mux1 one never ck4_low ck4_high held1 vss flop
Xr2 mux2 one never ck4_low ck4_high held2 vss flop
Xr3 mux3 one never ck4_low ck4_high held3 vss flop
Xr4 mux4 one never ck4_low ck4_high held4 vss flop
Xr5 mux5 one never ck4_low ck4_high held5 vss flop
Xr6 mux6 one never ck4_low ck4_high held6 vss flop
Xr7 mux7 one never ck4_low ck4_high held7 vss flop

* OUTPUTS
* Two 23 ps poles give a 50 ps edge and 40 ps from ck4 to r.
Bq0 q0_raw vss v = v(vdd,vss)*(0.5+0.5*tanh((v(held0,vss)-0.5)/0.02))
R0a q0_raw q0a 1k
C0a q0a vss 23f
E0b q0b vss q0a vss 1
R0b q0b q0c 1k
C0b q0c vss 23f
E0 r0 vss q0c vss 1
Bq1 q1_raw vss v = v(vdd,vss)*(0.5+0.5*tanh((v(held1,vss)-0.5)/0.02))
R1a q1_raw q1a 1k
C1a q1a vss 23f
E1b q1b vss q1a vss 1
R1b q1b q1c 1k
C1b q1c vss 23f
E1 r1 vss q1c vss 1
Bq2 q2_raw vss v = v(vdd,vss)*(0.5+0.5*tanh((v(held2,vss)-0.5)/0.02))
R2a q2_raw q2a 1k
C2a q2a vss 23f
E2b q2b vss q2a vss 1
R2b q2b q2c 1k
C2b q2c vss 23f
E2 r2 vss q2c vss 1
Bq3 q3_raw vss v = v(vdd,vss)*(0.5+0.5*tanh((v(held3,vss)-0.5)/0.02))
R3a q3_raw q3a 1k
C3a q3a vss 23f
E3b q3b vss q3a vss 1
R3b q3b q3c 1k
C3b q3c vss 23f
E3 r3 vss q3c vss 1
Bq4 q4_raw vss v = v(vdd,vss)*(0.5+0.5*tanh((v(held4,vss)-0.5)/0.02))
R4a q4_raw q4a 1k
C4a q4a vss 23f
E4b q4b vss q4a vss 1
R4b q4b q4c 1k
C4b q4c vss 23f
E4 r4 vss q4c vss 1
Bq5 q5_raw vss v = v(vdd,vss)*(0.5+0.5*tanh((v(held5,vss)-0.5)/0.02))
R5a q5_raw q5a 1k
C5a q5a vss 23f
E5b q5b vss q5a vss 1
R5b q5b q5c 1k
C5b q5c vss 23f
E5 r5 vss q5c vss 1
Bq6 q6_raw vss v = v(vdd,vss)*(0.5+0.5*tanh((v(held6,vss)-0.5)/0.02))
R6a q6_raw q6a 1k
C6a q6a vss 23f
E6b q6b vss q6a vss 1
R6b q6b q6c 1k
C6b q6c vss 23f
E6 r6 vss q6c vss 1
Bq7 q7_raw vss v = v(vdd,vss)*(0.5+0.5*tanh((v(held7,vss)-0.5)/0.02))
R7a q7_raw q7a 1k
C7a q7a vss 23f
E7b q7b vss q7a vss 1
R7b q7b q7c 1k
C7b q7c vss 23f
E7 r7 vss q7c vss 1
.ends read_fifo
