* Behavioural stand-in for the lane testbench: vref_half
.subckt vref_half out vdd vss
Rtop vdd out 5k
Rbottom out vss 5k
Cout out vss 4p
.ends vref_half
