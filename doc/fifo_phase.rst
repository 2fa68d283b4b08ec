Read FIFO phase sweep
---------------------

The read FIFO holds four words of eight bits (four rise and four fall bits
each). A 16-position Johnson counter in the DQS domain, held in reset while
dqs_gate is closed, writes one position per DQS cycle, and the logic reads one
word per ck4 cycle through read_word[1:0]. Word k of a burst must be read with
read_word = k mod 4.

The DQS phase against ck4 is not known before training, so we ran the
read_fifo block deck over one whole ck4 cycle of phase at the slow corner (ss,
wcs, 125 C, 1.14 V). ``make fifo-phase`` runs ``benches/fifo_phase.sh`` and
prints the table below. In each run dqs_gate opens on a ck4 edge and the first
DQS rising edge comes 4 ns plus the phase later. The read latency is the
number of ck4 cycles from the edge that opens the gate to the edge that reads
the first word. The read delay is the time from a word's first DQS rising edge
(at the FIFO clock input) to the ck4 edge that reads it. Each run writes 48 DQS
cycles (12 words) and checks the 64 bits of the first 8 words read. At each
phase the latency steps out from the middle until one latency fails on each
side. The slicer outputs are bench sources 250 ps after each DQS edge. All
figures are from the schematic with junction areas and no wire loads inside
the block.

.. list-table::
   :header-rows: 1

   * - Phase (ns)
     - Passing latencies
     - Read delay of those (ns)
     - Middle
   * - 0.00 to 3.00
     - 3, 4, 5
     - 8.00 - phase to 16.00 - phase
     - 4
   * - 3.25
     - 3, 4, 5, 6
     - 4.75 to 16.75
     - 4 or 5
   * - 3.50
     - 3, 4, 5, 6
     - 4.50 to 16.50
     - 4 or 5
   * - 3.75
     - 4, 5, 6
     - 8.25 to 16.25
     - 5

Every phase passes with three or four latencies. Over all phases, reads pass
at read delays from 4.50 to 16.75 ns and fail at 4.25 ns and below and at
17.00 ns and above. No read inside that range failed. The middle latency (the
lower one where four pass) reads 8.50 to 12.25 ns after the first DQS edge,
and the upper one of two reads at most 12.75 ns. Either keeps at least 4.0 ns
to both ends of the range.

The valid window of each word is taken on its eight storage latch outputs in
the second turn of the ring. At every phase each of the four words is valid
from 4.11 to 4.13 ns until 16.91 to 16.92 ns after its first DQS edge, a window
of 12.78 to 12.81 ns against the block's 12 ns budget. The same deck at tt
gives 4.02 to 16.81 ns (12.77 to 12.79 ns). On the 250 ps grid the reads start
to pass 0.12 to 0.37 ns after the stored word is valid, and stop within
0.17 ns of its overwrite.

The sweep took 82 runs and 8,170 CPU seconds (about 100 CPU seconds a run),
90 minutes with two runs at once. The fast corner, the slicer's own
clock-to-q and wire loads inside the FIFO were not part of it.
