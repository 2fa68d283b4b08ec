chan_loss
.include channel/channel.sp

* SHORT TRACE
Vshort src_short 0 dc 0 ac 1
Rshort_source src_short in_short 45
Xshort in_short out_short 0 trace_short
Rshort_load out_short 0 45

* LONG TRACE
Vlong src_long 0 dc 0 ac 1
Rlong_source src_long in_long 50
Xlong in_long out_long 0 trace_long
Rlong_load out_long 0 50

.control
set wr_singlescale
set wr_vecnames
ac lin 401 0 20e9
wrdata chan_loss_short.txt v(src_short) v(out_short)
wrdata chan_loss_long.txt v(src_long) v(out_long)

* The sources are 1 V behind the source resistor, so |S21| is twice v(out).
meas ac short_out_db find vdb(out_short) at=1e9
meas ac long_out_db find vdb(out_long) at=1e9
let short_loss_db = -(short_out_db + 20*log10(2))
let long_loss_db = -(long_out_db + 20*log10(2))
print short_loss_db long_loss_db
.endc
.end
