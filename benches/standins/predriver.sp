* Behavioural stand-in for the lane testbench: predriver
.subckt predriver d drive term pu_drv pd_drv pu_trm pd_trm pg ng vdd vss weight=1
.func level(x) {0.5+0.5*tanh((x-0.5*v(vdd,vss))/0.03)}

* INPUT LOADS
Cd d vss 3f
Cdrive drive vss 2f
Cterm term vss 2f
Cpu_drv pu_drv vss 2f
Cpd_drv pd_drv vss 2f
Cpu_trm pu_trm vss 2f
Cpd_trm pd_trm vss 2f

* LEVELS
Bd d_level vss v = level(v(d,vss))
Bdrive drive_level vss v = level(v(drive,vss))
Bterm term_level vss v = level(v(term,vss))
Bpu_drv pu_drv_level vss v = level(v(pu_drv,vss))
Bpd_drv pd_drv_level vss v = level(v(pd_drv,vss))
Bpu_trm pu_trm_level vss v = level(v(pu_trm,vss))
Bpd_trm pd_trm_level vss v = level(v(pd_trm,vss))

* GATE LOGIC
Bpg pg_raw vss v = v(vdd,vss)*(1 - v(drive_level,vss)*v(d_level,vss)*v(pu_drv_level,vss)
+ - (1-v(drive_level,vss))*v(term_level,vss)*v(pu_trm_level,vss))
Bng ng_raw vss v = v(vdd,vss)*(v(drive_level,vss)*(1-v(d_level,vss))*v(pd_drv_level,vss)
+ + (1-v(drive_level,vss))*v(term_level,vss)*v(pd_trm_level,vss))

* EDGE AND DELAY, PG
* Two 23 ps poles give a 50 ps edge and 39 ps of delay, the line adds 11 ps.
* Both lines relax their breakpoint control (rel, abs), as many ideal lines in
* one deck otherwise stall ngspice in breakpoints.
Rpg1 pg_raw pg1 1k
Cpg1 pg1 vss 23f
Epg2 pg2 vss pg1 vss 1
Rpg2 pg2 pg3 1k
Cpg2 pg3 vss 23f
Epg_launch pg_launch vss pg3 vss 1
Tpg pg_launch vss pg_late vss z0=1k td=11p rel=10 abs=10
Rpg_end pg_late vss 1k
Epg pg vss pg_late vss 1

* EDGE AND DELAY, NG
Rng1 ng_raw ng1 1k
Cng1 ng1 vss 23f
Eng2 ng2 vss ng1 vss 1
Rng2 ng2 ng3 1k
Cng2 ng3 vss 23f
Eng_launch ng_launch vss ng3 vss 1
Tng ng_launch vss ng_late vss z0=1k td=11p rel=10 abs=10
Rng_end ng_late vss 1k
Eng ng vss ng_late vss 1
.ends predriver
