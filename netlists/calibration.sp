.subckt calibration ck ckq dq dq_data cal_enable cal_swap cal_edge cal_arm cal_early ibias_comparator
+ cal_decision cal_valid vdd vss

* STROBE REPLICA
* The replica copies the launch path (last latch_mux, a weight-8 predriver and its leg) on ckq.
Xreplica_mux edge_b cal_edge ckq replica_q vdd vss latch_mux
Xreplica_predriver replica_q vdd vss vdd vdd vss vss replica_pg replica_ng vdd vss predriver weight=8
Xreplica_leg replica_pg replica_ng replica_pad vdd vss driver_leg weight=8
Creplica_pad replica_pad vss 20f $ dummy pad, no channel
Cw_replica_q replica_q vss 45f $ as dq_data: the other five predriver inputs, 15 fF of wire and the oneshot
Cw_replica_pg replica_pg vss 3f $ predriver to leg, about 20 um
Cw_replica_ng replica_ng vss 3f $ as replica_pg

* EARLY REPLICA
* The same copy on ck, 250 ps ahead, with the oneshot's ramp between latch_mux and predriver. The ramp
* inverts, so the latch takes its data the other way round.
Xearly_mux cal_edge edge_b ck early_q vdd vss latch_mux
Xearly_predriver early_d vdd vss vdd vdd vss vss early_pg early_ng vdd vss predriver weight=8
Xearly_leg early_pg early_ng early_pad vdd vss driver_leg weight=8
Cearly_pad early_pad vss 20f $ dummy pad, no channel
Cw_early_q early_q vss 3f $ latch_mux to ramp switches
Cw_early_d early_d vss 3f $ ramp to predriver
Cw_early_pg early_pg vss 3f $ as replica_pg
Cw_early_ng early_ng vss 3f $ as replica_pg

* ONESHOT
Xoneshot replica_pg early_q early_d early_pg dq_data cal_edge cal_arm cal_early ibias_comparator
+ bias_comparator edge_b strobe vdd vss oneshot
Cw_strobe strobe vss 5f $ oneshot to comparator, about 30 um
Cw_edge_b edge_b vss 4f $ to both replica latches

* PLATEAU COMPARATOR
Xvref_half vhalf vdd vss vref_half
Xcomparator dq vhalf cal_swap cal_enable strobe cal_arm bias_comparator cal_decision cal_valid vdd vss comparator
Cw_vhalf vhalf vss 5f $ reference route, about 30 um
.ends calibration
