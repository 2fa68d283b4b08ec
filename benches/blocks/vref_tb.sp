vref ladder and tap select
.include corner.spice
.include vref_ladder.sp
.include vref_select.sp

* SUPPLY
Vdd vdd 0 {vdd}
Vladder vdd vdd_ladder 0

* LADDER
Xladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd_ladder 0 vref_ladder

* CODES
* Select a steps from code 0 to 63 at 10 ns and back at 130 ns. Selects b and c
* hold codes 32 and 21 and show how much the steps of select a disturb them.
Vcode_a code_a 0 pwl(0 0 9.975n 0 10.025n {vdd} 129.975n {vdd} 130.025n 0)
Vhigh high 0 {vdd}
Ra0 code_a ca0 100
Ra1 code_a ca1 100
Ra2 code_a ca2 100
Ra3 code_a ca3 100
Ra4 code_a ca4 100
Ra5 code_a ca5 100
Rb0 0 cb0 100
Rb1 0 cb1 100
Rb2 0 cb2 100
Rb3 0 cb3 100
Rb4 0 cb4 100
Rb5 high cb5 100
Rc0 high cc0 100
Rc1 0 cc1 100
Rc2 high cc2 100
Rc3 0 cc3 100
Rc4 high cc4 100
Rc5 0 cc5 100

* SELECTS
Xsel_a t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ ca0 ca1 ca2 ca3 ca4 ca5 vref_a vdd 0 vref_select
Xsel_b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ cb0 cb1 cb2 cb3 cb4 cb5 vref_b vdd 0 vref_select
Xsel_c t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ cc0 cc1 cc2 cc3 cc4 cc5 vref_c vdd 0 vref_select

* SLICER INPUTS
* 5 fF stands for the gate of a slicer input pair device plus wiring.
Cload_a vref_a 0 5f
Cload_b vref_b 0 5f
Cload_c vref_c 0 5f

.control
set wr_singlescale

* TAP ERROR AND LADDER CURRENT
op
let supply = v(vdd)
let worst = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let error = abs(v(t$n) - supply*(0.25 + $n/126))
  if error gt worst
    let worst = error
  end
end
let tap_error = worst*1e3
let ladder_current = i(vladder)*1e6
let out_error_b = abs(v(vref_b) - supply*(0.25 + 32/126))*1e3
let out_error_c = abs(v(vref_c) - supply*(0.25 + 21/126))*1e3
echo "tap_error_mv = $&tap_error"
echo "ladder_current_ua = $&ladder_current"
echo "out_error_b_mv = $&out_error_b"
echo "out_error_c_mv = $&out_error_c"

* SETTLING
* The settled value is the tap itself at the end of each window, which also
* covers the recovery of the ladder from the charge drawn by select a.
tran 50p 250n 0 200p
let window_up = (time gt 125n) * (time lt 129n)
let window_down = (time gt 245n) * (time lt 249n)
let final_up = mean(window_up*v(t63))/mean(window_up)
let final_down = mean(window_down*v(t0))/mean(window_down)
let late_up = (abs(v(vref_a) - final_up) gt 1e-3) * (time gt 10n) * (time lt 130n)
let late_down = (abs(v(vref_a) - final_down) gt 1e-3) * (time gt 130n) * (time lt 250n)
let settle_up = (vecmax(late_up*time) - 10n)*1e9
let settle_down = (vecmax(late_down*time) - 130n)*1e9
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"
let settle = settle_up
if settle_down gt settle
  let settle = settle_down
end
echo "settle_ns = $&settle"
let rest_b = v(vref_b)[0]
let rest_c = v(vref_c)[0]
let bump_b = vecmax(abs(v(vref_b) - rest_b))*1e3
let bump_c = vecmax(abs(v(vref_c) - rest_c))*1e3
echo "victim_b_mv = $&bump_b"
echo "victim_c_mv = $&bump_c"
wrdata vref_tran.txt v(vref_a) v(vref_b) v(vref_c) v(t63) v(t0)
.endc
.end
