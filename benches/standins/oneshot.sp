* Behavioural stand-in for the lane testbench: oneshot
.subckt oneshot rep_q rep_pg rep_ng cal_edge arm early edge_b strobe vdd vss
.func level(x) {0.5+0.5*tanh((x-0.5*v(vdd,vss))/0.03)}
.func rising(x) {0.5+0.5*tanh((x-0.35*v(vdd,vss))/0.03)}
.func falling(x) {0.5-0.5*tanh((x-0.65*v(vdd,vss))/0.03)}

* INPUT LOADS
Crep_q rep_q vss 3f
Crep_pg rep_pg vss 3f
Crep_ng rep_ng vss 3f
Ccal_edge cal_edge vss 3f

* LEVELS
* The replica inputs trip at 0.35 vdd on a rising and 0.65 vdd on a falling
* trigger edge, as skewed gates would, to gain back some of the pulse delay.
Bq_rise q_rise vss v = rising(v(rep_q,vss))
Bq_fall q_fall vss v = falling(v(rep_q,vss))
Bpg_fall pg_fall vss v = falling(v(rep_pg,vss))
Bng_rise ng_rise vss v = rising(v(rep_ng,vss))
Bedge edge_level vss v = level(v(cal_edge,vss))
Bearly early_level vss v = level(v(early,vss))
Barm arm_level vss v = level(v(arm,vss))

* EDGE_B
Bedge_b edge_b_raw vss v = v(vdd,vss)*(1-v(edge_level,vss))
Re1 edge_b_raw e1 1k
Ce1 e1 vss 23f
Ee2 e2 vss e1 vss 1
Re2 e2 e3 1k
Ce2 e3 vss 23f
Eedge_b edge_b vss e3 vss 1

* TRIGGER
* High once the replica shows the test edge, low before it.
Btrigger trigger vss v = v(early_level,vss)*(v(edge_level,vss)*v(q_rise,vss)
+ + (1-v(edge_level,vss))*v(q_fall,vss))
+ + (1-v(early_level,vss))*(v(edge_level,vss)*v(pg_fall,vss)
+ + (1-v(edge_level,vss))*v(ng_rise,vss))

* ARMING
* Ready is set once the trigger has been seen low while armed, so a trigger
* already high at arm does not fire. Fired is set by the next trigger and holds
* until arm falls. Both flags settle with a 5 ps time constant.
Bready vss ready i = 1m*(v(arm_level,vss)*(1-v(trigger,vss))*(1-v(ready,vss))
+ - (1-v(arm_level,vss))*v(ready,vss))
Cready ready vss 5f
Bfired vss fired i = 1m*(v(arm_level,vss)*v(ready,vss)*v(trigger,vss)*(1-v(fired,vss))
+ - (1-v(arm_level,vss))*v(fired,vss))
Cfired fired vss 5f

* PULSE
* The pulse is fired and not fired delayed by 350 ps. Two 10 ps poles shape
* the output, so the strobe rises about 20 ps after the trigger. The line
* relaxes its breakpoint control (rel, abs), as many ideal lines in one deck
* otherwise stall ngspice in breakpoints.
Efired_launch fired_launch vss fired vss 1
Twidth fired_launch vss fired_late vss z0=1k td=350p rel=10 abs=10
Rwidth_end fired_late vss 1k
Bpulse pulse vss v = v(vdd,vss)*v(fired,vss)*(1-v(fired_late,vss))
Rs1 pulse s1 1k
Cs1 s1 vss 10f
Es2 s2 vss s1 vss 1
Rs2 s2 s3 1k
Cs2 s3 vss 10f
Estrobe strobe vss s3 vss 1
.ends oneshot
