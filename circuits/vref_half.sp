.subckt vref_half out vdd vss

* DIVIDER
* Equal strings, so the ratio holds at every corner. The strings are 2 um wide for mismatch (about
* 0.6 mV sigma at the output) and about 5 kohm each, 120 uA at tt, because the off swap gates leak up
* to 0.4 uA between vref and a pad held at a rail (ff, 125 C).
XRtop vdd out vss rppd w=2u l=38u b=0 $ 19 squares at about 260 ohm
XRbot out vss vss rppd w=2u l=38u b=0

* DECOUPLING
XCdec out vss cap_cmim w=40u l=40u $ 2.4 pF holds the kickback on vref to about 0.2 mV
.ends
