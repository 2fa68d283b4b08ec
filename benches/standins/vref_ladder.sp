* Behavioural stand-in for the lane testbench: vref_ladder
.subckt vref_ladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vdd vss

* STRING
* 126 units of 100 ohm, 31.5 units at each end, draw 95 uA from 1.2 V.
Rbottom t0 vss 3150
R1 t1 t0 100
R2 t2 t1 100
R3 t3 t2 100
R4 t4 t3 100
R5 t5 t4 100
R6 t6 t5 100
R7 t7 t6 100
R8 t8 t7 100
R9 t9 t8 100
R10 t10 t9 100
R11 t11 t10 100
R12 t12 t11 100
R13 t13 t12 100
R14 t14 t13 100
R15 t15 t14 100
R16 t16 t15 100
R17 t17 t16 100
R18 t18 t17 100
R19 t19 t18 100
R20 t20 t19 100
R21 t21 t20 100
R22 t22 t21 100
R23 t23 t22 100
R24 t24 t23 100
R25 t25 t24 100
R26 t26 t25 100
R27 t27 t26 100
R28 t28 t27 100
R29 t29 t28 100
R30 t30 t29 100
R31 t31 t30 100
R32 t32 t31 100
R33 t33 t32 100
R34 t34 t33 100
R35 t35 t34 100
R36 t36 t35 100
R37 t37 t36 100
R38 t38 t37 100
R39 t39 t38 100
R40 t40 t39 100
R41 t41 t40 100
R42 t42 t41 100
R43 t43 t42 100
R44 t44 t43 100
R45 t45 t44 100
R46 t46 t45 100
R47 t47 t46 100
R48 t48 t47 100
R49 t49 t48 100
R50 t50 t49 100
R51 t51 t50 100
R52 t52 t51 100
R53 t53 t52 100
R54 t54 t53 100
R55 t55 t54 100
R56 t56 t55 100
R57 t57 t56 100
R58 t58 t57 100
R59 t59 t58 100
R60 t60 t59 100
R61 t61 t60 100
R62 t62 t61 100
R63 t63 t62 100
Rtop vdd t63 3150
.ends vref_ladder

