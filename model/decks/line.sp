Model input, channel impedance after a step through 50 ohm
.include corner.spice
.include channel/channel.sp

* STEP SOURCES
* 30 ps edge through 50 ohm, 50% point at 115 ps
Vshort src_short 0 pwl(0 0 100p 0 130p {vdd})
Rshort src_short pad_short 50
Xshort pad_short dram_short 0 chan_short
Vlong src_long 0 pwl(0 0 100p 0 130p {vdd})
Rlong src_long pad_long 50
Xlong pad_long dram1 dram2 dram3 dram4 0 chan_long

* CORNER READBACK
Btemp temp_c 0 v=temper
Vsupply supply 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
tran 5p 1.2n 0 0.5p
linearize
let vsup = v(supply)[0]
let temp = v(temp_c)[0]

* Rows from 50 ps after the edge, where the source step is complete
let first = 33
let last = length(time) - 1
let delay_s = time[first,last] - 115p
let src_short = v(src_short)
let pad_short = v(pad_short)
let src_long = v(src_long)
let pad_long = v(pad_long)
let short_ohm = 50*pad_short[first,last]/(src_short[first,last] - pad_short[first,last])
let long_ohm = 50*pad_long[first,last]/(src_long[first,last] - pad_long[first,last])
setscale delay_s

echo "kind = line" > line_short.txt
echo "channel = short" >> line_short.txt
echo "vdd_v = $&vsup" >> line_short.txt
echo "temp_c = $&temp" >> line_short.txt
echo "source_ohm = 50" >> line_short.txt
echo "table impedance" >> line_short.txt
let impedance_ohm = short_ohm
wrdata line_short.txt impedance_ohm

echo "kind = line" > line_long.txt
echo "channel = long" >> line_long.txt
echo "vdd_v = $&vsup" >> line_long.txt
echo "temp_c = $&temp" >> line_long.txt
echo "source_ohm = 50" >> line_long.txt
echo "table impedance" >> line_long.txt
let impedance_ohm = long_ohm
wrdata line_long.txt impedance_ohm
.endc
.end
