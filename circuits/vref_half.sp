.subckt vref_half out vdd vss

* DIVIDER
* Equal strings, so the ratio holds at every corner. The off swap gates leak up to 0.3 uA between
* vref and a pad held at a rail (ff, 125 C), so the strings are 6 kohm each, about 95 uA, which keeps
* that to 1 mV.
XRtop vdd out vss rppd w=1u l=23u b=0 $ 23 squares at about 260 ohm
XRbot out vss vss rppd w=1u l=23u b=0

* DECOUPLING
XCdec out vss cap_cmim w=40u l=40u $ 2.4 pF holds the kickback on vref to about 0.2 mV
.ends
