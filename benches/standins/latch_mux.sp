* Behavioural stand-in for the lane testbench: latch_mux
.subckt latch_mux d0 d1 clk q vdd vss
.model pass sw vt=0 vh=0.01 ron=200 roff=1e12
.func level(x) {0.5+0.5*tanh((x-0.5*v(vdd,vss))/0.03)}

* INPUT LOADS
Cd0 d0 vss 2f
Cd1 d1 vss 2f
Cclk clk vss 4f

* CLOCK PHASES
* The clk-high latches close at 0.6 vdd and the clk-low latch opens at 0.4 vdd,
* so the two latches on the d1 path never conduct together.
Bhigh high vss v = v(clk,vss) - 0.6*v(vdd,vss)
Blow low vss v = 0.4*v(vdd,vss) - v(clk,vss)

* LATCHES
Bd0 in0 vss v = level(v(d0,vss))
Bd1 in1 vss v = level(v(d1,vss))
S0 in0 held0 high vss pass
C0 held0 vss 5f
S1 in1 held1 high vss pass
C1 held1 vss 5f
Bpass pass1 vss v = 0.5+0.5*tanh((v(held1,vss)-0.5)/0.03)
S2 pass1 held2 low vss pass
C2 held2 vss 5f

* OUTPUT MUX
Bclk clk_level vss v = level(v(clk,vss))
Bmux mux vss v = v(vdd,vss)*(v(held0,vss) + (v(held2,vss)-v(held0,vss))*v(clk_level,vss))

* EDGE AND DELAY
* Two 23 ps poles give a 50 ps edge and 39 ps of delay, the line adds the rest
* of the 100 ps clock-to-out. The line relaxes its breakpoint control (rel,
* abs), as many ideal lines in one deck otherwise stall ngspice in
* breakpoints.
Redge1 mux edge1 1k
Cedge1 edge1 vss 23f
Eedge edge2 vss edge1 vss 1
Redge2 edge2 edge3 1k
Cedge2 edge3 vss 23f
Elaunch launch vss edge3 vss 1
Tdelay launch vss late vss z0=1k td=61p rel=10 abs=10
Rend late vss 1k
Eq q vss late vss 1
.ends latch_mux
