* Behavioural stand-in for the lane testbench: dqs_receiver
.subckt dqs_receiver pad vref gate ibias out vdd vss
.func level(x) {0.5+0.5*tanh((x-0.5*v(vdd,vss))/0.03)}

* INPUT LOADS
Cpad pad vss 3f
Cvref vref vss 3f
Cgate gate vss 2f

* BIAS
* Stands for the diode-connected input device, about 0.5 V at 75 uA.
Rbias ibias vss 7k

* COMPARE AND GATE
* The gate is applied without retiming, so it must change while the pad is low.
Bcompare compare vss v = v(vdd,vss)*level(v(gate,vss))*(0.5+0.5*tanh(v(pad,vref)/5m))

* EDGE AND DELAY
* Two 23 ps poles and a 61 ps line give 100 ps with equal rise and fall.
* The line relaxes its breakpoint control (rel, abs), as many ideal lines in
* one deck otherwise stall ngspice in breakpoints.
Rout1 compare out1 1k
Cout1 out1 vss 23f
Eout2 out2 vss out1 vss 1
Rout2 out2 out3 1k
Cout2 out3 vss 23f
Eout_launch out_launch vss out3 vss 1
Tout out_launch vss out_late vss z0=1k td=61p rel=10 abs=10
Rout_end out_late vss 1k
Eout out vss out_late vss 1
.ends dqs_receiver
