* Behavioural stand-in for the lane testbench: slicer
.subckt slicer inp vref clk q qb vdd vss
.model pass sw vt=0 vh=0.01 ron=200 roff=1e12

* INPUT LOADS
Cinp inp vss 3f
Cvref vref vss 3f
Cclk clk vss 5f

* CLOCK PHASES
* The sampler holds from 0.45 vdd on the rising clk and the hold stage opens
* at 0.55 vdd, so the two never conduct together.
Blow low vss v = 0.45*v(vdd,vss) - v(clk,vss)
Bhigh high vss v = v(clk,vss) - 0.55*v(vdd,vss)

* SAMPLE AND HOLD
* A 0.05 mV offset makes a zero input decide 0.
Bsign sign vss v = 0.5+0.5*tanh((v(inp,vref)-0.05m)/0.5m)
Ssample sign sample low vss pass
Csample sample vss 5f
Bregen regen vss v = 0.5+0.5*tanh((v(sample,vss)-0.5)/0.02)
Shold regen held high vss pass
Chold held vss 5f

* EDGE AND DELAY
* Two 23 ps poles and a 111 ps line give 150 ps from clk to q.
* The line relaxes its breakpoint control (rel, abs), as many ideal lines in
* one deck otherwise stall ngspice in breakpoints.
Bq q_raw vss v = 0.5+0.5*tanh((v(held,vss)-0.5)/0.02)
Rq1 q_raw q1 1k
Cq1 q1 vss 23f
Eq2 q2 vss q1 vss 1
Rq2 q2 q3 1k
Cq2 q3 vss 23f
Eq_launch q_launch vss q3 vss 1
Tq q_launch vss q_late vss z0=1k td=111p rel=10 abs=10
Rq_end q_late vss 1k

* OUTPUTS
Bq_out q vss v = v(vdd,vss)*v(q_late,vss)
Bqb_out qb vss v = v(vdd,vss)*(1-v(q_late,vss))
.ends slicer
