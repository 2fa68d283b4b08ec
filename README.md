# Sucal

Sucal is the DQ data slice of a DDR-style DRAM interface, running at 2 Gb/s a pin in IHP SG13G2
1.2 V CMOS. Its push-pull driver matches itself to the line it drives: a test edge is launched into
the real channel, a comparator samples the near-end plateau 250 ps later, before the first
reflection returns, and a successive approximation sets the pull-up and pull-down legs. Each search
runs twice with the comparator inputs swapped, so the comparator's offset cancels in the mean. The
same legs terminate the line on reads, where a gated DQS receiver and a switched-load delay line
clock one StrongARM slicer on each DQS edge against its own trained Vref tap.

One part serves two boards: a short point-to-point channel (5 cm, 45 ohm) to one DRAM, and a long
bus (12 cm, 50 ohm) with four DRAM loads. The slice is hand-written SPICE of kit devices, simulated
with ngspice. The channels are the project's own RLGC models and claim no compliance with a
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
 slicers -> read_fifo (ck4, read_word[1:0]) -> read_data[7:0] @250 MHz
```

## Results

Every figure below is from the schematic (transistor netlists of the leaves with estimated wire
loads), at the corner named, by the run named. No layout is drawn yet, so no figure is extracted,
and there is no model yet.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Trace loss at 1 GHz, short / long (dB) | 3.50 / 7.00 | | | chan |
| Pad impedance 250 ps after a test edge, short / long (ohm) | 44.99 / 50.00 | | | chan |
| Same at 200 and 300 ps, long (ohm) | 51.31, 49.59 | | | chan |
| Calibrated codes, pull-up / pull-down, long channel | 6 / 6 | 8 / 8 | 4 / 4 | lane_long calibration |
| Calibrated impedance, pull-up / pull-down (ohm) | 49.9 / 50.0 | 50.4 / 51.0 | 50.6 / 52.1 | lane_long calibration |
| Pad edge to strobe, rising / falling test edge (ps) | 233 / 236 | 232 / 224 | 237 / 234 | lane_long calibration |
| Plateau check on the healthy long line | flags no plateau | flags no plateau | flags no plateau | lane_long calibration |
| PRBS7 write errors at the last DRAM pin, of 127 bits | 0 | 0 | 0 | lane_long write |
| Write eye at the last DRAM pin, height (mV) / width (UI) | 313 / 0.66 | 240 / 0.58 | 337 / 0.67 | lane_long write |
| Write energy from the slice supply (pJ/bit) | 5.7 | 5.2 | 6.2 | lane_long write |
| PRBS7 read errors into read_data, of 127 bits (DQS delay code 39, Vref taps 32) | 0 | 14 | 0 | lane_long read |
| DQS delay range, code 0 to 63 (ps) | 827 | 1237 | 558 | dqs_delay |
| DQS delay step, largest / smallest (ps) | 14.9 / 10.7 | 22.3 / 16.0 | 10.2 / 7.2 | dqs_delay |
| Slicer offset after Vref training, worst of 8 mismatch samples, rise / fall (mV) | 8.5 / 8.5 | 8.5 / 8.5 | 10.5 / 9.5 | slicer |
| Slicer offset before training, sigma of 8 samples, rise / fall (mV) | 4.7 / 6.8 | | | slicer |

The calibrated impedances are printed by the lane, and the 12% rows that judge them belong to
the cal bench, which is not built yet. The read at tt uses DQS delay code 39 and Vref taps 32,
which the bench sets (a tt run at code 26 put the slicer clocks 150 and 208 ps ahead of their eye
centres), and reads the four-word FIFO near the middle of its window. The same codes read the
fast corner without error, but at slow the DQS path is later and 14 bits are wrong, because the
logic's training does not reach the lane yet. The slow write eye is 240 mV high against the
specification's 300 mV. Both stand in `signoff/pending`. The runs are `signoff run
signoff/sucal.toml` as CI runs it (bench chan at tt, bench lane_long at each corner), on a clean
clone of revision 72489dd. The lane simulates 127 bits each way, which shows no low error rate.

![Trace loss](doc/channel_loss.png) ![Write eye](doc/write_eye.png) ![Read eye](doc/read_eye.png)

The plots are drawn by `doc/plots.py` from the same runs at tt.

The dqs_delay, slicer, model and logic figures are from the same CI run of revision 72489dd, on
the schematic. The link model runs the logic's wake-up on the byte lane, fed by block
runs of the schematic at the same corner (bench model). Its figures are estimates that assume
3 ps rms of random jitter on each clock edge, 2 mV rms at each slicer, 1 mV rms at the
comparator and a lane-to-lane skew of up to 10 ps from a fixed seed. Its comparator, slicer and
FIFO figures are still estimates written by the bench, not block runs.

| Model figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Wake-up to fully trained, long / short channel (us) | 46.5 / 46.6 | 50.6 / 43.6 | 47.3 / 47.5 | model |
| Retraining from retained codes, long channel (us) | 3.59 | 3.59 | 2.94 | model (sucal_link wakeup on the committed input sets, seed 1) |
| Write eye at a 1e-12 estimate, long channel, width (UI) / height (mV), 127 bits simulated | 0.62 / 394 | 0.58 / 361 | 0.57 / 392 | model |

The logic bench (no corners) closes the logic's loops around the model with the committed input
sets of every corner: the calibrated setting lies within 0.5 LSB of the model's best over the
offset sweep, the short open line ends with its failure flag, the trained byte lane reads no PRBS
error, and no output is unknown after reset in Icarus.

The specification's other rows are not built yet. They stand, each with its reason, in
`signoff/pending`, which CI prints.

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
make test      # builds everything and runs the tests of the measurement program, channel, model and logic
```

`make lane CORNER=slow` runs another corner. `make signoff` runs the whole sign-off, as CI does
(`.ci/run`, which also installs the packages). `make tables` rebuilds the sizing tables.

## Calibration and training

The logic (`rtl/`) calibrates and trains the slice. In the benches it runs Verilated on the link
model (`model/`), which is built from block runs of the schematic at the same corner (bench
model). The lane benches take every code the logic found there (drive legs and half bit of each
side, Vref taps, vref_dqs, DQS delay, gate and read timing) and write and read PRBS7 on
transistors with them. The cal bench confirms the logic's calibration on transistors: for each
side and input order it compares codes c and c + 1 with the normal strobe and c - 1 and c + 2 with
the early one, and any decision that differs from the model's fails the bench.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | The twelve leaves, one subcircuit a file; `generate/` holds the generators of the generated ones |
| `netlists/` | The levels above: serializer8, driver, calibration, read_path, slice |
| `channel/` | Channel models, their generator and the pulse check against the inverse FFT of S21 |
| `benches/` | The signoff benches (chan, lane, cal, comparator, model, logic, slicer, dqs_delay), block decks (`blocks/`) and behavioural stand-ins (`standins/`) |
| `rtl/` | The logic in SystemVerilog, its Makefile (lint, reset test, tests, synthesis) and its port and register tables |
| `tests/logic/` | Icarus testbenches of the logic: reset, calibration sweep, PRBS, sequencer and byte lane |
| `model/` | The link model (C++17) with the Verilated logic, its block-run decks and its tests |
| `measure/` | The measurement program (C++17) and its tests |
| `tables/` | gm/ID and delay tables, generated by `make tables` |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design review table, design notes and plots |
