Design review
=============

The plan was reviewed twice by reading, before any simulation. The table lists each case that
held, its severity, what was done, and the bench that covers it with its last figure. Figures are
from schematic simulations with the estimated wire loads. Unless a row names another run, they come
from one ``make check`` run on a clean clone of the sources at revision de77ff7. Corners are named
as in the specification's corner table.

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
     - read_access: the read of word 0 (holding 0) follows a read of word 2 (holding 1) with RA at the setup limit. No read error, RBL stays at 1.80 V (tt) and 1.62 V (ss_cold), t_access_ns 2.11 (tt) and 2.74 (ss_cold).
   * - R2
     - One enable for both decoders raises the write wordline in read-only cycles, so the parked zero-writing bitlines clear a word holding 1.
     - high
     - EN_R and EN_W are separate, and the write decoder is enabled only by a latched WE.
     - function: the read-back phase holds WE low with WA on word 15 (holding 0xF0F0). errors = 0 at tt.
   * - R3
     - Write bitlines or inputs move while the write wordline is still falling.
     - high
     - CLKD delays precharge, latch reopening and parking past the wordline turn-off. The write window is self-timed and WEN falls after it.
     - edges: write_margin_ns 0.62 (ff_hot) and 1.38 (ss_cold), read_margin_ns 1.32 (ff_hot) and 3.07 (ss_cold), rows edges_write and edges_read.
   * - R4
     - The output latch opens on every CLK low, so Q falls in a write-only cycle and a read of 0 is timed at the latch opening.
     - high
     - The output latch gate is REL and not CLK. Read access is timed on a read of 1 after Q held 0, and printed only when both reads are right.
     - function: Q holds 0xF0F0 through a write-only cycle (cycle 17, no wrong bit). read_access prints no t_access_ns after a read error.
   * - R5
     - A parked bitline pulls a node that floats while a one is held towards the wrong value at hot corners.
     - high
     - The single-driven nodes float only while a zero is held, where the parked lines match their levels. Hold takes each floating level from the node's own currents (C5).
     - hold: dc_dev_mv 70 (tt), 876 (ss_cold), 16 (ff_hot), 44 (sf_hot) and 19 (fs_hot). The row hold_dc stands in ``signoff/pending`` for ss_cold.
   * - R6
     - Floating nodes drift while the column takes writes of the other value.
     - high
     - The write drivers drive data only while WEN is high, and park otherwise. The traffic bench takes WEN, EQE and the write wordline enable from the control at 50 MHz, and WBL leaves the drawn cell clear of N2's contact, so a write of one no longer kicks N2 above VDD.
     - traffic: traffic_dev_mv 64.7 (ff_hot) and 28.5 (sf_hot) after 100 writes of the other value to word 1, two columns of 16 extracted cells (clean-clone ``make check`` of revision b7c37e9, with KLU; 64.7 and 28.1 without it on revision d2a68f5).
   * - R7
     - A strike on the node that gates a lone device leaves two nodes wrong, and gmin restores them in simulation.
     - high
     - First fixed by feeding N2 from STB, which the review of the first cut (C1) showed wrong. Now N1's pull-up is gated by STB and N2's pull-down by ST, so one strike leaves at most one floating node wrong, and the holders that a wrong floating node gates lose their fights (C2). Hold and strike benches use gmin of 1e-19 and 1e-21 and count the nodes left wrong.
     - strike: see C1 and C2.
   * - R8
     - Current pushed into a node with no p diffusion is no strike.
     - medium
     - Each node is struck through the junctions that can collect the charge. Every storage node of this cell has both diffusions, so all eight cases are struck, and the bench prints the case table.
     - strike: case table in the log of each run.
   * - R9
     - The whole-macro benches do not fit the CI time.
     - medium
     - Two-port streams, a separate supply bench, KLU and a 0.2 ns print step on the whole-macro benches.
     - See C6.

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
     - See C2 below.
     - strike: see C2.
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

Review of the first cut
-----------------------

The first cut (revision f270e5f) was read with its waveforms, and benches were rerun on copies at the
five corners and at crossings. The plan was then reviewed again (P rows). Figures in the last column
are from the schematic unless they say otherwise, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last figure
   * - C1
     - The strikes of the strike bench set no breakpoint and did not land. Struck properly, the cell flipped at every corner, and a device joined N2 to STB while a one was held.
     - critical
     - PWL strikes, the peak move of every struck node printed and a move under 0.3 V failing the run. Wiring and sizes from a search over all 64 wirings that meet the static conditions, then over sizes at the five corners (design notes).
     - strike: flips_50fc 0 at all five corners, every strike landed (peak moves printed per case). cell_strike on the extracted cell: 0 at all five corners.
   * - C2
     - A second strike flipped a cell that a first strike left with a wrong node.
     - high
     - Second strikes from every state left wrong 100 us after a first strike, counted in flips_50fc. The holders that a floating node gates lose by W/L ratios of 20 and 29, and MIM charge on ST and STB keeps a strike below half of VDD.
     - strike: second_flips_50fc 0 at all five corners. Nodes left wrong 100 us after a first strike: 2 (tt), 3 (ss_cold), 0 (ff_hot), 1 (sf_hot) and 1 (fs_hot); their recovery times are in the bitcell document.
   * - C3
     - A latch device was nfet_01v8_lvt.
     - high
     - Every latch device is nfet_01v8 or pfet_01v8. XA2 and XA3 stay lvt, for the reasons in the bitcell document.
     - cells/rcs_bitcell.spice, read at this revision.
   * - C4
     - At ff, 1.98 V, -40 C an operating point reached by gmin stepping lost the stored states, and read_access, leakage, strike and hold printed figures from them.
     - high
     - The strike and traffic benches write their cells and check every storage node before they measure. Hold forces the floating nodes and checks the driven ones, leakage checks all four nodes at its operating point, and the slice benches count lost states and print no figure with one.
     - read_access at ff, 1.98 V, -40 C (``signoff sim read_access --corner ff_hot --at temp=-40``, revision 3955bb8): lost_states 61 of 61 and no t_access_ns, so the row failed there instead of printing a figure. read_access now holds its cells with .ic through the operating point and checks them 9 ns later. At the same crossing it prints lost_states 0 and t_access_ns 2.008 (revision 0d61df6, listed under the crossings below).
   * - C5
     - The levels of the floating nodes at -40 C were set by gmin.
     - high
     - Hold takes each floating level from the node's own currents (a DC sweep of the forced node) and prints how far dividing gmin by 100 moves it (row hold_gmin). Hold, strike, traffic and leakage use gmin of 1e-19 or 1e-21.
     - hold: gmin_shift_mv at most 0.37 (ss_cold), row hold_gmin met at every corner.
   * - C6
     - make check took 2035 s on eight cores and 9,000 to 11,800 s of ngspice time.
     - high
     - make check sums the ngspice time of every run from its log and fails a log that states none. write_2ns and read_disturb solve with KLU and the control bench steps at 20 ps, with every figure unchanged at tt and ss_cold. reltol 2e-3 with a 1 ns step read 224 wrong bits in patterns at ss_cold, so the whole-macro benches keep their tolerances and step. function, patterns, read_access and control run with device bypass and read_disturb ends with its last measure window, with every figure unchanged at tt and ss_cold. traffic, read_access, edges and control solve with KLU: every delay of read_access, edges and control moves by at most 0.03 ps at tt and ss_cold, traffic at ff_hot prints the same figures to every digit, and traffic_dev_mv at sf_hot moves by 0.37 mV, within the 1.5 mV that runs at half the step spread over. patterns and function alone take about 6,600 s, so the budget is out of reach while the whole extracted macro runs at five corners (design notes, Run time).
     - make check of revision b7c37e9, with the drawn cell in every macro bench and KLU now also in traffic, read_access, edges and control: 3018 s of wall time on eight cores and 12,998 s of ngspice time over 348 runs (patterns 5,900 s, read_disturb 1,854 s, traffic 1,330 s with two columns of drawn cells, write_2ns 1,282 s, function 718 s, read_access with its planted fault 637 s). Revisions 3292bb3 and b162c08, whose decks take the same time points and iterations, took 15,224 s and 14,778 s, and 3553 s and 3372 s of wall time, while the machine was slower; b162c08 also counts the model bench's first column run. Revision 4a3aa74 took 14,275 s and 3565 s. Revision cfd6df3, run after a restart while the machine ran slower, took 20,522 s and 4821 s with the same figures and the same time points of patterns at tt. Revision a178a93, whose traffic bench had capacitor loads, took 12,314 s, and revision 4633376 12,558 s. Revision de77ff7, with the estimated loads, took 14,013 s. The budget is not met and stands in ``signoff/pending``.
   * - C7
     - Supply current was 239.3 uA at tt, 4 % under the limit, before the drawn cell.
     - medium
     - Park is restarted by the latch gate, so WEN no longer pulses after every write and the write bitlines swing once a write. With the drawn cell, each write driver that holds a one joins its two lines for one delay cell before it drives them and again before it parks them, so each line charges from the middle level. Attempts and the split by block are in the design notes.
     - supply: see Supply in Later findings.
   * - P1
     - A floating node whose access device was of the type of its lone latch device could not be written.
     - critical
     - N1 (floating low) has an n access device and N2 (floating high) a p access device. write_2ns judges all four storage nodes.
     - write_2ns: fails 0 in 30 of 30 mismatch samples at every corner (clean-clone ``make check`` of revision a178a93). At revision a73b0ff mismatch sample 9 at ss_cold was left unwritten; XN1 was widened to 1.25 um (design notes, A written zero at ss_cold).
   * - P2
     - Second-strike flips inside one figure hid which case failed.
     - high
     - The strike bench prints single_flips and second_flips apart, their sum as flips_50fc, and the recovery time of every wrong node.
     - strike: the case lines of each run log.
   * - P3
     - The model and read_access placed t_su differently, so a perfect model could read 24 % off.
     - high
     - The model bench times both sides from the same address instant, 1.0 ns (the datasheet's t_su) before CLK fall. The block-simulated setup only sets where the model gives X.
     - model: access_error_pct 8.14 at tt (clean-clone ``make check`` of revision a178a93; 8.65 on revision 07726c2, whose model bench drove the column and latch decks with ramps). Most of it is the bench's 0.17 ns of extra address lead from its input buffers; CLK fall to Q agrees within 2.6 %.
   * - P4
     - model_agreement cannot catch a fault that moves the model, because both sides come from the same patched netlist.
     - high
     - The circuit fault narrows the read wordline driver's pull-up from 4 to 0.42 um and is caught by read_access, a transistor row.
     - read_access at ss_cold 5.233 ns with the fault against 3.171 ns without (``signoff sim read_access --corner ss_cold`` on a patched copy); the [[fault]] entry names spec:read_access.
   * - P5
     - The CI budget was nearly spent before the new work.
     - high
     - See C6. The circuit fault is aimed at a short bench.
     - See C6.

Review of revision 8f8b9e9
--------------------------

The built macro was reviewed again at revision 8f8b9e9, with the drawn cell extracted into every
macro bench, together with the plan of its next steps (F rows). The rows below are the cases of that
review that concern the circuits, the strikes and the run time. Unless a row names another run, its
last figure is from the clean-clone ``make check`` of revision c59f120, extracted cell and schematic
blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last figure
   * - D1
     - The write driver was not cross-coupled, as the specification names it. The pair had been removed when the equalizer came in, and no document said so.
     - high
     - A cross-coupled p pair (XMPC1, XMPC2) pulls the high write bitline to VDD through the whole write, behind a header (XMPH1, XMPH2) gated by the driver's own NA and EQ. It is off while the driver is parked and while its equalizer joins the lines.
     - pair_drive: the header gates and the gate of the pair's on side stay at least 509 mV below VDD/2 while the write wordline is high (ss_cold, ff_hot). pair_equalizer: 0 ns of overlap. The figure can only fail at the end of a write, because the pair's header takes EQ itself.
   * - F1
     - A pair keyed on EQE would be off for most of the wordline pulse, and a header on WEN alone would be on while EQ joins the lines.
     - major
     - The header takes NA, so it is on only in a write of one, and EQ, so it waits for the driver's own equalizer to end. NA rises before EQB falls at the end of a write (0.113 ns at tt, 0.171 ns at ss_cold, 0.089 ns at ff_hot, periphery waveforms on revision 8321ae2).
     - pair_drive and pair_equalizer, as above.
   * - F4
     - The supply budget left 12.7 uA of headroom, and the pair was allowed 4 uA (about 10 fC per column per write).
     - major
     - The pair takes 6.3 fC per column per write of one at tt, about 2.5 uA (driver supply on copies of the edges deck, 386.2 fC with the pair and 379.9 fC without). The equalizer gate's stack went from 0.84 to 0.42 um. At ss_cold the pair makes the write 11 ps faster.
     - supply_current: see Supply in Later findings.
   * - F2
     - Three stack nodes of the parked driver floated between off devices, so they carried no junction, and with junctions the hold sweeps at -40 C stopped converging.
     - major
     - A minimum n device gated by the inverted data (XMTS, XMTE, XMTP) ties each of NS, NE1 and NP to VSS whenever the data device above it is off. Every device of the driver has its junctions.
     - hold: dc_dev_mv 70, 876, 13, 44 and 18 mV at the five corners, as before, with every operating point found directly. hold_dc stays out of reach at ss_cold (below).
   * - Settle
     - WEN and EN_W left from one edge, so the write wordline rose about 0.24 ns after WEN at tt while the write bitlines settled about 0.54 ns after it.
     - minor
     - EN_W waits for WEN delayed by one delay cell (eqe_late), so both lines are within 10 % of their rails when the wordline rises. The wordline is one delay cell shorter, 2.54 ns above 0.3 V at ff_hot.
     - edges_settle: settle_margin_ns 0.77 and 0.35 (ss_cold, ff_hot). write_2ns: no cell unwritten in 30 samples at any corner.
   * - D2
     - Both strike benches struck 20 ns after a write, with N1 and N2 at their rails, which a long idle never leaves them at.
     - high
     - Each strike bench finds the settled levels of a cell holding 0 by the hold bench's method and starts a third cell from them by .ic. Its four nodes are struck as cases 9 to 12, with second strikes. A retention bench idles a word holding 0 from its settled levels and a word holding 1 for 1 ms and reads both. The leakage bench starts from the settled levels.
     - strike_50fc and cell_strike_50fc: 0 flips at every corner, settled cases included. retention: 0 read errors at every corner, and none at the four -40 C crossings (design notes). Leakage holding 0 at tt: 0.0305 nA at 0 C and 30.2 nA at -40 C. At ss_cold the leakage bench prints no figure (``signoff/pending``, crossings).
   * - D3
     - A strike was taken as landed when it moved its node by 0.3 V, which a full 50 fC strike from the settled levels does not do at ff, 1.98 V, -40 C (0.26 V).
     - medium
     - A strike has landed when its source has delivered its charge within 1 %, integrated over the run's own time points. Every corner of a strike is also a breakpoint of a zero current source of its own.
     - strike and cell_strike: every strike delivered 49.96 to 50.00 fC or 99.91 to 99.98 fC (revision e8d4cca). least_move_50fc_v is printed as a figure.
   * - Fallback
     - The operating points of write_2ns, strike and read_disturb converged only by ngspice's transient fallback, so a node could float or be unsettled.
     - medium
     - write_2ns and read_disturb hold one column, the decoder rows that they use and idle cells, and reach their operating points directly (none of 30 samples at ss_cold fell back, against 2 and 5 before). Every held cell is checked on all four nodes before they measure. The strike benches take ``gminsteps=3 srcsteps=0`` and check all twelve stored nodes before every strike.
     - write_2ns and read_disturb: lost_states 0 in every sample. strike: the state line of every case.
   * - hold_dc
     - At ss_cold the floating N1 settles 0.55 V above VSS and N2 0.88 V below VDD.
     - medium
     - Not met. At -40 C the gate-induced drain leakage of XP3 outweighs the off current of XA2 by two orders and does not fall with temperature. Three sizings are recorded, and the row carries them as out of reach. Strikes and retention from these levels are judged directly.
     - hold_dc: 876 mV at ss_cold, printed as unmet and listed in ``signoff/pending``. strike_50fc and retention from the settled levels, as above.
   * - D7
     - .ci/run did not check the tools that make check needs, and make bist exited 0 when its bench failed.
     - medium
     - .ci/run checks every tool and path of make check, installs the Debian ones that are missing and names the rest. make bist exits 1 on a failure or an unknown output, and make check stops before signoff when a build step or a test fails.
     - .ci/run of the clean clone of revision c59f120. tests/test_bist.py runs the descending-upwards fault patch on a copy.
   * - D7, F5
     - make check took 3,046 to 4,821 s on eight cores and 12,735 to 20,522 s of ngspice time, so two cores would not finish within CI's 120 minutes.
     - medium
     - write_2ns, read_disturb and traffic hold idle cells (the drawn cell's access devices and wire) in place of whole columns and decoders. The planted wordline driver fault is caught by the decoder bench's row wordline_delay at every corner, in about 11 s a run. The job cap is taken from the memory of one whole-macro run (3.94 GB), and the bitcell's configuration runs beside the macro's on the cores left. The 30-minute aim is not met while patterns simulates 49 cycles of the whole macro at five corners.
     - make check of revision c59f120: 1873 s of wall time and 8,908 s of ngspice time over 361 runs, on eight cores. On two cores (``taskset -c 0,1``, revision b9385ac): 4685 s and 9,178 s. The ledger is in the design notes (Run time).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last figure
   * - Supply
     - The supply bench held D, WA and RA and took plain kit netlists. With them moving and kit cells extracted it drew 321.1 uA.
     - high
     - Out of reach after three attempts (design notes).
     - supply_current, in ``signoff/pending``.
   * - Hold
     - With kit cells from their layouts and wire on the latch gate, a falling D 0.51 ns after CLK fall is still taken at ss_cold, past the rated 0.3 ns.
     - low
     - Rated 0.6 ns in datasheet, model and flow.
     - input_hold.
   * - Documents
     - The supply row named no pattern, no document named Q's load, t_qh was read as Q valid in a read of 0, and read_disturb's condition was left open.
     - low
     - Each stated in the datasheet, model and README.
     - text only.

Crossings
---------

The bitcell benches were run once outside CI at the crossings that the specification's ranges allow,
with ``signoff sim scripts/crossings.toml hold leakage strike write_2ns read_disturb --corner ...
--samples 0`` (schematic, revision 71f9d7e for strike, write_2ns and read_disturb, and revision cb92c1c
for hold and leakage). ``scripts/crossings.toml`` adds the seven corners to the macro's configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - strike flips at 50 fC (100 fC)
     - write_2ns fails, write time (ns)
     - read_disturb (mV)
     - floating N1, N2 off their rails (mV)
     - leakage holding 0 (nA)
   * - ss, 1.62 V, 125 C
     - 0 (8)
     - 0, 0.97
     - 0.6
     - 13, 2
     - 0.13
   * - ff, 1.62 V, 125 C
     - 0 (8)
     - 0, 0.44
     - 29.8
     - 2, 0
     - 0.23
   * - ff, 1.98 V, -40 C
     - 0 (8)
     - 0, 0.44
     - 1.4
     - 541, 0
     - no figure, N1 off its rail at the operating point
   * - sf, 1.62 V, -40 C
     - 0 (4)
     - 0, 1.20
     - 0.7
     - 240, 1057
     - no figure, N1 off its rail at the operating point
   * - fs, 1.62 V, -40 C
     - 0 (8)
     - 0, 0.71
     - 0.9
     - 557, 0
     - no figure, N1 off its rail at the operating point
   * - ss, 1.62 V, -40 C, low RC
     - 0 (9)
     - 0, 1.06
     - 0.8
     - 549, 56
     - no figure, N1 off its rail at the operating point
   * - ff, 1.98 V, 125 C, high RC
     - 0 (8)
     - 0, 0.37
     - 44.9
     - 2, 0
     - 0.25

No crossing flips the cell at 50 fC or leaves it unwritten. At -40 C the floating levels miss the project
row hold_dc. N1 is lifted by the gate-induced drain leakage of XP3. At sf, 1.62 V, -40 C, N2 is pulled
down by the off current of XN3, 0.53 fA against 0.007 fA from XA4 with N2 0.2 V below VDD (a direct
operating point of the search's level deck, on a copy). These stand in
``signoff/pending`` under crossings. The decoder, periphery and control benches were not part of these
runs. They were run later, with the decoder and periphery loaded by the drawn cell, and the next section
lists them.

Crossings of the decoder, periphery and control
-----------------------------------------------

The decoder, periphery and control benches, the shortest bench of each block, were run once outside CI
at the seven crossings with ``signoff sim scripts/crossings.toml decoder --corner ss_hot_low,...`` (and
likewise periphery and control) at revision 0d61df6. read_access was run at the same crossings. The
blocks are schematics, and the cells that load the decoder, the periphery and the read access path are
the drawn cell, extracted with its capacitance.

No row of the specification judges the decoder and periphery figures, so their runs pass when the block
works: every stored state held (lost_states 0), every figure printed, the read of zero above the sense
trip, and the write bitlines parked. The control passes with enable_errors 0 and the row clock_stop met,
and read_access with its row. Every run passed, so no crossing became a row or a listed miss. ss with
low RC gave the figures of ss_cold within 0.1 % for the decoder, the periphery and read_access.

.. list-table:: Decoder at the crossings
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 125 C
     - ff, 1.62 V, 125 C
     - ff, 1.98 V, -40 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ss, 1.62 V, -40 C, low RC
     - ff, 1.98 V, 125 C, high RC
   * - lost_states
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - t_en_wl_ns
     - 0.335
     - 0.254
     - 0.172
     - 0.339
     - 0.289
     - 0.374
     - 0.187
   * - t_wl_off_ns
     - 0.453
     - 0.341
     - 0.248
     - 0.379
     - 0.366
     - 0.429
     - 0.281
   * - t_wl_wlb_skew_ps
     - 7.8
     - 8.7
     - 8.2
     - 54.6
     - 6.8
     - 38.0
     - 6.9
   * - t_skew_fall_ps
     - 14.1
     - 15.9
     - 6.3
     - 22.7
     - 0.6
     - 20.8
     - 16.6
   * - v_unsel_max_mv
     - 0.93
     - 1.53
     - 0.57
     - 0.30
     - 0.60
     - 0.45
     - 3.02
   * - result
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

.. list-table:: Periphery at the crossings
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 125 C
     - ff, 1.62 V, 125 C
     - ff, 1.98 V, -40 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ss, 1.62 V, -40 C, low RC
     - ff, 1.98 V, 125 C, high RC
   * - lost_states
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vtrip
     - 0.973
     - 1.055
     - 1.074
     - 0.719
     - 0.862
     - 0.775
     - 1.327
   * - t_pre_ns
     - 1.162
     - 0.896
     - 0.797
     - 1.349
     - 0.988
     - 1.327
     - 0.766
   * - t_read1_ns
     - 1.058
     - 0.580
     - 0.435
     - 0.790
     - 0.887
     - 1.132
     - 0.433
   * - rbl_margin0_mv
     - 563.8
     - 484.1
     - 752.9
     - 719.8
     - 633.6
     - 679.5
     - 563.0
   * - t_write_ns
     - 0.694
     - 0.525
     - 0.407
     - 0.727
     - 0.583
     - 0.764
     - 0.418
   * - wbl_park_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - result
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

.. list-table:: Control at the crossings
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 125 C
     - ff, 1.62 V, 125 C
     - ff, 1.98 V, -40 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ss, 1.62 V, -40 C, low RC
     - ff, 1.98 V, 125 C, high RC
   * - t_clkd_ns
     - 2.888
     - 2.125
     - 1.362
     - 3.134
     - 2.400
     - 3.290
     - 1.490
   * - t_wp_ns
     - 5.954
     - 4.262
     - 2.690
     - 5.969
     - 4.675
     - 6.405
     - 3.092
   * - t_wen_after_wp_ns
     - 1.639
     - 1.230
     - 0.778
     - 1.620
     - 1.340
     - 1.776
     - 0.904
   * - t_pchb_after_clkd_ns
     - 0.304
     - 0.219
     - 0.144
     - 0.266
     - 0.250
     - 0.315
     - 0.163
   * - t_recover_ns
     - 4.903
     - 3.606
     - 2.311
     - 5.278
     - 4.074
     - 5.568
     - 2.540
   * - t_en_r_ns
     - 0.291
     - 0.218
     - 0.164
     - 0.313
     - 0.229
     - 0.326
     - 0.176
   * - t_olg_ns
     - 0.272
     - 0.202
     - 0.150
     - 0.289
     - 0.216
     - 0.306
     - 0.162
   * - t_pchb_off_ns
     - 0.287
     - 0.216
     - 0.163
     - 0.327
     - 0.236
     - 0.342
     - 0.171
   * - t_en_w_ns
     - 0.479
     - 0.335
     - 0.247
     - 0.480
     - 0.368
     - 0.511
     - 0.265
   * - t_wen_ns
     - 0.415
     - 0.304
     - 0.218
     - 0.436
     - 0.329
     - 0.464
     - 0.237
   * - t_pchb_after_enr_ns
     - 2.990
     - 2.192
     - 1.406
     - 3.218
     - 2.480
     - 3.390
     - 1.535
   * - t_pchb_after_olg_ns
     - 2.997
     - 2.199
     - 1.409
     - 3.223
     - 2.485
     - 3.395
     - 1.541
   * - t_pchb_rise_edge_ns
     - 0.187
     - 0.150
     - 0.123
     - 0.249
     - 0.153
     - 0.237
     - 0.123
   * - t_pchb_fall_edge_ns
     - 0.109
     - 0.082
     - 0.056
     - 0.079
     - 0.082
     - 0.092
     - 0.070
   * - t_wen_rise_edge_ns
     - 0.290
     - 0.230
     - 0.186
     - 0.375
     - 0.233
     - 0.357
     - 0.188
   * - t_wen_fall_edge_ns
     - 0.147
     - 0.107
     - 0.073
     - 0.101
     - 0.108
     - 0.118
     - 0.091
   * - wen_low_when_stopped
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - enable_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - t_dq_ns
     - 0.366
     - 0.238
     - 0.173
     - 0.429
     - 0.269
     - 0.430
     - 0.178
   * - t_su_ns
     - -0.033
     - 0.022
     - 0.005
     - 0.070
     - -0.043
     - 0.000
     - 0.005
   * - t_hold_ns
     - 0.215
     - 0.154
     - 0.110
     - 0.217
     - 0.160
     - 0.219
     - 0.163
   * - result
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

.. list-table:: read_access at the crossings
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 125 C
     - ff, 1.62 V, 125 C
     - ff, 1.98 V, -40 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ss, 1.62 V, -40 C, low RC
     - ff, 1.98 V, 125 C, high RC
   * - lost_states
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - read_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rbl_low0_v
     - 1.620
     - 1.619
     - 1.980
     - 1.620
     - 1.620
     - 1.618
     - 1.980
   * - t_access_ns
     - 3.018
     - 2.322
     - 2.008
     - 2.854
     - 2.684
     - 3.171
     - 2.035
   * - result
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass