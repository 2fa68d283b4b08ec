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
| `sucal_centring` | idle level of the DQS pad, gate, read latency, bit alignment, DQS delay, slicer Vref and vref_dqs on read bursts |
| `sucal_prbs` | PRBS7 generator and in-position burst checker of one line |
| `sucal_serializer` | 16 to 8 bits out, FIFO words in, gate and word select in 4 ns slots |

## Clocks and reset

The rising edges of `clk` and `clk_serial` coincide. A core toggle flip-flop tells the serial
domain which of its edges starts a core cycle, so every path between the domains gets 4 ns and
no phase is assumed after reset. FIFO words are taken into a core register before any logic.
`reset_n` is asserted asynchronously and released in each domain through two flip-flops. Every
output leaves a flip-flop. `cal_valid`, `cal_decision` and `dqs_level` pass two synchronising
flip-flops.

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
| `pu_half`, `pd_half` | out | 1 per line | clk | drive half bit, m mod 2; the tested side's trial half bit during calibration |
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
| `dq_emphasis` | out | 1 | clk | write de-emphasis of every line, MODE[0], low while a line calibrates or tracks |
| `vref_rise`, `vref_fall` | out | 6 per line | clk | slicer Vref taps |
| `read_data` | in | 8 per line | clk_serial | FIFO word at `read_word`, even bits from the rise slicer |
| `dqs_mode` | out | 2 | clk | as `dq_mode`, for the DQS driver |
| `vref_dqs` | out | 6 | clk | DQS receiver tap |
| `dqs_level` | in | 1 | async | DQS pad above the `vref_dqs` tap, read with the gate closed |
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
The tested side drives the trial code and half bit, the other side its stored legs with its half bit off.

A side calibrates in up to 20 comparisons: code 0 and code 15 in both input orders, four SAR
steps in each order, then codes c - 2 and c + 2 of each order on the early strobe, where a code
outside 0 to 15 is skipped, then a half-code check in each order. The plan had c - 1: a healthy
short line at slow still falls back from the controller package's reflection at the early strobe,
up to about 1.5 codes on the stronger side (doc/notes.rst, calibration bench). The half-code
check compares c with the half segment on the normal strobe, then c + 1 on the early strobe,
with the half segment where c with it read weaker, and that setting must read stronger. It lies
half a code to a code above the threshold, so a line that reads more than a code weaker early
(a reflection arriving before the strobe) is flagged. It is skipped from c = 15, and from c = 14
when the half step read weaker. The tested side takes its half segment only in these two
comparisons. The result in half-LSB units is m = c0 + c1 + 1. A failure keeps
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
first sees `read_request` high. The DRAM answers with DQS and DQ low for twelve cycles, two DQS
cycles with DQ still low, the burst with DQS edge-aligned (rising on even bits), and one and a
half low cycles before it releases both to the termination.

| Burst | Words of 8 bits | Content |
|---|---|---|
| training (`read_pattern` 0) | 8 | word i is all ones where bit i of 8'b1000_1101 is set, else all zeros |
| PRBS (`read_pattern` 1) | 16 | the same 128 bits of PRBS7 (x^7 + x^6 + 1) from seed 0x40 in every burst, first and last bits ones |

The FIFO's ring counter counts the four preamble edges like data edges. A DQS path whose sample
point lags the bit sent with its own edge by N UI (0 to 4) therefore puts burst bit k at raw bit
k + 4 - N of the FIFO stream, in the other slicer when N is odd. The raw stream is realigned
after the FIFO: aligned word i is bits a to a + 7 of raw words i and i + 1, where a is the read
bit alignment (GATE[14:12], 0 to 7). With the trained latency and alignment, aligned word i
holds burst bits 8i to 8i + 7 in bits 0 to 7. We train a single alignment for the byte, as every
line shares the DQS.

`dqs_gate` is high from slot `gate` to slot `gate` + words + 2, so it opens in the low part of
the preamble and closes about 2.5 to 6.5 ns after the last data edge at the pad. `fifo_reset`
is high outside a burst and before the gate opens. Raw word i (0 to words, one more than the
burst has) is selected in slot `gate` + `latency` + i with `read_word` = i mod 4, and the
`read_data` that answers it is sampled at the end of the slot `FIFO_LATENCY` slots later. Gate
training tries slots 2 to 17, so the preamble should reach the DQS receiver 8 to 48 ns after
that core edge.

The DQS returns to the termination 1.5 ns after the last data edge, and near its idle level the
receiver can clock the ring until the gate closes. Those edges write raw words 16 and on for a
PRBS burst (8 and on for a training burst). The first four of them land in the unused end of the
last raw word. The rest can overwrite raw words 13 to 15, but only about 13 ns after those words
were complete, later than the middle of the passing latencies reads them.

PRBS bursts go to the checkers, which compare every bit of each aligned word with the burst bit
sent in its place, so a lost, doubled or shifted bit is an error. An error is charged to the
slicer that read the bit, which is the rise slicer for even raw bits.

### Judging gate and latency

Gate and latency are trained before any sampling point exists, so the alignment is not known
yet. A training burst is judged at all eight alignments at once. An alignment reads it right
when every bit of each aligned word matches its word and every raw bit ahead of burst bit 0 is a
zero, because those bits are sampled while the DRAM holds DQ low in the preamble. A candidate
passes when some alignment reads it right, and that alignment is kept provisionally. No mask is
needed, because the all-ones and all-zeros words and the required leading zeros leave only one
alignment that can match.

- Gate training runs with `vref_dqs` 5 codes (47.5 mV) below the idle tap, so a gate opened on
  the idle DQS clocks the ring once before the preamble. The slicers sit 5 codes below the idle
  tap as well, so that this extra position reads the released DQ as 1. A one ahead of the
  preamble zeros fails every alignment. With the slicers above the idle level, as in the first
  cut, the extra position would read 0 and pass as a DQS path one cycle shorter.
- When the gate opens less than the DQS path delay before the preamble, the extra position is
  sampled in the preamble and reads 0, and when it opens after the preamble edges have begun,
  edges are lost. Both move the alignment by whole DQS cycles. Passing gates therefore form runs
  of consecutive gates with one alignment, and the gate goes to the middle of the longest run.
  The twelve-cycle low preamble holds three gate slots, and the gates on either side of it pass
  alone at most. The search stops at the first failing gate after a run of two.
- The untrained sample point may sit on a bit edge, where the first or last bit of a word reads
  either way. It can also fail well inside the PRBS eye, because a falling DQ crosses a slicer
  tap 5 codes below the idle level late, and the bit after a word of ones still reads 1. With
  the link model's fast input set, the long channel and the DQS receiver 1 ns later, codes 16
  and 28 both fail, while the PRBS eye at the middle tap spans codes 24 to 56.
- A candidate that fails at every alignment, but at some alignment only in bits next to a word
  boundary (bits 0 and 7 of each word and the last bit ahead of burst bit 0), is therefore read
  again 8 codes later, up to 7 times, before it counts as a failure. The judgement is still on
  all eight bits, and the boundary bits only decide whether another reading is worth a burst.
  Gates ahead of the preamble and wrong latencies fail in inner bits and take one burst.
- The points are 8 codes apart and cover the whole delay range. The delay step is about 8 ps a
  code at the fast corner and 18 ps at slow, so a fixed offset in codes is a different part of
  the UI at each corner. Eight points 64 to 144 ps apart span about 1 UI at fast and 2.3 UI at
  slow, so they reach the training burst's eye of some lag at every corner.
- A code that reads a candidate right is kept for the next candidates, and a failing candidate
  puts the delay back where it started. The gates of a run are then read at one sample lag. If
  each candidate started again from the first code, a gate that passes only at a later code
  would read at another lag than its neighbours, and no two gates would form a run.
- The read latency is the middle of the passing latencies at that gate. Latency training starts
  from the delay code of the longest run and takes a latency only at that run's alignment,
  because a wrong latency can pass at another code and lag (latency 5 at code 58 in the
  byte-lane test), which would move the provisional alignment to an eye at the end of the
  delay range.
- Readings at further codes are limited to 48 (`GATE_RETRIES`) for gate and latency training
  together. The longest search, every gate and latency with every retry spent, then stays under
  half the centring time-out.

The DQS delay and slicer Vref scans then run on PRBS bursts checked at the provisional alignment,
so they find the eye of the sample lag that the alignment belongs to. After the Vref scan one
training burst at the trained sample point must read right at that alignment, or centring fails
with CENTRING bit 6. Retraining keeps the stored alignment and follows the same eye.

### Centring order

1. The idle tap of the DQS pad. With the DRAM idle and the gate closed, `vref_dqs` is searched
   one bit at a time from the top, and the highest tap at which `dqs_level` reads 1 is stored in
   IDLE. Each sample is taken 20 core cycles (160 ns) after the change of `vref_dqs`, which leaves
   at least 128 ns after the output changes and the two synchronising flip-flops. This runs at
   the start of every wake-up and retraining and takes about 125 cycles.
2. Gate, then read latency, as above (wake-up only).
3. The DQS delay: codes 0, 8, ... 56, then single codes out from the longest passing run.
   `vref_dqs` stays at the gate-training tap, where the alignment was found, and the slicers go
   to the idle tap. At the idle tap the first preamble pulse after the low cycles crosses the
   tap only briefly on the long channel, and a DQS path that loses it starts the ring a DQS
   cycle late.
4. Each slicer's Vref the same way, all slicers at once.
5. The alignment confirmed on a training burst.
6. `vref_dqs` in steps of 4 codes until the rise-minus-fall eye centre changes sign, then halving,
   for at most six scans.
7. The DQS delay again.

Retraining runs step 1, then tries each stored edge of the delay window and of each slicer's Vref
window first. A passing edge is followed outward until a code fails, as far as code 0 or 63, and a
failing one inward until a code passes, as far as the other edge. The delay search uses the codes
where both slicers of every line pass. An edge not found, a delay window cut by the code range to
under half its stored width, or an error in one PRBS check burst at the new settings fails the
retraining, and the sequencer then runs a full centring from the reset delay code and a
retraining from its edges. A second failure ends untrained.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CONTROL | write | 0 wake-up, 1 retrain, 2 read check (16 PRBS bursts into the error counters), 3 clear error counters; 4 write PRBS on every line (read back) |
| 0x01 | STATUS | read | 0 busy, 1 trained, 2 calibration failed, 3 centring failed, 4 time-out, 5 over 100 us, 6 a retraining edge outside its search, 11:8 time-out step (1 calibration, 2 centring, 3 tracking, 4 retraining centring, 5 read check), 15:12 phase |
| 0x02 | ELAPSED | read | core cycles of the last sequence, saturating |
| 0x03 | IDLE | read, write | 5:0 idle tap of the DQS pad, found at every wake-up and retraining (reset 32) |
| 0x04 | GATE | read, write | 4:0 gate slot, 10:8 read latency, 14:12 read bit alignment |
| 0x05 | DQS_DELAY | read, write | 5:0 |
| 0x06 | VREF_DQS | read, write | 5:0 |
| 0x07 | DELAY_EDGES | read, write | 5:0 lowest and 13:8 highest passing delay code |
| 0x08 | CENTRING | read | 0 gate, 1 latency, 2 delay failed (in a retraining also a lost delay edge, a window cut by the code range to under half its stored width, or errors in the closing check burst), 3 Vref failed (in a retraining also a lost Vref edge), 4 eye centres more than a code apart, 5 an edge moved beyond its retraining window, 6 alignment not confirmed; 15:8 rise minus fall eye centre in half codes |
| 0x09 | MODE | read, write | 0 write de-emphasis requested |
| 0x10 + 8n | PU | read, write | line n pull-up: 3:0 c0, 7:4 c1, 12:8 m |
| 0x11 + 8n | PD | read, write | line n pull-down, as PU |
| 0x12 + 8n | CAL_STATUS | read | 4:0 pull-up, 12:8 pull-down status |
| 0x13 + 8n | VREF | read, write | 5:0 rise, 13:8 fall slicer tap |
| 0x14 + 8n | RISE_EDGES | read, write | 5:0 lowest, 13:8 highest passing rise tap |
| 0x15 + 8n | FALL_EDGES | read, write | as RISE_EDGES |
| 0x16 + 8n | ERRORS_RISE | read | error flags of the rise slicer, saturating |
| 0x17 + 8n | ERRORS_FALL | read | as ERRORS_RISE |

Writes to stored settings are ignored while a sequence runs. Retained codes are written to PU,
PD, VREF, the edge registers, GATE, DQS_DELAY and VREF_DQS before a retrain command. IDLE need
not be written, because the idle search overwrites it. MODE can be written at any time.
`dq_emphasis` follows MODE[0] except while the sequencer calibrates or tracks, when it is held
low because the de-emphasis taps would hold the line off the rail during the hold before each
test edge.

## Time-outs

Each time-out lies between twice the longest normal step and the 100 us wake-up limit, and ends
the sequence with its status bit.

| Step | Time-out | Longest seen in the byte-lane test |
|---|---|---|
| wait for `cal_valid` | 64 cycles (0.5 us) | 9 cycles |
| one side of one line, or of all lines when tracking | 1024 cycles (8.2 us) | 180 cycles |
| one centring step (gate training is the longest) | 8192 cycles (65.5 us) | 1477 cycles |

Gate training tries at most 16 gates of 8 latencies and reads at most 48 candidates again at
other delay codes. A search that does all of this took 3,714 cycles (29.7 us) at 8 lines, under
half the time-out, so a search that finds nothing ends with the gate or latency status. Spent in
the longest wake-up of the byte-lane test (59.7 us, 11.8 us of it gate training), it would make
that wake-up about 78 us.

## Make targets

| Target | Runs |
|---|---|
| `lint` | Verilator `--lint-only -Wall` at 1 and 8 lines |
| `reset` | Icarus reset test at 1 and 8 lines, prints `reset_unknown_outputs` |
| `synth` | Yosys (`read_slang`, `synth`, `check -assert`) at `DQ_COUNT` (8) |
| `test` | calibration, PRBS, sequencer and byte-lane tests in Icarus |

The byte-lane test never writes IDLE. It wakes up from reset (where the sample point at the reset
delay code sits on a bit edge), reads in position, retrains, wakes up with the write mode
requested, at idle taps of 20 and 45, at sample lags of 0 to 4 UI, and with a released DQS that
chatters at the trained `vref_dqs`. One wake-up uses 8 ps delay codes, a 2 UI lag and a falling
DQ that reads late at the gate-training taps, so that the first code to read the training burst
is 40. In another no code reads it, and the wake-up must end with the gate or latency status,
not a time-out. Each read check is also compared bit by bit with the burst by the testbench.
Bursts one bit late, one bit early and one word late must count errors.

`BUILD` sets the output folder (default `build`). The tests use behavioural lines, comparators
and a behavioural DRAM, DQS path and FIFO, not the link model.
