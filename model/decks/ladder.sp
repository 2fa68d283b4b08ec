Model input, Vref ladder taps with the three tap selects attached
.include corner.spice
.include circuits/vref_ladder.sp
.include circuits/vref_select.sp

* SUPPLY AND CODES
* The selects sit at code 32 through 100 ohm, as the three selects of the read path load the ladder.
Vdd vdd 0 {vdd}
Vhigh high_s 0 {vdd}
Rhigh high_s high 100
Rlow low 0 100
Btemp temp_c 0 v=temper

Xladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63  vdd 0 vref_ladder
Xselect_rise t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63  low low low low low high vref_r vdd 0 vref_select
Xselect_fall t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63  low low low low low high vref_f vdd 0 vref_select
Xselect_dqs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63  low low low low low high vref_d vdd 0 vref_select

.control
op > /dev/null
let vsup = v(vdd)
let temp = v(temp_c)
echo "kind = ladder" > ladder.txt
echo "vdd_v = $&vsup" >> ladder.txt
echo "temp_c = $&temp" >> ladder.txt
echo "table taps" >> ladder.txt
echo "code tap_v" >> ladder.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let tap = v(t$code)
  echo "$code $&tap" >> ladder.txt
end

* Every node, for the slicer run of the model bench, which holds the selects' gate lines at code 32
set width = 200
print all > ladder_levels.txt
.endc
.end
