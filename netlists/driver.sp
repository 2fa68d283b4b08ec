.subckt driver d post1 post2 drive term emphasis pu_half pd_half pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad vdd vss
+ tap1=1.75 tap2=1.5

* ALWAYS-ON LEG
* Weight 6.83 in all, so that with the half segment G_on = 7.33 x 1.5 mS = 11 mS. The two tap
* segments are carved out of it and come in pairs: the plain copy follows d while emphasis is
* low, the tap copy follows post1 or post2 while it is high. Either way every segment is on,
* so the output impedance and the termination do not depend on the write mode.
XPM d drive term vdd vdd vdd vdd pgm ngm vdd vss predriver weight={6.83-tap1-tap2}
XLM pgm ngm pad vdd vss driver_leg weight={6.83-tap1-tap2}
XPA1 d drive term emphasis_b emphasis_b vdd vdd pga1 nga1 vdd vss predriver weight={tap1}
XLA1 pga1 nga1 pad vdd vss driver_leg weight={tap1}
XPB1 post1 drive term emphasis emphasis vss vss pgb1 ngb1 vdd vss predriver weight={tap1}
XLB1 pgb1 ngb1 pad vdd vss driver_leg weight={tap1}
XPA2 d drive term emphasis_b emphasis_b vdd vdd pga2 nga2 vdd vss predriver weight={tap2}
XLA2 pga2 nga2 pad vdd vss driver_leg weight={tap2}
XPB2 post2 drive term emphasis emphasis vss vss pgb2 ngb2 vdd vss predriver weight={tap2}
XLB2 pgb2 ngb2 pad vdd vss driver_leg weight={tap2}

* HALF-LSB SEGMENT
* Each side takes its own half bit. Termination halves the code in half-LSB units, so the
* segment's term enables come from code bit 0 of its side.
XPH d drive term pu_half pd_half pu0 pd0 pgh ngh vdd vss predriver weight=0.5
XLH pgh ngh pad vdd vss driver_leg weight=0.5

* SWITCHED LEGS
* Termination takes half the drive code, so each leg's term enables come from the next code bit.
XP1 d drive term pu0 pd0 pu1 pd1 pg1 ng1 vdd vss predriver weight=1
XL1 pg1 ng1 pad vdd vss driver_leg weight=1
XP2 d drive term pu1 pd1 pu2 pd2 pg2 ng2 vdd vss predriver weight=2
XL2 pg2 ng2 pad vdd vss driver_leg weight=2
XP4 d drive term pu2 pd2 pu3 pd3 pg4 ng4 vdd vss predriver weight=4
XL4 pg4 ng4 pad vdd vss driver_leg weight=4
XP8 d drive term pu3 pd3 vss vss pg8 ng8 vdd vss predriver weight=8
XL8 pg8 ng8 pad vdd vss driver_leg weight=8

* WRITE MODE COMPLEMENT
* The plain copies of the tap segments take emphasis low as their enable. It is inverted here, so
* that the write mode is one input, driven by the logic. The inverter comes last, so that the
* mismatch draws of the legs and predrivers do not depend on it.
XMEN emphasis_b emphasis vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, eight 0.3 um decode gates
XMEP emphasis_b emphasis vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as the predriver's drive_b inverter

* WIRE LOADS
* About 0.2 fF/um of routing. Gate nets grow with the leg they feed, d and pad span all ten legs.
CPM pgm vss 5f
CNM ngm vss 5f
CPA1 pga1 vss 3f
CNA1 nga1 vss 3f
CPB1 pgb1 vss 3f
CNB1 ngb1 vss 3f
CPA2 pga2 vss 3f
CNA2 nga2 vss 3f
CPB2 pgb2 vss 3f
CNB2 ngb2 vss 3f
CPH pgh vss 3f
CNH ngh vss 3f
CP1 pg1 vss 3f
CN1 ng1 vss 3f
CP2 pg2 vss 3f
CN2 ng2 vss 3f
CP4 pg4 vss 5f
CN4 ng4 vss 5f
CP8 pg8 vss 8f
CN8 ng8 vss 8f
CD d vss 12f
CPOST1 post1 vss 4f
CPOST2 post2 vss 4f
CEMB emphasis_b vss 2f
CPAD pad vss 12f
.ends
