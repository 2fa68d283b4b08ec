.subckt driver_leg pg ng pad vdd vss weight=1

* DEVICE SIZES
* MOS switches near 0.1 V take 2056 and 780 ohm um (inverter_delay_tt.txt), so 17.5 um and 5.7 um give
* about 115 ohm each, and rppd 2 um x 3.9 um adds about 550 ohm for 667 ohm at weight 1.
* rppd then carries 81% at tt and 77% at the slow corner, where the MOS resistance rises faster.
* Fingers of at most 4 um, because one wide finger switches far slower in the kit model.
.param wp={17.5u*weight} wn={5.7u*weight} wr={2u*weight}
.param mp={ceil(wp/4u)} mn={ceil(wn/4u)}

* PULL-UP HALF
XMP drp pg vdd vdd sg13_lv_pmos w={wp/mp} m={mp} l=0.13u ng=1 ad={wp/mp*0.34u} as={wp/mp*0.34u} pd={2*(wp/mp+0.34u)} ps={2*(wp/mp+0.34u)}
XRP drp pad vss rppd w={wr} l=3.9u b=0

* PULL-DOWN HALF
XRN pad drn vss rppd w={wr} l=3.9u b=0
XMN drn ng vss vss sg13_lv_nmos w={wn/mn} m={mn} l=0.13u ng=1 ad={wn/mn*0.34u} as={wn/mn*0.34u} pd={2*(wn/mn+0.34u)} ps={2*(wn/mn+0.34u)}
.ends
