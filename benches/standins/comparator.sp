* Behavioural stand-in for the lane testbench: comparator
.subckt comparator inp inm swap enable strobe reset ibias decision valid vdd vss
.model pass sw vt=0 vh=0.01 ron=200 roff=1e12
.func level(x) {0.5+0.5*tanh((x-0.5*v(vdd,vss))/0.03)}

* INPUT LOADS
Cinp inp vss 5f
Cinm inm vss 5f
Cstrobe strobe vss 3f

* BIAS
* Stands for the diode-connected input device, about 0.5 V at 75 uA.
Rbias ibias vss 7k

* LEVELS
Bswap swap_level vss v = level(v(swap,vss))
Benable enable_level vss v = level(v(enable,vss))
Bstrobe strobe_level vss v = level(v(strobe,vss))
Breset reset_level vss v = level(v(reset,vss))

* PREAMP
* Gain 4 with a 50 ps pole, zero while enable is low.
Bpre vss pre i = 4m*v(enable_level,vss)*(1-2*v(swap_level,vss))*v(inp,inm)
Rpre pre vss 1k
Cpre pre vss 50f

* FIRST STROBE AFTER RESET
* The flag is set while strobe and reset are high and cleared while reset is low.
* The sampler tracks the preamp until strobe rises with the flag clear, then
* holds until reset. A 0.1 mV offset makes a zero input decide 0.
Bflag vss flag i = 1m*(v(reset_level,vss)*v(strobe_level,vss)*(1-v(flag,vss))
+ - (1-v(reset_level,vss))*v(flag,vss))
Cflag flag vss 10f
Btrack track vss v = (1-v(strobe_level,vss))*(1-v(flag,vss)) - 0.5
Bsign sign vss v = 0.5+0.5*tanh((v(pre,vss)-0.1m)/0.5m)
Ssample sign sample track vss pass
Csample sample vss 5f

* DECISION DELAY
* Two 23 ps poles and a 245 ps line give the 300 ps decision, valid follows
* 20 ps later. Reset clears both outputs after one pole, but a reset pulse
* must be longer than 310 ps to clear the delayed state as well.
* Both lines relax their breakpoint control (rel, abs), as many ideal lines in
* one deck otherwise stall ngspice in breakpoints.
Bresolved resolved vss v = v(flag,vss)*(0.5+0.5*tanh((v(sample,vss)-0.5)/0.02))
Rd1 resolved d1 1k
Cd1 d1 vss 23f
Ed2 d2 vss d1 vss 1
Rd2 d2 d3 1k
Cd2 d3 vss 23f
Ed_launch d_launch vss d3 vss 1
Td d_launch vss d_late vss z0=1k td=245p rel=10 abs=10
Rd_end d_late vss 1k
Rv1 flag v1 1k
Cv1 v1 vss 23f
Ev2 v2 vss v1 vss 1
Rv2 v2 v3 1k
Cv2 v3 vss 23f
Ev_launch v_launch vss v3 vss 1
Tv v_launch vss v_late vss z0=1k td=265p rel=10 abs=10
Rv_end v_late vss 1k
Rr reset_level reset_slow 1k
Cr reset_slow vss 23f

* OUTPUTS
Bdecision decision vss v = v(vdd,vss)*v(d_late,vss)*v(reset_slow,vss)
Bvalid valid vss v = v(vdd,vss)*v(v_late,vss)*v(reset_slow,vss)
.ends comparator
