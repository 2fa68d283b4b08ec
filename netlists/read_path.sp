.subckt read_path dq dqs ibias_dqs vref_rise0 vref_rise1 vref_rise2 vref_rise3 vref_rise4 vref_rise5
+ vref_fall0 vref_fall1 vref_fall2 vref_fall3 vref_fall4 vref_fall5 vref_dqs0 vref_dqs1 vref_dqs2 vref_dqs3 vref_dqs4 vref_dqs5
+ dqs_delay0 dqs_delay1 dqs_delay2 dqs_delay3 dqs_delay4 dqs_delay5 dqs_gate fifo_reset ck4 read_word0 read_word1
+ read_data0 read_data1 read_data2 read_data3 read_data4 read_data5 read_data6 read_data7 dqs_level vdd vss

* READ REFERENCES
Xladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vdd vss vref_ladder
Xselect_rise t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vref_rise0 vref_rise1 vref_rise2 vref_rise3 vref_rise4 vref_rise5 vref_r vdd vss vref_select
Xselect_fall t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vref_fall0 vref_fall1 vref_fall2 vref_fall3 vref_fall4 vref_fall5 vref_f vdd vss vref_select
Xselect_dqs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vref_dqs0 vref_dqs1 vref_dqs2 vref_dqs3 vref_dqs4 vref_dqs5 vref_d vdd vss vref_select
Cw_vref_r vref_r vss 5f $ select to slicer, about 30 um
Cw_vref_f vref_f vss 5f $ as vref_r
Cw_vref_d vref_d vss 5f $ as vref_r

* READ DQS PATH
Xdqs_receiver dqs vref_d dqs_gate ibias_dqs dqs_rx dqs_level gate_held vdd vss dqs_receiver
Xdqs_delay dqs_rx dqs_delay0 dqs_delay1 dqs_delay2 dqs_delay3 dqs_delay4 dqs_delay5 clk_rise clk_fall vdd vss dqs_delay
Cw_dqs_rx dqs_rx vss 5f $ receiver to delay line, about 30 um
Cw_clk_rise clk_rise vss 10f $ delay line to slicer and FIFO, about 60 um
Cw_clk_fall clk_fall vss 10f $ as clk_rise
Cw_gate_held gate_held vss 10f $ receiver to FIFO reset, about 60 um

* READ SLICERS AND FIFO
Xslicer_rise dq vref_r clk_rise q_rise qb_rise vdd vss slicer
Xslicer_fall dq vref_f clk_fall q_fall qb_fall vdd vss slicer
Cw_dq_read dq vss 10f $ pad to slicers and comparator, about 60 um
Cw_q_rise q_rise vss 5f $ slicer to FIFO, about 30 um
Cw_q_fall q_fall vss 5f $ as q_rise
Xfifo q_rise q_fall clk_rise gate_held fifo_reset ck4 read_word0 read_word1 read_data0 read_data1 read_data2 read_data3 read_data4 read_data5 read_data6 read_data7 vdd vss read_fifo
.ends read_path
