Inverter delay and switch resistance at the typical corner
.include header.spice
.param cl=1f fo=1
.subckt inv a y vdd
XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN y a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 30p 30p 1n 2n)
X0 in a vdd inv
X1 a y vdd inv
XL y z vdd inv m={fo}
CL y 0 {cl}
XLZ z zz vdd inv
XR1 r1 g1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vr1 r1 0 0.6
Vg1 g1 0 {vdd}
XR2 r2 g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vr2 r2 vdd -0.6
Vg2 g2 0 0
.control
foreach vd 0.1 0.3 0.6
  alter Vr1 dc=$vd
  alter Vr2 dc=-$vd
  op
  let rn = $vd/abs(i(Vr1))
  let rp = $vd/abs(i(Vr2))
  echo "switch $vd $&rn $&rp"
end
foreach f 1 2 4 8
  alterparam fo=$f
  alterparam cl=1f
  reset
  tran 1p 2.2n
  meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
  meas tran tplh trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
  echo "fanout $f $&tphl $&tplh"
end
foreach c 5f 10f 20f 50f 100f
  alterparam fo=0.0001
  alterparam cl=$c
  reset
  tran 1p 2.2n
  meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
  meas tran tplh trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
  echo "load $c $&tphl $&tplh"
end
.endc
.end
