.subckt comparator inp inm swap enable strobe reset ibias decision valid vdd vss

* SWAP CONTROL
* the swap gates all open while enable is low, so in mission mode the pad sees only their junctions
XMenbn enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMenbp enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMswbn swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMswbp swap_b swap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMstrn1 straight swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMstrn2 straight enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMstrp1 str_x swap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMstrp2 straight enable_b str_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcrsn1 crossed swap_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcrsn2 crossed enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcrsp1 crs_x swap_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcrsp2 crossed enable_b crs_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMstrbn straight_b straight vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMstrbp straight_b straight vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcrsbn crossed_b crossed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcrsbp crossed_b crossed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT SWAP
* At ss, -40 C and 1.14 V both devices sit near threshold at vdd/2 and set the input pole. Wider nmos,
* or L = 0.3u, leak more out of vref_half while the pad sits at a rail at ff and 125 C.
XMsw1n ap straight inp vss sg13_lv_nmos w=12u l=0.2u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u $ L = 0.2u gives 31 uA/um at VGS 0.6 V against 20 uA/um at 0.13u (sg13_lv_nmos_gmid_tt.txt)
XMsw1p ap straight_b inp vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u $ wide, it pulls the preamp input down from vdd after a falling test edge
XMsw2n am straight inm vss sg13_lv_nmos w=12u l=0.2u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMsw2p am straight_b inm vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
XMsw3n am crossed inp vss sg13_lv_nmos w=12u l=0.2u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMsw3p am crossed_b inp vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
XMsw4n ap crossed inm vss sg13_lv_nmos w=12u l=0.2u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMsw4p ap crossed_b inm vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
* park the preamp inputs while disabled
XMpark1 ap enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpark2 am enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BIAS MIRROR
XMbd ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=6 $ 100 uA at gm/ID 18, L = 0.5u (sg13_lv_nmos_gmid_tt.txt)
XMbiasn nbias enable ibias vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbiasp nbias enable_b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMboff nbias enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* the tail keeps only about 90 mV under the pair at a 0.57 V input, so it runs in weak inversion
XMtail tail nbias vss vss sg13_lv_nmos w=240u l=0.5u ng=24 ad=45.6p as=48.6p pd=249.12u ps=269.72u $ 4x the diode, 310 uA at tt in its 90 mV of drain voltage

* PREAMP FIRST STAGE
* four fingers share the drains, which halves the junction on the loads
XMpa1 pa_m ap tail vss sg13_lv_nmos w=10u l=0.2u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ 16 uA/um, gm/ID 10 at L = 0.2u (sg13_lv_nmos_gmid_tt.txt), VGS 0.5 V
XMpa2 pa_p am tail vss sg13_lv_nmos w=10u l=0.2u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XRl1 vdd pa_m vss rppd w=0.5u l=2.8u b=0 $ 1.5 kohm, stage gain 2.3 with gm 1.65 mS
XRl2 vdd pa_p vss rppd w=0.5u l=2.8u b=0
* Each input is tied to the opposite first-stage output by about the gate-drain capacitance of its own
* pair device. Without them the drain swing on leaving overload kicks back through the slow swap gates
* and holds the preamp input several mV off the pad at the strobe (ss, -40 C).
XCn1 ap pa_p cap_cmim w=2u l=2u $ 6 fF, neutralises XMpa1
XCn2 am pa_m cap_cmim w=2u l=2u

* PREAMP SECOND STAGE
XMtail2 tail2 nbias vss vss sg13_lv_nmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ 1.33x the diode, 133 uA
XMpb1 pb_m pa_p tail2 vss sg13_lv_nmos w=3u l=0.13u ng=4 ad=0.57p as=0.795p pd=4.52u ps=6.62u $ input common mode 0.96 V allows 23 uA/um at gm/ID 9
XMpb2 pb_p pa_m tail2 vss sg13_lv_nmos w=3u l=0.13u ng=4 ad=0.57p as=0.795p pd=4.52u ps=6.62u
XRl3 vdd pb_m vss rppd w=0.5u l=8u b=0 $ 4.1 kohm, stage gain 2.3
XRl4 vdd pb_p vss rppd w=0.5u l=8u b=0

* STRONGARM
* sp_b falls when pb_p is the higher input
XMsat sa_tail strobe vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ light strobe load for a fast oneshot edge
XMsa1 x_p pb_p sa_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 3 fF on the second-stage output
XMsa2 x_m pb_m sa_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsa3 sp_b sm_b x_p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ latch sized against the 0.5u inverters it drives
XMsa4 sm_b sp_b x_m vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsa5 sp_b sm_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsa6 sm_b sp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsa7 sp_b strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge has the whole low half of the strobe period
XMsa8 sm_b strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsa9 x_p strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsa10 x_m strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT INVERTERS
* small inverters keep the latches from kicking the StrongARM outputs while those are still near mid-rail
XMipn p_won sp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMipp p_won sp_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMimn m_won sm_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMimp m_won sm_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMclrn clear reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMclrp clear reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DECISION LATCH
* clear (reset low) forces q low
XMdqn1 q m_won vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdqn2 q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdqn3 q clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdqp1 dq_x clear vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMdqp2 dq_y q_b dq_x vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMdqp3 q m_won dq_y vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMdqbn1 q_b p_won vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdqbn2 q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdqbp1 dqb_x p_won vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdqbp2 q_b q dqb_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdoutn decision q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdoutp decision q_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* VALID LATCH
* set once either StrongARM output has fallen, cleared by reset low
XMvsn1 v_b p_won vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMvsn2 v_b m_won vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMvsn3 v_b v vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMvsp1 vs_x v vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMvsp2 vs_y m_won vs_x vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMvsp3 v_b p_won vs_y vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMvqn1 v clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMvqn2 v v_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMvqp1 vq_x clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMvqp2 v v_b vq_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* two inverters hold valid back until the decision output has switched
XMvdn v_b2 v vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMvdp v_b2 v vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMvoutn valid v_b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMvoutp valid v_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends
