.subckt oneshot rep_pg early_q early_d early_pg data cal_edge arm early bias bias_comparator edge_b strobe vdd vss

* REPLICA DATA
XMebn edge_b cal_edge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, data of both replica latch_mux copies
XMebp edge_b cal_edge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos, for even edges

* TRIGGER SELECT
* sel_rise and sel_fall take the strobe replica, sel_early_rise and sel_early_fall the early one
XMspgn1 sel_rise edge_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMspgn2 sel_rise early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMspgn1, a static select set in the hold
XMspgp1 spg_x edge_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two in series, 2u each for NOR edges like an inverter
XMspgp2 sel_rise early spg_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two in series, 2u each for NOR edges like an inverter
XMsngn1 sel_fall cal_edge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMsngn2 sel_fall early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMspgn1, a static select set in the hold
XMsngp1 sng_x cal_edge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two in series, 2u each for NOR edges like an inverter
XMsngp2 sel_fall early sng_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two in series, 2u each for NOR edges like an inverter
XMserbn1 sel_early_rise_b cal_edge ser_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMserbn2 ser_x early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMserbp1 sel_early_rise_b cal_edge vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMserbp2 sel_early_rise_b early vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMsefbn1 sel_early_fall_b edge_b sef_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMsefbn2 sef_x early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMsefbp1 sel_early_fall_b edge_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMsefbp2 sel_early_fall_b early vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMspgbn sel_rise_b sel_rise vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select inverter, pmos twice the nmos
XMspgbp sel_rise_b sel_rise vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select inverter, pmos twice the nmos
XMsngbn sel_fall_b sel_fall vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select inverter, pmos twice the nmos
XMsngbp sel_fall_b sel_fall vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select inverter, pmos twice the nmos
XMsern sel_early_rise sel_early_rise_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMserp sel_early_rise sel_early_rise_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, set in the hold
XMsefn sel_early_fall sel_early_fall_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static select, set in the hold
XMsefp sel_early_fall sel_early_fall_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, set in the hold
XMpgin rep_pg_b rep_pg vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 12u pull-up
XMpgip rep_pg_b rep_pg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 8u in all, about 2.7 times the nmos for even edges
XMepgin early_pg_b early_pg vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMpgin and XMpgip, the early replica drives the same gates
XMepgip early_pg_b early_pg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMpgin and XMpgip, the early replica drives the same gates
* trig_b is low while the chosen trigger is active
XMtpgn trig_b sel_rise rep_pg vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trig_b carries the ready and done gates
XMtpgp trig_b sel_rise_b rep_pg vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMtpgn, one transmission gate per trigger
XMtngn trig_b sel_fall rep_pg_b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMtpgn, one transmission gate per trigger
XMtngp trig_b sel_fall_b rep_pg_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMtpgn, one transmission gate per trigger
XMtern trig_b sel_early_rise early_pg vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMtpgn, one transmission gate per trigger
XMterp trig_b sel_early_rise_b early_pg vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMtpgn, one transmission gate per trigger
XMtefn trig_b sel_early_fall early_pg_b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMtpgn, one transmission gate per trigger
XMtefp trig_b sel_early_fall_b early_pg_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMtpgn, one transmission gate per trigger

* DATA LEVEL
XMdbn data_b data vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on dq_data
XMdbp data_b data vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos, light load on dq_data
* hold is high while data sits at the level opposite to cal_edge
XMhdn1 hold cal_edge data_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ not timed, the hold lasts nanoseconds
XMhdp1 hold edge_b data_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMhdn1, not timed
XMhdn2 hold edge_b data vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMhdn1, not timed
XMhdp2 hold cal_edge data vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMhdn1, not timed

* PRIME LATCH
* set while arm is high and data sits at the hold level, cleared by arm low
XMpsn1 prime_set_b arm ps_x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ not timed
XMpsn2 ps_x hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpsp1 prime_set_b arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpsp2 prime_set_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpqn1 primed prime_set_b pq_x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpqn2 pq_x primed_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpqp1 primed prime_set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpqp2 primed primed_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpqbn1 primed_b primed pqb_x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpqbn2 pqb_x arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpqbp1 primed_b primed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge
XMpqbp2 primed_b arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMpsn1, the prime latch is set nanoseconds before the test edge

* READY LATCH
* Set once primed, data at the test level and the trigger idle. At the slow corner the replica pulse of
* the previous ckq cycle is still active when the test bit appears, so the level alone would fire it.
* data sits at the top of each stack, as it arrives last.
XMrrn1 set_rise_b data rr_x vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ a four-high stack, widened for speed
XMrrn2 rr_x trig_b rr_y vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMrrn1, the same four-high stack
XMrrn3 rr_y primed rr_z vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMrrn1, the same four-high stack
XMrrn4 rr_z cal_edge vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMrrn1, the same four-high stack
XMrrp1 set_rise_b data vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, 1u: set_rise_b and set_fall_b are timed on their fall through the stack
XMrrp2 set_rise_b trig_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, 1u: set_rise_b and set_fall_b are timed on their fall through the stack
XMrrp3 set_rise_b primed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, 1u: set_rise_b and set_fall_b are timed on their fall through the stack
XMrrp4 set_rise_b cal_edge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, 1u: set_rise_b and set_fall_b are timed on their fall through the stack
XMrfn1 set_fall_b data_b rf_x vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMrrn1, the same four-high stack
XMrfn2 rf_x trig_b rf_y vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMrrn1, the same four-high stack
XMrfn3 rf_y primed rf_z vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMrrn1, the same four-high stack
XMrfn4 rf_z edge_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMrrn1, the same four-high stack
XMrfp1 set_fall_b data_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, 1u: set_rise_b and set_fall_b are timed on their fall through the stack
XMrfp2 set_fall_b trig_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, 1u: set_rise_b and set_fall_b are timed on their fall through the stack
XMrfp3 set_fall_b primed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, 1u: set_rise_b and set_fall_b are timed on their fall through the stack
XMrfp4 set_fall_b edge_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, 1u: set_rise_b and set_fall_b are timed on their fall through the stack
XMrqp1 ready set_rise_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ ready drives the four gate stacks and the done latch
XMrqp2 ready set_fall_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMrqp1
XMrqp3 ready ready_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ feedback that holds ready, not on the set path
XMrqn1 ready set_rise_b rq_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ clear stack of ready, which falls once arm drops after the decision
XMrqn2 rq_x set_fall_b rq_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ clear stack of ready, which falls once arm drops after the decision
XMrqn3 rq_y ready_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ clear stack of ready, which falls once arm drops after the decision
XMrqbn1 ready_b ready rqb_x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ ready_b clears with arm, not timed
XMrqbn2 rqb_x arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ ready_b clears with arm, not timed
XMrqbp1 ready_b ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ ready_b clears with arm, not timed
XMrqbp2 ready_b arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ ready_b clears with arm, not timed

* FIRED AND DONE LATCHES
* done is set when trig_b returns high after the pulse and disarms until ready falls. It clears only after
* ready, because a done cleared first by arm would reopen the gates for a moment on an active trigger.
XMsbin strobe_b strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum load on strobe
XMsbip strobe_b strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice the nmos, minimum load on strobe
XMfqn1 fired strobe_b fq_x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ has the whole pulse to set
XMfqn2 fq_x fired_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMfqn1, the fired latch has the whole pulse
XMfqp1 fired strobe_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMfqn1, the fired latch has the whole pulse
XMfqp2 fired fired_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMfqn1, the fired latch has the whole pulse
XMfqbn1 fired_b fired fqb_x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMfqn1, the fired latch has the whole pulse
XMfqbn2 fqb_x arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMfqn1, the fired latch has the whole pulse
XMfqbp1 fired_b fired vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMfqn1, the fired latch has the whole pulse
XMfqbp2 fired_b arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMfqn1, the fired latch has the whole pulse
* done_b = not (fired and trig_b, or done and ready), one stage from trig_b to the gates
XMdan1 done_b fired da_x vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ done_b drives the four gate stacks
XMdan2 da_x trig_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMdan1, in series on the trig_b path
XMdan3 done_b done db_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holding branch of done, 2u
XMdan4 db_x ready vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holding branch of done, 2u
XMdap1 dp_x fired vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3u pmos of the same gate as XMdan1
XMdap2 dp_x trig_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3u pmos of the same gate as XMdan1
XMdap3 done_b done dp_x vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3u pmos of the same gate as XMdan1
XMdap4 done_b ready dp_x vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3u pmos of the same gate as XMdan1
XMdin done done_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ feedback only
XMdip done done_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos, feedback only

* GATES PER TRIGGER
* open while ready and not done
XMgpgn1 go_rise_b ready gpg_x vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives the 12u static pull-up and the pull-down
XMgpgn2 gpg_x done_b gpg_y vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgpgn3 gpg_y sel_rise vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgpgp1 go_rise_b ready vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgpgp2 go_rise_b done_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgpgp3 go_rise_b sel_rise vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgngn1 go_fall_b ready gng_x vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgngn2 gng_x done_b gng_y vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgngn3 gng_y sel_fall vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgngp1 go_fall_b ready vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgngp2 go_fall_b done_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgngp3 go_fall_b sel_fall vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgern1 go_early_rise_b ready ger_x vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgern2 ger_x done_b ger_y vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgern3 ger_y sel_early_rise vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgerp1 go_early_rise_b ready vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgerp2 go_early_rise_b done_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgerp3 go_early_rise_b sel_early_rise vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgefn1 go_early_fall_b ready gef_x vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgefn2 gef_x done_b gef_y vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgefn3 gef_y sel_early_fall vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMgpgn1, a three-high stack
XMgefp1 go_early_fall_b ready vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgefp2 go_early_fall_b done_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack
XMgefp3 go_early_fall_b sel_early_fall vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NAND3 pull-up, 1.5u against the 3u stack

* EARLY RAMP
* The early replica runs on ck, 250 ps ahead of the strobe replica, and this current-starved inverter
* between its latch_mux and its predriver gives back about 150 ps. A gate delay spreads 0.73 to 1.4 over
* corners and could not hold the advance within 80 to 120 ps, while C dV / I moves only with the
* capacitors, because the currents are copies of the bench bias. The advance therefore needs
* ibias_comparator at 100 uA. The switches sit on the ramp side, so each copy keeps its gate voltage.
* The bench current enters a diode of its own in strong inversion, and the comparator takes a copy.
* Copied from the comparator's diode, which runs in weak inversion, the ramp current moved by -25%
* and +20% at the crossed corners, because exp(dV / n kT/q) carries every threshold difference.
XMbin bias bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=12 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ takes the bench's 100 uA at about 0.25 V of overdrive, strong inversion
XMbmn pbias bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two of the twelve unit devices, about 17 uA
XMbpd pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ strong inversion, so switch drops barely move the copies
XMbpm nbias pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ the same into the nmos diode
XMbnd nbias nbias vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong inversion, as the pmos diode
XCpbias pbias vdd cap_cmim w=12u l=12u $ 220 fF holds the gates against the ramp steps
XCnbias nbias vss cap_cmim w=12u l=12u $ as XCpbias
XMcmn cbias bias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=3 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a quarter of the bench current, 25 uA
XMcpd cbias cbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 25 uA in strong inversion, long for a steady copy
XMcpm bias_comparator cbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ four times the diode, the comparator's 100 uA
XMrup up_x pbias vdd vdd sg13_lv_pmos w=3.12u l=0.3u ng=1 m=6 ad=1.061p as=1.061p pd=6.92u ps=6.92u $ about 155 uA, sets the advance on a rising test edge near 100 ps
XMrups early_d early_q up_x vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide switches, so the copies stay in saturation up to the predriver threshold
XMrdns early_d early_q dn_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMrups, a switch on the ramp side
XMrdn dn_x nbias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 150 uA, sets the advance on a falling test edge near 95 ps

* PULSE DRIVER
* Each trigger pulls strobe up through its own 12u pmos in series with its gate device, whose static
* side sits at vdd and keeps the inner node charged. A falling test edge takes the pg net inverted,
* because the pad falls about one stage later than it rises. The pulse lasts while the trigger stays
* active, half a clock period.
XMdrp1 strobe rep_pg s1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 12u pulls the strobe net up in about 40 ps
XMdrp2 s1 go_rise_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrp1, 12u for each trigger path
XMdrp3 strobe rep_pg_b s2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrp1, 12u for each trigger path
XMdrp4 s2 go_fall_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrp1, 12u for each trigger path
XMdrp5 strobe early_pg s3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrp1, 12u for each trigger path
XMdrp6 s3 go_early_rise_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrp1, 12u for each trigger path
XMdrp7 strobe early_pg_b s4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrp1, 12u for each trigger path
XMdrp8 s4 go_early_fall_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrp1, 12u for each trigger path
* pull-down, on while every path is off
XMdrn1 strobe rep_pg t1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ trigger devices narrow, so the pull-up wins early in the trigger edge
XMdrn2 strobe go_rise_b t1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gate devices wide, so strobe is down soon after done
XMdrn3 t1 rep_pg_b t2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdrn1, narrow trigger device
XMdrn4 t1 go_fall_b t2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrn2, wide gate device
XMdrn5 t2 early_pg t3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdrn1, narrow trigger device
XMdrn6 t2 go_early_rise_b t3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrn2, wide gate device
XMdrn7 t3 early_pg_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMdrn1, narrow trigger device
XMdrn8 t3 go_early_fall_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMdrn2, wide gate device
.ends
