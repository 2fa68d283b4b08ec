# Sucal

Sucal is the DQ data slice of a DDR-style DRAM interface, running at 2 Gb/s a pin in IHP SG13G2
1.2 V CMOS. Its push-pull driver matches itself to the line it drives: a test edge is launched into
the real channel, a comparator samples the near-end plateau 250 ps later, before the first
reflection returns, and a successive approximation sets the pull-up and pull-down legs. Each search
runs twice with the comparator inputs swapped, so the comparator's offset cancels in the mean. The
same legs terminate the line on reads, where a gated DQS receiver and a switched-load delay line
clock one StrongARM slicer on each DQS edge against its own trained Vref tap.

One part serves two boards: a short point-to-point channel (5 cm, 45 ohm) to one DRAM, and a long
bus (12 cm, 50 ohm) with four DRAM loads. The slice writes and reads the DRAM at the end of the bus
(12 cm). A DRAM at an inner load (3, 6 or 9 cm) that samples DQ on the DQS at its own pin fails the
write, because the stubs delay DQS and DQ differently there. The slice is hand-written SPICE of kit
devices, simulated with ngspice. The channels are the project's own RLGC models and claim no compliance with a
standard.

## Block diagram

```
 wr_data[7:0] @250 MHz
   -> serializer8 (7 latch_mux: ck4, ck2, ck; post1, post2 taps on ckb) -> predrivers -> driver legs -> dq pad
   -> package -> trace -> DRAM
 ckq -> latch_mux copy -> predriver copy -> oneshot (armed from dq_data) -> strobe -> comparator (dq pad against vref_half)
 ck  -> latch_mux copy -> current ramp -> predriver copy -> oneshot -> early strobe
 ckq -> latch_mux (1/0) -> driver copy -> dqs pad -> package -> trace -> DRAM

 dq pad (legs terminate) -> slicer rise / slicer fall <- vref_select x2 <- vref_ladder
 dqs pad -> dqs_receiver (vref_select, dqs_gate) -> dqs_delay -> slicer clocks, read_fifo clock
         -> dqs_level (static comparison, read by the logic while the gate is closed)
 slicers -> read_fifo (ck4, read_word[1:0]) -> read_data[7:0] @250 MHz -> read latency, bit alignment
```

Read timing at the DRAM pin, in UI of 500 ps from the start of the preamble:

```
 UI     0 ... 23 | 24 25 26 27 | 28 29 ...  155 | 156 157 158 | 159 ...
 DQS    low      | /  \  /  \  | /  \  ...  \   | low         | released
 DQ     low      | low         | b0 b1 ... b127 | low         | released
 gate   opens in the low part of the preamble, closes after the last edge
 slicer clock of DQS edge k = edge k + receiver + delay line, N UI later (N at most 4)
 so the preamble edge 28 - N samples b0, and the logic's bit alignment is 4 - N
```

## Results

The table below is written by `doc/results.py` from the `spec/values.csv` of the clean-clone CI
run of revision 34d211d (`.ci/run`, exit 0, SIGNOFF OPEN with every miss on the pending list and
the three planted faults caught, 23 minutes on 8 cores, 167 CPU minutes of user and system time in
all, of which 156.5 were ngspice). The eye plots and the table of codes below the results are from the same run. Every
transistor figure is from the schematic (leaves with estimated wire loads). No layout is drawn
yet, so no figure is extracted. The model rows come from the link model, which each bench builds
from its own block runs of the schematic at the corner, with the logic Verilated around it. Its
figures are estimates that assume 3 ps rms of random jitter on each clock edge, 2 mV rms at each
slicer and at the DQS receiver's level output, 1 mV rms at the comparator and a lane-to-lane
skew of up to 10 ps from a fixed seed (DQ0, the slice's own line, has none). The lanes simulate
128 bits each way, which shows no low error rate.

<!-- results table: written by doc/results.py, do not edit by hand -->

Figures from the clean-clone CI run of revision 34d211d. A blank cell is a corner the row was not measured at.

| Row | Limit | Unit | tt | slow | fast | Status | View | Bench |
|---|---|---|---|---|---|---|---|---|
| short_loss | at least 3.3, at most 3.7 | dB | 3.5 |  |  | met | channel model | chan |
| long_loss | at least 6.65, at most 7.35 | dB | 7 |  |  | met | channel model | chan |
| short_target | at least 42.3, at most 47.7 | ohm | 45 |  |  | met | channel model | chan |
| long_target | at least 47, at most 53 | ohm | 50 |  |  | met | channel model | chan |
| prbs_long_write_typical | at most 0 | bits | 0 |  |  | met | schematic | lane_long |
| prbs_long_read_typical | at most 0 | bits | 0 |  |  | met | schematic | lane_long |
| prbs_long_write | at most 0 | bits | 0 | 0 | 0 | met | schematic | lane_long |
| prbs_long_read | at most 0 | bits | 0 | 0 | 0 | met | schematic | lane_long |
| prbs_long_write_bits | at least 127 | bits | 128 | 128 | 128 | met | schematic | lane_long |
| prbs_long_read_bits | at least 127 | bits | 128 | 128 | 128 | met | schematic | lane_long |
| eye_height | at least 300 | mV |  | 410 |  | met | schematic | lane_long |
| eye_width | at least 0.55 | UI |  | 0.757 |  | met | schematic | lane_long |
| model_eye_long | at most 20 | % | 0.7 | 4.2 | 0.6 | met | schematic | lane_long |
| energy_long (stretch) | at most 10 | pJ | 6.88 | 6.15 | 7.53 | met | schematic | lane_long |
| prbs_short_write | at most 0 | bits | 0 | 0 | 0 | met | schematic | lane_short |
| prbs_short_read | at most 0 | bits | 0 | 0 | 0 | met | schematic | lane_short |
| prbs_short_write_bits | at least 127 | bits | 128 | 128 | 128 | met | schematic | lane_short |
| prbs_short_read_bits | at least 127 | bits | 128 | 128 | 128 | met | schematic | lane_short |
| model_eye_short | at most 20 | % | 5.6 | 10.3 | 3.2 | met | schematic | lane_short |
| cal_short_pullup | at most 12 | % | 3.04 | 2.02 | 3.26 | met | schematic | cal |
| cal_short_pulldown | at most 12 | % | 3.35 | 3.37 | 2.33 | met | schematic | cal |
| cal_long_pullup | at most 12 | % | 0.294 | 0.774 | 1.15 | met | schematic | cal |
| cal_long_pulldown | at most 12 | % | 0.02 | 1.06 | 4.28 | met | schematic | cal |
| comparator_resolve | at most 0 | decisions | 0 | 0 | 0 | met | schematic | comparator |
| comparator_decisions | at least 8 | decisions | 8 | 8 | 8 | met | schematic | comparator |
| comparator_time | at most 2 | ns | 0.728 | 0.955 | 0.58 | met | schematic | comparator |
| strobe_delay | at least 200, at most 300 | ps | 238 | 270 | 238 | met | schematic | comparator |
| slicer_rise_residual | at most 15 | mV | 9.21 | 8.42 | 10.1 | met | schematic | slicer |
| slicer_fall_residual | at most 15 | mV | 8.21 | 8.42 | 9.1 | met | schematic | slicer |
| slicer_rise_offset (stretch) |  | mV | 5.07 |  |  | measured | schematic | slicer |
| slicer_fall_offset (stretch) |  | mV | 11.5 |  |  | measured | schematic | slicer |
| dqs_range | at least 500 | ps | 702.7 | 954.3 | 529.4 | met | schematic | dqs_delay |
| dqs_step | at most 25 | ps | 16.8 | 22.5 | 12.5 | met | schematic | dqs_delay |
| dqs_monotonic | at least 1 | ps | 5.79 | 7.95 | 4.51 | met | schematic | dqs_delay |
| wakeup_long | at most 100 | us | 42 | 42.6 | 42.3 | met | model | model |
| wakeup_short | at most 100 | us | 41.7 | 44.9 | 37.2 | met | model | model |
| retrain (stretch) | at most 5 | us | 4.05 | 4.05 | 4.32 | met | model | model |
| write_margin_width (stretch) | at least 0.2 | UI | 0.639 | 0.645 | 0.561 | met | model | model |
| write_margin_height (stretch) | at least 120 | mV | 343.8 | 353.8 | 301.5 | met | model | model |
| logic_cal_codes | at most 1 | LSB | 0.524 |  |  | met | logic on the model | logic |
| logic_short_line | at least 1 | flag | 0 |  |  | missed | logic on the model | logic |
| logic_trained_errors | at most 0 | bits | 0 |  |  | met | logic on the model | logic |
| logic_reset | at most 0 | outputs | 0 |  |  | met | logic on the model | logic |
| flow_route | at most 0 | violations |  |  |  | not measured | not measured | flow |
| flow_core_period | at most 8 | ns |  |  |  | not measured | not measured | flow |
| flow_serial_period | at most 4 | ns |  |  |  | not measured | not measured | flow |
| flow_derate | at least 5 | % |  |  |  | not measured | not measured | flow |
| flow_setup_slow | at least 0 | ns |  |  |  | not measured | not measured | flow |
| flow_hold_slow | at least 0 | ns |  |  |  | not measured | not measured | flow |
| flow_setup_fast | at least 0 | ns |  |  |  | not measured | not measured | flow |
| flow_hold_fast | at least 0 | ns |  |  |  | not measured | not measured | flow |
| prbs_long_read_first_scan | at most 0 | bits | 0 | 0 | 0 | met | schematic | lane_long |
| prbs_short_read_first_scan | at most 0 | bits | 0 | 0 | 0 | met | schematic | lane_short |
| read_margin_long | at least 0.25 | UI | 0.377 | 0.34 | 0.223 | missed | schematic | lane_long |
| read_margin_short | at least 0.25 | UI | 0.449 | 0.453 | 0.28 | met | schematic | lane_short |
| read_centre_long | at most 30 | ps | 9.17 | 6.81 | 80.5 | missed | schematic | lane_long |
| read_centre_short | at most 30 | ps | 10.1 | 3.94 | 91.9 | missed | schematic | lane_short |
| read_clocks_after_long | at most 0 | clocks | 2 | 2 | 2 | missed | schematic | lane_long |
| read_clocks_after_short | at most 0 | clocks | 2 | 2 | 2 | missed | schematic | lane_short |
| comparator_swap_residual | at most 3 | mV | 3.75 | 4.86 | 3.65 | missed | schematic | comparator_offset |
| logic_wakeup_sweep | at most 0 | wake-ups | 0 |  |  | met | logic on the model | logic |
| driver_code_range | at least 2 | codes | 5.71 | 3.32 | 3.99 | met | schematic | driver |

<!-- end of results table -->

The lanes take every code from the logic trained on the model in their own model run, and write
in the mode that the logic's register holds (the long channel with the post-cursor de-emphasis
on). The DRAM sends a DDR5-style read preamble, and reads and writes are compared bit for bit in
the position they were sent, on 128-bit bursts whose first and last bits are ones, with no search
over shift. Both lanes read and write all 128 bits without error at every corner, at the DRAM at the end of
each channel. The trained
sample point lags its DQS edge by 2 UI at tt, 3 at slow and 1 at fast on both channels, and the
logic's bit alignment is 4 minus that lag in each case. The long lane's write eye at the last DRAM
pin is 434 mV and 0.75 UI at tt, 410 mV and 0.76 UI at slow and 393 mV and 0.71 UI at fast,
within 0.6 to 4.2% of the model's eye for the same pattern and codes. The short lane writes
804 mV and 0.85 UI (tt), 747 mV and 0.80 UI (slow) and 866 mV and 0.88 UI (fast), within 3.2 to
10.3% of the model's eye.

Each lane also reads the burst on transistors at the settings the logic holds in its first DQS
delay scan: vref_dqs at the gate-training tap, 5 codes below the idle tap, the slicers at the
idle tap, gate, latency and alignment from gate training, and the coarse delay code of the
trained eye (rows prbs_long_read_first_scan and prbs_short_read_first_scan). Both read all 128
bits at every corner, and so does the model. At the idle tap itself the long channel's first
preamble pulse after the low cycles can be too narrow for the DQS delay line at slow, which then
starts the FIFO ring a DQS cycle late, so the scan is held at the tap where the alignment was
found.

The logic finds the idle level of the DQS pad itself on dqs_level, which flips 10.5 mV (tt),
18.5 mV (slow) and 6.3 mV (fast) above the tap (receiver block runs of the long channel). The
tap it found therefore lies below the idle pad that the read deck shows: tap 30 at 585.7 mV
against 601.1 mV at tt, tap 29 at 547.7 mV against 574.2 mV at slow and tap 32 at 635.0 mV
against 639.8 mV on the long channel at fast. On the short channel at fast it lies 11.8 mV above
the pad (623.2 mV), because the read deck's idle pad there sits 16.6 mV below the model's idle
level (639.8 mV).

The cal bench confirms the logic's calibration on transistors. At every corner all 33 decisions
agree with the model, no plateau is flagged on either channel, and the logic's settings lie
0.02 to 4.3% from the targets. The comparison taken from a calibration with the write mode
requested sees dq_emphasis low, as the logic holds it, and decides as the mode-off one. The
comparison with dq_emphasis forced high at code c reads stronger at every corner, where the
mode-off comparison at that code reads weaker.

| Figure (CI run of 34d211d) | tt | slow | fast | Run |
|---|---|---|---|---|
| Logic's setting of DQ0, long channel, pull-up / pull-down (legs + half bit) | 6.5 / 6.5 | 8.5 / 8.5 | 4.5 / 4.5 | lane_long, model |
| Logic's setting of DQ0, short channel, pull-up / pull-down (legs + half bit) | 7.5 / 7.5 | 10 / 10.5 | 5.5 / 6 | lane_short, model |
| DQS delay code, vref_dqs code and bit alignment the logic trained, long channel | 29, 29, 2 | 32, 26, 1 | 15, 31, 3 | lane_long, model |
| Same, short channel | 30, 29, 2 | 32, 26, 1 | 16, 27, 3 | lane_short, model |
| Write energy from the slice supply, short channel, no emphasis (pJ/bit) | 6.3 | 5.8 | 6.9 | lane_short |
| Strobe after the pad edge through the whole serializer8 (ps) | 234 | 250 | 234 | cal |

Each lane's read is also timed at the pad (`sucal_measure read_timing`): for each slicer, the
setup and hold margin from the DQ crossings of its own Vref to its sampling instant (the clock's
crossing plus the slicer's aperture from its block run), and the offset of that instant from the
transistor eye's centre, positive when late (schematic). The model places the sample within
10.1 ps of the centre at tt and slow on both channels. At fast the trained DQS delay window starts at code 0 and
the eye continues below it, so the logic centres a cut window and samples about 50 to 90 ps late,
with 0.223 UI left on the long channel's hold side. Each read also sees two slicer clocks after the
burst: one from the released pad's rise through vref_dqs and one as the gate closes, because
dqs_gate moves in 4 ns steps while the postamble leaves 2.2 to 2.8 ns at the receiver. Both stand
in the pending list.

| Read timing (CI run of 34d211d) | tt | slow | fast |
|---|---|---|---|
| Long channel, rise slicer setup / hold (ps) | 198 / 203 | 204 / 190 | 272 / 111 |
| Long channel, fall slicer setup / hold (ps) | 189 / 207 | 170 / 173 | 233 / 140 |
| Long channel, rise / fall sample offset (ps) | -2.5 / -9.2 | 6.8 / -1.4 | 80.5 / 46.6 |
| Short channel, rise slicer setup / hold (ps) | 234 / 236 | 237 / 230 | 283 / 180 |
| Short channel, fall slicer setup / hold (ps) | 224 / 244 | 227 / 230 | 324 / 140 |
| Short channel, rise / fall sample offset (ps) | -0.9 / -10.1 | 3.9 / -1.6 | 51.5 / 91.9 |

![Trace loss](doc/channel_loss.png) ![Write eye](doc/write_eye.png) ![Read eye](doc/read_eye.png)

The plots are drawn by `doc/plots.py` from the chan run and the long lane's run at slow of the
same CI run. The logic bench (no corners) closes the logic's loops around the model with the
committed input sets of every corner. The crossed corners (`make crossed`) are recorded in
`doc/crossed.rst`, and what failed there stands in `signoff/pending`.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner and judges each row of the specification. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` lists what is still pending. |
| ngspice 45 | Every simulation, one thread a run |
| IHP SG13G2 kit under `$PDK_ROOT` | Device models (PSP and resistor models through OSDI) |
| g++ (C++17), make, python3 | Measurement program, channel pulse check, netlist generators |
| Verilator, Icarus Verilog, Yosys | Lint, reset test and simulation tests of the logic, synthesis check |

## Commands

On a fresh machine, from the repository root:

```
make lane      # builds the tools and runs the long-channel lane at tt, printing its figures
make -j4 test  # builds everything and runs the tests of the measurement program, channel, model and logic,
               # and the check that every slice input comes from the logic or the bench's clocks, bias and supply
```

`make lane CORNER=slow` runs another corner. `make signoff` runs the whole sign-off, as CI does
(`.ci/run`, which also installs the packages). `make tables` rebuilds the sizing tables.

## Calibration and training

The logic (`rtl/`) calibrates and trains the slice from the slice's own outputs. In the benches it
runs Verilated on the link model (`model/`), which each bench builds from its own block runs of
the schematic at the same corner. The lane benches take every code the logic found there (drive
legs and half bit of each side, write mode, Vref taps, vref_dqs, DQS delay, gate, read latency and
bit alignment) and write and read PRBS7 on transistors with them, each bit compared in the position
it was sent. The cal bench confirms the logic's calibration on transistors: for each side and
input order it compares codes c and c + 1 with the normal strobe and c - 2 and c + 2 with the early
one, and any decision that differs from the model's fails the bench. One more comparison comes from
a calibration with the write mode requested, which the logic holds off through every comparison,
and one runs with dq_emphasis forced high at code c: the tap segments then hold the line off its
rail, and that code must read stronger, which is why the logic holds the mode off.

Before gate training the logic finds the idle level of the terminated DQS pad itself: with the
DRAM idle and the gate closed it searches vref_dqs on the receiver's static output dqs_level, and
trains the gate with the tap 47.5 mV below the level found. Gate and read latency are trained on
words of all ones and all zeros checked on every bit, then the DQS delay and the Vref taps on PRBS,
then the bit alignment is confirmed on a training word of known position.

### At the edges

The swapped searches cancel an offset that reverses with the input order, and what does not
reverse is left. The comparator_offset bench finds the pad level at which the comparator turns in
each order and on both test edges, on eight mismatch samples. In `signoff sim` of that bench on
revision 23ba677 (schematic), the offset of one order spans -31.9 to +26.4 mV over the samples
and reverses with the swap, and the residual after the swap (the mean of the two orders) is 2.1
to 3.75 mV at tt, 2.5 to 4.9 mV at slow and 1.6 to 3.65 mV at fast, against 3 mV. The falling
edge's preamp lag, which follows the pad's side (-2.1, -3.5 and -1.5 mV without mismatch), and
vref_half's own mismatch (-1.6 to +2.5 mV) make it up, and the row stands in the pending list.
The cal bench runs the same deck on the eight samples, gives the worst sample's offsets to the
model's DQ0 and compares on that sample's mismatch: 33 of 33 decisions agreed at tt, slow and
fast on that revision.

Open 50 ohm lines from 1 to 3 cm in 1 mm steps and a 6 pF load run through the logic at every
corner's inputs in the logic bench (model on schematic block runs, the clean-clone CI run of revision
34d211d). The lines up to 1.3 cm and the 6 pF load end
with the failure status and the default code at every corner. The table gives the shortest line
from which every side calibrates with good status, and the lines on which a side misses: a side
more than 12% from its plateau at the strobe that still calibrates, one to two codes low, or a
healthy side that fails or lands outside 12%. The misses stand in the pending list.

| Corner | Shortest line that calibrates on every side | Lines with a missed side | Sides missed |
|---|---|---|---|
| tt | 1.9 cm | 1.5 to 1.8 cm | 25 |
| slow | 2.0 cm | 1.7 to 1.9 cm | 12 |
| fast | 1.8 cm | 1.4 to 1.8 cm | 48 |

The drift bench trains the long channel with the DQS path, receiver and slicer at 27 C and 1.2 V
and then reads and retrains with them at 125 C, 1.14 V (hot) and at -40 C, 1.26 V (cold), at each
corner's process (`signoff sim` of the drift bench on revision 4f5784e, before the slicer,
receiver and comparator repairs, model on schematic block runs, outside CI). Errors are counted in
position over 16 bursts (16,384 bits).

| Corner | End | Read errors before retraining | After | Retraining (us) |
|---|---|---|---|---|
| tt | hot | 0 | 0 | 7.0 |
| tt | cold | 0 | 0 | 8.4 |
| slow | hot | 169 | 0 | 8.2 |
| slow | cold | 2,595 | 0 | 8.9 |
| fast | hot | 571 | 0 | 24.6 (through a full centring) |
| fast | cold | 0 | 0 | 6.7 |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | The twelve leaves, one subcircuit a file; `generate/` holds the generators of the generated ones |
| `netlists/` | The levels above: serializer8, driver, calibration, read_path, slice |
| `channel/` | Channel models, their generator and the pulse check against the inverse FFT of S21 |
| `benches/` | The signoff benches (chan, lane, cal, comparator, driver, model, logic, slicer, dqs_delay) and block decks (`blocks/`) |
| `rtl/` | The logic in SystemVerilog, its Makefile (lint, reset test, tests, synthesis) and its port and register tables |
| `tests/logic/` | Icarus testbenches of the logic: reset, calibration sweep, PRBS, sequencer and byte lane |
| `model/` | The link model (C++17) with the Verilated logic, its block-run decks and its tests |
| `measure/` | The measurement program (C++17) and its tests |
| `tables/` | gm/ID and delay tables, generated by `make tables` |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design review table, design notes and plots |
