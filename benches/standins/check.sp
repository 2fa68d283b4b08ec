behavioural stand-ins of the lane leaves
.include corner.spice
.include latch_mux.sp
.include predriver.sp
.include driver_leg.sp
.include comparator.sp
.include oneshot.sp
.include vref_half.sp
.include dqs_receiver.sp
.include dqs_delay.sp
.include slicer.sp
.include vref_ladder.sp
.include vref_select.sp
.include read_fifo.sp

* SUPPLY AND STATIC LEVELS
Vdd vdd 0 {vdd}
Rhigh vdd high 100
Rlow 0 low 100

* CLOCKS
* ckq is ck delayed by 250 ps, ck2 and ck4 rise together with ck.
Vck ck_source 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Rck ck_source ck 100
Vckq ckq_source 0 pulse(0 {vdd} 1.25n 40p 40p 460p 1n)
Rckq ckq_source ckq 100
Vck2 ck2_source 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
Rck2 ck2_source ck2 100
Vck4 ck4_source 0 pulse(0 {vdd} 1n 40p 40p 1960p 4n)
Rck4 ck4_source ck4 100

* SERIALIZER
* Words change 200 ps after each ck4 rise. wr_data[0] leaves first.
Vwr0 wr_source0 0 pwl(
+ 0 0 9.18n 0 9.22n {vdd} 21.18n {vdd} 21.22n 0)
Rwr0 wr_source0 wr0 100
Vwr1 wr_source1 0 pwl(
+ 0 {vdd} 5.18n {vdd} 5.22n 0 13.18n 0 13.22n {vdd} 17.18n {vdd} 17.22n
+ 0)
Rwr1 wr_source1 wr1 100
Vwr2 wr_source2 0 pwl(
+ 0 {vdd} 17.18n {vdd} 17.22n 0)
Rwr2 wr_source2 wr2 100
Vwr3 wr_source3 0 pwl(
+ 0 0 5.18n 0 5.22n {vdd} 9.18n {vdd} 9.22n 0 13.18n 0 13.22n {vdd}
+ 17.18n {vdd} 17.22n 0 21.18n 0 21.22n {vdd})
Rwr3 wr_source3 wr3 100
Vwr4 wr_source4 0 pwl(
+ 0 {vdd} 9.18n {vdd} 9.22n 0 17.18n 0 17.22n {vdd} 21.18n {vdd} 21.22n
+ 0)
Rwr4 wr_source4 wr4 100
Vwr5 wr_source5 0 pwl(
+ 0 0 5.18n 0 5.22n {vdd} 13.18n {vdd} 13.22n 0 17.18n 0 17.22n {vdd})
Rwr5 wr_source5 wr5 100
Vwr6 wr_source6 0 pwl(
+ 0 0 17.18n 0 17.22n {vdd})
Rwr6 wr_source6 wr6 100
Vwr7 wr_source7 0 pwl(
+ 0 {vdd} 5.18n {vdd} 5.22n 0 9.18n 0 9.22n {vdd} 13.18n {vdd} 13.22n 0
+ 21.18n 0 21.22n {vdd})
Rwr7 wr_source7 wr7 100
Xser_a0 wr0 wr4 ck4 ser_a0 vdd 0 latch_mux
Xser_a1 wr2 wr6 ck4 ser_a1 vdd 0 latch_mux
Xser_b0 wr1 wr5 ck4 ser_b0 vdd 0 latch_mux
Xser_b1 wr3 wr7 ck4 ser_b1 vdd 0 latch_mux
Xser_a ser_a0 ser_a1 ck2 ser_a vdd 0 latch_mux
Xser_b ser_b0 ser_b1 ck2 ser_b vdd 0 latch_mux
Xser ser_a ser_b ck ser_q vdd 0 latch_mux
* 5 fF stands for a predriver data input.
Cser_q ser_q 0 5f

* LATCH_MUX DUTY CYCLE
Xtoggle high low ck toggle vdd 0 latch_mux
Ctoggle toggle 0 5f

* DRIVER LEGS AT HALF SUPPLY
Xleg_up1 low low leg_up1 vdd 0 driver_leg weight=1
Vleg_up1 leg_up1 0 {vdd/2}
Xleg_down1 high high leg_down1 vdd 0 driver_leg weight=1
Vleg_down1 leg_down1 0 {vdd/2}
Xleg_up8 low low leg_up8 vdd 0 driver_leg weight=8
Vleg_up8 leg_up8 0 {vdd/2}
Xleg_off high low leg_off vdd 0 driver_leg weight=8
Vleg_off leg_off 0 {vdd/2}

* TEST EDGE
* d1 leads d0 by one ck period, so the pad rises after the ck rise at 11 ns
* and falls after the ck rise at 22 ns, as the replica on ckq does.
Vcal_d1 cal_d1_source 0 pwl(
+ 0 0 10.18n 0 10.22n {vdd} 21.18n {vdd} 21.22n 0)
Rcal_d1 cal_d1_source cal_d1 100
Vcal_d0 cal_d0_source 0 pwl(
+ 0 0 11.18n 0 11.22n {vdd} 22.18n {vdd} 22.22n 0)
Rcal_d0 cal_d0_source cal_d0 100
Xlaunch cal_d0 cal_d1 ck launch vdd 0 latch_mux
Xpre_on launch high low high high low low pg_on ng_on vdd 0 predriver weight=7.33
Xleg_on pg_on ng_on pad vdd 0 driver_leg weight=7.33
Xpre_code launch high low high high low low pg_code ng_code vdd 0 predriver weight=8
Xleg_code pg_code ng_code pad vdd 0 driver_leg weight=8

* CHANNEL
* Pad and ESD, then a matched 50 ohm line, so nothing returns in the window.
Cpad pad 0 200f
Tline pad 0 far 0 z0=50 td=2n
Rfar far mid 50
Vmid mid 0 {vdd/2}

* STROBE
* Arm rises while the replica trigger is low, before the ckq edges at 11.25 ns
* and 22.25 ns. cal_edge turns to a falling test edge while disarmed.
Vcal_edge cal_edge_source 0 pwl(
+ 0 {vdd} 20.08n {vdd} 20.12n 0)
Rcal_edge cal_edge_source cal_edge 100
Varm arm_source 0 pwl(
+ 0 0 10.98n 0 11.02n {vdd} 19.98n {vdd} 20.02n 0 21.98n 0 22.02n {vdd})
Rarm arm_source arm 100
Xrep edge_b cal_edge ckq rep_q vdd 0 latch_mux
Xrep_pre rep_q high low high high low low rep_pg rep_ng vdd 0 predriver weight=8
Xrep_leg rep_pg rep_ng rep_pad vdd 0 driver_leg weight=8
Crep_pad rep_pad 0 20f
Xshot rep_q rep_pg rep_ng cal_edge arm low edge_b strobe vdd 0 oneshot
Xshot_early rep_q rep_pg rep_ng cal_edge arm high edge_b_early strobe_early vdd 0 oneshot
Cedge_b_early edge_b_early 0 3f
Cstrobe_early strobe_early 0 20f

* COMPARATORS
* One watches the pad, four see vref_half +-5 mV with and without swap.
Xhalf vhalf vdd 0 vref_half
Vplus plus vhalf 5m
Vminus minus vhalf -5m
Ibias_pad vdd bias_pad 75u
Xcmp_pad pad vhalf low high strobe arm bias_pad dec_pad valid_pad vdd 0 comparator
Ibias_plus vdd bias_plus 75u
Xcmp_plus plus vhalf low high strobe arm bias_plus
+ dec_plus valid_plus vdd 0 comparator
Ibias_minus vdd bias_minus 75u
Xcmp_minus minus vhalf low high strobe arm bias_minus
+ dec_minus valid_minus vdd 0 comparator
Ibias_plus_swap vdd bias_plus_swap 75u
Xcmp_plus_swap plus vhalf high high strobe arm bias_plus_swap
+ dec_plus_swap valid_plus_swap vdd 0 comparator
Ibias_minus_swap vdd bias_minus_swap 75u
Xcmp_minus_swap minus vhalf high high strobe arm bias_minus_swap
+ dec_minus_swap valid_minus_swap vdd 0 comparator
* 5 fF stands for a logic input on every decision and valid.
Cdec_pad dec_pad 0 5f
Cvalid_pad valid_pad 0 5f
Cdec_plus dec_plus 0 5f
Cvalid_plus valid_plus 0 5f
Cdec_minus dec_minus 0 5f
Cvalid_minus valid_minus 0 5f
Cdec_plus_swap dec_plus_swap 0 5f
Cvalid_plus_swap valid_plus_swap 0 5f
Cdec_minus_swap dec_minus_swap 0 5f
Cvalid_minus_swap valid_minus_swap 0 5f

* COMPARATOR HOLD
* +5 mV at the first strobe, -5 mV at the second (decision must hold), reset,
* then -5 mV at the third.
Vhold_step hold_in 0 pwl(
+ 0 5m 2.98n 5m 3.02n -5m)
Rhold_step hold_in hold_step 100
Ehold hold_inp 0 vhalf 0 1
Vhold_sum hold_sum hold_inp 0
Bhold hold_p 0 v = v(hold_sum) + v(hold_step)
Rhold hold_p hold 100
Vhold_strobe hold_strobe_source 0 pwl(
+ 0 0 2.48n 0 2.52n {vdd} 2.82n {vdd} 2.86n 0 3.48n 0 3.52n {vdd} 3.82n
+ {vdd} 3.86n 0 6.48n 0 6.52n {vdd} 6.82n {vdd} 6.86n 0)
Rhold_strobe hold_strobe_source hold_strobe 100
Vhold_reset hold_reset_source 0 pwl(
+ 0 0 1.98n 0 2.02n {vdd} 4.98n {vdd} 5.02n 0 5.58n 0 5.62n {vdd})
Rhold_reset hold_reset_source hold_reset 100
Ibias_hold vdd bias_hold 75u
Xcmp_hold hold vhalf low high hold_strobe hold_reset bias_hold dec_hold valid_hold vdd 0 comparator
Cdec_hold dec_hold 0 5f
Cvalid_hold valid_hold 0 5f

* SLICER
* +-10 mV about 0.6 V, changing at the ck fall, sampled at the ck rise.
Vslice slice_source 0 pwl(
+ 0 0.59 2.495n 0.59 2.545n 0.61 7.495n 0.61 7.545n 0.59 8.495n 0.59
+ 8.545n 0.61 9.495n 0.61 9.545n 0.59 13.49n 0.59 13.54n 0.61 16.5n 0.61
+ 16.54n 0.59 19.5n 0.59 19.54n 0.61 20.5n 0.61 20.54n 0.59 22.5n 0.59
+ 22.54n 0.61 23.5n 0.61 23.54n 0.59)
Rslice slice_source slice_in 100
Vslice_ref slice_ref_source 0 0.6
Rslice_ref slice_ref_source slice_ref 100
Xslc slice_in slice_ref ck slice_q slice_qb vdd 0 slicer
Cslice_q slice_q 0 5f
Cslice_qb slice_qb 0 5f

* DELAY LINE AT CODES 0, 1 AND 63
Xdly0 ck low low low low low low dly0 dly0b vdd 0 dqs_delay
Xdly1 ck high low low low low low dly1 dly1b vdd 0 dqs_delay
Xdly63 ck high high high high high high dly63 dly63b vdd 0 dqs_delay
* 5 fF stands for a slicer clock input.
Cdly0 dly0 0 5f
Cdly0b dly0b 0 5f
Cdly1 dly1 0 5f
Cdly1b dly1b 0 5f
Cdly63 dly63 0 5f
Cdly63b dly63b 0 5f

* REFERENCES
Xladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 vref_ladder
Xsel_rise t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ low low low low low high vref_rise vdd 0 vref_select
Xsel_fall t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ low low low low low high vref_fall vdd 0 vref_select
Xsel_dqs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ low low low low low high vref_dqs vdd 0 vref_select

* RECEIVER GATE
* The gate opens and closes while the pad is low and passes five rises.
Vgate_pad gate_pad_source 0 pulse(0.35 0.85 0.475n 50p 50p 450p 1n)
Rgate_pad gate_pad_source gate_pad 50
Vgate_test gate_test_source 0 pwl(
+ 0 0 5.18n 0 5.22n {vdd} 10.18n {vdd} 10.22n 0)
Rgate_test gate_test_source gate_test 100
Ibias_gate vdd bias_gate 75u
Xrcv_gate gate_pad vref_dqs gate_test bias_gate gate_out vdd 0 dqs_receiver
Cgate_out gate_out 0 5f

* READ BURST
* 32 bits from 10 ns, DQS edge-aligned with DQ after a low preamble. Delay
* code 5 places the slicer clocks 255 ps after the pad edges, mid-bit.
Vdq dq_source 0 pwl(
+ 0 0.6 9.975n 0.6 10.03n 0.85 10.97n 0.85 11.03n 0.35 11.47n 0.35
+ 11.53n 0.85 12.47n 0.85 12.53n 0.35 12.97n 0.35 13.03n 0.85 13.47n
+ 0.85 13.53n 0.35 13.97n 0.35 14.03n 0.85 14.97n 0.85 15.03n 0.35
+ 15.47n 0.35 15.53n 0.85 17.48n 0.85 17.52n 0.35 17.98n 0.35 18.02n
+ 0.85 18.98n 0.85 19.02n 0.35 20.48n 0.35 20.52n 0.85 21.48n 0.85
+ 21.52n 0.35 21.98n 0.35 22.02n 0.85 22.48n 0.85 22.52n 0.35 23.48n
+ 0.35 23.52n 0.85 23.98n 0.85 24.02n 0.35 24.48n 0.35 24.52n 0.85
+ 25.98n 0.85 26.02n 0.6)
Rdq dq_source dq 50
Vdqs dqs_source 0 pwl(
+ 0 0.35 9.975n 0.35 10.03n 0.85 10.47n 0.85 10.53n 0.35 10.97n 0.35
+ 11.03n 0.85 11.47n 0.85 11.53n 0.35 11.97n 0.35 12.03n 0.85 12.47n
+ 0.85 12.53n 0.35 12.97n 0.35 13.03n 0.85 13.47n 0.85 13.53n 0.35
+ 13.97n 0.35 14.03n 0.85 14.47n 0.85 14.53n 0.35 14.97n 0.35 15.03n
+ 0.85 15.47n 0.85 15.53n 0.35 15.97n 0.35 16.02n 0.85 16.48n 0.85
+ 16.52n 0.35 16.98n 0.35 17.02n 0.85 17.48n 0.85 17.52n 0.35 17.98n
+ 0.35 18.02n 0.85 18.48n 0.85 18.52n 0.35 18.98n 0.35 19.02n 0.85
+ 19.48n 0.85 19.52n 0.35 19.98n 0.35 20.02n 0.85 20.48n 0.85 20.52n
+ 0.35 20.98n 0.35 21.02n 0.85 21.48n 0.85 21.52n 0.35 21.98n 0.35
+ 22.02n 0.85 22.48n 0.85 22.52n 0.35 22.98n 0.35 23.02n 0.85 23.48n
+ 0.85 23.52n 0.35 23.98n 0.35 24.02n 0.85 24.48n 0.85 24.52n 0.35
+ 24.98n 0.35 25.02n 0.85 25.48n 0.85 25.52n 0.35)
Rdqs dqs_source dqs 50
Vgate gate_source 0 pwl(
+ 0 0 8.48n 0 8.52n {vdd} 27.48n {vdd} 27.52n 0)
Rgate gate_source gate 100
Vfifo_reset fifo_reset_source 0 pwl(
+ 0 {vdd} 1.98n {vdd} 2.02n 0)
Rfifo_reset fifo_reset_source fifo_reset 100
* read_word changes 200 ps after the ck4 rises at 17, 21 and 25 ns.
Vread_word read_word_source 0 pwl(
+ 0 0 17.18n 0 17.22n {vdd} 21.18n {vdd} 21.22n 0 25.18n 0 25.22n {vdd})
Rread_word read_word_source read_word 100
Ibias_dqs vdd bias_dqs 75u
Xrcv dqs vref_dqs gate bias_dqs dqs_in vdd 0 dqs_receiver
Xdly dqs_in high low high low low low clk_rise clk_fall vdd 0 dqs_delay
Xslc_rise dq vref_rise clk_rise q_rise qb_rise vdd 0 slicer
Xslc_fall dq vref_fall clk_fall q_fall qb_fall vdd 0 slicer
Xfifo q_rise q_fall clk_rise gate fifo_reset ck4 read_word r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 read_fifo
* 5 fF stands for a logic input on every unused output and read_data bit.
Cqb_rise qb_rise 0 5f
Cqb_fall qb_fall 0 5f
Cr0 r0 0 5f
Cr1 r1 0 5f
Cr2 r2 0 5f
Cr3 r3 0 5f
Cr4 r4 0 5f
Cr5 r5 0 5f
Cr6 r6 0 5f
Cr7 r7 0 5f

* PREDRIVER TABLE
* The count walks all 128 input states in one DC sweep, bit 0 on d.
Vcount count 0 0
Btable_d table_d_source 0 v = {vdd}*(floor(v(count)/1) - 2*floor(v(count)/2))
Rtable_d table_d_source table_d 100
Btable_drive table_drive_source 0 v = {vdd}*(floor(v(count)/2) - 2*floor(v(count)/4))
Rtable_drive table_drive_source table_drive 100
Btable_term table_term_source 0 v = {vdd}*(floor(v(count)/4) - 2*floor(v(count)/8))
Rtable_term table_term_source table_term 100
Btable_pu_drv table_pu_drv_source 0 v = {vdd}*(floor(v(count)/8) - 2*floor(v(count)/16))
Rtable_pu_drv table_pu_drv_source table_pu_drv 100
Btable_pd_drv table_pd_drv_source 0 v = {vdd}*(floor(v(count)/16) - 2*floor(v(count)/32))
Rtable_pd_drv table_pd_drv_source table_pd_drv 100
Btable_pu_trm table_pu_trm_source 0 v = {vdd}*(floor(v(count)/32) - 2*floor(v(count)/64))
Rtable_pu_trm table_pu_trm_source table_pu_trm 100
Btable_pd_trm table_pd_trm_source 0 v = {vdd}*(floor(v(count)/64) - 2*floor(v(count)/128))
Rtable_pd_trm table_pd_trm_source table_pd_trm 100
Xpre_table table_d table_drive table_term table_pu_drv table_pd_drv table_pu_trm table_pd_trm
+ table_pg table_ng vdd 0 predriver weight=1
Xleg_table table_pg table_ng table_pad vdd 0 driver_leg weight=1
Ctable_pad table_pad 0 10f

.control
set wr_singlescale
save v(vdd) v(ck) v(ser_q) v(toggle) v(launch) v(pg_code) v(ng_code) v(pad) v(strobe)
+ v(strobe_early) v(dec_pad) v(dec_plus) v(dec_minus) v(dec_plus_swap) v(dec_minus_swap)
+ v(valid_plus) v(dec_hold) v(valid_hold) v(hold_strobe) v(slice_q) v(dly0) v(dly1)
+ v(dly63) v(dly63b) v(gate_pad) v(gate_out) v(vref_dqs) v(vref_rise) v(vhalf)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(table_pg) v(table_ng) v(count)
+ i(vleg_up1) i(vleg_down1) i(vleg_up8) i(vleg_off)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
+ v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23)
+ v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35)
+ v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47)
+ v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59)
+ v(t60) v(t61) v(t62) v(t63)
tran 1p 31n 0 5p

* STATIC FIGURES
let end = length(time) - 1
let supply = v(vdd)[end]
let middle = supply/2
let leg_up1 = middle/abs(i(vleg_up1)[end])
let leg_down1 = middle/abs(i(vleg_down1)[end])
let leg_up8 = middle/abs(i(vleg_up8)[end])
let leg_off = 1e6*abs(i(vleg_off)[end])
echo "leg_up_w1_ohm = $&leg_up1"
echo "leg_down_w1_ohm = $&leg_down1"
echo "leg_up_w8_ohm = $&leg_up8"
echo "leg_off_w8_ua = $&leg_off"
let worst = 0
let n = 0
while n < 64
  let error = abs(v(t$&n)[end] - supply*(0.25 + n/126))
  if error > worst
    let worst = error
  end
  let n = n + 1
end
let tap_error = 1e3*worst
let half_error = 1e3*abs(v(vhalf)[end] - middle)
let select_error = 1e3*abs(v(vref_rise)[end] - supply*(0.25 + 32/126))
echo "ladder_tap_error_mv = $&tap_error"
echo "vref_half_error_mv = $&half_error"
echo "vref_select_error_mv = $&select_error"

* UNIFORM GRID
* Every timing figure below is read from a 1 ps grid, with crossings
* interpolated between grid points.
linearize v(vdd) v(ck) v(ser_q) v(toggle) v(launch) v(pg_code) v(ng_code) v(pad) v(strobe)
+ v(strobe_early) v(dec_pad) v(dec_plus) v(dec_minus) v(dec_plus_swap) v(dec_minus_swap)
+ v(valid_plus) v(dec_hold) v(valid_hold) v(hold_strobe) v(slice_q) v(dly0) v(dly1)
+ v(dly63) v(dly63b) v(gate_pad) v(gate_out) v(vref_dqs)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
let supply = v(vdd)[0]
let middle = supply/2
let step = time[1] - time[0]
let last = length(time) - 1
let start = time[0,last - 1]

* SERIALIZER BIT ORDER
* Bit n of the stream is sampled 350 ps after the ck fall that launched it.
compose ser_expect values 0 1 1 0 1 0 0 1 0 0 1 1 1 1 0 0 1 0 1 0 0 1 0 1
compose ser_expect_late values 1 1 1 1 0 0 0 0 1 0 0 0 1 1 1 0 0 0 0 1 0 1 1 1
let errors = 0
let n = 0
while n < 48
  let level = v(ser_q)[floor((4.87e-9 + n*0.5e-9)/step + 0.5)]
  if n < 24
    let expect = ser_expect[n]
  else
    let expect = ser_expect_late[n - 24]
  end
  let errors = errors + abs((level gt middle) - expect)
  let n = n + 1
end
echo "latch_mux_order_errors = $&errors"

* LATCH_MUX TIMING
* The toggle cell shows 1 while ck is low and 0 while ck is high.
let above = v(ck) gt middle
let before = v(ck)[0,last - 1]
let after = v(ck)[1,last]
let ck_up = above[1,last]*(1 - above[0,last - 1])
let ck_down = above[0,last - 1]*(1 - above[1,last])
let ck_at = start + step*(middle - before)/(after - before + 1 - ck_up - ck_down)
let above = v(toggle) gt middle
let before = v(toggle)[0,last - 1]
let after = v(toggle)[1,last]
let toggle_up = above[1,last]*(1 - above[0,last - 1])
let toggle_down = above[0,last - 1]*(1 - above[1,last])
let toggle_at = start + step*(middle - before)/(after - before + 1 - toggle_up - toggle_down)
let ck_rise = vecmax(ck_up*ck_at*(start gt 5.0e-9)*(start lt 5.1e-9))
let ck_fall = vecmax(ck_down*ck_at*(start gt 5.5e-9)*(start lt 5.6e-9))
let toggle_fall = vecmax(toggle_down*toggle_at*(start gt 5.0e-9)*(start lt 5.5e-9))
let toggle_rise = vecmax(toggle_up*toggle_at*(start gt 5.5e-9)*(start lt 6.0e-9))
let toggle_next = vecmax(toggle_down*toggle_at*(start gt 6.0e-9)*(start lt 6.5e-9))
let tcq = 1e12*(toggle_fall - ck_rise + toggle_rise - ck_fall)/2
let dcd = 1e12*abs(toggle_next - toggle_rise - (ck_rise + 1e-9 - ck_fall))
echo "latch_mux_clk_to_q_ps = $&tcq"
echo "latch_mux_dcd_ps = $&dcd"

* PREDRIVER TIMING
let low_mark = 0.2*supply
let high_mark = 0.8*supply
let above = v(launch) gt middle
let before = v(launch)[0,last - 1]
let after = v(launch)[1,last]
let launch_up = above[1,last]*(1 - above[0,last - 1])
let launch_down = above[0,last - 1]*(1 - above[1,last])
let launch_at = start + step*(middle - before)/(after - before + 1 - launch_up - launch_down)
let above = v(pg_code) gt middle
let before = v(pg_code)[0,last - 1]
let after = v(pg_code)[1,last]
let pg_up = above[1,last]*(1 - above[0,last - 1])
let pg_down = above[0,last - 1]*(1 - above[1,last])
let pg_at = start + step*(middle - before)/(after - before + 1 - pg_up - pg_down)
let above = v(ng_code) gt middle
let before = v(ng_code)[0,last - 1]
let after = v(ng_code)[1,last]
let ng_up = above[1,last]*(1 - above[0,last - 1])
let ng_down = above[0,last - 1]*(1 - above[1,last])
let ng_at = start + step*(middle - before)/(after - before + 1 - ng_up - ng_down)
let launch_rise = vecmax(launch_up*launch_at*(start gt 11.0e-9)*(start lt 11.5e-9))
let launch_fall = vecmax(launch_down*launch_at*(start gt 22.0e-9)*(start lt 22.5e-9))
let pg_fall = vecmax(pg_down*pg_at*(start gt 11.0e-9)*(start lt 11.5e-9))
let ng_rise = vecmax(ng_up*ng_at*(start gt 22.0e-9)*(start lt 22.5e-9))
let above = v(pg_code) gt high_mark
let before = v(pg_code)[0,last - 1]
let after = v(pg_code)[1,last]
let pg_high_up = above[1,last]*(1 - above[0,last - 1])
let pg_high_down = above[0,last - 1]*(1 - above[1,last])
let pg_high_at = start + step*(high_mark - before)/(after - before + 1 - pg_high_up - pg_high_down)
let above = v(pg_code) gt low_mark
let before = v(pg_code)[0,last - 1]
let after = v(pg_code)[1,last]
let pg_low_up = above[1,last]*(1 - above[0,last - 1])
let pg_low_down = above[0,last - 1]*(1 - above[1,last])
let pg_low_at = start + step*(low_mark - before)/(after - before + 1 - pg_low_up - pg_low_down)
let pg_at_high = vecmax(pg_high_down*pg_high_at*(start gt 11.0e-9)*(start lt 11.5e-9))
let pg_at_low = vecmax(pg_low_down*pg_low_at*(start gt 11.0e-9)*(start lt 11.5e-9))
let pg_delay = 1e12*(pg_fall - launch_rise)
let ng_delay = 1e12*(ng_rise - launch_fall)
let pg_edge = 1e12*(pg_at_low - pg_at_high)
echo "predriver_d_to_pg_ps = $&pg_delay"
echo "predriver_d_to_ng_ps = $&ng_delay"
echo "predriver_pg_edge_ps = $&pg_edge"

* STROBE TIMING
* The pad swings symmetrically about half supply into the matched line.
let above = v(pad) gt middle
let before = v(pad)[0,last - 1]
let after = v(pad)[1,last]
let pad_up = above[1,last]*(1 - above[0,last - 1])
let pad_down = above[0,last - 1]*(1 - above[1,last])
let pad_at = start + step*(middle - before)/(after - before + 1 - pad_up - pad_down)
let above = v(strobe) gt middle
let before = v(strobe)[0,last - 1]
let after = v(strobe)[1,last]
let strobe_up = above[1,last]*(1 - above[0,last - 1])
let strobe_down = above[0,last - 1]*(1 - above[1,last])
let strobe_at = start + step*(middle - before)/(after - before + 1 - strobe_up - strobe_down)
let above = v(strobe_early) gt middle
let before = v(strobe_early)[0,last - 1]
let after = v(strobe_early)[1,last]
let early_up = above[1,last]*(1 - above[0,last - 1])
let early_down = above[0,last - 1]*(1 - above[1,last])
let early_at = start + step*(middle - before)/(after - before + 1 - early_up - early_down)
let pad_rise = vecmax(pad_up*pad_at*(start gt 11.0e-9)*(start lt 11.6e-9))
let pad_fall = vecmax(pad_down*pad_at*(start gt 22.0e-9)*(start lt 22.6e-9))
let strobe_rise = vecmax(strobe_up*strobe_at*(start gt 11.2e-9)*(start lt 12.0e-9))
let strobe_drop = vecmax(strobe_down*strobe_at*(start gt 11.4e-9)*(start lt 12.5e-9))
let strobe_second = vecmax(strobe_up*strobe_at*(start gt 22.2e-9)*(start lt 23.0e-9))
let early_rise = vecmax(early_up*early_at*(start gt 11.2e-9)*(start lt 12.0e-9))
let to_strobe_rise = 1e12*(strobe_rise - pad_rise)
let to_strobe_fall = 1e12*(strobe_second - pad_fall)
let early_lead = 1e12*(strobe_rise - early_rise)
let width = 1e12*(strobe_drop - strobe_rise)
let strobe_count = floor(length(start)*mean(strobe_up) + 0.5)
let early_count = floor(length(start)*mean(early_up) + 0.5)
echo "pad_to_strobe_rising_edge_ps = $&to_strobe_rise"
echo "pad_to_strobe_falling_edge_ps = $&to_strobe_fall"
echo "early_strobe_lead_ps = $&early_lead"
echo "strobe_width_ps = $&width"
echo "strobe_pulses_two_arms = $&strobe_count"
echo "early_pulses_two_arms = $&early_count"

* COMPARATOR DECISIONS
* Each arm is judged 1 ns after its strobe, the pad decides 1 then 0.
let errors = 0
foreach at 12.5e-9 23.5e-9
  let plus = v(dec_plus)[floor($at/step + 0.5)]
  let minus = v(dec_minus)[floor($at/step + 0.5)]
  let plus_swap = v(dec_plus_swap)[floor($at/step + 0.5)]
  let minus_swap = v(dec_minus_swap)[floor($at/step + 0.5)]
  let valid = v(valid_plus)[floor($at/step + 0.5)]
  let errors = errors + (plus lt middle) + (minus gt middle) + (plus_swap gt middle)
  let errors = errors + (minus_swap lt middle) + (valid lt middle)
end
echo "comparator_5mv_errors = $&errors"
let pad_high = v(dec_pad)[floor(12.5e-9/step + 0.5)]
let pad_low = v(dec_pad)[floor(23.5e-9/step + 0.5)]
let errors = (pad_high lt middle) + (pad_low gt middle)
echo "comparator_pad_errors = $&errors"

* COMPARATOR HOLD AND RESET
let first_decision = v(dec_hold)[floor(3.3e-9/step + 0.5)]
let second_decision = v(dec_hold)[floor(4.5e-9/step + 0.5)]
let cleared = v(dec_hold)[floor(5.5e-9/step + 0.5)]
let cleared_valid = v(valid_hold)[floor(5.5e-9/step + 0.5)]
let third_decision = v(dec_hold)[floor(7.5e-9/step + 0.5)]
let third_valid = v(valid_hold)[floor(7.5e-9/step + 0.5)]
let errors = (first_decision lt middle) + (second_decision lt middle)
let errors = errors + (cleared gt middle) + (cleared_valid gt middle)
let errors = errors + (third_decision gt middle) + (third_valid lt middle)
echo "comparator_hold_errors = $&errors"
let above = v(hold_strobe) gt middle
let before = v(hold_strobe)[0,last - 1]
let after = v(hold_strobe)[1,last]
let hold_strobe_up = above[1,last]*(1 - above[0,last - 1])
let hold_strobe_down = above[0,last - 1]*(1 - above[1,last])
let hold_strobe_at = start + step*(middle - before)/(after - before + 1 - hold_strobe_up - hold_strobe_down)
let above = v(dec_hold) gt middle
let before = v(dec_hold)[0,last - 1]
let after = v(dec_hold)[1,last]
let hold_up = above[1,last]*(1 - above[0,last - 1])
let hold_down = above[0,last - 1]*(1 - above[1,last])
let hold_at = start + step*(middle - before)/(after - before + 1 - hold_up - hold_down)
let hold_fire = vecmax(hold_strobe_up*hold_strobe_at*(start gt 2.4e-9)*(start lt 2.7e-9))
let hold_decide = vecmax(hold_up*hold_at*(start gt 2.4e-9)*(start lt 3.3e-9))
let decide = 1e12*(hold_decide - hold_fire)
echo "comparator_strobe_to_decision_ps = $&decide"

* SLICER DECISIONS
compose slice_expect values 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0
let errors = 0
let n = 0
while n < 24
  let level = v(slice_q)[floor((2.62e-9 + n*1e-9)/step + 0.5)]
  let errors = errors + abs((level gt middle) - slice_expect[n])
  let n = n + 1
end
echo "slicer_errors = $&errors"
let above = v(slice_q) gt middle
let before = v(slice_q)[0,last - 1]
let after = v(slice_q)[1,last]
let slice_up = above[1,last]*(1 - above[0,last - 1])
let slice_down = above[0,last - 1]*(1 - above[1,last])
let slice_at = start + step*(middle - before)/(after - before + 1 - slice_up - slice_down)
let ck_third = vecmax(ck_up*ck_at*(start gt 3.0e-9)*(start lt 3.1e-9))
let slice_rise = vecmax(slice_up*slice_at*(start gt 3.0e-9)*(start lt 3.5e-9))
let slice_tcq = 1e12*(slice_rise - ck_third)
echo "slicer_clk_to_q_ps = $&slice_tcq"

* DELAY LINE
let above = v(dly0) gt middle
let before = v(dly0)[0,last - 1]
let after = v(dly0)[1,last]
let dly0_up = above[1,last]*(1 - above[0,last - 1])
let dly0_down = above[0,last - 1]*(1 - above[1,last])
let dly0_at = start + step*(middle - before)/(after - before + 1 - dly0_up - dly0_down)
let above = v(dly1) gt middle
let before = v(dly1)[0,last - 1]
let after = v(dly1)[1,last]
let dly1_up = above[1,last]*(1 - above[0,last - 1])
let dly1_down = above[0,last - 1]*(1 - above[1,last])
let dly1_at = start + step*(middle - before)/(after - before + 1 - dly1_up - dly1_down)
let above = v(dly63) gt middle
let before = v(dly63)[0,last - 1]
let after = v(dly63)[1,last]
let dly63_up = above[1,last]*(1 - above[0,last - 1])
let dly63_down = above[0,last - 1]*(1 - above[1,last])
let dly63_at = start + step*(middle - before)/(after - before + 1 - dly63_up - dly63_down)
let above = v(dly63b) gt middle
let before = v(dly63b)[0,last - 1]
let after = v(dly63b)[1,last]
let dly63b_up = above[1,last]*(1 - above[0,last - 1])
let dly63b_down = above[0,last - 1]*(1 - above[1,last])
let dly63b_at = start + step*(middle - before)/(after - before + 1 - dly63b_up - dly63b_down)
let out0 = vecmax(dly0_up*dly0_at*(start gt 5.0e-9)*(start lt 5.5e-9))
let out1 = vecmax(dly1_up*dly1_at*(start gt 5.0e-9)*(start lt 5.5e-9))
let out63 = vecmax(dly63_up*dly63_at*(start gt 5.5e-9)*(start lt 6.0e-9))
let out63b = vecmax(dly63b_down*dly63b_at*(start gt 5.5e-9)*(start lt 6.0e-9))
let code0 = 1e12*(out0 - ck_rise)
let step1 = 1e12*(out1 - out0)
let code63 = 1e12*(out63 - ck_rise)
let skew = 1e12*abs(out63b - out63)
echo "dqs_delay_code0_ps = $&code0"
echo "dqs_delay_code1_step_ps = $&step1"
echo "dqs_delay_code63_ps = $&code63"
echo "dqs_delay_outb_skew_ps = $&skew"

* RECEIVER
let vref_level = v(vref_dqs)[last]
let above = v(gate_pad) gt vref_level
let before = v(gate_pad)[0,last - 1]
let after = v(gate_pad)[1,last]
let gate_pad_up = above[1,last]*(1 - above[0,last - 1])
let gate_pad_down = above[0,last - 1]*(1 - above[1,last])
let gate_pad_at = start + step*(vref_level - before)/(after - before + 1 - gate_pad_up - gate_pad_down)
let above = v(gate_out) gt middle
let before = v(gate_out)[0,last - 1]
let after = v(gate_out)[1,last]
let gate_out_up = above[1,last]*(1 - above[0,last - 1])
let gate_out_down = above[0,last - 1]*(1 - above[1,last])
let gate_out_at = start + step*(middle - before)/(after - before + 1 - gate_out_up - gate_out_down)
let rise_count = floor(length(start)*mean(gate_out_up) + 0.5)
let errors = abs(rise_count - 5)
echo "receiver_gate_errors = $&errors"
let pad_up = vecmax(gate_pad_up*gate_pad_at*(start gt 6.4e-9)*(start lt 6.6e-9))
let pad_down = vecmax(gate_pad_down*gate_pad_at*(start gt 6.9e-9)*(start lt 7.1e-9))
let out_up = vecmax(gate_out_up*gate_out_at*(start gt 6.5e-9)*(start lt 6.8e-9))
let out_down = vecmax(gate_out_down*gate_out_at*(start gt 7.0e-9)*(start lt 7.3e-9))
let receive = 1e12*(out_up - pad_up + out_down - pad_down)/2
let receive_dcd = 1e12*abs(out_down - out_up - (pad_down - pad_up))
echo "receiver_delay_ps = $&receive"
echo "receiver_dcd_ps = $&receive_dcd"

* READ FIFO
* Word w is retimed at the ck4 rise at 17 + 4w ns and read 1.5 ns later.
compose read_expect values 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1
let errors = 0
let word = 0
while word < 4
  foreach bit 0 1 2 3 4 5 6 7
    let level = v(r$bit)[floor((18.5e-9 + word*4e-9)/step + 0.5)]
    let errors = errors + abs((level gt middle) - read_expect[8*word + $bit])
  end
  let word = word + 1
end
echo "fifo_wrong_bits_of_32 = $&errors"

* PREDRIVER TABLE
* Termination with pu_trm and pd_trm both high turns both halves on by
* design, so overlap is counted in drive mode and high impedance only.
dc vcount 0 127 1
let count = v(count)
let bit_d = floor(count) - 2*floor(count/2)
let bit_drive = floor(count/2) - 2*floor(count/4)
let bit_term = floor(count/4) - 2*floor(count/8)
let bit_pu_drv = floor(count/8) - 2*floor(count/16)
let bit_pd_drv = floor(count/16) - 2*floor(count/32)
let bit_pu_trm = floor(count/32) - 2*floor(count/64)
let bit_pd_trm = floor(count/64) - 2*floor(count/128)
let pull_up = bit_drive*bit_d*bit_pu_drv + (1 - bit_drive)*bit_term*bit_pu_trm
let pull_down = bit_drive*(1 - bit_d)*bit_pd_drv + (1 - bit_drive)*bit_term*bit_pd_trm
let middle = v(vdd)[0]/2
let up_seen = v(table_pg) lt middle
let down_seen = v(table_ng) gt middle
let errors = floor(length(count)*mean(abs(up_seen - pull_up) + abs(down_seen - pull_down)) + 0.5)
let overlap = floor(length(count)*mean(up_seen*down_seen*(1 - (1 - bit_drive)*bit_term)) + 0.5)
echo "predriver_table_errors = $&errors"
echo "predriver_overlap_states = $&overlap"
.endc
.end
