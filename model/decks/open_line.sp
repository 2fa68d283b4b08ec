Model test input, an open line or lumped load behind the driver's own test edges
.include corner.spice
.include circuits/latch_mux.sp
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include circuits/comparator.sp
.include circuits/vref_half.sp
.include netlists/driver.sp
.include channel/channel.sp
.include load.spice
* The operating point goes straight to gmin stepping. Plain iteration fails on the short channel
* alone, and the source stepping after it costs about 150 CPU seconds at slow.
.option noinit noopiter

* SUPPLY AND CONTROLS
* Half segments and emphasis off, as in calibration
Vdd vdd 0 {vdd}
Vdrive drive_source 0 {vdd}
Rdrive drive_source drive 100
Vcode code_source 0 {vdd}
Rcode code_source code_high 100
Venable enable_source 0 {vdd}
Renable enable_source cal_enable 100

* REFERENCE EDGES
* The comparator's strobe delays are taken at code 8 behind 45 ohm to the far rail, 200 fF of pad
* and the read side. The same launch into that load gives the crossing from which every row is
* timed, so that a delay stands for the same instant after the ck edge on both decks.

Vck_rise_reference ck_source_rise_reference 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_rise_reference ck_source_rise_reference ck_rise_reference 50
Vd1_rise_reference d1_source_rise_reference 0 pwl(0 {0*vdd} 0.2n {0*vdd} 0.24n {1*vdd})
Rd1_rise_reference d1_source_rise_reference d1_rise_reference 100
Vd0_rise_reference d0_source_rise_reference 0 pwl(0 {0*vdd} 1.2n {0*vdd} 1.24n {1*vdd})
Rd0_rise_reference d0_source_rise_reference d0_rise_reference 100
Xlast_rise_reference d0_rise_reference d1_rise_reference ck_rise_reference data_rise_reference vdd 0 latch_mux
Cw_data_rise_reference data_rise_reference 0 5f
.ic v(xlast_rise_reference.y0)={0*vdd} v(xlast_rise_reference.y1)={0*vdd} v(xlast_rise_reference.y3)={0*vdd}
Xdriver_rise_reference data_rise_reference 0 0 drive 0 0 0 0 0 0 0 code_high 0 0 0 code_high pad_rise_reference vdd 0 driver
Cpad_rise_reference pad_rise_reference 0 200f
Cread_rise_reference pad_rise_reference 0 15f
Rline_rise_reference pad_rise_reference 0 45
Ibias_rise_reference vdd ibias_rise_reference 100u
Xvref_rise_reference vhalf_rise_reference vdd 0 vref_half
Cw_vhalf_rise_reference vhalf_rise_reference 0 5f
Xcomparator_rise_reference pad_rise_reference vhalf_rise_reference 0 cal_enable 0 0 ibias_rise_reference decision_rise_reference valid_rise_reference vdd 0 comparator
Cdecision_rise_reference decision_rise_reference 0 5f
Cvalid_rise_reference valid_rise_reference 0 5f

Vck_fall_reference ck_source_fall_reference 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_fall_reference ck_source_fall_reference ck_fall_reference 50
Vd1_fall_reference d1_source_fall_reference 0 pwl(0 {1*vdd} 0.2n {1*vdd} 0.24n {0*vdd})
Rd1_fall_reference d1_source_fall_reference d1_fall_reference 100
Vd0_fall_reference d0_source_fall_reference 0 pwl(0 {1*vdd} 1.2n {1*vdd} 1.24n {0*vdd})
Rd0_fall_reference d0_source_fall_reference d0_fall_reference 100
Xlast_fall_reference d0_fall_reference d1_fall_reference ck_fall_reference data_fall_reference vdd 0 latch_mux
Cw_data_fall_reference data_fall_reference 0 5f
.ic v(xlast_fall_reference.y0)={1*vdd} v(xlast_fall_reference.y1)={1*vdd} v(xlast_fall_reference.y3)={1*vdd}
Xdriver_fall_reference data_fall_reference 0 0 drive 0 0 0 0 0 0 0 code_high 0 0 0 code_high pad_fall_reference vdd 0 driver
Cpad_fall_reference pad_fall_reference 0 200f
Cread_fall_reference pad_fall_reference 0 15f
Rline_fall_reference pad_fall_reference vdd 45
Ibias_fall_reference vdd ibias_fall_reference 100u
Xvref_fall_reference vhalf_fall_reference vdd 0 vref_half
Cw_vhalf_fall_reference vhalf_fall_reference 0 5f
Xcomparator_fall_reference pad_fall_reference vhalf_fall_reference 0 cal_enable 0 0 ibias_fall_reference decision_fall_reference valid_fall_reference vdd 0 comparator
Cdecision_fall_reference decision_fall_reference 0 5f
Cvalid_fall_reference valid_fall_reference 0 5f

* TEST EDGES
* A rising and a falling test edge at codes 4 and 12 into the load of load.spice (subcircuit load,
* pad and ground), which model/open_lines.sh writes for each run, as line.sp does into a channel.

Vck_load_rise_c4 ck_source_load_rise_c4 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_load_rise_c4 ck_source_load_rise_c4 ck_load_rise_c4 50
Vd1_load_rise_c4 d1_source_load_rise_c4 0 pwl(0 {0*vdd} 0.2n {0*vdd} 0.24n {1*vdd})
Rd1_load_rise_c4 d1_source_load_rise_c4 d1_load_rise_c4 100
Vd0_load_rise_c4 d0_source_load_rise_c4 0 pwl(0 {0*vdd} 1.2n {0*vdd} 1.24n {1*vdd})
Rd0_load_rise_c4 d0_source_load_rise_c4 d0_load_rise_c4 100
Xlast_load_rise_c4 d0_load_rise_c4 d1_load_rise_c4 ck_load_rise_c4 data_load_rise_c4 vdd 0 latch_mux
Cw_data_load_rise_c4 data_load_rise_c4 0 5f
.ic v(xlast_load_rise_c4.y0)={0*vdd} v(xlast_load_rise_c4.y1)={0*vdd} v(xlast_load_rise_c4.y3)={0*vdd}
Xdriver_load_rise_c4 data_load_rise_c4 0 0 drive 0 0 0 0 0 0 code_high 0 0 0 code_high 0 drv_load_rise_c4 vdd 0 driver
Vsense_load_rise_c4 drv_load_rise_c4 pad_load_rise_c4 0
Cread_load_rise_c4 pad_load_rise_c4 0 15f
Xload_rise_c4 pad_load_rise_c4 0 load
Ibias_load_rise_c4 vdd ibias_load_rise_c4 100u
Xvref_load_rise_c4 vhalf_load_rise_c4 vdd 0 vref_half
Cw_vhalf_load_rise_c4 vhalf_load_rise_c4 0 5f
Xcomparator_load_rise_c4 pad_load_rise_c4 vhalf_load_rise_c4 0 cal_enable 0 0 ibias_load_rise_c4 decision_load_rise_c4 valid_load_rise_c4 vdd 0 comparator
Cdecision_load_rise_c4 decision_load_rise_c4 0 5f
Cvalid_load_rise_c4 valid_load_rise_c4 0 5f

Vck_load_rise_c12 ck_source_load_rise_c12 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_load_rise_c12 ck_source_load_rise_c12 ck_load_rise_c12 50
Vd1_load_rise_c12 d1_source_load_rise_c12 0 pwl(0 {0*vdd} 0.2n {0*vdd} 0.24n {1*vdd})
Rd1_load_rise_c12 d1_source_load_rise_c12 d1_load_rise_c12 100
Vd0_load_rise_c12 d0_source_load_rise_c12 0 pwl(0 {0*vdd} 1.2n {0*vdd} 1.24n {1*vdd})
Rd0_load_rise_c12 d0_source_load_rise_c12 d0_load_rise_c12 100
Xlast_load_rise_c12 d0_load_rise_c12 d1_load_rise_c12 ck_load_rise_c12 data_load_rise_c12 vdd 0 latch_mux
Cw_data_load_rise_c12 data_load_rise_c12 0 5f
.ic v(xlast_load_rise_c12.y0)={0*vdd} v(xlast_load_rise_c12.y1)={0*vdd} v(xlast_load_rise_c12.y3)={0*vdd}
Xdriver_load_rise_c12 data_load_rise_c12 0 0 drive 0 0 0 0 0 0 code_high code_high 0 0 code_high code_high drv_load_rise_c12 vdd 0 driver
Vsense_load_rise_c12 drv_load_rise_c12 pad_load_rise_c12 0
Cread_load_rise_c12 pad_load_rise_c12 0 15f
Xload_rise_c12 pad_load_rise_c12 0 load
Ibias_load_rise_c12 vdd ibias_load_rise_c12 100u
Xvref_load_rise_c12 vhalf_load_rise_c12 vdd 0 vref_half
Cw_vhalf_load_rise_c12 vhalf_load_rise_c12 0 5f
Xcomparator_load_rise_c12 pad_load_rise_c12 vhalf_load_rise_c12 0 cal_enable 0 0 ibias_load_rise_c12 decision_load_rise_c12 valid_load_rise_c12 vdd 0 comparator
Cdecision_load_rise_c12 decision_load_rise_c12 0 5f
Cvalid_load_rise_c12 valid_load_rise_c12 0 5f

Vck_load_fall_c4 ck_source_load_fall_c4 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_load_fall_c4 ck_source_load_fall_c4 ck_load_fall_c4 50
Vd1_load_fall_c4 d1_source_load_fall_c4 0 pwl(0 {1*vdd} 0.2n {1*vdd} 0.24n {0*vdd})
Rd1_load_fall_c4 d1_source_load_fall_c4 d1_load_fall_c4 100
Vd0_load_fall_c4 d0_source_load_fall_c4 0 pwl(0 {1*vdd} 1.2n {1*vdd} 1.24n {0*vdd})
Rd0_load_fall_c4 d0_source_load_fall_c4 d0_load_fall_c4 100
Xlast_load_fall_c4 d0_load_fall_c4 d1_load_fall_c4 ck_load_fall_c4 data_load_fall_c4 vdd 0 latch_mux
Cw_data_load_fall_c4 data_load_fall_c4 0 5f
.ic v(xlast_load_fall_c4.y0)={1*vdd} v(xlast_load_fall_c4.y1)={1*vdd} v(xlast_load_fall_c4.y3)={1*vdd}
Xdriver_load_fall_c4 data_load_fall_c4 0 0 drive 0 0 0 0 0 0 code_high 0 0 0 code_high 0 drv_load_fall_c4 vdd 0 driver
Vsense_load_fall_c4 drv_load_fall_c4 pad_load_fall_c4 0
Cread_load_fall_c4 pad_load_fall_c4 0 15f
Xload_fall_c4 pad_load_fall_c4 0 load
Ibias_load_fall_c4 vdd ibias_load_fall_c4 100u
Xvref_load_fall_c4 vhalf_load_fall_c4 vdd 0 vref_half
Cw_vhalf_load_fall_c4 vhalf_load_fall_c4 0 5f
Xcomparator_load_fall_c4 pad_load_fall_c4 vhalf_load_fall_c4 0 cal_enable 0 0 ibias_load_fall_c4 decision_load_fall_c4 valid_load_fall_c4 vdd 0 comparator
Cdecision_load_fall_c4 decision_load_fall_c4 0 5f
Cvalid_load_fall_c4 valid_load_fall_c4 0 5f

Vck_load_fall_c12 ck_source_load_fall_c12 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_load_fall_c12 ck_source_load_fall_c12 ck_load_fall_c12 50
Vd1_load_fall_c12 d1_source_load_fall_c12 0 pwl(0 {1*vdd} 0.2n {1*vdd} 0.24n {0*vdd})
Rd1_load_fall_c12 d1_source_load_fall_c12 d1_load_fall_c12 100
Vd0_load_fall_c12 d0_source_load_fall_c12 0 pwl(0 {1*vdd} 1.2n {1*vdd} 1.24n {0*vdd})
Rd0_load_fall_c12 d0_source_load_fall_c12 d0_load_fall_c12 100
Xlast_load_fall_c12 d0_load_fall_c12 d1_load_fall_c12 ck_load_fall_c12 data_load_fall_c12 vdd 0 latch_mux
Cw_data_load_fall_c12 data_load_fall_c12 0 5f
.ic v(xlast_load_fall_c12.y0)={1*vdd} v(xlast_load_fall_c12.y1)={1*vdd} v(xlast_load_fall_c12.y3)={1*vdd}
Xdriver_load_fall_c12 data_load_fall_c12 0 0 drive 0 0 0 0 0 0 code_high code_high 0 0 code_high code_high drv_load_fall_c12 vdd 0 driver
Vsense_load_fall_c12 drv_load_fall_c12 pad_load_fall_c12 0
Cread_load_fall_c12 pad_load_fall_c12 0 15f
Xload_fall_c12 pad_load_fall_c12 0 load
Ibias_load_fall_c12 vdd ibias_load_fall_c12 100u
Xvref_load_fall_c12 vhalf_load_fall_c12 vdd 0 vref_half
Cw_vhalf_load_fall_c12 vhalf_load_fall_c12 0 5f
Xcomparator_load_fall_c12 pad_load_fall_c12 vhalf_load_fall_c12 0 cal_enable 0 0 ibias_load_fall_c12 decision_load_fall_c12 valid_load_fall_c12 vdd 0 comparator
Cdecision_load_fall_c12 decision_load_fall_c12 0 5f
Cvalid_load_fall_c12 valid_load_fall_c12 0 5f

* CORNER READBACK
Btemp temp_c 0 v=temper

.control
tran 2p 1.95n 0 20p
linearize
let dt = time[1] - time[0]
let n = length(time)
let vsup = v(vdd)[0]
let temp = v(temp_c)[0]
let t0 = 1n
let rows = 200

* CASES
set tests = ( load_rise_c4 load_rise_c12 load_fall_c4 load_fall_c12 )

* CROSSINGS
* The reference pads' 50% points between the hold level and the plateau, as for the comparator's
* strobe delays, interpolated between samples. A pad behind an open line or a lumped load may not
* cross its own 50% point before the reflection, so the rows start at the reference crossing.
let w_hold = (time ge t0 - 0.3n) and (time lt t0)
let w_plateau = (time ge t0 + 0.6n) and (time lt t0 + 0.9n)
let w_edge = (time ge t0) and (time lt t0 + 0.9n)
let i_edge = floor(t0 / dt + 0.5)
foreach case rise_reference fall_reference
  let pad = v(pad_$case)
  let hold = mean(pad * w_hold) / mean(w_hold)
  let level = (hold + mean(pad * w_plateau) / mean(w_plateau)) / 2
  if hold lt level
    let i_cross = i_edge + n * mean(w_edge * (pad lt level))
  else
    let i_cross = i_edge + n * mean(w_edge * (pad gt level))
  end
  let i_$case = i_cross
  let t_$case = time[i_cross - 1] + dt * (level - pad[i_cross - 1]) / (pad[i_cross] - pad[i_cross - 1])
end

* ROWS
* Rows run 400 ps from the reference crossing of the same direction and are timed from it. The
* pull-down's current is the current sunk by the driver.
let failed = 0
foreach case $tests
  let current = i(vsense_$case)
  let i_first = i_rise_reference
  let t_reference = t_rise_reference
  if v(pad_$case)[0] gt vsup / 2
    let current = -current
    let i_first = i_fall_reference
    let t_reference = t_fall_reference
  end
  let i_last = i_first + rows
  if i_last gt n - 1
    let failed = 1
    let i_last = n - 1
  end
  let delay_$case = time[i_first, i_last] - t_reference
  let pad_rows_$case = v(pad_$case)[i_first, i_last]
  let current_rows_$case = current[i_first, i_last]
end

* FILES
* A run too short for the rows writes a line that the model's reader refuses.
set wr_singlescale
set wr_vecnames
set appendwrite
set file = line_load.txt
echo "kind = line" > $file
if failed eq 1
  echo "failed measure: the run ends before the last row" >> $file
end
echo "channel = load" >> $file
echo "vdd_v = $&vsup" >> $file
echo "temp_c = $&temp" >> $file
foreach code c4 c12
  let delay_s = delay_load_rise_$code
  setscale delay_s
  let pad_v = pad_rows_load_rise_$code
  let current_a = current_rows_load_rise_$code
  echo "table pullup_$code" >> $file
  wrdata $file pad_v current_a
end
foreach code c4 c12
  let delay_s = delay_load_fall_$code
  setscale delay_s
  let pad_v = pad_rows_load_fall_$code
  let current_a = current_rows_load_fall_$code
  echo "table pulldown_$code" >> $file
  wrdata $file pad_v current_a
end
.endc
.end
