Model input, channel impedance behind the driver's own test edges
.include corner.spice
.include circuits/latch_mux.sp
.include circuits/predriver.sp
.include circuits/driver_leg.sp
.include circuits/comparator.sp
.include circuits/vref_half.sp
.include netlists/driver.sp
.include channel/channel.sp
* The operating point goes straight to gmin stepping. Plain iteration fails on the short channel
* alone, and the source stepping after it costs about 150 CPU seconds at slow.
.option noinit noopiter

* CHANNELS
* Both channels unless model.sh sets one of them to 0 in its copy of the deck
.param long = 1 short = 1
.csparam long = {long}
.csparam short = {short}

* The reference edges run unless model.sh sets reference to 0, in which case their crossings come
* in as t_rise_reference and t_fall_reference from a run of the edges alone.
.param reference = 1
.csparam reference = {reference}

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

.if (reference == 1)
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
.endif

* TEST EDGES
* Each channel takes a rising and a falling test edge at codes 4 and 12, each from its own last
* latch_mux, all launched by the ck edge at 1 ns. The latches start at the hold level, so that the
* line starts settled at the opposite rail. The sense source carries the current out of the driver.
* The pad also carries the read side (route and two slicer inputs) and the comparator, enabled and
* never strobed, because its input gates load the pad during calibration.

.if (long == 1)
Vck_long_rise_c4 ck_source_long_rise_c4 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_long_rise_c4 ck_source_long_rise_c4 ck_long_rise_c4 50
Vd1_long_rise_c4 d1_source_long_rise_c4 0 pwl(0 {0*vdd} 0.2n {0*vdd} 0.24n {1*vdd})
Rd1_long_rise_c4 d1_source_long_rise_c4 d1_long_rise_c4 100
Vd0_long_rise_c4 d0_source_long_rise_c4 0 pwl(0 {0*vdd} 1.2n {0*vdd} 1.24n {1*vdd})
Rd0_long_rise_c4 d0_source_long_rise_c4 d0_long_rise_c4 100
Xlast_long_rise_c4 d0_long_rise_c4 d1_long_rise_c4 ck_long_rise_c4 data_long_rise_c4 vdd 0 latch_mux
Cw_data_long_rise_c4 data_long_rise_c4 0 5f
.ic v(xlast_long_rise_c4.y0)={0*vdd} v(xlast_long_rise_c4.y1)={0*vdd} v(xlast_long_rise_c4.y3)={0*vdd}
Xdriver_long_rise_c4 data_long_rise_c4 0 0 drive 0 0 0 0 0 0 code_high 0 0 0 code_high 0 drv_long_rise_c4 vdd 0 driver
Vsense_long_rise_c4 drv_long_rise_c4 pad_long_rise_c4 0
Cread_long_rise_c4 pad_long_rise_c4 0 15f
Xchan_long_rise_c4 pad_long_rise_c4 long_rise_c4_dram1 long_rise_c4_dram2 long_rise_c4_dram3 long_rise_c4_dram4 0 chan_long
Ibias_long_rise_c4 vdd ibias_long_rise_c4 100u
Xvref_long_rise_c4 vhalf_long_rise_c4 vdd 0 vref_half
Cw_vhalf_long_rise_c4 vhalf_long_rise_c4 0 5f
Xcomparator_long_rise_c4 pad_long_rise_c4 vhalf_long_rise_c4 0 cal_enable 0 0 ibias_long_rise_c4 decision_long_rise_c4 valid_long_rise_c4 vdd 0 comparator
Cdecision_long_rise_c4 decision_long_rise_c4 0 5f
Cvalid_long_rise_c4 valid_long_rise_c4 0 5f

Vck_long_rise_c12 ck_source_long_rise_c12 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_long_rise_c12 ck_source_long_rise_c12 ck_long_rise_c12 50
Vd1_long_rise_c12 d1_source_long_rise_c12 0 pwl(0 {0*vdd} 0.2n {0*vdd} 0.24n {1*vdd})
Rd1_long_rise_c12 d1_source_long_rise_c12 d1_long_rise_c12 100
Vd0_long_rise_c12 d0_source_long_rise_c12 0 pwl(0 {0*vdd} 1.2n {0*vdd} 1.24n {1*vdd})
Rd0_long_rise_c12 d0_source_long_rise_c12 d0_long_rise_c12 100
Xlast_long_rise_c12 d0_long_rise_c12 d1_long_rise_c12 ck_long_rise_c12 data_long_rise_c12 vdd 0 latch_mux
Cw_data_long_rise_c12 data_long_rise_c12 0 5f
.ic v(xlast_long_rise_c12.y0)={0*vdd} v(xlast_long_rise_c12.y1)={0*vdd} v(xlast_long_rise_c12.y3)={0*vdd}
Xdriver_long_rise_c12 data_long_rise_c12 0 0 drive 0 0 0 0 0 0 code_high code_high 0 0 code_high code_high drv_long_rise_c12 vdd 0 driver
Vsense_long_rise_c12 drv_long_rise_c12 pad_long_rise_c12 0
Cread_long_rise_c12 pad_long_rise_c12 0 15f
Xchan_long_rise_c12 pad_long_rise_c12 long_rise_c12_dram1 long_rise_c12_dram2 long_rise_c12_dram3 long_rise_c12_dram4 0 chan_long
Ibias_long_rise_c12 vdd ibias_long_rise_c12 100u
Xvref_long_rise_c12 vhalf_long_rise_c12 vdd 0 vref_half
Cw_vhalf_long_rise_c12 vhalf_long_rise_c12 0 5f
Xcomparator_long_rise_c12 pad_long_rise_c12 vhalf_long_rise_c12 0 cal_enable 0 0 ibias_long_rise_c12 decision_long_rise_c12 valid_long_rise_c12 vdd 0 comparator
Cdecision_long_rise_c12 decision_long_rise_c12 0 5f
Cvalid_long_rise_c12 valid_long_rise_c12 0 5f

Vck_long_fall_c4 ck_source_long_fall_c4 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_long_fall_c4 ck_source_long_fall_c4 ck_long_fall_c4 50
Vd1_long_fall_c4 d1_source_long_fall_c4 0 pwl(0 {1*vdd} 0.2n {1*vdd} 0.24n {0*vdd})
Rd1_long_fall_c4 d1_source_long_fall_c4 d1_long_fall_c4 100
Vd0_long_fall_c4 d0_source_long_fall_c4 0 pwl(0 {1*vdd} 1.2n {1*vdd} 1.24n {0*vdd})
Rd0_long_fall_c4 d0_source_long_fall_c4 d0_long_fall_c4 100
Xlast_long_fall_c4 d0_long_fall_c4 d1_long_fall_c4 ck_long_fall_c4 data_long_fall_c4 vdd 0 latch_mux
Cw_data_long_fall_c4 data_long_fall_c4 0 5f
.ic v(xlast_long_fall_c4.y0)={1*vdd} v(xlast_long_fall_c4.y1)={1*vdd} v(xlast_long_fall_c4.y3)={1*vdd}
Xdriver_long_fall_c4 data_long_fall_c4 0 0 drive 0 0 0 0 0 0 code_high 0 0 0 code_high 0 drv_long_fall_c4 vdd 0 driver
Vsense_long_fall_c4 drv_long_fall_c4 pad_long_fall_c4 0
Cread_long_fall_c4 pad_long_fall_c4 0 15f
Xchan_long_fall_c4 pad_long_fall_c4 long_fall_c4_dram1 long_fall_c4_dram2 long_fall_c4_dram3 long_fall_c4_dram4 0 chan_long
Ibias_long_fall_c4 vdd ibias_long_fall_c4 100u
Xvref_long_fall_c4 vhalf_long_fall_c4 vdd 0 vref_half
Cw_vhalf_long_fall_c4 vhalf_long_fall_c4 0 5f
Xcomparator_long_fall_c4 pad_long_fall_c4 vhalf_long_fall_c4 0 cal_enable 0 0 ibias_long_fall_c4 decision_long_fall_c4 valid_long_fall_c4 vdd 0 comparator
Cdecision_long_fall_c4 decision_long_fall_c4 0 5f
Cvalid_long_fall_c4 valid_long_fall_c4 0 5f

Vck_long_fall_c12 ck_source_long_fall_c12 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_long_fall_c12 ck_source_long_fall_c12 ck_long_fall_c12 50
Vd1_long_fall_c12 d1_source_long_fall_c12 0 pwl(0 {1*vdd} 0.2n {1*vdd} 0.24n {0*vdd})
Rd1_long_fall_c12 d1_source_long_fall_c12 d1_long_fall_c12 100
Vd0_long_fall_c12 d0_source_long_fall_c12 0 pwl(0 {1*vdd} 1.2n {1*vdd} 1.24n {0*vdd})
Rd0_long_fall_c12 d0_source_long_fall_c12 d0_long_fall_c12 100
Xlast_long_fall_c12 d0_long_fall_c12 d1_long_fall_c12 ck_long_fall_c12 data_long_fall_c12 vdd 0 latch_mux
Cw_data_long_fall_c12 data_long_fall_c12 0 5f
.ic v(xlast_long_fall_c12.y0)={1*vdd} v(xlast_long_fall_c12.y1)={1*vdd} v(xlast_long_fall_c12.y3)={1*vdd}
Xdriver_long_fall_c12 data_long_fall_c12 0 0 drive 0 0 0 0 0 0 code_high code_high 0 0 code_high code_high drv_long_fall_c12 vdd 0 driver
Vsense_long_fall_c12 drv_long_fall_c12 pad_long_fall_c12 0
Cread_long_fall_c12 pad_long_fall_c12 0 15f
Xchan_long_fall_c12 pad_long_fall_c12 long_fall_c12_dram1 long_fall_c12_dram2 long_fall_c12_dram3 long_fall_c12_dram4 0 chan_long
Ibias_long_fall_c12 vdd ibias_long_fall_c12 100u
Xvref_long_fall_c12 vhalf_long_fall_c12 vdd 0 vref_half
Cw_vhalf_long_fall_c12 vhalf_long_fall_c12 0 5f
Xcomparator_long_fall_c12 pad_long_fall_c12 vhalf_long_fall_c12 0 cal_enable 0 0 ibias_long_fall_c12 decision_long_fall_c12 valid_long_fall_c12 vdd 0 comparator
Cdecision_long_fall_c12 decision_long_fall_c12 0 5f
Cvalid_long_fall_c12 valid_long_fall_c12 0 5f
.endif

.if (short == 1)
Vck_short_rise_c4 ck_source_short_rise_c4 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_short_rise_c4 ck_source_short_rise_c4 ck_short_rise_c4 50
Vd1_short_rise_c4 d1_source_short_rise_c4 0 pwl(0 {0*vdd} 0.2n {0*vdd} 0.24n {1*vdd})
Rd1_short_rise_c4 d1_source_short_rise_c4 d1_short_rise_c4 100
Vd0_short_rise_c4 d0_source_short_rise_c4 0 pwl(0 {0*vdd} 1.2n {0*vdd} 1.24n {1*vdd})
Rd0_short_rise_c4 d0_source_short_rise_c4 d0_short_rise_c4 100
Xlast_short_rise_c4 d0_short_rise_c4 d1_short_rise_c4 ck_short_rise_c4 data_short_rise_c4 vdd 0 latch_mux
Cw_data_short_rise_c4 data_short_rise_c4 0 5f
.ic v(xlast_short_rise_c4.y0)={0*vdd} v(xlast_short_rise_c4.y1)={0*vdd} v(xlast_short_rise_c4.y3)={0*vdd}
Xdriver_short_rise_c4 data_short_rise_c4 0 0 drive 0 0 0 0 0 0 code_high 0 0 0 code_high 0 drv_short_rise_c4 vdd 0 driver
Vsense_short_rise_c4 drv_short_rise_c4 pad_short_rise_c4 0
Cread_short_rise_c4 pad_short_rise_c4 0 15f
Xchan_short_rise_c4 pad_short_rise_c4 short_rise_c4_dram 0 chan_short
Ibias_short_rise_c4 vdd ibias_short_rise_c4 100u
Xvref_short_rise_c4 vhalf_short_rise_c4 vdd 0 vref_half
Cw_vhalf_short_rise_c4 vhalf_short_rise_c4 0 5f
Xcomparator_short_rise_c4 pad_short_rise_c4 vhalf_short_rise_c4 0 cal_enable 0 0 ibias_short_rise_c4 decision_short_rise_c4 valid_short_rise_c4 vdd 0 comparator
Cdecision_short_rise_c4 decision_short_rise_c4 0 5f
Cvalid_short_rise_c4 valid_short_rise_c4 0 5f

Vck_short_rise_c12 ck_source_short_rise_c12 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_short_rise_c12 ck_source_short_rise_c12 ck_short_rise_c12 50
Vd1_short_rise_c12 d1_source_short_rise_c12 0 pwl(0 {0*vdd} 0.2n {0*vdd} 0.24n {1*vdd})
Rd1_short_rise_c12 d1_source_short_rise_c12 d1_short_rise_c12 100
Vd0_short_rise_c12 d0_source_short_rise_c12 0 pwl(0 {0*vdd} 1.2n {0*vdd} 1.24n {1*vdd})
Rd0_short_rise_c12 d0_source_short_rise_c12 d0_short_rise_c12 100
Xlast_short_rise_c12 d0_short_rise_c12 d1_short_rise_c12 ck_short_rise_c12 data_short_rise_c12 vdd 0 latch_mux
Cw_data_short_rise_c12 data_short_rise_c12 0 5f
.ic v(xlast_short_rise_c12.y0)={0*vdd} v(xlast_short_rise_c12.y1)={0*vdd} v(xlast_short_rise_c12.y3)={0*vdd}
Xdriver_short_rise_c12 data_short_rise_c12 0 0 drive 0 0 0 0 0 0 code_high code_high 0 0 code_high code_high drv_short_rise_c12 vdd 0 driver
Vsense_short_rise_c12 drv_short_rise_c12 pad_short_rise_c12 0
Cread_short_rise_c12 pad_short_rise_c12 0 15f
Xchan_short_rise_c12 pad_short_rise_c12 short_rise_c12_dram 0 chan_short
Ibias_short_rise_c12 vdd ibias_short_rise_c12 100u
Xvref_short_rise_c12 vhalf_short_rise_c12 vdd 0 vref_half
Cw_vhalf_short_rise_c12 vhalf_short_rise_c12 0 5f
Xcomparator_short_rise_c12 pad_short_rise_c12 vhalf_short_rise_c12 0 cal_enable 0 0 ibias_short_rise_c12 decision_short_rise_c12 valid_short_rise_c12 vdd 0 comparator
Cdecision_short_rise_c12 decision_short_rise_c12 0 5f
Cvalid_short_rise_c12 valid_short_rise_c12 0 5f

Vck_short_fall_c4 ck_source_short_fall_c4 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_short_fall_c4 ck_source_short_fall_c4 ck_short_fall_c4 50
Vd1_short_fall_c4 d1_source_short_fall_c4 0 pwl(0 {1*vdd} 0.2n {1*vdd} 0.24n {0*vdd})
Rd1_short_fall_c4 d1_source_short_fall_c4 d1_short_fall_c4 100
Vd0_short_fall_c4 d0_source_short_fall_c4 0 pwl(0 {1*vdd} 1.2n {1*vdd} 1.24n {0*vdd})
Rd0_short_fall_c4 d0_source_short_fall_c4 d0_short_fall_c4 100
Xlast_short_fall_c4 d0_short_fall_c4 d1_short_fall_c4 ck_short_fall_c4 data_short_fall_c4 vdd 0 latch_mux
Cw_data_short_fall_c4 data_short_fall_c4 0 5f
.ic v(xlast_short_fall_c4.y0)={1*vdd} v(xlast_short_fall_c4.y1)={1*vdd} v(xlast_short_fall_c4.y3)={1*vdd}
Xdriver_short_fall_c4 data_short_fall_c4 0 0 drive 0 0 0 0 0 0 code_high 0 0 0 code_high 0 drv_short_fall_c4 vdd 0 driver
Vsense_short_fall_c4 drv_short_fall_c4 pad_short_fall_c4 0
Cread_short_fall_c4 pad_short_fall_c4 0 15f
Xchan_short_fall_c4 pad_short_fall_c4 short_fall_c4_dram 0 chan_short
Ibias_short_fall_c4 vdd ibias_short_fall_c4 100u
Xvref_short_fall_c4 vhalf_short_fall_c4 vdd 0 vref_half
Cw_vhalf_short_fall_c4 vhalf_short_fall_c4 0 5f
Xcomparator_short_fall_c4 pad_short_fall_c4 vhalf_short_fall_c4 0 cal_enable 0 0 ibias_short_fall_c4 decision_short_fall_c4 valid_short_fall_c4 vdd 0 comparator
Cdecision_short_fall_c4 decision_short_fall_c4 0 5f
Cvalid_short_fall_c4 valid_short_fall_c4 0 5f

Vck_short_fall_c12 ck_source_short_fall_c12 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rck_short_fall_c12 ck_source_short_fall_c12 ck_short_fall_c12 50
Vd1_short_fall_c12 d1_source_short_fall_c12 0 pwl(0 {1*vdd} 0.2n {1*vdd} 0.24n {0*vdd})
Rd1_short_fall_c12 d1_source_short_fall_c12 d1_short_fall_c12 100
Vd0_short_fall_c12 d0_source_short_fall_c12 0 pwl(0 {1*vdd} 1.2n {1*vdd} 1.24n {0*vdd})
Rd0_short_fall_c12 d0_source_short_fall_c12 d0_short_fall_c12 100
Xlast_short_fall_c12 d0_short_fall_c12 d1_short_fall_c12 ck_short_fall_c12 data_short_fall_c12 vdd 0 latch_mux
Cw_data_short_fall_c12 data_short_fall_c12 0 5f
.ic v(xlast_short_fall_c12.y0)={1*vdd} v(xlast_short_fall_c12.y1)={1*vdd} v(xlast_short_fall_c12.y3)={1*vdd}
Xdriver_short_fall_c12 data_short_fall_c12 0 0 drive 0 0 0 0 0 0 code_high code_high 0 0 code_high code_high drv_short_fall_c12 vdd 0 driver
Vsense_short_fall_c12 drv_short_fall_c12 pad_short_fall_c12 0
Cread_short_fall_c12 pad_short_fall_c12 0 15f
Xchan_short_fall_c12 pad_short_fall_c12 short_fall_c12_dram 0 chan_short
Ibias_short_fall_c12 vdd ibias_short_fall_c12 100u
Xvref_short_fall_c12 vhalf_short_fall_c12 vdd 0 vref_half
Cw_vhalf_short_fall_c12 vhalf_short_fall_c12 0 5f
Xcomparator_short_fall_c12 pad_short_fall_c12 vhalf_short_fall_c12 0 cal_enable 0 0 ibias_short_fall_c12 decision_short_fall_c12 valid_short_fall_c12 vdd 0 comparator
Cdecision_short_fall_c12 decision_short_fall_c12 0 5f
Cvalid_short_fall_c12 valid_short_fall_c12 0 5f
.endif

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
let rows = 175

* CASES
set channels = ( )
if long
  set channels = ( $channels long )
end
if short
  set channels = ( $channels short )
end
set tests = ( )
foreach channel $channels
  foreach edge rise_c4 rise_c12 fall_c4 fall_c12
    set tests = ( $tests {$channel}_$edge )
  end
end

* CROSSINGS
* Each crossing is the pad's 50% point between the hold level and the plateau, as for the
* comparator's strobe delays, interpolated between samples.
let w_hold = (time ge t0 - 0.3n) and (time lt t0)
let w_plateau = (time ge t0 + 0.6n) and (time lt t0 + 0.9n)
let w_edge = (time ge t0) and (time lt t0 + 0.9n)
let i_edge = floor(t0 / dt + 0.5)
if reference
  set crossings = ( rise_reference fall_reference $tests )
else
  set crossings = ( $tests )
  let t_rise_reference = $t_rise_reference
  let t_fall_reference = $t_fall_reference
end
foreach case $crossings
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

* Each crossing goes out as whole picoseconds and three groups of three digits, as echo gives
* five or six significant digits.
if reference
  echo "kind = line_reference" > line_reference.txt
  foreach edge rise fall
    let rest = t_{$edge}_reference * 1e12
    let ps = floor(rest)
    let rest = (rest - ps) * 1e9
    let milli = floor(rest / 1e6)
    let micro = floor((rest - milli * 1e6) / 1e3)
    let nano = floor(rest - milli * 1e6 - micro * 1e3 + 0.5)
    echo "t_{$edge}_reference_ps = $&ps $&milli $&micro $&nano" >> line_reference.txt
  end
end

* ROWS
* Rows run 350 ps from each pad's own crossing and are timed from the reference edge. The pull-down's
* current is the current sunk by the driver.
let failed = 0
foreach case $tests
  let i_first = i_$case
  let i_last = i_first + rows
  if i_last gt n - 1
    let failed = 1
    let i_last = n - 1
  end
  let current = i(vsense_$case)
  let t_reference = t_rise_reference
  if v(pad_$case)[0] gt vsup / 2
    let current = -current
    let t_reference = t_fall_reference
  end
  let delay_$case = time[i_first, i_last] - t_reference
  let pad_rows_$case = v(pad_$case)[i_first, i_last]
  let current_rows_$case = current[i_first, i_last]
  let shift = 1e12 * (t_$case - t_reference)
  echo "$case crossing $&shift ps after the reference edge"
end

* FILES
* A run too short for the rows writes a line that the model's reader refuses.
set wr_singlescale
set wr_vecnames
set appendwrite
foreach channel $channels
  set file = line_{$channel}.txt
  echo "kind = line" > $file
  if failed eq 1
    echo "failed measure: the run ends before the last row" >> $file
  end
  echo "channel = $channel" >> $file
  echo "vdd_v = $&vsup" >> $file
  echo "temp_c = $&temp" >> $file
  foreach code c4 c12
    let delay_s = delay_{$channel}_rise_$code
    setscale delay_s
    let pad_v = pad_rows_{$channel}_rise_$code
    let current_a = current_rows_{$channel}_rise_$code
    echo "table pullup_$code" >> $file
    wrdata $file pad_v current_a
  end
  foreach code c4 c12
    let delay_s = delay_{$channel}_fall_$code
    setscale delay_s
    let pad_v = pad_rows_{$channel}_fall_$code
    let current_a = current_rows_{$channel}_fall_$code
    echo "table pulldown_$code" >> $file
    wrdata $file pad_v current_a
  end
end
.endc
.end
