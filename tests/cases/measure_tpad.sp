6 dB matched T attenuator between 50 ohm ports
Vs src 0 dc 0 ac 1
Rs src a 50
R1 a mid 16.6139424583
R2 mid 0 66.9310406477
R3 mid out 16.6139424583
Rl out 0 50
.control
set wr_singlescale
set wr_vecnames
ac lin 6 0.5e9 1.5e9
wrdata measure_tpad_ac.txt v(src) v(out)
.endc
.end
