# Sucal logic

The logic of one byte lane: impedance calibration of each DQ line, read-eye centring, a PRBS7
generator and checker per line, the serial side of the write and read paths, and a 16-bit
register port. `sucal_top` takes the number of lines as `DQ_COUNT` (1 for the slice, 8 for the
byte lane and the flow). The core runs at 125 MHz on 16-bit words per line. A 250 MHz serial
domain from the same bench clock sends each word as two 8-bit halves (bit 0 first) and reads the
FIFO one 8-bit word a 4 ns slot.

| Module | Function |
|---|---|
| `sucal_registers` | register port, stored codes, commands |
| `sucal_sequencer` | wake-up, retraining and read-check order, step time-outs, status |
| `sucal_calibration` | one line: bracket in both input orders, SAR with and without swap, plateau check, tracking step |
| `sucal_centring` | gate, read latency, DQS delay, slicer Vref and vref_dqs on read bursts |
| `sucal_prbs` | PRBS7 generator and checker of one line |
| `sucal_serializer` | 16 to 8 bits out, FIFO words in, gate and word select in 4 ns slots |

## Clocks and reset

The rising edges of `clk` and `clk_serial` coincide. A core toggle flip-flop tells the serial
domain which of its edges starts a core cycle, so every path between the domains gets 4 ns and
no phase is assumed after reset. FIFO words are taken into a core register before any logic.
`reset_n` is asserted asynchronously and released in each domain through two flip-flops. Every
output leaves a flip-flop. `cal_valid` and `cal_decision` pass two synchronising flip-flops.

## Parameters and ports

| Parameter | Default | Meaning |
|---|---|---|
| `DQ_COUNT` | 1 | lines of the byte lane |
| `FIFO_LATENCY` | 1 | 4 ns slots from `read_word` to the `read_data` that answers it: 1 for a FIFO whose output is retimed on ck4, 0 for a transparent one |

Vectors hold line n in bits `[w*n +: w]`.

| Port | Dir | Width | Clock | Meaning |
|---|---|---|---|---|
| `clk` | in | 1 | | 125 MHz core clock |
| `clk_serial` | in | 1 | | 250 MHz serial clock |
| `reset_n` | in | 1 | | asynchronous reset, low active |
| `reg_address` | in | 8 | clk | register address |
| `reg_write_data` | in | 16 | clk | write data |
| `reg_write` | in | 1 | clk | write enable |
| `reg_read_data` | out | 16 | clk | register at `reg_address`, one cycle later |
| `busy` | out | 1 | clk | a sequence runs |
| `trained` | out | 1 | clk | the last wake-up or retraining ended without a failure |
| `pu_code`, `pd_code` | out | 4 per line | clk | drive legs, m / 2 |
| `pu_half`, `pd_half` | out | 1 per line | clk | drive half bit, m mod 2; off during calibration |
| `term_pu_code`, `term_pd_code` | out | 4 per line | clk | termination legs, m >> 2 |
| `term_pu_half`, `term_pd_half` | out | 1 per line | clk | termination half bit, (m >> 1) & 1 |
| `dq_mode` | out | 2 per line | clk | 01 drive, 10 terminate, 00 off |
| `cal_enable` | out | 1 per line | clk | comparator on, the line calibrates |
| `cal_swap` | out | 1 per line | clk | comparator input order |
| `cal_edge` | out | 1 per line | clk | 1 rising test edge (pull-up), 0 falling (pull-down) |
| `cal_arm` | out | 1 per line | clk | arms the strobe; low resets the comparator |
| `cal_early` | out | 1 per line | clk | early strobe |
| `cal_decision` | in | 1 per line | async | pad above the reference in order 0 |
| `cal_valid` | in | 1 per line | async | decision latched; must fall while `cal_arm` is low |
| `wr_data` | out | 8 per line | clk_serial | serial data, bit 0 first |
| `vref_rise`, `vref_fall` | out | 6 per line | clk | slicer Vref taps |
| `read_data` | in | 8 per line | clk_serial | FIFO word at `read_word`, even bits from the rise slicer |
| `dqs_mode` | out | 2 | clk | as `dq_mode`, for the DQS driver |
| `vref_dqs` | out | 6 | clk | DQS receiver tap |
| `dqs_delay` | out | 6 | clk | DQS delay code |
| `dqs_gate` | out | 1 | clk_serial | DQS gate |
| `fifo_reset` | out | 1 | clk_serial | FIFO ring reset |
| `read_word` | out | 2 | clk_serial | FIFO word read in this slot |
| `read_request` | out | 1 | clk | one cycle: the DRAM sends a burst |
| `read_pattern` | out | 1 | clk | with `read_request`: 0 training words, 1 PRBS7 |

The DQS driver takes the codes of line 0. Ladder taps are 0.3 V + code x 9.5 mV.

## Calibration

Each comparison holds the line at the opposite rail for four words (32 ns), then sends a test
word whose test bit is bit 1, which the tree sends on a rising ck: 16'hFFFE for a pull-up test
after words of 16'h0000, and 16'h0001 for a pull-down test after 16'hFFFF. The hold words resume
right after the test word, so the next hold runs while the decision comes back. `cal_arm` drops
when `cal_valid` is seen and rises again once `cal_valid` has been seen low. The decision is
read one cycle after `cal_valid` is seen high. A comparison takes about 11 core cycles (88 ns).
The tested side drives the trial code, the other side its stored legs, both half bits off.

A side calibrates in up to 16 comparisons: code 0 and code 15 in both input orders, four SAR
steps in each order, then codes c - 2 and c + 2 of each order on the early strobe, where a code
outside 0 to 15 is skipped. The plan had c - 1: a healthy short line at slow still falls back
from the controller package's reflection at the early strobe, up to about 1.5 codes on the
stronger side (doc/notes.rst, calibration bench). The result in half-LSB units is m = c0 + c1 + 1. A failure keeps
m = 16 (code 8, half bit off). Wake-up calibrates the lines one after another, pull-up first.
Retraining makes one tracking step per side on all lines together: per order, c steps down if it
reads stronger, or up if c + 1 reads weaker.

| Status bit | Meaning |
|---|---|
| 0 | passed |
| 1 | code 0 read stronger than the line (line too short for the plateau, or out of range) |
| 2 | code 15 read weaker than the line |
| 3 | no plateau: a decision changed on the early strobe |
| 4 | time-out: `cal_valid` did not rise, or did not fall, within 64 cycles |

## Read bursts

Slots are 4 ns. Slot s of a burst starts 4 (s - 1) ns after the core edge at which the DRAM
first sees `read_request` high. The DRAM answers with a twelve-cycle low DQS preamble, the burst
with DQS edge-aligned, and a twelve-cycle low postamble.

| Burst | Words of 8 bits | Content |
|---|---|---|
| training (`read_pattern` 0) | 8 | word i is all ones where bit i of 8'b1000_1101 is set, else all zeros |
| PRBS (`read_pattern` 1) | 16 | PRBS7 (x^7 + x^6 + 1), any phase |

`dqs_gate` is high from slot `gate` to slot `gate` + words + 2. `fifo_reset` is high outside a
burst and before the gate opens. Word i is selected in slot `gate` + `latency` + i with
`read_word` = i mod 4, and the `read_data` that answers it is sampled at the end of the slot
`FIFO_LATENCY` slots later, so the FIFO puts word i in its word i mod 4. Gate training tries
slots 2 to 17, so the preamble should reach the DQS receiver 8 to 48 ns after that core edge.

Training words are compared on bit 0, which the DQS path puts 2 to 6 bits into its burst word. A
burst slipped by one DQS cycle from a gate opened on the idle DQS is caught on the first word. PRBS bursts go to the checkers.
Every second bit of PRBS7 is PRBS7 again, so the rise slicer's bits and the fall slicer's bits
are checked on their own and each error is charged to its slicer. Seven zeros in a row count as
an error, because a stuck-low read path satisfies the recurrence.

Full centring, in order: gate training with `vref_dqs` 5 codes (47.5 mV) below the idle code and
the slicers 5 codes (47.5 mV) above it, so that a gate opened on the idle DQS, which clocks the
ring once before the preamble, fails on the first training word (the middle of the passing gates,
searching up to the first failing gate after them); the read latency (the middle of the passing latencies 0 to 7); the DQS delay
(codes 0, 8, ... 56, then single codes out from the longest passing run); each slicer's Vref the
same way, all slicers at once; `vref_dqs` in steps of 4 codes until the rise-minus-fall eye centre
changes sign, then halving, for at most six scans; the DQS delay again. Retraining tries each
stored edge of the delay window and of each slicer's Vref window first. A passing edge is
followed outward until a code fails, at most 3 codes out, and a failing one inward until a code
passes, at most 2 codes in, which follows an edge that moved by up to 2 codes. The delay search
uses the codes where both slicers of every line pass.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CONTROL | write | 0 wake-up, 1 retrain, 2 read check (16 PRBS bursts into the error counters), 3 clear error counters; 4 write PRBS on every line (read back) |
| 0x01 | STATUS | read | 0 busy, 1 trained, 2 calibration failed, 3 centring failed, 4 time-out, 5 over 100 us, 6 a retraining edge outside its search, 11:8 time-out step (1 calibration, 2 centring, 3 tracking, 4 retraining centring, 5 read check), 15:12 phase |
| 0x02 | ELAPSED | read | core cycles of the last sequence, saturating |
| 0x03 | IDLE | read, write | 5:0 idle level code of the terminated pad, from the model's pad levels (reset 32) |
| 0x04 | GATE | read, write | 4:0 gate slot, 10:8 read latency |
| 0x05 | DQS_DELAY | read, write | 5:0 |
| 0x06 | VREF_DQS | read, write | 5:0 |
| 0x07 | DELAY_EDGES | read, write | 5:0 lowest and 13:8 highest passing delay code |
| 0x08 | CENTRING | read | 0 gate, 1 latency, 2 delay, 3 Vref failed, 4 eye centres more than a code apart, 5 edge outside the retraining search; 15:8 rise minus fall eye centre in half codes |
| 0x10 + 8n | PU | read, write | line n pull-up: 3:0 c0, 7:4 c1, 12:8 m |
| 0x11 + 8n | PD | read, write | line n pull-down, as PU |
| 0x12 + 8n | CAL_STATUS | read | 4:0 pull-up, 12:8 pull-down status |
| 0x13 + 8n | VREF | read, write | 5:0 rise, 13:8 fall slicer tap |
| 0x14 + 8n | RISE_EDGES | read, write | 5:0 lowest, 13:8 highest passing rise tap |
| 0x15 + 8n | FALL_EDGES | read, write | as RISE_EDGES |
| 0x16 + 8n | ERRORS_RISE | read | error flags of the rise slicer, saturating |
| 0x17 + 8n | ERRORS_FALL | read | as ERRORS_RISE |

Writes to stored settings are ignored while a sequence runs. Retained codes are written to PU,
PD, VREF, the edge registers, GATE, DQS_DELAY and VREF_DQS before a retrain command.

## Time-outs

Each time-out lies between twice the longest normal step and the 100 us wake-up limit, and ends
the sequence with its status bit.

| Step | Time-out | Longest seen in the byte-lane test |
|---|---|---|
| wait for `cal_valid` | 64 cycles (0.5 us) | 9 cycles |
| one side of one line, or of all lines when tracking | 1024 cycles (8.2 us) | 180 cycles |
| one centring step (gate training is the longest) | 8192 cycles (65.5 us) | 1162 cycles |

Gate training takes at most 16 gates of 8 latencies, about 2600 cycles.

## Make targets

| Target | Runs |
|---|---|
| `lint` | Verilator `--lint-only -Wall` at 1 and 8 lines |
| `reset` | Icarus reset test at 1 and 8 lines, prints `reset_unknown_outputs` |
| `synth` | Yosys (`read_slang`, `synth`, `check -assert`) at `DQ_COUNT` (8) |
| `test` | calibration, PRBS, sequencer and byte-lane tests in Icarus |

`BUILD` sets the output folder (default `build`). The tests use behavioural lines, comparators
and a behavioural DRAM, DQS path and FIFO, not the link model.
