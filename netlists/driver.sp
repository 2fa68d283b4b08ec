.subckt driver d drive term half_en pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 pad vdd vss

* ALWAYS-ON LEG
* Weight 6.83 so that with the half segment G_on = 7.33 x 1.5 mS = 11 mS.
XPM d drive term vdd vdd vdd vdd pgm ngm vdd vss predriver weight=6.83
XLM pgm ngm pad vdd vss driver_leg weight=6.83

* HALF-LSB SEGMENT
XPH d drive term half_en half_en half_en half_en pgh ngh vdd vss predriver weight=0.5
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

* WIRE LOADS
* About 0.2 fF/um of routing. Gate nets grow with the leg they feed, d and pad span all six legs.
CPM pgm vss 8f
CNM ngm vss 8f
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
CD d vss 10f
CPAD pad vss 10f
.ends
