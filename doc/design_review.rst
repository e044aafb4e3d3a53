Design review
=============

The plan was reviewed twice by reading, before any simulation. The table lists each case that
held, its severity, what was done, and the bench that covers it with its last figure. Figures are
from schematic simulations with the estimated wire loads, made by one ``make check`` run on a
clean clone of the sources at revision c651bd3, whose circuits and benches this revision keeps;
corners are named as in the specification's corner table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last figure
   * - R1
     - The read address changes while the read decoder is enabled, so the old word's read wordline fires and a read of 0 returns 1.
     - high
     - Inputs pass latches that close at CLK fall, with a setup time. Read access is timed from an address arriving exactly 1 ns before CLK fall.
     - read_access: the read of word 0 (holding 0) follows a read of word 2 (holding 1) with RA at the setup limit. No read error, RBL stays at 1.80 V (tt) and 1.62 V (ss_cold), t_access_ns 2.11 (tt) and 2.73 (ss_cold).
   * - R2
     - One enable for both decoders raises the write wordline in read-only cycles, so the parked zero-writing bitlines clear a word holding 1.
     - high
     - EN_R and EN_W are separate, and the write decoder is enabled only by a latched WE.
     - function: the read-back phase holds WE low with WA on word 15 (holding 0xF0F0). errors = 0 at tt.
   * - R3
     - Write bitlines or inputs move while the write wordline is still falling.
     - high
     - CLKD delays precharge, latch reopening and parking past the wordline turn-off. The write window is self-timed and WEN falls after it.
     - edges: write_margin_ns 0.67 (ff_hot) and 1.54 (ss_cold), read_margin_ns 1.32 (ff_hot) and 3.03 (ss_cold), rows edges_write and edges_read.
   * - R4
     - The output latch opens on every CLK low, so Q falls in a write-only cycle and a read of 0 is timed at the latch opening.
     - high
     - The output latch gate is REL and not CLK. Read access is timed on a read of 1 after Q held 0, and printed only when both reads are right.
     - function: Q holds 0xF0F0 through a write-only cycle (cycle 17, no wrong bit). read_access prints no t_access_ns after a read error.
   * - R5
     - A parked bitline pulls a node that floats while a one is held towards the wrong value at hot corners.
     - high
     - The single-driven nodes float only while a zero is held, where the parked lines match their levels. Hold is judged at a DC operating point.
     - hold: dc_dev_mv 3.4 (ff_hot), 27.6 (sf_hot), 136 (tt), 287 (fs_hot) and 807 (ss_cold). The row hold_dc is open.
   * - R6
     - Floating nodes drift while the column takes writes of the other value.
     - high
     - The write drivers drive data only while WEN is high, and park otherwise.
     - hold: traffic_dev_mv 46 (ff_hot) and 50 (sf_hot) after 100 writes of the other value.
   * - R7
     - A strike on the node that gates a lone device leaves two nodes wrong, and gmin restores them in simulation.
     - high
     - The lone device of N2 is fed from STB, so a strike on ST joins two high nodes. Hold and strike benches use gmin of 1e-15 and count stuck nodes.
     - strike: flips_50fc 0 at all five corners. stuck_nodes_50fc 2 (tt), 2 (ss_cold), 0 (ff_hot), 1 (sf_hot) and 1 (fs_hot), from strikes on N1 (left high) and on N2 (left low) while a zero is held.
   * - R8
     - Current pushed into a node with no p diffusion is no strike.
     - medium
     - Each node is struck through the junctions that can collect the charge. Every storage node of this cell has both diffusions, so all eight cases are struck, and the bench prints the case table.
     - strike: case table in the log of each run.
   * - R9
     - The whole-macro benches do not fit the CI time.
     - medium
     - Two-port streams, a separate supply bench, KLU and a 0.2 ns print step on the whole-macro benches.
     - In a clean-clone make check of revision a13a6b9 on eight cores with five jobs: function 639 s at tt, patterns 743 to 867 s per corner, control 195 to 239 s per corner, 2035 s in all.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last figure
   * - 1
     - An access device of the same type as the lone latch device cannot hold a floating node at its rail, nor write it.
     - high
     - N1, which floats low, has an lvt n access device to WBL. N2, which floats high, has a p access device to WBLB and its lone device is fed from STB.
     - hold: N1 at 3.4 mV (ff_hot) and 27.6 mV (sf_hot) from VSS at the DC operating point. write_2ns at ss_cold: fails 0 in 30 of 30 mismatch samples.
   * - 2
     - The strike was judged at 20 ns, but a flip driven by leakage takes microseconds.
     - high
     - The strike runs to 100 us with a growing time step, and the bit is judged at 21 ns and at 100 us.
     - strike: flips_50fc and stuck_nodes_50fc at 100 us.
   * - 3
     - A node left wrong by one strike lets a second strike flip the bit.
     - high
     - None yet. While a zero is held, a strike on N1 leaves N1 high at tt, ss_cold and fs_hot, and a strike on N2 leaves N2 low at tt, ss_cold and sf_hot.
     - Listed in signoff/pending (strike/second_strike).
   * - 4
     - A clock stopped low after a write leaves the write bitlines unparked.
     - high
     - The write window is self-timed from CLK fall, and WEN falls after it, whatever CLK does.
     - control: wen_low_when_stopped = 1 at all five corners (row clock_stop).
   * - 5
     - The patterns bench never reads the array back after it is fully written.
     - high
     - All 16 words are written, then each word is read while the inverse is written to the word before it, then all 16 words are read (49 cycles).
     - patterns: errors 0 at all five corners.
   * - 6
     - The supply bench names no data, and zeros leave the bitlines still.
     - medium
     - Writes and reads in the measured cycles use all-ones data, so every RBL, WBL and WBLB swings.
     - supply: 239.3 uA at tt.
