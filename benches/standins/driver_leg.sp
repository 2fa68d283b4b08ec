* Behavioural stand-in for the lane testbench: driver_leg
.subckt driver_leg pg ng pad vdd vss weight=1

* GATE AND DRAIN LOADS
* Gate loads follow the 1/4 share of 667 ohm in a MOS switch at weight 1 (about
* 12 um pmos and 5 um nmos from inverter_delay_tt.txt, near 1 fF/um).
Cpg pg vss {12f*weight}
Cng ng vss {5f*weight}
Cpad pad vss {1f*weight}

* SWITCHES
* Each switch is a conductance of 100/weight ohm when fully on that follows the
* gate swing, so the pad edge tracks the predriver edge as a MOS switch would.
* The 1e-6 floor stands for off leakage and keeps a lone leg's pad solvable.
Bpmos vdd pmos_drain i = v(vdd,pmos_drain)*{weight/100}
+ *(0.5-0.5*tanh((v(pg,vss)-0.5*v(vdd,vss))/(0.08*v(vdd,vss))) + 1e-6)
Bnmos nmos_drain vss i = v(nmos_drain,vss)*{weight/100}
+ *(0.5+0.5*tanh((v(ng,vss)-0.5*v(vdd,vss))/(0.08*v(vdd,vss))) + 1e-6)
Cpmos_drain pmos_drain vss {6f*weight}
Cnmos_drain nmos_drain vss {3f*weight}

* SERIES RESISTORS
Rup pmos_drain pad {567/weight}
Rdown pad nmos_drain {567/weight}
.ends driver_leg
