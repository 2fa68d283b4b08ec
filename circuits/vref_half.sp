.subckt vref_half out vdd vss

* DIVIDER
* equal strings, so the ratio holds at every corner; about 20 kohm each and 30 uA at tt
XRtop vdd out vss rppd w=0.5u l=38u b=0 $ 76 squares at about 260 ohm
XRbot out vss vss rppd w=0.5u l=38u b=0

* DECOUPLING
XCdec out vss cap_cmim w=40u l=40u $ 2.4 pF holds the kickback on vref to about 0.2 mV
.ends
