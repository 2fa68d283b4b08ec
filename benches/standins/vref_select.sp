* Behavioural stand-in for the lane testbench: vref_select
.subckt vref_select t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ c0 c1 c2 c3 c4 c5 out vdd vss
.model pass sw vt=0 vh=0.01 ron=10 roff=1e10

* INPUT LOADS
Cc0 c0 vss 2f
Cc1 c1 vss 2f
Cc2 c2 vss 2f
Cc3 c3 vss 2f
Cc4 c4 vss 2f
Cc5 c5 vss 2f

* CODE
Bhigh0 high0 vss v = v(c0,vss) - 0.5*v(vdd,vss)
Blow0 low0 vss v = 0.5*v(vdd,vss) - v(c0,vss)
Bhigh1 high1 vss v = v(c1,vss) - 0.5*v(vdd,vss)
Blow1 low1 vss v = 0.5*v(vdd,vss) - v(c1,vss)
Bhigh2 high2 vss v = v(c2,vss) - 0.5*v(vdd,vss)
Blow2 low2 vss v = 0.5*v(vdd,vss) - v(c2,vss)
Bhigh3 high3 vss v = v(c3,vss) - 0.5*v(vdd,vss)
Blow3 low3 vss v = 0.5*v(vdd,vss) - v(c3,vss)
Bhigh4 high4 vss v = v(c4,vss) - 0.5*v(vdd,vss)
Blow4 low4 vss v = 0.5*v(vdd,vss) - v(c4,vss)
Bhigh5 high5 vss v = v(c5,vss) - 0.5*v(vdd,vss)
Blow5 low5 vss v = 0.5*v(vdd,vss) - v(c5,vss)

* SWITCH TREE
* Level k is steered by code bit k, the LSB next to the ladder. The switches
* are near ideal, so the tap and the output resistor set the settling.
S0_0 t0 m0_0 low0 vss pass
S0_1 t1 m0_0 high0 vss pass
S0_2 t2 m0_1 low0 vss pass
S0_3 t3 m0_1 high0 vss pass
S0_4 t4 m0_2 low0 vss pass
S0_5 t5 m0_2 high0 vss pass
S0_6 t6 m0_3 low0 vss pass
S0_7 t7 m0_3 high0 vss pass
S0_8 t8 m0_4 low0 vss pass
S0_9 t9 m0_4 high0 vss pass
S0_10 t10 m0_5 low0 vss pass
S0_11 t11 m0_5 high0 vss pass
S0_12 t12 m0_6 low0 vss pass
S0_13 t13 m0_6 high0 vss pass
S0_14 t14 m0_7 low0 vss pass
S0_15 t15 m0_7 high0 vss pass
S0_16 t16 m0_8 low0 vss pass
S0_17 t17 m0_8 high0 vss pass
S0_18 t18 m0_9 low0 vss pass
S0_19 t19 m0_9 high0 vss pass
S0_20 t20 m0_10 low0 vss pass
S0_21 t21 m0_10 high0 vss pass
S0_22 t22 m0_11 low0 vss pass
S0_23 t23 m0_11 high0 vss pass
S0_24 t24 m0_12 low0 vss pass
S0_25 t25 m0_12 high0 vss pass
S0_26 t26 m0_13 low0 vss pass
S0_27 t27 m0_13 high0 vss pass
S0_28 t28 m0_14 low0 vss pass
S0_29 t29 m0_14 high0 vss pass
S0_30 t30 m0_15 low0 vss pass
S0_31 t31 m0_15 high0 vss pass
S0_32 t32 m0_16 low0 vss pass
S0_33 t33 m0_16 high0 vss pass
S0_34 t34 m0_17 low0 vss pass
S0_35 t35 m0_17 high0 vss pass
S0_36 t36 m0_18 low0 vss pass
S0_37 t37 m0_18 high0 vss pass
S0_38 t38 m0_19 low0 vss pass
S0_39 t39 m0_19 high0 vss pass
S0_40 t40 m0_20 low0 vss pass
S0_41 t41 m0_20 high0 vss pass
S0_42 t42 m0_21 low0 vss pass
S0_43 t43 m0_21 high0 vss pass
S0_44 t44 m0_22 low0 vss pass
S0_45 t45 m0_22 high0 vss pass
S0_46 t46 m0_23 low0 vss pass
S0_47 t47 m0_23 high0 vss pass
S0_48 t48 m0_24 low0 vss pass
S0_49 t49 m0_24 high0 vss pass
S0_50 t50 m0_25 low0 vss pass
S0_51 t51 m0_25 high0 vss pass
S0_52 t52 m0_26 low0 vss pass
S0_53 t53 m0_26 high0 vss pass
S0_54 t54 m0_27 low0 vss pass
S0_55 t55 m0_27 high0 vss pass
S0_56 t56 m0_28 low0 vss pass
S0_57 t57 m0_28 high0 vss pass
S0_58 t58 m0_29 low0 vss pass
S0_59 t59 m0_29 high0 vss pass
S0_60 t60 m0_30 low0 vss pass
S0_61 t61 m0_30 high0 vss pass
S0_62 t62 m0_31 low0 vss pass
S0_63 t63 m0_31 high0 vss pass
S1_0 m0_0 m1_0 low1 vss pass
S1_1 m0_1 m1_0 high1 vss pass
S1_2 m0_2 m1_1 low1 vss pass
S1_3 m0_3 m1_1 high1 vss pass
S1_4 m0_4 m1_2 low1 vss pass
S1_5 m0_5 m1_2 high1 vss pass
S1_6 m0_6 m1_3 low1 vss pass
S1_7 m0_7 m1_3 high1 vss pass
S1_8 m0_8 m1_4 low1 vss pass
S1_9 m0_9 m1_4 high1 vss pass
S1_10 m0_10 m1_5 low1 vss pass
S1_11 m0_11 m1_5 high1 vss pass
S1_12 m0_12 m1_6 low1 vss pass
S1_13 m0_13 m1_6 high1 vss pass
S1_14 m0_14 m1_7 low1 vss pass
S1_15 m0_15 m1_7 high1 vss pass
S1_16 m0_16 m1_8 low1 vss pass
S1_17 m0_17 m1_8 high1 vss pass
S1_18 m0_18 m1_9 low1 vss pass
S1_19 m0_19 m1_9 high1 vss pass
S1_20 m0_20 m1_10 low1 vss pass
S1_21 m0_21 m1_10 high1 vss pass
S1_22 m0_22 m1_11 low1 vss pass
S1_23 m0_23 m1_11 high1 vss pass
S1_24 m0_24 m1_12 low1 vss pass
S1_25 m0_25 m1_12 high1 vss pass
S1_26 m0_26 m1_13 low1 vss pass
S1_27 m0_27 m1_13 high1 vss pass
S1_28 m0_28 m1_14 low1 vss pass
S1_29 m0_29 m1_14 high1 vss pass
S1_30 m0_30 m1_15 low1 vss pass
S1_31 m0_31 m1_15 high1 vss pass
S2_0 m1_0 m2_0 low2 vss pass
S2_1 m1_1 m2_0 high2 vss pass
S2_2 m1_2 m2_1 low2 vss pass
S2_3 m1_3 m2_1 high2 vss pass
S2_4 m1_4 m2_2 low2 vss pass
S2_5 m1_5 m2_2 high2 vss pass
S2_6 m1_6 m2_3 low2 vss pass
S2_7 m1_7 m2_3 high2 vss pass
S2_8 m1_8 m2_4 low2 vss pass
S2_9 m1_9 m2_4 high2 vss pass
S2_10 m1_10 m2_5 low2 vss pass
S2_11 m1_11 m2_5 high2 vss pass
S2_12 m1_12 m2_6 low2 vss pass
S2_13 m1_13 m2_6 high2 vss pass
S2_14 m1_14 m2_7 low2 vss pass
S2_15 m1_15 m2_7 high2 vss pass
S3_0 m2_0 m3_0 low3 vss pass
S3_1 m2_1 m3_0 high3 vss pass
S3_2 m2_2 m3_1 low3 vss pass
S3_3 m2_3 m3_1 high3 vss pass
S3_4 m2_4 m3_2 low3 vss pass
S3_5 m2_5 m3_2 high3 vss pass
S3_6 m2_6 m3_3 low3 vss pass
S3_7 m2_7 m3_3 high3 vss pass
S4_0 m3_0 m4_0 low4 vss pass
S4_1 m3_1 m4_0 high4 vss pass
S4_2 m3_2 m4_1 low4 vss pass
S4_3 m3_3 m4_1 high4 vss pass
S5_0 m4_0 select low5 vss pass
S5_1 m4_1 select high5 vss pass

* OUTPUT
* 9 kohm and 1 pF settle a full-range step to 1 mV in about 60 ns.
Rout select out 9k
Cout out vss 1p
.ends vref_select
