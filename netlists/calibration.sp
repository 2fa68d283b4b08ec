.subckt calibration ckq dq cal_enable cal_swap cal_edge cal_arm cal_early ibias_comparator
+ cal_decision cal_valid vdd vss

* CALIBRATION STROBE
* The replica copies the launch path (last latch_mux, a weight-8 predriver and its leg) on ckq.
Xreplica_mux edge_b cal_edge ckq replica_q vdd vss latch_mux
Xreplica_predriver replica_q vdd vss vdd vdd vss vss replica_pg replica_ng vdd vss predriver weight=8
Xreplica_leg replica_pg replica_ng replica_pad vdd vss driver_leg weight=8
Creplica_pad replica_pad vss 20f $ dummy pad, no channel
Cw_replica_q replica_q vss 5f $ as dq_data
Cw_replica_pg replica_pg vss 3f $ predriver to leg, about 20 um
Cw_replica_ng replica_ng vss 3f $ as replica_pg
Xoneshot replica_q replica_pg replica_ng cal_edge cal_arm cal_early edge_b strobe vdd vss oneshot
Cw_strobe strobe vss 5f $ oneshot to comparator, about 30 um

* PLATEAU COMPARATOR
Xvref_half vhalf vdd vss vref_half
Xcomparator dq vhalf cal_swap cal_enable strobe cal_arm ibias_comparator cal_decision cal_valid vdd vss comparator
Cw_vhalf vhalf vss 5f $ reference route, about 30 um
.ends calibration
