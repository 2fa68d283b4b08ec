gm/ID sweep of the lv MOS at the typical corner
.include header.spice
.param lg=0.13u
XN dn gn 0 0 sg13_lv_nmos w=1u l={lg} ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP dp gp 0 0 sg13_lv_pmos w=1u l={lg} ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vdn dn 0 0.6
Vgn gn 0 0
Vdp dp 0 -0.6
Vgp gp 0 0
.control
foreach len 0.13u 0.2u 0.5u 1u
  alterparam lg=$len
  reset
  foreach vds 0.55 0.6 0.65
    alter Vdn dc=$vds
    alter Vdp dc=-$vds
    dc Vgn 0 1.2 0.005
    wrdata nmos_{$len}_{$vds}.dat i(Vdn)
    dc Vgp 0 -1.2 -0.005
    wrdata pmos_{$len}_{$vds}.dat i(Vdp)
  end
end
.endc
.end
