* Behavioural stand-in for the lane testbench: dqs_delay
.subckt dqs_delay in c0 c1 c2 c3 c4 c5 out outb vdd vss
.func level(x) {0.5+0.5*tanh((x-0.5*v(vdd,vss))/0.03)}

* INPUT LOADS
Cin in vss 3f
Cc0 c0 vss 2f
Cc1 c1 vss 2f
Cc2 c2 vss 2f
Cc3 c3 vss 2f
Cc4 c4 vss 2f
Cc5 c5 vss 2f

* CODE
Bcode0 code0 vss v = level(v(c0,vss))
Bcode1 code1 vss v = level(v(c1,vss))
Bcode2 code2 vss v = level(v(c2,vss))
Bcode3 code3 vss v = level(v(c3,vss))
Bcode4 code4 vss v = level(v(c4,vss))
Bcode5 code5 vss v = level(v(c5,vss))

* INPUT EDGE
* Two 23 ps poles give a 50 ps edge and 39 ps of the 100 ps base delay, a
* 61 ps line the rest. Every line here relaxes its breakpoint control (rel
* and abs of 10), because dozens of ideal lines in one deck otherwise stall
* ngspice in breakpoints.
Bin in_raw vss v = level(v(in,vss))
Rin1 in_raw in1 1k
Cin1 in1 vss 23f
Ein2 in2 vss in1 vss 1
Rin2 in2 in3 1k
Cin2 in3 vss 23f
Elaunch launch vss in3 vss 1
Tbase launch vss stage0 vss z0=1k td=61p rel=10 abs=10
Rbase stage0 vss 1k

* TAP SECTIONS
* Section k adds 2^k x 11 ps while code bit k is high. A bit that changes
* during an edge blends the two paths.
Esend0 send0 vss stage0 vss 1
Tsection0 send0 vss late0 vss z0=1k td=11p rel=10 abs=10
Rsection0 late0 vss 1k
Bsection0 stage1 vss v = v(stage0,vss) + (v(late0,vss)-v(stage0,vss))*v(code0,vss)

Esend1 send1 vss stage1 vss 1
Tsection1 send1 vss late1 vss z0=1k td=22p rel=10 abs=10
Rsection1 late1 vss 1k
Bsection1 stage2 vss v = v(stage1,vss) + (v(late1,vss)-v(stage1,vss))*v(code1,vss)

Esend2 send2 vss stage2 vss 1
Tsection2 send2 vss late2 vss z0=1k td=44p rel=10 abs=10
Rsection2 late2 vss 1k
Bsection2 stage3 vss v = v(stage2,vss) + (v(late2,vss)-v(stage2,vss))*v(code2,vss)

Esend3 send3 vss stage3 vss 1
Tsection3 send3 vss late3 vss z0=1k td=88p rel=10 abs=10
Rsection3 late3 vss 1k
Bsection3 stage4 vss v = v(stage3,vss) + (v(late3,vss)-v(stage3,vss))*v(code3,vss)

Esend4 send4 vss stage4 vss 1
Tsection4 send4 vss late4 vss z0=1k td=176p rel=10 abs=10
Rsection4 late4 vss 1k
Bsection4 stage5 vss v = v(stage4,vss) + (v(late4,vss)-v(stage4,vss))*v(code4,vss)

Esend5 send5 vss stage5 vss 1
Tsection5 send5 vss late5 vss z0=1k td=352p rel=10 abs=10
Rsection5 late5 vss 1k
Bsection5 stage6 vss v = v(stage5,vss) + (v(late5,vss)-v(stage5,vss))*v(code5,vss)

* OUTPUTS
Bout out vss v = v(vdd,vss)*v(stage6,vss)
Boutb outb vss v = v(vdd,vss)*(1-v(stage6,vss))
.ends dqs_delay
