.subckt predriver d drive term pu_drv pd_drv pu_trm pd_trm pg ng vdd vss weight=1

* DEVICE WIDTHS
* The +0.1 and +0.3 terms cover the fixed gate-net wiring, which matters for the small legs.
* Devices are split into fingers of at most 4 um, because one wide finger switches far slower in the kit model.
* input inverter, 1.7 um of gate per weight on d, about 38 um for the whole driver
.param in_n={max(0.15u, 0.5u*weight)} in_n_m={ceil(in_n/4u)} in_n_f={in_n/in_n_m}
.param in_p={max(0.15u, 1.2u*weight)} in_p_m={ceil(in_p/4u)} in_p_f={in_p/in_p_m}
* pull-up gate OAI21, fanout about 3 into the pg buffer
.param up_n={max(0.15u, 2.2u*weight)} up_n_m={ceil(up_n/4u)} up_n_f={up_n/up_n_m}
.param up_p={max(0.15u, 3.5u*weight)} up_p_m={ceil(up_p/4u)} up_p_f={up_p/up_p_m}
* pull-down gate AOI21, PMOS wide and NMOS narrow so that each leg half turns off before the other turns on
.param dn_n={max(0.15u, 0.7u*(weight+0.3))} dn_n_m={ceil(dn_n/4u)} dn_n_f={dn_n/dn_n_m}
.param dn_p={max(0.15u, 3.0u*(weight+0.3))} dn_p_m={ceil(dn_p/4u)} dn_p_f={dn_p/dn_p_m}
* pg buffer, about 50 ps 20-80% into 17.5 um of leg PMOS per weight (inverter_delay_tt.txt, 1/2 um into 50 fF: 100 ps)
.param pg_n={max(0.15u, 3.1u*(weight+0.1))} pg_n_m={ceil(pg_n/4u)} pg_n_f={pg_n/pg_n_m}
.param pg_p={max(0.15u, 5.0u*weight)} pg_p_m={ceil(pg_p/4u)} pg_p_f={pg_p/pg_p_m}
* ng buffer, about 50 ps into 5.7 um of leg NMOS per weight
.param ng_n={max(0.15u, 0.75u*(weight+0.3))} ng_n_m={ceil(ng_n/4u)} ng_n_f={ng_n/ng_n_m}
.param ng_p={max(0.15u, 2.5u*(weight+0.3))} ng_p_m={ceil(ng_p/4u)} ng_p_f={ng_p/ng_p_m}

* MODE DECODE
* Static controls, minimum devices
XMDIN drive_b drive vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDIP drive_b drive vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPAN1 pu_on_b drive pa1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPAN2 pa1 pu_drv vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPAP1 pu_on_b drive vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPAP2 pu_on_b pu_drv vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPBN1 pu_hold_b term pb1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMPBN2 pb1 drive_b pb2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMPBN3 pb2 pu_trm vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMPBP1 pu_hold_b term vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPBP2 pu_hold_b drive_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPBP3 pu_hold_b pu_trm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNAN1 pd_on_b drive na1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNAN2 na1 pd_drv vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNAP1 pd_on_b drive vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNAP2 pd_on_b pd_drv vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNBN pd_on pd_on_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNBP pd_on pd_on_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNCN1 pd_hold_b term nc1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNCN2 nc1 drive_b nc2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNCN3 nc2 pd_trm vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMNCP1 pd_hold_b term vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNCP2 pd_hold_b drive_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNCP3 pd_hold_b pd_trm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNDN pd_hold pd_hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNDP pd_hold pd_hold_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* DATA INPUT
XMIN db d vss vss sg13_lv_nmos w={in_n_f} m={in_n_m} l=0.13u ng=1 ad={in_n_f*0.34u} as={in_n_f*0.34u} pd={2*(in_n_f+0.34u)} ps={2*(in_n_f+0.34u)}
XMIP db d vdd vdd sg13_lv_pmos w={in_p_f} m={in_p_m} l=0.13u ng=1 ad={in_p_f*0.34u} as={in_p_f*0.34u} pd={2*(in_p_f+0.34u)} ps={2*(in_p_f+0.34u)}

* PULL-UP GATE
* v = NOT((db OR pu_on_b) AND pu_hold_b), pg = NOT v
XMU1 v db un vss sg13_lv_nmos w={up_n_f} m={up_n_m} l=0.13u ng=1 ad={up_n_f*0.34u} as={up_n_f*0.34u} pd={2*(up_n_f+0.34u)} ps={2*(up_n_f+0.34u)}
XMU2 v pu_on_b un vss sg13_lv_nmos w={up_n_f} m={up_n_m} l=0.13u ng=1 ad={up_n_f*0.34u} as={up_n_f*0.34u} pd={2*(up_n_f+0.34u)} ps={2*(up_n_f+0.34u)}
XMU3 un pu_hold_b vss vss sg13_lv_nmos w={up_n_f} m={up_n_m} l=0.13u ng=1 ad={up_n_f*0.34u} as={up_n_f*0.34u} pd={2*(up_n_f+0.34u)} ps={2*(up_n_f+0.34u)}
XMU4 v db up vdd sg13_lv_pmos w={up_p_f} m={up_p_m} l=0.13u ng=1 ad={up_p_f*0.34u} as={up_p_f*0.34u} pd={2*(up_p_f+0.34u)} ps={2*(up_p_f+0.34u)}
XMU5 up pu_on_b vdd vdd sg13_lv_pmos w={up_p_f} m={up_p_m} l=0.13u ng=1 ad={up_p_f*0.34u} as={up_p_f*0.34u} pd={2*(up_p_f+0.34u)} ps={2*(up_p_f+0.34u)}
XMU6 v pu_hold_b vdd vdd sg13_lv_pmos w={up_p_f} m={up_p_m} l=0.13u ng=1 ad={up_p_f*0.34u} as={up_p_f*0.34u} pd={2*(up_p_f+0.34u)} ps={2*(up_p_f+0.34u)}
XMU7 pg v vss vss sg13_lv_nmos w={pg_n_f} m={pg_n_m} l=0.13u ng=1 ad={pg_n_f*0.34u} as={pg_n_f*0.34u} pd={2*(pg_n_f+0.34u)} ps={2*(pg_n_f+0.34u)}
XMU8 pg v vdd vdd sg13_lv_pmos w={pg_p_f} m={pg_p_m} l=0.13u ng=1 ad={pg_p_f*0.34u} as={pg_p_f*0.34u} pd={2*(pg_p_f+0.34u)} ps={2*(pg_p_f+0.34u)}

* PULL-DOWN GATE
* w = NOT((db AND pd_on) OR pd_hold), ng = NOT w
XMD1 w db dn vss sg13_lv_nmos w={dn_n_f} m={dn_n_m} l=0.13u ng=1 ad={dn_n_f*0.34u} as={dn_n_f*0.34u} pd={2*(dn_n_f+0.34u)} ps={2*(dn_n_f+0.34u)}
XMD2 dn pd_on vss vss sg13_lv_nmos w={dn_n_f} m={dn_n_m} l=0.13u ng=1 ad={dn_n_f*0.34u} as={dn_n_f*0.34u} pd={2*(dn_n_f+0.34u)} ps={2*(dn_n_f+0.34u)}
XMD3 w pd_hold vss vss sg13_lv_nmos w={dn_n_f} m={dn_n_m} l=0.13u ng=1 ad={dn_n_f*0.34u} as={dn_n_f*0.34u} pd={2*(dn_n_f+0.34u)} ps={2*(dn_n_f+0.34u)}
XMD4 w db dp vdd sg13_lv_pmos w={dn_p_f} m={dn_p_m} l=0.13u ng=1 ad={dn_p_f*0.34u} as={dn_p_f*0.34u} pd={2*(dn_p_f+0.34u)} ps={2*(dn_p_f+0.34u)}
XMD5 w pd_on dp vdd sg13_lv_pmos w={dn_p_f} m={dn_p_m} l=0.13u ng=1 ad={dn_p_f*0.34u} as={dn_p_f*0.34u} pd={2*(dn_p_f+0.34u)} ps={2*(dn_p_f+0.34u)}
XMD6 dp pd_hold vdd vdd sg13_lv_pmos w={dn_p_f} m={dn_p_m} l=0.13u ng=1 ad={dn_p_f*0.34u} as={dn_p_f*0.34u} pd={2*(dn_p_f+0.34u)} ps={2*(dn_p_f+0.34u)}
XMD7 ng w vss vss sg13_lv_nmos w={ng_n_f} m={ng_n_m} l=0.13u ng=1 ad={ng_n_f*0.34u} as={ng_n_f*0.34u} pd={2*(ng_n_f+0.34u)} ps={2*(ng_n_f+0.34u)}
XMD8 ng w vdd vdd sg13_lv_pmos w={ng_p_f} m={ng_p_m} l=0.13u ng=1 ad={ng_p_f*0.34u} as={ng_p_f*0.34u} pd={2*(ng_p_f+0.34u)} ps={2*(ng_p_f+0.34u)}
.ends
