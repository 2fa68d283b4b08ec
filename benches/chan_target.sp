chan_target
.include channel/channel.sp

* SHORT CHANNEL
Vshort src_short 0 pwl(0 0 100p 0 130p {vdd})
Rshort src_short pad_short 50
Xshort pad_short dram_short 0 chan_short

* LONG CHANNEL
Vlong src_long 0 pwl(0 0 100p 0 130p {vdd})
Rlong src_long pad_long 50
Xlong pad_long dram1 dram2 dram3 dram4 0 chan_long

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 2n 0 0.5p
wrdata chan_target_short.txt v(src_short) v(pad_short)
wrdata chan_target_long.txt v(src_long) v(pad_long)

* Impedance at the pad after the 50% point of the source edge (115 ps)
let rsource = 50
meas tran short_pad_200 find v(pad_short) at=315p
meas tran short_source_200 find v(src_short) at=315p
let short_z200_ohm = rsource*short_pad_200/(short_source_200 - short_pad_200)
meas tran short_pad_250 find v(pad_short) at=365p
meas tran short_source_250 find v(src_short) at=365p
let short_z250_ohm = rsource*short_pad_250/(short_source_250 - short_pad_250)
meas tran short_pad_300 find v(pad_short) at=415p
meas tran short_source_300 find v(src_short) at=415p
let short_z300_ohm = rsource*short_pad_300/(short_source_300 - short_pad_300)
print short_z200_ohm short_z250_ohm short_z300_ohm
meas tran long_pad_200 find v(pad_long) at=315p
meas tran long_source_200 find v(src_long) at=315p
let long_z200_ohm = rsource*long_pad_200/(long_source_200 - long_pad_200)
meas tran long_pad_250 find v(pad_long) at=365p
meas tran long_source_250 find v(src_long) at=365p
let long_z250_ohm = rsource*long_pad_250/(long_source_250 - long_pad_250)
meas tran long_pad_300 find v(pad_long) at=415p
meas tran long_source_300 find v(src_long) at=415p
let long_z300_ohm = rsource*long_pad_300/(long_source_300 - long_pad_300)
print long_z200_ohm long_z250_ohm long_z300_ohm
.endc
.end
