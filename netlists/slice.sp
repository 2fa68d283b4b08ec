.subckt slice ck ckb ckq ck2 ck4 ibias_comparator ibias_dqs
+ wr_data0 wr_data1 wr_data2 wr_data3 wr_data4 wr_data5 wr_data6 wr_data7
+ pu_code0 pu_code1 pu_code2 pu_code3 pd_code0 pd_code1 pd_code2 pd_code3
+ dq_mode0 dq_mode1 dqs_mode0 dqs_mode1 dq_emphasis pu_half pd_half
+ cal_enable cal_swap cal_edge cal_arm cal_early cal_decision cal_valid
+ vref_rise0 vref_rise1 vref_rise2 vref_rise3 vref_rise4 vref_rise5 vref_fall0 vref_fall1 vref_fall2 vref_fall3 vref_fall4 vref_fall5
+ vref_dqs0 vref_dqs1 vref_dqs2 vref_dqs3 vref_dqs4 vref_dqs5 dqs_delay0 dqs_delay1 dqs_delay2 dqs_delay3 dqs_delay4 dqs_delay5
+ dqs_gate fifo_reset read_word0 read_word1 read_data0 read_data1 read_data2 read_data3 read_data4 read_data5 read_data6 read_data7
+ dqs_level dq dqs vdd vss

* WRITE PATH
Xserializer wr_data0 wr_data1 wr_data2 wr_data3 wr_data4 wr_data5 wr_data6 wr_data7 ck4 ck2 ck ckb dq_data dq_post1 dq_post2
+ vdd vss serializer8
Xdq_driver dq_data dq_post1 dq_post2 dq_mode0 dq_mode1 dq_emphasis pu_half pd_half
+ pu_code0 pu_code1 pu_code2 pu_code3 pd_code0 pd_code1 pd_code2 pd_code3 dq vdd vss driver
Cw_dq_data dq_data vss 5f $ serializer to predrivers, about 30 um
Cw_dq_post1 dq_post1 vss 5f $ as dq_data
Cw_dq_post2 dq_post2 vss 5f $ as dq_data

* WRITE DQS
* d0 low and d1 high, so the pad rises 250 ps after ck, in the middle of each DQ bit.
Xdqs_serializer vss vdd ckq dqs_data vdd vss latch_mux
* DQS is a clock and takes no emphasis.
Xdqs_driver dqs_data vss vss dqs_mode0 dqs_mode1 vss pu_half pd_half
+ pu_code0 pu_code1 pu_code2 pu_code3 pd_code0 pd_code1 pd_code2 pd_code3 dqs vdd vss driver
Cw_dqs_data dqs_data vss 5f $ as dq_data

* CALIBRATION
Xcalibration ck ckq dq dq_data cal_enable cal_swap cal_edge cal_arm cal_early ibias_comparator
+ cal_decision cal_valid vdd vss calibration

* READ PATH
Xread_path dq dqs ibias_dqs vref_rise0 vref_rise1 vref_rise2 vref_rise3 vref_rise4 vref_rise5
+ vref_fall0 vref_fall1 vref_fall2 vref_fall3 vref_fall4 vref_fall5 vref_dqs0 vref_dqs1 vref_dqs2 vref_dqs3 vref_dqs4 vref_dqs5
+ dqs_delay0 dqs_delay1 dqs_delay2 dqs_delay3 dqs_delay4 dqs_delay5 dqs_gate fifo_reset ck4 read_word0 read_word1
+ read_data0 read_data1 read_data2 read_data3 read_data4 read_data5 read_data6 read_data7 dqs_level vdd vss read_path
.ends slice
