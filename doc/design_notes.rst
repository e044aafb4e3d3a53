Design notes
============

Each entry records a design failure met while building the macro, its cause and its fix. Figures
come from schematic simulations (ngspice, sky130 combined models), named by bench and corner.
Figures of a block as built name their run. Figures of earlier sizings come from development runs
of the same benches, which were not kept.

Bitcell wiring
--------------

First cut
~~~~~~~~~

Six latch devices on four nodes leave two nodes with one device each. The first cut tried four
hand-picked wirings and kept one that fed N2 from STB through an lvt device gated by ST. Its strike
bench used EXP current sources, which set no breakpoint, and ``tran 1n 100u 0 5u`` put one time point
in the nanosecond after each strike, so a 50 fC strike on ST moved it by 6 mV and the bench printed no
flip. With breakpoints at the strikes, single 50 fC strikes flipped that cell at every corner (1 at tt
and ss_cold and sf_hot, 2 at ff_hot and fs_hot). While a one was held, the device from N2 to STB
conducted, so a strike on STB raised N2 too. Fix: every strike is a PWL current, every strike bench
prints the peak move of the struck node and fails a strike that moved it by less than 0.3 V, no device
joins ST to N1 or STB to N2 in either state, and the wiring and sizes come from the search below.

Search over wirings
~~~~~~~~~~~~~~~~~~~

``scripts/search_bitcell.py --stage wirings --second --gmin 1e-21`` enumerates every wiring in which
ST and STB have a pull-up and a pull-down, N1 a pull-up and N2 a pull-down, each gated by any other
storage node and fed from its rail or from any other storage node. A wiring is kept when ST and STB are
driven from a rail in both states, N1 and N2 are driven while a one is held and float only at the level
that their parked line holds (N1 low, N2 high), and no conducting device joins a same-level pair or two
nodes at different levels. Of 2,985,984 wirings, 64 are kept, all with rail-fed devices. Each was
written, then struck at tt with the eight 50 fC cases, and from every state left with a wrong node
struck again on each other node, with the first sizes of the cell (run of the script at this revision,
table in ``build/search``, not committed). Two wirings had no single-strike flip:

.. list-table::
   :header-rows: 1

   * - Wiring (gates of the ST pull-up, ST pull-down, STB pull-up, STB pull-down, N1 pull-up, N2 pull-down)
     - Single flips
     - Second flips
     - Nodes left wrong
   * - N2, STB, ST, N1, STB, ST
     - 0
     - 6
     - 6
   * - STB, N2, N1, ST, N2, N1
     - 0
     - 4
     - 4

Every other wiring flipped on 1 to 4 single strikes. In the second wiring a strike that leaves N2 low
turns on the pull-up of N1, which then stays high too, so one strike leaves two floating nodes wrong.
Only the first wiring gates each lone device by a driven node of the other pair (N1's pull-up by STB,
N2's pull-down by ST), so one strike leaves at most one floating node wrong. It was sized further.

Sizing
~~~~~~

``scripts/search_bitcell.py --stage attempts --gmin 1e-21`` runs the three recorded sizings at the
five corners: strikes at 50 fC with second strikes, a 2 ns write of one and of zero judged on all four
nodes, and the floating levels from each node's own currents. The floating nodes' devices were fixed
first (XA2 1.0/0.15 lvt, XA4 0.42/0.15, XP3 0.42/2, XN3 0.42/4), because with XA4 at 0.25 um and XN3 at
0.5 um, N2 settled 1.6 V below VDD at sf_hot and 1.2 V below it at tt.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Flips at tt, ss_cold, ff_hot, sf_hot, fs_hot
     - Writes
   * - first sizes, n access on ST, p access on STB, no capacitor
     - 3, 8, 2, 0, 2
     - all written
   * - strong holders (XP2 1.0/0.15, XN1 1.0/0.15), 40 fF MIM on ST and STB
     - 0, 0, 0, 0, 0
     - a one is not written at ss_cold
   * - strong holders, 32 fF and 43 fF MIM, p access on ST, n access on STB (the cell as built, before XN1 was widened to 1.25 um)
     - 0, 0, 0, 0, 0
     - all written

The first sizing flips on second strikes. With N1 left high, XN2 beat XP2 and STB fell, so a second
strike on ST stayed high. Where the sizes let XP2 win that fight, a strike on ST while a one is held
let XP2 lift STB before XP1 could restore ST. Both cases are decided by how far a strike moves ST or
STB, so MIM capacitors were added. A random search over the holders' sizes with capacitors up to 30 fF
(``--stage sizes``, seed 2, stopped after 30 candidates at all five corners) found no sizing without a
flip; the best flipped 4 times, 3 of them at ss_cold. With 40 fF on each node, no strike flips the cell, but with an n
access device on ST and a p device on STB a written one arrived at ss_cold only 0.76 V high on ST and
0.94 V low on STB, and the strong holders restored the zero. Writing ST through a p device and STB
through an n device delivers a written one at full level. The written zero then arrives only to within
a threshold, and ST resolved so slowly at ss_cold that XN3 drained the floating N2 before ST fell, until
XA3 was widened to 2 um.

In the clean-clone ``make check`` of revision cb92c1c, read_disturb read 100.6 mV at fs_hot in mismatch
sample 28, above its 100 mV limit (ff_hot worst 77.3 mV). The floating N2 of the cell holding 0 fell
to 1.88 V while word 1 of its column was written with a one, because WBLB was driven low and the
0.15 um XA4 leaked N2 towards it. With XA4 at 0.18 um the worst of 30 samples was 15.8 mV at fs_hot and
ff_hot (``signoff sim read_disturb --corner fs_hot,ff_hot --samples 30`` on a copy). The level deck
then puts N2 877 mV below VDD at ss_cold and 44 mV below it at sf_hot, against 56 mV and 15 mV at
0.15 um, so hold_dc misses by more at ss_cold, where it was already missed through N1.

While sizing, the search first wrote its PWL times with six digits, so the points of a second strike
at 100.03 us coincided and ngspice dropped the strike. The search then reported no second flip, and the
strike bench, which checks the peak of every struck node, found 8 at tt. The times are now written with
twelve digits.

A written zero at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone ``make check`` of revision a73b0ff, write_2ns at ss_cold left the cell of mismatch
sample 9 unwritten. 47 ns after its write of zero, 15 ns after the wordline closed, ST was 0.86 V and
rising and STB was 0.84 V. write_2ns had passed at every corner in the clean-clone run of revision
4633376, before revision b23b80e moved the WBL and N2 contacts of the drawn cell. The waveform of the
CI deck, rerun in plain ngspice, shows the cause. At the end of the 2 ns pulse ST was 1.02 V, STB
0.84 V (a threshold below VDD) and N2 1.55 V. XN1, whose gate is STB, pulled ST down slowly, while
XN3, gated by ST, drained N2 to 0.9 V within 2 ns and turned XP1 on, which lifted ST back from 0.74 V.
In the other 29 samples ST crossed half of VDD 1.8 to 4.3 ns after the wordline rose (median 2.77 ns),
so most writes of zero at ss_cold were decided by this race after the pulse had ended.

The knobs were tried on copies of the 30 ss_cold decks of that run, with the sizes of the extracted
cell edited. The figure is the slowest crossing of ST through half of VDD after the wordline rose.

.. list-table::
   :header-rows: 1

   * - Change
     - Slowest crossing (ns)
     - Cells unwritten
   * - none
     - 5.58
     - 1
   * - XN3 6 um long
     - 6.21
     - 0, but ST still 0.60 V at 47 ns in sample 9
   * - XP1 1.5 um long
     - 5.55
     - 0
   * - XA1 2 um wide
     - 4.76
     - 0
   * - XN1 1.25 um wide
     - 3.58
     - 0
   * - XN1 1.5 um wide
     - 2.77
     - 0

The longer XN3 adds its gate capacitance to ST and slows every write. XA1 cannot be widened without
raising the cell, because its gate contact and WWLB run just below the n-well tap. With XN1 at 1.5 um,
drawn and extracted, a 50 fC strike on ST holding zero moved ST by 0.28 V at tt (cell_strike), below
the 0.3 V by which the strike benches judge that a strike landed.

Fix: XN1 is 1.25 um wide in the schematic and the layout. With the extracted cell,
``signoff sim write_2ns --corner ss_cold`` writes every cell of the 30 samples, the slowest crossing
is 3.26 ns and the median 2.10 ns, and the other four corners write every cell of their 30 samples. A
second draw of 60 samples (``--samples 60 --seed 2``) gave a median of 3.01 ns and a slowest crossing
of 5.50 ns with the old cell, and 2.11 ns and 3.23 ns with the new one, every cell written in both.
strike at the five corners still prints no flip at 50 fC, nodes left wrong 2, 3, 0, 1 and 1, and
100 fC flips 8, 4, 8, 8 and 8. The smallest move of a struck node is 0.33 V (ST holding zero, tt).
hold prints dc_dev_mv 70, 876, 13, 44 and 18 and leakage leak_hold0 0.235 nA at ff_hot. These runs
were made on the tree of revision 9be2256.
The clean-clone ``make check`` of revision a178a93 then left no cell unwritten in the 30 samples of
any corner and printed the same strike figures.

Floating N1 at -40 C
~~~~~~~~~~~~~~~~~~~~

At ss_cold N1 settles 0.55 V above VSS. With N1 forced to 0.2 V, the gate-induced drain leakage of
XP3, whose gate is at VDD, is 25 fA at ss_cold and 0.31 pA at ff, 1.98 V, -40 C, while XA2 pulls 0.14 fA
and 9 fA (ngspice's igidl and id of the two devices in a direct operating point of the level deck, on a
copy). Widening XA2 to 1.5 um moved the level to 0.51 V. The level stays below the threshold of XN2 and
no strike flips the cell at ss_cold, but hold_dc is not met there.

Strikes and retention from the settled levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both strike benches struck 20 ns after a write, with N1 and N2 of the written cells still at their
rails. A word held through a long idle has them where their own leakages settle them, 0.549 V and
0.743 V at ss_cold. Each strike bench now holds a third cell holding 0 (``xsettled``, word 1 of
column 0 in strike, a cell on idle kit-buffer lines in cell_strike). It is never written, and .ic
starts its N1 and N2 at the levels that the bench finds for itself. Its four nodes are cases 9 to 12,
with second strikes from every state that they leave wrong, and they count in flips_50fc,
stuck_nodes_50fc and the 100 fC figures. A node of this cell is wrong when it lies more than a tenth of
VDD from its settled level towards the other rail, and its recovery time is measured to that level.

The levels are found by the hold bench's method. A separate cell (``xlevel``) on its own supply, with
its lines held at the parked levels by kit buffers, has N1 forced with N2 at VDD, then N2 forced with
N1 at VSS. The forced node is stepped away from its rail by 0.1 V until the current that the cell
drives into it turns back, that step is halved four times, and the level is interpolated between its
ends. The levels go into the .ic parameters by alterparam and a reset, which also restores VDD.
The level cell and the search are one file, ``benches/level_search.spice``, which the strike,
cell_strike, retention and leakage benches include ahead of their own control block.
VDD of the bench is off during the search, because in the kit's HSPICE mode every point is a whole
operating point, and at -40 C the strike deck reaches one only through ngspice's transient op. In
that solution the current into N1 forced to 0 V was -0.28 nA at ss_cold, against +0.15 pA for the
level cell alone (plain ngspice on copies of the strike deck of a working copy of revision 8f8b9e9,
with the kit's HSPICE mode). With VDD off, each point converges by gmin stepping in about 0.3 s and
the currents are within 0.5 % of those of the level cell alone. A .if block that left the bench out
of the search is not usable, because any .if makes ngspice evaluate every model card of the kit, and
some unused capacitor and resistor models use parameters that no corner file sets.

.. list-table:: Settled levels holding 0 from the strike bench's search and from the hold bench (N2 as VDD minus n2_drop_mv), ``signoff sim`` at revision e8d4cca, extracted cell
   :header-rows: 1

   * - Corner
     - N1, strike (V)
     - N1, hold (V)
     - N2, strike (V)
     - N2, hold (V)
   * - tt
     - 0.0699
     - 0.0698
     - 1.7958
     - 1.7956
   * - ss_cold
     - 0.5492
     - 0.5490
     - 0.7431
     - 0.7436
   * - ff_hot
     - 0.0021
     - 0.0026
     - 1.9792
     - 1.9788
   * - sf_hot
     - 0.0016
     - 0.0017
     - 1.5761
     - 1.5757
   * - fs_hot
     - 0.0176
     - 0.0178
     - 1.9798
     - 1.9797

The fixed 0.3 V landing rule is replaced by the delivered charge. Each strike source's current is
saved, integrated over the strike by the trapezoids of the run's own time points, and a run whose
charge is more than 1 % from its nominal fails. The new rule found a fault at once. With the 10 ms
maximum step of the first runs, case 1 at tt delivered 50.72 fC. A PWL source sets its next corner
as a breakpoint only once a time point stands on the last one, and a time point within about 1e-10
of the maximum step of a corner (1 ps here) is taken as standing on it. With a 5 ms maximum step
every corner of a test source was hit, and with 6 ms the corner 0.6 ps after a time point was lost,
and every later one with it (plain ngspice, one PWL current source into an RC). The strikes were
therefore sampled at doubling steps after their first corner. Every corner of both strikes is now also the first point
of a zero current source of its own (``Ipace_*``), which sets it as a breakpoint in every run. The
second strikes then delivered 50.65 fC until wrdata wrote its times with 12 digits in place of 8,
which had rounded them to 10 ps at 100 us. In the runs below every strike delivered 49.96 to
50.00 fC or 99.91 to 99.98 fC. The smallest peak move of a struck node at each charge is printed
as least_move_50fc_v and least_move_100fc_v. From the settled levels at ff, 1.98 V, -40 C, ST holding
0 moves by only 0.26 V under a full 50 fC, and the run passes.

Each case switches its strike on by the source's multiplier (``alter @istrike9[m] = 50``) in place of
alterparam and reset, which re-parsed the whole deck in 1.4 s a run at tt (plain ngspice profile of a
working copy of revision 8f8b9e9). Second strikes run at 50 fC only, which strike_50fc and
cell_strike_50fc count. The row strike_100fc is about a single strike, so flips_100fc is now the
count of single flips (2 at tt in place of 8, where 6 were second strikes on cells that the first
strike had already flipped), and no second strike follows a first strike that flipped the cell. The
second runs take a 10 us maximum step in place of 2 us, and printed the same peak moves and flips at
tt (working copies of revision 8f8b9e9).

At -40 C the operating point of every strike run is found only by ngspice's transient op. Source
stepping before it loses the .ic levels (the settled N1 at 0.430 V in place of 0.549 V at ss_cold),
and full gmin stepping fails there after about ten seconds a run, so the strike runs take
``gminsteps=3 srcsteps=0``. With ``gminsteps=0`` as well the transient op failed in every run at ff,
1.98 V, -40 C (working copy of revision 8f8b9e9). Every case prints, before its strike, how far the nodes held at a rail are from it
and where the settled N1 and N2 stand, and a run fails when a rail node is more than a tenth of
VDD off or a settled node more than 10 mV off its level. A second strike also checks that the other
cells are at rest and that the struck cell stands where the first run left it.

.. list-table:: Strike benches from revision e8d4cca (``signoff sim signoff/rcs_sram16x16.toml strike`` and ``signoff sim signoff/rcs_bitcell.toml cell_strike``, extracted cell, other blocks schematic; both benches print the same figures)
   :header-rows: 1

   * - Corner
     - Flips at 50 fC, first and second strike
     - Nodes left wrong at 50 fC
     - Settled cases left wrong at 50 fC
     - Least move at 50 fC (V)
     - Flips at 100 fC
   * - tt
     - 0, 0
     - 4
     - N1 (case 10), N2 (case 12)
     - 0.329
     - 2
   * - ss_cold
     - 0, 0
     - 6
     - N1 and STB (case 10), N2 (case 12)
     - 0.334
     - 1
   * - ff_hot
     - 0, 0
     - 0
     - none
     - 0.345
     - 2
   * - sf_hot
     - 0, 0
     - 2
     - N2 (case 12)
     - 0.368
     - 2
   * - fs_hot
     - 0, 0
     - 2
     - N1 (case 10)
     - 0.391
     - 2

At ss_cold a strike that lifts the settled N1 to 2.99 V turns XN2 on against XP2, and STB is still
0.20 V below VDD 100 us later. It is back within a tenth of VDD after 0.144 s, while N1 is still at
1.68 V after 1 s. No second strike from that state flips the cell. The strike bench was also run at
the -40 C crossings (``signoff sim scripts/crossings.toml strike``, revision e8d4cca). It found no
flip at 50 fC at ff, 1.98 V (least move 0.259 V), sf, 1.62 V (0.292 V), fs, 1.62 V (0.371 V) or ss
with low RC (0.383 V).

.. list-table:: ngspice elapsed time (s), shared machine, before (revision 8f8b9e9) and after (revision e8d4cca)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
     - Sum
   * - strike, before
     - 42.5
     - 161.2
     - 29.0
     - 38.1
     - 39.7
     - 310.5
   * - strike, after
     - 47.2
     - 84.3
     - 34.0
     - 40.4
     - 41.5
     - 247.4
   * - cell_strike, before
     - 9.2
     - 8.2
     - 5.6
     - 8.4
     - 7.1
     - 38.5
   * - cell_strike, after
     - 12.3
     - 15.9
     - 8.7
     - 10.1
     - 10.4
     - 57.4
   * - retention, new
     - 2.3
     - 3.6
     - 2.1
     - 2.0
     - 2.5
     - 12.5
   * - leakage, before
     - 1.7
     - not run
     - 1.4
     - not run
     - not run
     -
   * - leakage, after
     - 0.8
     - 2.4
     - 0.7
     - 0.8
     - 0.9
     -

The tt runs of strike and cell_strike before and after were made side by side. strike at tt took
15,246 time points over 36 runs after, against 12,445 over 34 runs before. The ss_cold run is faster,
because its runs no longer reset the deck or spend seconds in gmin and source stepping that fails.

The retention bench (``benches/retention.sp``) holds one column of drawn cells with its own write
driver parked, precharge, sense and an output latch on SO. Word 0 holds 0 and starts by .ic from the
levels that the bench finds as the strike benches do, word 1 and the other fourteen words hold 1.
After 1 ms of idle, with the step left to grow, word 0 and then word 1 are read through the read
port. The bench prints read_errors (a read of SO at VDD/2 at the end of each read wordline pulse, and
SO back low after the precharge between them), and the four nodes of both words at the end of the
idle. Its project row retention (at most 0 read errors) holds at every corner. It uses Gear
integration, because the trapezoidal rule rang on SO by 0.3 V from point to point once the step had
grown.

.. list-table:: Retention (``signoff sim signoff/rcs_sram16x16.toml retention`` at the corners, ``signoff sim scripts/crossings.toml retention`` at the crossings, revision e8d4cca, extracted cell)
   :header-rows: 1

   * - Corner
     - Read errors
     - Word 0 N1 after 1 ms (V)
     - Word 0 N2 after 1 ms (V)
     - Word 1 STB after 1 ms (mV)
   * - tt
     - 0
     - 0.070
     - 1.796
     - 0.0
   * - ss_cold
     - 0
     - 0.549
     - 0.743
     - 0.0
   * - ff_hot
     - 0
     - 0.004
     - 1.979
     - 0.4
   * - sf_hot
     - 0
     - 0.002
     - 1.576
     - 0.1
   * - fs_hot
     - 0
     - 0.018
     - 1.980
     - 0.0
   * - ff, 1.98 V, -40 C
     - 0
     - 0.541
     - 1.970
     - 0.0
   * - sf, 1.62 V, -40 C
     - 0
     - 0.240
     - 0.608
     - 0.0
   * - fs, 1.62 V, -40 C
     - 0
     - 0.557
     - 1.620
     - 0.0
   * - ss, 1.62 V, -40 C, low RC
     - 0
     - 0.549
     - 0.743
     - 0.0

ST of word 0 stays within 5 uV of VSS and STB of word 0 at VDD in every run. At sf, 1.62 V, -40 C the
settled N2 lies 1.01 V below VDD and XP1 is partly on against XN1, and the word still reads 0.

The leakage bench takes its levels the same way and starts the operating point of the cell holding 0
from them by .nodeset. Its floating N1 and N2 are judged against the levels (within a tenth of VDD)
and every other node against its rail. The idle wordlines now come from kit buffers in place of the
two row decoders, because with the decoders the operating point at -40 C was found only by gmin
stepping, which dropped the state of the cell holding 1. leak_hold0 at ff_hot is 0.23533 nA in place
of 0.23544 nA, because the decoder held its idle WWL and RWL at 0.254 mV and the buffers hold them at
1.4 uV. The planted fault latch_p_min_length still reads 15.86 nA there (on a copy with the patch and
``make layout``).

.. list-table:: Leakage from the settled levels (``signoff sim signoff/rcs_sram16x16.toml leakage``, revision e8d4cca, extracted cell)
   :header-rows: 1

   * - Condition
     - Settled N1, N2 (V)
     - i_hold0_na
     - i_hold1_na
   * - tt, 27 C
     - 0.070, 1.796
     - 0.0046
     - 0.345
   * - tt, 0 C (``--at temp=0``)
     - 0.269, 1.790
     - 0.0305
     - 0.0547
   * - tt, -40 C (``--at temp=-40``)
     - 0.573, 1.481
     - 30.2
     - 0.0053
   * - ss_cold
     - 0.549, 0.743
     - no figure
     - no figure
   * - ff_hot
     - 0.002, 1.979
     - 0.235
     - 210.7

At tt and -40 C the cell holding 0 draws 30.2 nA, 5,700 times as much as the cell holding 1. The
settled N1 at 0.573 V turns XN2 partly on, and 30.17 nA flows from XP2 through XN2 (device currents
of the schematic cell in a copy of the ``--schematic`` run of that point). The limit of
10 nA applies at ff_hot only, but this is the current of a word of zeros after a long idle in the
cold. At ss_cold the operating point is found only by gmin stepping, which drops the held state of
the cell holding 0 even when every node starts at its level, and the bench prints no figure.

Benches
-------

* The hold bench first also held a cell storing 1 at a DC operating point. At ss with low RC and at
  fs, 1.62 V, -40 C, the operating points of its sweeps fell to the other state, and the bench failed
  its state check (crossing runs of revision 71f9d7e). That cell drives every node, so it is now judged
  in the traffic bench after it has been written, and the hold bench keeps only the cell holding 0,
  whose floating nodes it forces.

* The strike bench was first run to 2 us with the time step bounded by the print step, and ran for
  minutes per case. A floating node needs tens of microseconds to move at 125 C, so the run was
  extended to 100 us with a maximum step of 5 us, which takes seconds.
* The first flip criterion counted ST and STB on the same side as a flip. A flip is ST and STB
  exchanged or a read of the other value, and the read port is gated by ST, so the criterion is
  now ST on the wrong side, 21 ns or 100 us after the strike. Nodes left wrong are counted in
  stuck_nodes.
* The read_disturb figure first took the change of each node from its level at the start of the
  read cycle. A cell written 4 ns earlier still carried the charge injected by its wordline edge
  (N2 at 2.05 V at ff_hot), and its relaxation towards VDD read as a 111 mV disturbance. The figure
  is now the largest distance of a node from its stored rail towards the other rail during the
  read cycle.
* A whole-macro run holds about 3.5 GB in ngspice, because every kit device instance carries its
  own model card. Six at once exhausted the 24 GB of the machine and were killed, so make check
  runs signoff with at most five jobs.
* The whole-macro benches ran with a 20 ps print step, which ngspice also takes as the largest time
  step, so the function bench had not finished after 17 minutes. The step is now 0.2 ns, and the
  transitions are still resolved by the truncation-error control.
* The control bench had a time-out of 5 minutes. Its 10 ps step over 128 ns with every kit cell in
  the clock and control path takes about 200 s at tt in a ``signoff sim`` run, and 251 to 285 s per
  corner in a clean-clone ``make check`` of revision f581afd (2627 s in all), where it shared the
  machine with the five whole-macro pattern runs and with other simulations. The project's own CI
  run of that revision took 2804 s and ended in SIGNOFF FAIL on a spec item outside the pending
  list. The part of its output that was kept does not name the item. No other bench came within half
  of its time-out, so the control bench now has 20 minutes. It took 195 to 239 s per corner in the
  clean-clone ``make check`` of revision a13a6b9.

* read_access set its sixteen column cells and the 45 load cells of its three rows by .nodeset
  alone. At ff, 1.98 V and -40 C the operating point is found only by dynamic gmin stepping, which
  drops every nodeset state, and the read of 1 then returned 0. The slice benches now count the
  cells whose ST or STB lies more than a tenth of VDD from the rail of its stored bit, at the
  operating point for cells set by .nodeset and just before the measured cycle for cells set by
  writing. Each prints lost_states and prints its row's figure only when it is 0. In
  ``signoff sim read_access --corner ff_hot --at temp=-40 --samples 0`` on a copy of revision
  c451687, lost_states is 61 of 61 and no t_access_ns is printed. At tt it is 0, with t_access_ns
  2.108 ns as before. The states themselves are still lost at that crossing.
* KLU loses the same states at tt. With ``.option klu`` read_access reached its operating point by
  gmin stepping, 43 of its 61 cells lost their states, and the read of 1 failed (``signoff sim
  read_access --corner tt`` on a copy). read_access and edges keep the default solver.
* read_access now holds its 61 cells with .ic, which binds them through every step of the operating
  point, and checks their states 9 ns into the run, before the first CLK fall. At ff, 1.98 V, -40 C
  the operating point still needs dynamic gmin stepping, and lost_states is 0 with t_access_ns
  2.008 ns. t_access_ns is 2.367 ns at tt and 3.171 ns at ss_cold, as with .nodeset (``signoff
  sim read_access`` at revision 0d61df6 against revision 1c7b6b7). lost_states is 0 at the five
  corners and at the seven crossings.

* In a clean-clone CI run of revision a60536a, write_2ns at ss_cold, mismatch sample 9, printed
  lost_states = 1 and no fails line, so the row was not measured. Its operating point, reached by
  gmin stepping, had dropped the .nodeset states of the measured cell, and the same deck run again
  in plain ngspice kept them. write_2ns and read_disturb now hold their cells with .ic through the
  operating point, as read_access does, and check them before they measure. All 30 samples at
  ss_cold then print fails 0 (``signoff sim write_2ns --corner ss_cold``).

* The planted fault latch_p_min_length patched only the schematic of the bitcell. With the drawn cell
  in every macro bench its fault run of revision c2fe01d read leak_hold0 at 0.235 nA, so the fault
  was not caught. The patch now also draws XP1 at 0.15 um in the layout script and the fault
  rebuilds the layout. A patched copy reads 15.9 nA at ff_hot (``signoff sim leakage --corner
  ff_hot``).

* In the kit's HSPICE mode every point of a DC sweep is a whole operating point, started afresh. A
  0.01 V sweep of both floating nodes over the whole strike deck at ss_cold (402 points) took 9.5
  minutes, and 22 of its points fell back to ngspice's transient op (plain ngspice with the kit's
  HSPICE mode, working copy of revision 8f8b9e9). The level search therefore steps and halves, and
  solves the level cell alone.
* The waveforms of the strike benches at revision e8d4cca were read once in their own wrdata files.
  strike at ss_cold, case 10: the settled cell stands at N1 0.549 V and N2 0.743 V at 30 ns, N1
  peaks at 2.99 V 50 ps into the strike while the strike current delivers 49.97 fC, STB falls to
  1.30 V by 31 ns as XN2 turns on and is at 1.42 V 100 us later, N1 is at 1.94 V then and at 1.68 V
  after 1 s, and ST never leaves VSS by more than 8 mV. The written cell holding 0 of the same run
  starts with N1 at -0.13 V after its write and drifts to 0.49 V by 1 s, towards the level that the
  idle cell already has. cell_strike at tt, case 12: N2 of the settled cell falls from 1.796 V to
  -1.06 V, is back at -0.05 V at 100 us, at 1.20 V at 7 ms and at its level by 1 s, while ST moves
  by at most 0.12 V.
* The retention waveform at tt was read once (revision e8d4cca). The levels of word 0 stay at
  0.070 V and 1.796 V through the idle (128 time points in 1 ms), RWL0 lifts its ST by 2 mV, SO stays
  at VSS through the read of word 0 and rises through VDD/2 0.63 ns after the edge of the RWL1
  source, and the read of word 1 pulls N2 of word 0 down by 13 mV through the read bitline. With the
  trapezoidal rule (a working copy before revision bf3ddd8) SO alternated between 1.59 and 1.93 V
  from point to point at the 2 ns step of the read window, so the bench uses Gear.
* The leakage bench prints operating-point values, which were read in leakage.out at each corner.

Run time
~~~~~~~~

Every bench must end its run with ngspice's own accounting (``rusage all`` as the last line of a
.control block, ``.option acct`` in a plain deck). ``make check`` sums the elapsed time of every
run.log under ``build/signoff/`` with ``scripts/ngspice_time.py`` and prints it by bench. A log
without that line fails ``make check``, so a run that crashed or timed out is never counted as
zero.

The times below are ngspice's elapsed time in one ``signoff sim BENCH --corner C --samples 0``
run each, schematic, on copies of revision 300513e (before) and of revisions c451687 and 754c2a9
(after). The machine was
shared with other simulations at a load of 4 to 10 on eight cores, so a time is good to about
20 %. Runs is the number of runs of the bench in ``make check``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt before (s)
     - tt after (s)
     - ss_cold before (s)
     - ss_cold after (s)
   * - patterns
     - 5
     - 1184
     - unchanged
     - 1242
     - unchanged
   * - write_2ns
     - 150
     - 13.6
     - 10.3
     - 9.9
     - 7.7
   * - read_disturb
     - 150
     - 13.9
     - 10.4
     - 14.3
     - 10.9
   * - control
     - 5
     - 250
     - 154
     - 256
     - 201
   * - read_access
     - 5
     - 103
     - 114
     - 112
     - 119
   * - edges
     - 2
     - 52
     - 54
     - 56
     - 65
   * - supply
     - 1
     - 332
     - unchanged
     - not run
     - not run

write_2ns and read_disturb now solve with KLU. Their time points and every printed figure are the
same at tt and at ss_cold (write_ns 0.556 ns and 3.215 ns, dv_mv 4.082 mV and 3.161 mV, fails and
read_errors 0). read_access and edges gained the held-state checks and their saved nodes. Their
time points are the same as before and so are their figures (t_access_ns 2.108 ns and 2.734 ns,
write_margin_ns 0.855 ns and 1.537 ns), and the longer times are within the spread of the shared
machine.

The control bench now runs with a 20 ps step in place of 10 ps. Every delay and edge that it
prints stays within 6.3 ps of the 10 ps run at tt and within 3.0 ps at ss_cold, and every count and
flag is the same (enable_errors, wen_low_when_stopped and the latch setup and hold counts). At tt a
50 ps step moved the delays by up to 28 ps, a 0.1 ns step by up to 102 ps, and a 50 ps step with
``trtol=1`` by up to 14 ps. A .save list of the 26 measured nodes left the 10 ps run at 257 s.

The following cuts were tried and rejected because they moved a figure.

* Whole macro, ``reltol=2e-3`` and a 1 ns step limit (the defaults and a 0.2 ns limit before):
  patterns took 823 s at tt with every read right and every Q level within 10 mV, but at ss_cold
  (758 s) 28 of the 32 reads returned ones for zeros, 224 wrong bits in all.
  Either change alone keeps every read right at ss_cold, with Q within 5 mV, and saves nothing
  there (1265 s with the 1 ns limit, 1190 s with ``reltol=2e-3``).
* write_2ns with a larger step limit: write_ns at tt is 0.556 ns with 50 ps, 0.532 ns with 0.1 ns
  and 0.477 ns with 0.25 ns. The write time depends on the step, so the step stays at 50 ps.
* read_disturb with a 0.25 ns step limit: dv_mv 3.959 mV against 4.082 mV at tt, for a run of
  11.6 s against 13.9 s.
* ``.option bypass=1`` on write_2ns: 14.7 s against 13.6 s at tt.
* patterns with ``abstol=1e-10 vntol=1e-5``: every read right at ss_cold with Q within 1.5 mV, and
  47,424 Newton iterations against 47,658 (1274 s against 1242 s), so nothing was gained.

One-column write and disturb benches
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

write_2ns and read_disturb each simulated two full decoders and whole columns of drawn cells, though
each judges one or two cells. They now keep the judged cell's own column with its precharge, write
driver and sense, and only the decoder rows that they use (``macro/decoder_row.spice``, one row of
``row_decoder`` typed out from the same sizes). The other words of the column, and in write_2ns the
other cells of row 6, are idle cells (``rcs_bitcell_load``). An idle cell is the drawn cell's own
extraction with the latch left out, that is the access devices, the read stack and every wire
capacitance, with its four storage nodes tied to the rails of the stored bit. ``make layout``
extracts it from ``build/gds/rcs_bitcell.gds`` with ``scripts/bitcell_load.py``, so it follows the
layout and is never committed. Words 0 and 1 of read_disturb and word 6 of write_2ns stay drawn
cells, because they are written or read. The kit devices of write_2ns go from 778 to 278, and those of
read_disturb from 1,114 to 394.

Every held cell is now checked on all four nodes before the bench measures (within a tenth of VDD of
the rail of its stored bit), at 8 ns in write_2ns and at 10 ns in read_disturb, where the cells of word
1, which are only held until their write, are checked as well.

The table gives the 30 mismatch samples of each corner (``signoff sim signoff/rcs_sram16x16.toml
write_2ns -j 1`` and the same for read_disturb, extracted cell, schematic blocks), before on a copy of
revision 8f8b9e9 and after on the decks of revision 53067fb, with one run at a time on a machine that
other simulations loaded. Time is ngspice's elapsed time summed over the 30 runs. The draws land on
other devices after the change, so the samples are a new record and only their spread compares.

.. list-table::
   :header-rows: 1

   * - Corner
     - write_ns median, slowest (ns), before
     - after
     - dv_mv median, largest (mV), before
     - after
     - Time before, after (s)
   * - tt
     - 0.927, 0.967
     - 0.931, 0.956
     - 7.81, 7.91
     - 7.71, 7.84
     - 270, 84 and 322, 81
   * - ss_cold
     - 1.655, 1.713
     - 1.645, 1.714
     - 5.99, 10.27
     - 5.88, 6.00
     - 347, 73 and 651, 72
   * - ff_hot
     - 0.508, 0.545
     - 0.519, 0.543
     - 14.56, 16.32
     - 14.85, 17.15
     - 259, 75 and 325, 66
   * - sf_hot
     - 1.277, 1.332
     - 1.283, 1.317
     - 6.49, 6.72
     - 6.49, 6.66
     - 259, 77 and 329, 69
   * - fs_hot
     - 0.512, 0.549
     - 0.523, 0.548
     - 11.67, 12.86
     - 11.87, 13.35
     - 273, 77 and 346, 73

Every sample of both decks writes both values (fails 0), reads both values (read_errors 0) and holds
its cells (lost_states 0). write_2ns took 1,407 s before and 386 s after for its 150 runs, and
read_disturb 1,973 s and 361 s. Without mismatch at tt (``signoff sim ... --corner tt --samples 0``)
write_2ns takes 2.8 s in place of 9.3 s with write_ns 0.927 ns against 0.924 ns, and read_disturb
2.4 s in place of 11.1 s with dv_mv 7.73 mV against 7.80 mV. The write wordline rises 0.20 ns
earlier after the change, because EN_W now drives one row's nand in place of sixteen, and write_ns
is timed from the wordline.

The largest ss_cold disturbance before, 10.27 mV in sample 23, came from an operating point that
ngspice reached only by its transient fallback after gmin and source stepping failed (as in 5 of the
30 ss_cold samples of read_disturb and 2 of write_2ns). N1 of the cell holding 1 was still 10 mV below
VDD when the read window opened at 10 ns. After the change no sample of either deck falls back. Every
operating point of write_2ns and all but ff_hot of read_disturb are reached by dynamic gmin stepping,
and those of read_disturb at ff_hot directly. The held-state check above is what each bench relies on.

read_disturb spent 3.2 s of its 11.1 s at tt reading its deck and 4.2 s on its operating point. Its
stimulus has four PWL sources of two to ten points, and its measures run in the .control block after
the simulation. The time went into expanding the kit's devices, each of which is a subcircuit with its
own binned model card, about 150 deck lines a device (174,457 lines for 1,114 devices). The two
decoders held 496 of those devices and the 28 held cells 392. The one-column deck reads 63,418 lines
in 1.1 s and reaches its operating point in 0.2 s.

The waveform of each new deck was read once at tt, with its nodes written out by ``wrdata`` on a copy
of the ``signoff sim`` run. In write_2ns the first pulse (WWL6 from 1.32 to 5.47 ns) rewrites the zero,
WBL and WBLB swap at 8.36 ns, and the 2 ns pulse from 10.32 ns writes the one with N1, STB, ST and N2
crossing half of VDD at 10.58, 10.47, 10.80 and 11.25 ns. After the pulse from 30.32 ns N1, STB, N2
and ST cross at 30.39, 30.61, 30.78 and 30.82 ns, and at 47 ns the cell holds 0 with N1 56 mV below
VSS and N2 64 mV above VDD from the wordline edges. RBL stays precharged. In read_disturb WWL0 writes
word 0 from 2.24 to 6.40 ns, the data swap at 8.36 ns, PCHB rises at 10.13 ns and RWL0 is high from
11.22 to 19.37 ns. RBL of the column holding 1 falls at 11.61 ns and its SO rises at 11.73 ns, while RBL
of the column holding 0 stays at 1.80 V. WWL1 from 12.24 to 17.30 ns flips word 1 of both columns (ST
crosses at 12.67 and 12.68 ns), and the read cells stay at their levels (ST of the cell holding 1
between 1.796 and 1.807 V).

Wordline driver rows and the planted fault
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The planted fault narrow_wordline_driver reran read_access at its five corners after every other
run, one at a time, and only ss_cold caught it. The decoder bench, which no row used, now carries the
wordline driver's budget as three rows at every corner: wordline_delay (EN to WL at 50 % into a row of
sixteen drawn cells, at most 0.5 ns), and wordline_skew and wordline_skew_fall (WL to WLB at 50 % on
the rising and the falling wordline, at most 100 ps). The fault now fails wordline_delay.

The bench stepped at 2 ps, 9,044 time points and 39 s at tt. With a 10 ps step it takes 1,844 points
and 13.5 s, and every printed delay moves by at most 0.31 ps (t_en_wl_ns 0.23668 against 0.23677 ns,
t_wl_off_ns 0.32381 against 0.32412 ns, t_wl_wlb_skew_ps 7.01 against 6.85 ps, t_skew_fall_ps 5.84
against 5.63 ps) and v_unsel_max_mv by 0.6 uV (plain ngspice on copies of the ``signoff sim decoder
--corner tt`` deck). A 5 ps step took 19.7 s with every delay within 0.06 ps, and a 20 ps step 7.7 s
with the delays up to 1.2 ps later and the skews 0.4 ps and 0.6 ps lower.

.. list-table:: decoder bench (``signoff sim signoff/rcs_sram16x16.toml decoder``, revision 040030a, extracted cell, schematic decoder)
   :header-rows: 1

   * - Corner
     - t_en_wl_ns
     - t_wl_wlb_skew_ps
     - t_skew_fall_ps
     - t_en_wl_ns with the fault
     - t_wl_wlb_skew_ps with the fault
   * - tt
     - 0.237
     - 6.9
     - 5.6
     - 1.236
     - 1027
   * - ss_cold
     - 0.375
     - 38.0
     - 20.8
     - 2.130
     - 1819
   * - ff_hot
     - 0.187
     - 7.0
     - 16.4
     - 0.843
     - 667
   * - sf_hot
     - 0.290
     - 9.5
     - 7.9
     - 1.645
     - 1391
   * - fs_hot
     - 0.206
     - 17.5
     - 22.7
     - 0.883
     - 680

The fault columns come from a patched copy (the patch applied, ``python3 scripts/gen_row_decoder.py``,
then the same command). wordline_delay fails at all five corners, so each of the fault's five runs
catches it, in about 11 s a run in place of about 68 s for read_access. The falling skew with the
fault stays within its limit (62.9 ps at ss_cold), because the fault narrows only the pull-up.

traffic with idle cells
^^^^^^^^^^^^^^^^^^^^^^^

traffic holds words 2 to 15 of its two columns at 0 while word 1 is written, and judges word 0.
Words 2 to 15 are now idle cells (``benches/traffic_column.spice``, typed out by
``scripts/gen_benches.py``), which leaves 224 latch devices and 56 capacitors out of the deck. Word 1
stays a drawn cell, because it flips in every cycle. The deck takes the same time points as before.

.. list-table:: hold_traffic (``signoff sim signoff/rcs_sram16x16.toml traffic``, extracted cell, schematic blocks)
   :header-rows: 1

   * - Deck
     - ff_hot traffic_dev_mv, one_dev_mv (mV)
     - sf_hot traffic_dev_mv, one_dev_mv (mV)
     - Time at ff_hot (s)
   * - revision 8f8b9e9
     - 64.668, 5.342
     - 28.464, 7.719
     - 680
   * - revision e59cd70
     - 65.021, 5.343
     - 28.467, 7.723
     - 553

traffic_dev_mv moves by 0.35 mV at ff_hot and 0.003 mV at sf_hot, inside the 1.5 mV over which the
solver and step settings spread it (KLU on the remaining benches, below) and 35 mV from its limit. The
two times come from plain ngspice runs of the two ``signoff sim`` decks at ff_hot made side by side,
26,277 and 26,276 time points, with 517 s and 420 s of device loading. Run one at a time under other
loads they took 589 s and 573 s, and the copy of the deck before the generator wrote it 516 s. The
deck has 1,382 kit devices in place of 1,606.

The waveform of the new deck at ff_hot was read once over its first 90 ns (a copy of the ``signoff
sim`` deck that also writes out the wordlines, the write bitlines of column 0 and word 1 of both
columns). WWL0 from 10.87 to 13.96 ns writes word 0, and in column 1 N1, STB, ST and N2 cross half
of VDD at 10.98, 11.17, 11.42 and 11.57 ns. WWL1 is high from 30.89, 50.88 and 70.87 ns for about
3.1 ns, WBL rises and WBLB falls with each write and both return to their parked levels about 4.3 ns
later. ST of word 1 in column 0 rises at 31.43 ns and stays at 1.97 to 1.99 V, and word 1 of column 1
stays at 0. N2 of the cell holding 0 is at 2.082 V at 15 ns, is kicked to 2.101 V by the first write
of word 1 and relaxes to 2.007 V at 89 ns.

Rejected cuts
^^^^^^^^^^^^^

* patterns with ngspice's default gmin in place of ``gmin=1e-15``: 8,670 time points and 46,072
  Newton iterations in 917 s at tt against 8,732 and 46,237 in 910 s (plain ngspice on a copy of the
  ``signoff sim patterns --corner tt`` deck, which is that of revision 8f8b9e9), every read right and every Q level
  within 1.2 mV. Nothing was gained, and the larger gmin would pull the floating N1 and N2 of every
  cell holding 0 towards the middle of the supply.
* patterns with the edges of its data, address and enable sources at 0.3 ns in place of 0.1 ns (the
  clock unchanged): 8,703 time points and 46,298 iterations in 947 s at tt, every read right and every
  Q level within 1.3 mV. The steps are set by the edges inside the macro, not by the sources.

The control bench was left as it is. Its other delays need the 20 ps step (Run time above), so its
time is set by that step over 128 ns, and cutting the stopped clock from 30 ns to the 20 ns that
clock_stop needs would save about 7 % of a run and move every later measure.

Jobs and the bitcell configuration
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

One ``signoff sim signoff/rcs_sram16x16.toml patterns --corner tt`` run under ``/usr/bin/time -v``
held 3,939,028 kB at most (3.76 GiB) on the deck of revision 8f8b9e9. ``make check`` gives the macro's
configuration as many jobs as the memory holds at 4,000 MiB a run after keeping 2,000 MiB (five on this
machine's 24,101 MiB, and never more than the cores), and runs the bitcell configuration at the same
time with the cores that are left (three here, one on a machine whose cores the macro already takes).
Its output goes to ``build/check/rcs_bitcell.log`` and is printed when the macro's run has ended, and a
failure of either configuration fails ``make check``.

``make check`` used to carry on into ``signoff run`` when a generated file differed from the committed
one, a test failed or the layout did not build, and then exited with the status of its last command,
which could be 0. It now stops with status 1 at the first of those steps that fails (checked on a
scratch clone with a stand-in for ``signoff`` that records its calls).

Ledger
^^^^^^

The clean-clone ``make check`` of revision 8f8b9e9 took 12,735 s of ngspice time and 3,046 s of wall
time on eight cores. The after column scales each changed bench by the ratio of its after and before
runs on this machine (above), so it is given at the speed of that run. It is an estimate, not a run of
``make check``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs before, after
     - 8f8b9e9 (s)
     - After, estimated (s)
     - Scaled by
   * - patterns
     - 5, 5
     - 4,859
     - 4,859
     - unchanged
   * - write_2ns
     - 150, 150
     - 1,872
     - 514
     - 386 s over 1,407 s
   * - read_disturb
     - 150, 150
     - 1,855
     - 339
     - 361 s over 1,973 s
   * - traffic
     - 2, 2
     - 1,467
     - 1,194
     - 553 s over 680 s
   * - function
     - 1, 1
     - 716
     - 716
     - unchanged
   * - read_access
     - 10, 5
     - 685
     - 343
     - the fault's five runs move to the decoder
   * - decoder
     - 0, 10
     - 0
     - 151
     - 11.3 s a run here, times 1,872 over 1,407 as for write_2ns
   * - the other benches
     - 
     - 1,281
     - 1,281
     - unchanged
   * - all
     - 
     - 12,735
     - 9,397
     - 

The other benches are control, supply, edges, strike, hold, leakage, model and cell_strike, which
were not changed here. The estimate does not include the retention bench, the strikes from the
settled levels and the periphery bench's rows, which came later.

On two cores the macro's configuration gets two jobs and the bitcell configuration one. The
8f8b9e9 run spent 3,046 s of wall time against 12,735 s over five jobs (2,547 s), so about 500 s went
to building, the flow, DRC, LVS, extraction, the faults that run one at a time and the end of the run,
where fewer than five jobs were left. Two cores then take about 9,397 / 2 + 500 = 5,200 s, 87 minutes
of CI's 120. At the speed of the clean-clone run of revision cfd6df3, whose benches are the same
(20,522 s in place of 12,735 s, 1.61 times slower), the same work takes 9,397 x 1.61 / 2 + 500 x 1.61 =
8,370 s, 140 minutes, which does not fit. On eight cores the estimate is 9,397 / 5 + 500 =
2,380 s, less the 280 s that the planted fault no longer spends in five read_access runs one at a time.

The clean-clone ``make check`` of revision c59f120, with all of these and the cross-coupled write
driver, took 8,908 s of ngspice time over 361 runs and 1873 s of wall time on eight cores, with five
macro jobs and three bitcell jobs. By bench: patterns 4,592 s, traffic 948 s, function 649 s,
write_2ns 461 s, read_disturb 448 s, control 379 s, read_access 316 s, supply 293 s, strike 288 s,
periphery 122 s, model 119 s, decoder 115 s, edges 80 s, cell_strike 62 s, hold 19 s, retention 12 s
and leakage 3 s. The planted faults took 63 s in place of about 600 s. At the speed of this run the
two-core estimate above becomes 8,908 / 2 + 500 = 4,950 s, about 83 minutes. A clean clone of
revision b9385ac, with the same circuits and benches, run by ``.ci/run`` on two cores of the same
machine (``taskset -c 0,1``, so that ``nproc`` gives 2 and make check takes two macro jobs and one
bitcell job), took 4685 s of wall time and 9,178 s of ngspice time, and printed the same figure in
every row.

With every kit cell simulated from its layout, the control bench loaded as in the macro and the
supply bench's eighteen cycles, the clean-clone ``make check`` of revision 0e2024d took 9,865 s of
ngspice time over 361 runs and 2060 s of wall time on eight cores: patterns 5,210 s, traffic
1,196 s, function 727 s, supply 596 s (293 s before), write_2ns 377 s, control 348 s, read_disturb
327 s and read_access 306 s.

Device bypass and the read_disturb end time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn cell in every macro bench, ``.option bypass=1`` lets ngspice reuse a device's last
evaluation while its terminal voltages and currents move by less than the tolerances. The
whole-macro benches spend about three quarters of their time evaluating devices, and most of the
256 cells are idle in any cycle. function, patterns, read_access and control now run with bypass.
read_disturb ends at 21 ns, where its last measure window closes, in place of 24 ns.

The times below are ngspice's elapsed time in ``signoff sim BENCH --corner C`` runs of revision
1c7b6b7 (before) and of a copy with these changes (after), with the drawn cell, on a machine
shared with other simulations at a load of 5 to 9 on eight cores. write_2ns and read_disturb are
the sum over mismatch samples 1 to 10 (30 for write_2ns at tt), the others one run without
mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt before (s)
     - tt after (s)
     - ss_cold before (s)
     - ss_cold after (s)
   * - patterns
     - 5
     - 1387
     - 1039
     - 1435
     - 1150
   * - function
     - 1
     - 877
     - 804
     - not run
     - not run
   * - read_access
     - 5
     - 110
     - 96
     - 145
     - 111
   * - control
     - 5
     - 135
     - 122
     - 146
     - 139
   * - read_disturb, 10 samples
     - 150
     - 145
     - 121
     - 160
     - 164
   * - write_2ns, per sample
     - 150
     - 12.9
     - unchanged
     - 12.2
     - unchanged

patterns keeps its time points and Newton iterations (44,553 against 44,860 at tt, 47,702 against
47,701 at ss_cold) and spends 31 % and 26 % less time loading devices. Every wrong-bit line is the
same at tt, ss_cold and ff_hot (1275 s before, 1026 s after), and every Q level is within 1.4 mV
of the run without bypass. t_access_ns moves by 0.05 ps at tt and 0.08 ps at ss_cold,
rbl_low0_v by 0.02 mV, and every delay and edge of the control bench by less than 0.7 ps, against
the 6.3 ps that the 20 ps step itself is from a 10 ps run. function reads every word right with
Q within 1.5 mV. read_disturb ends with 11 % fewer time points and prints the same figures to
every digit in samples 1 to 10 at tt and ss_cold. Its longer time at ss_cold is the spread of the
shared machine.

Bypass was rejected where it moves a figure.

* read_disturb: dv_mv 5.54 mV against 8.13 mV in sample 5 at tt, because bypass tolerates node
  moves of reltol times VDD, about 1.8 mV.
* write_2ns: write_ns moves by at most 1.3 ps, but at ss_cold the crossing of N1 moves by 12 ps in
  sample 4 and the stored levels at 8 ns by 1 mV, for a saving within the spread of the machine.
* supply: idd_ua 264.53 uA against 264.36 uA at tt (294 s against 360 s). The integrated current
  is the row's figure, so supply keeps its solver settings.

A 0.25 ns step limit with ``trtol=1`` on write_2ns takes 411 time points in place of 1017, but moves
write_ns by up to 4.0 ps and the crossings by up to 9 ps, where a 25 ps limit moves them by 1.0 ps
and 2.3 ps from the 50 ps one.

Reading each word of patterns in the cycle after its write, beside the write of the next word,
takes 33 cycles in place of 49 and ran in 844 s at tt and 863 s at ss_cold with bypass, every read
right. It was not taken: a word is then read before the later words of its pattern are written,
so a write that also lands in an earlier word is not seen. With one read and one write in a cycle,
a read of every word after the whole pattern is written needs 49 cycles.

Each bench's time per run, the mean of the corners that were run, times its runs in ``make check``
gives about 12,300 s of ngspice time in place of about 14,200 s: patterns 5,400 s,
write_2ns and read_disturb 4,000 s for their 300 mismatch runs, and the other benches 2,900 s.
strike, hold, leakage and cell_strike are counted from one tt run each, traffic and edges from one
ff_hot run, and supply from its tt run. The 6,000 s of the budget is not met.

A profile of the first 100 ns of patterns at tt (five cycles, plain ngspice on copies of the deck
that ``signoff sim`` wrote at revision 4d75251) shows where the time goes. The run took 752 accepted and 129 rejected time points and 4,693 Newton iterations in 104 s, about
22 ms an iteration for the macro's 6,400 devices. A 1 ns step limit in place of 0.2 ns left 733
accepted points and saved 9 %, and ``itl4=30`` in place of 10 gave the same points and iterations
to the count. The step is therefore set by the truncation error at the edges of every cycle and the
rejected points are truncation rejections, not Newton failures, so no step or iteration setting
halves the run. The five patterns runs and function alone take about 5,900 s in the clean-clone
run of revision 4a3aa74. A budget of 6,000 s over every run of ``make check`` cannot be met while
patterns simulates its 49 cycles of the whole macro at five corners, and that row stays as the
specification sets it. The item stands in ``signoff/pending`` with its figure.

KLU on the remaining benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

traffic, read_access, edges and control solved with ngspice's default sparse solver until revisions
a3fbade and e872578. The table gives ngspice's elapsed time of the decks that the clean-clone
``make check`` of revision 4a3aa74 wrote (before, as that run printed them with five runs at a time)
and of copies with ``klu`` added to ``.option`` (after, plain ngspice with three to six runs at a
time on the same machine), all with the extracted cell and schematic blocks. Where both counts were
read (traffic, read_access at both corners, edges and control at tt), each copy takes the same number
of time points as before, or one more.

.. list-table::
   :header-rows: 1

   * - Deck
     - Before (s)
     - After (s)
     - Figures after
   * - traffic, ff_hot
     - 1123
     - 616
     - the same to every printed digit: traffic_dev_mv 64.6684, one_dev_mv 5.3422; 26,277 time points
       and 115,820 Newton iterations in both; matrix factor time 46.5 s against 213.9 s
   * - read_access, tt
     - 108
     - 64
     - t_access_ns 2.3677 in both; the held levels move by at most 20 uV at either corner
   * - read_access, ss_cold
     - 138
     - 68
     - t_access_ns 3.17126 against 3.17127
   * - edges, ss_cold
     - 80
     - 41
     - every printed figure the same
   * - edges, ff_hot
     - 66
     - 40
     - write_margin_ns 0.67127 against 0.67128
   * - control, tt
     - 158
     - 81
     - every delay within 0.01 ps, every count and flag the same
   * - control, ss_cold
     - 154
     - 80
     - every delay within 0.03 ps, every count and flag the same

At sf_hot the clean-clone ``make check`` of revision b7c37e9 printed a traffic_dev_mv of 28.46 mV,
where the same deck without ``klu`` gives 28.09 mV (plain ngspice on a copy, 23,748 time points and
111,672 Newton iterations against 23,748 and 111,671 with KLU). Halving the step limit to 0.05 ns
gives 27.71 mV without KLU and 26.99 mV with it (42,330 and 42,329 time points). The figure at sf_hot
therefore spreads over about 1.5 mV among these four runs, 70 mV from its limit, and the 0.37 mV
that KLU moves it lies within that spread, so KLU stays.

With KLU the operating points of read_access, edges and control are reached by gmin stepping. The
cells of read_access are held by ``.ic`` through it, and read_access and edges check every held
state before they measure. Two further cuts of traffic were tried on copies at ff_hot and rejected
because they moved its figure: a 0.5 ns step limit in place of 0.1 ns (524 s, traffic_dev_mv 63.27 mV)
and, with it, device bypass (340 s, 71.34 mV).

Patterns, function and supply already solved with KLU, and write_2ns and read_disturb too; the cuts
tried on them are listed above.

The clean-clone ``make check`` of revision b7c37e9, with these changes, took 12,998 s of ngspice time
over 348 runs and 3018 s of wall time, against 14,275 s and 3565 s for revision 4a3aa74. traffic took
1,330 s in place of 2,208 s, read_access with its planted fault 637 s in place of 997 s, control
443 s in place of 689 s, edges 87 s in place of 146 s and model 125 s in place of 184 s. patterns
took 5,900 s in place of 5,112 s with an unchanged deck: at tt it took the same 8,732 time points and
46,141 Newton iterations in 1,232 s against 1,051 s. The difference is the load of the machine, on
which up to five whole-macro runs share the memory bandwidth, and it is the size of the spread
between two runs of ``make check``. The clean-clone ``make check`` of revision 3292bb3, whose benches
are those of b7c37e9, printed the same figure in every row and took 15,224 s of ngspice time and 3553 s
of wall time. patterns at tt took the same 8,732 time points and 46,141 Newton iterations there in
1,443 s. Over these three runs of ``make check`` the same patterns deck at tt took 1,051 s, 1,232 s and
1,443 s: the same work took up to 37 % longer from one run to another, so a cut smaller than that
shows only in the time points and iterations of the runs, not in the sum of one run.

The clean-clone ``make check`` of revision cfd6df3 (extracted cell, schematic blocks) ran on eight
cores after the machine had been restarted, and ran slower. It printed the same figure in every row as
that of b7c37e9 and took 20,522 s of ngspice time over 349 runs and 4821 s of wall time. patterns at tt took the same 8,732 time points and 46,141
Newton iterations in 1,515 s, and the five patterns runs took 7,585 s. write_2ns took 19.5 s a run
against 8.5 s at b7c37e9 (2,924 s for its 150 runs). Its ff_hot samples 1, 10 and 11 each took 1,018
time points and about 2,800 Newton iterations, and spent 11 to 12 s loading devices. In that run the
budget is missed by more than three times.

The model bench ran its column deck twice under one name, so the second run overwrote the first
run's log and ``make check`` counted four of its five runs, about 15 s short at tt. Each run now keeps
its own deck and log (revision 52b4db7), and the bench refuses a second run under a name that it has
already run (revision 8a2aeed).

The read_window bench (revision e1c0325), which the datasheet uses for the pin times of a read, was
read once at tt over its fifth cycle (``signoff sim read_window --corner tt``, extracted cell,
schematic blocks, waveform written to ``window.txt``). CLK falls through VDD/2 at 90.20 ns, OLG rises
at 90.31 ns, Q falls at 90.47 ns to the precharged 0, SO rises at 91.16 ns as RBL discharges from
1.82 V to VSS, and Q is back at 1 at 91.39 ns. The bench prints each of these crossings and no
figure when one is missing.

Three attempts at the budget are recorded in this section:

1. KLU on write_2ns and read_disturb and a 20 ps step on the control bench (revisions c451687 and
   754c2a9).
2. Device bypass on function, patterns, read_access and control, and read_disturb ending with its
   last measure window (after revision 1c7b6b7).
3. KLU on traffic, read_access, edges and control (revisions a3fbade and e872578).

After the third, patterns and function alone take about 6,600 s of the 6,000 s. Their time is set
by the truncation error at the edges of each of their cycles, in device evaluation of the whole
extracted macro, and the rows they carry are the specification's. Wall time follows the same
runs: a whole-macro run holds about 3.9 GB, so ``make check`` runs five at a time on the machine's
23 GB, and 12,998 s over five runs at a time is already more than 30 minutes.

Periphery
---------

* The first skewed stage of the sense (pfet 2 um, nfet 0.42/0.15) tripped at 0.51 VDD at tt. A
  3 um pfet and a 0.5 um long nfet give 0.55 VDD at tt, 0.67 VDD at ff_hot and 0.68 VDD at
  fs_hot. At ss_cold the trip stays near VDD minus the p threshold (0.48 VDD), and the read of one
  still takes 0.62 ns there. These are from ``signoff sim periphery`` at all five corners on
  revision f581afd.
* A single falling ramp put the measured trip point 45 to 60 mV low at ss_cold, because the stage
  is slow near its trip. The bench ramps down and back up and averages the two crossings.
* The margin window of the read of zero first covered whole cycles and caught a 30 mV dip when
  PCHB falls. It now covers only the access phases.
* With all-ones data in the measured cycles of the supply bench, the first write driver (3 um and
  4 um line devices, 2 um cross-coupled pull-ups) and a write window that ran in every cycle drew
  290 uA at tt, above the 250 uA limit (``signoff sim supply --corner tt`` on a copy with those
  two blocks, schematic). Most of the excess was the driver: with only the first driver swapped
  back the bench drew 287.7 uA, and with only the first window 247.3 uA (same bench, on copies).
  The line devices were halved, the pull-ups cut to 0.84 um, and the window's first segment now
  also takes the latched write enable (or3b), so it stays idle in cycles without a write.
  supply_current is 239.3 uA at tt in the CI run of revision c651bd3, and write_2ns leaves no cell
  unwritten in 30 samples at each corner.
* The periphery bench loaded its read bitline with bare read stacks and 16 fF of estimated wire,
  and its write bitlines with single access devices and 16 fF each. It now reads two columns of
  drawn cells (``macro/rcs_column.spice``), and the other cells of the read wordline hang on RWL.
  At tt the precharge took 0.930 ns instead of 0.515 ns, the read of one 0.651 ns instead of
  0.372 ns and the write of one 0.516 ns instead of 0.249 ns. The margin of the read of zero fell
  from 799 mV to 682 mV, because the write bitlines park during the first read and couple into the
  read bitline through the cells. At ss_cold the precharge takes 1.33 ns, well inside the
  precharge phase. These are from ``signoff sim periphery`` at revisions 1c7b6b7 and 0d61df6.

Row decoder
-----------

* WLB rose 154 ps after WL fell at ss_cold. Its path has one more stage, and the first inverter's
  0.5 um nfet was weak. A 1.0/2.0 um first inverter and a 6 um WLB pfet bring the skew to 56 ps
  (``signoff sim decoder --corner ss_cold`` on revision f581afd).
* Equal 2 um stack devices put 3.5 um of gate on EN in every row, and EN rose in 0.6 ns at
  ss_cold. The EN device was narrowed and the address devices widened, and EN then rose in 0.48 ns
  in a development run. The committed decoder bench drives EN from a buffer and does not print
  its edge.
* The decoder bench loaded the two selected wordlines with gate stand-ins of an earlier cell (two
  0.6 um nfets on WL and two 0.6 um pfets on WLB) and every wordline with 20 fF of estimated wire.
  The drawn cell puts 3 um of lvt gate on WWL and 1.42 um of p gate on WWLB. With 16 drawn cells on
  each selected wordline, EN to WL took 0.237 ns instead of 0.176 ns at tt, and the WL to WLB skew
  fell from 37.2 ps to 6.9 ps rising and from 28.1 ps to 5.8 ps falling (``signoff sim decoder``
  at revisions 1c7b6b7 and 0d61df6). The other 14 wordlines are left bare, and their largest
  glitch moved from 0.729 mV to 0.733 mV. All 16 rows of cells make the bench a whole array, which
  held 3 GB in ngspice and had not finished within the bench's 5 minutes at tt.

Control
-------

* sky130_fd_sc_hd__dlygate4sd3_1 stops ngspice at the ss corner on a BSIM4 parameter check of its
  0.42/0.5 hvt pfet. Every delay uses clkdlybuf4s50_1.
* A plain 16-cell write-window chain took 9.7 ns at ss_cold to rise again after CLK rise, so the
  park tap came late and WEN rose after EN_W. An or2 puts CLK back in at the start of each segment,
  and the park tap was high 2.06 ns after CLK rise (revision f581afd). Park is now restarted by the
  latch gate, as the supply-current notes describe.
* PCHB shared a nand with the latch gate and rose in 0.45 ns at ss_cold. It has its own nand2_2 and
  buf_8 (0.24 ns).
* EN_R came 0.46 ns after CLK fall at ss_cold. Larger gates bring it to 0.32 ns.

The figures of the control as built are from the control bench at ss_cold in a clean-clone
``make check`` of revision f581afd.

Input hold
~~~~~~~~~~

The datasheet rated t_hold at 0.3 ns from a control bench whose kit cells had no junctions and no
wiring, whose latch gate carried no wire, and whose data edges moved in 60 ps steps. There the latch
gate fell through VDD/2 0.218 ns after CLK at the pin at ss_cold. With the kit cells from their
layouts and 46 fF of wire on the gate it falls 0.377 ns after CLK, and a falling input is taken for
much longer than a rising one. The control bench now loads the control with the macro's own wire,
moves the data in 40 ps steps and prints the hold of a rising and of a falling input apart.
On revision 8bc9080 the row input_hold, held to the rated 0.3 ns, failed at three of the five corners
(``signoff sim control`` and ``signoff sim scripts/crossings.toml control``):

.. list-table:: Hold of the input latches, revision 8bc9080 (ns)
   :header-rows: 1

   * - Corner
     - Rising input
     - Falling input
   * - tt
     - 0.119
     - 0.316
   * - ss_cold
     - 0.140
     - 0.513
   * - ff_hot
     - 0.128
     - 0.228
   * - sf_hot
     - 0.098
     - 0.351
   * - fs_hot
     - 0.144
     - 0.277
   * - ss, 1.62 V, 125 C
     - 0.183
     - 0.464
   * - ff, 1.62 V, 125 C
     - 0.148
     - 0.298
   * - ff, 1.98 V, -40 C
     - 0.089
     - 0.236
   * - sf, 1.62 V, -40 C
     - 0.051
     - 0.426
   * - fs, 1.62 V, -40 C
     - 0.192
     - 0.388
   * - ss, 1.62 V, -40 C, low RC
     - 0.140
     - 0.513
   * - ff, 1.98 V, 125 C, high RC
     - 0.128
     - 0.228

Each figure is the first 40 ps step that is no longer taken, so the hold itself lies up to 40 ps
below it. t_hold is now rated at 0.6 ns, 87 ps above the largest figure, in the datasheet, as the
model's ``T_HOLD_PS`` and as the flow's least output delay towards the macro (-0.6 ns), and
input_hold holds the bench to it. The latches were not closed sooner. The gate already falls
0.377 ns after CLK at ss_cold, a stronger gate driver draws more of a supply current that is
already out of reach, and the falling input's extra time is spent inside the kit latch, after its
gate has fallen.

Supply current
--------------

supply_current is the macro's current at tt with a write of all ones and a read alternating at
50 MHz (``benches/supply.sp``). Its split by block below is taken on copies of the run's deck,
outside the repository, in which the VDD of every block, and of the parts of the write driver and
the control named in the table, comes through its own 1 mOhm resistor. Every figure is from the
schematic with the bitcell of the revision named and the estimated wire loads. The copy of
revision bb49c75 also sets every cell to a stored zero with .nodeset (see the last notes) and
draws 0.5 % less than the bench itself, because the cells that the bench never writes start from
other states. The copy of revision f270e5f sets no state and is within 0.1 % of its bench.

.. list-table:: Supply current at tt by block (uA)
   :header-rows: 1

   * - Block
     - Revision f270e5f
     - Revision bb49c75
   * - write drivers, line pull-ups XMPL and XMPR
     - 90.9
     - 45.6
   * - write drivers, cross-coupled pull-ups
     - 25.1
     - 12.4
   * - write drivers, WEN pfet of the nand
     - 14.5
     - 7.2
   * - write drivers, other devices
     - 9.2
     - 4.3
   * - control, delay cells
     - 15.5
     - 15.5
   * - control, input latches
     - 11.9
     - 11.5
   * - control, other gates
     - 23.9
     - 22.2
   * - precharge
     - 19.9
     - 20.0
   * - output latches
     - 11.5
     - 11.4
   * - sense
     - 8.7
     - 8.7
   * - write decoder
     - 4.8
     - 4.8
   * - read decoder
     - 3.3
     - 3.3
   * - array
     - 0.2
     - 0.0
   * - sum on the copy
     - 239.4
     - 166.9
   * - supply.idd_ua, ``signoff sim supply --corner tt --samples 0``
     - 239.3
     - 167.8

Each write of a one swings both write bitlines of every column from their parked levels and back,
so the line pull-ups carry the largest share. The delay cells of CLKD switch in every cycle, and
the cells of the write window and park only in write cycles.

* Park restarted from CLK through an or2, three delay cells after CLK rise and two before CLKD.
  WEN (wel, precharge_bar and park) was then high for 0.7 ns at tt after every write, with the
  latched write enable still set, and every write driver drove its lines to the written value and
  parked them again. Every write therefore swung the write bitlines twice, and the drivers drew
  139.4 uA. Park is now restarted by the latch gate (CLK and CLKD), and held by the write window
  only while CLK is low and, after a read, also while CLK is high (nand2 of CLK and wel into an
  a21o), so it never moves in a read cycle. The drivers' share fell to 69.5 uA and
  supply_current to 167.8 uA (``signoff sim supply --corner tt`` at revision bb49c75). Park is now
  high again 5.56 ns after CLK rise at ss_cold (control bench, revision bb49c75), 4.4 ns before
  the next CLK fall at 50 MHz.
* A first form of the fix restarted park from the window and the latch gate alone (a21o of window,
  CLK inverted and gate). After a read the window stays high, so park fell for the CLK-to-CLKD time
  in every cycle. Its one supply run printed 1050 uA, with no cell states saved, and it was
  replaced.
* The cross-coupled pull-ups were narrowed from 0.84 to 0.42 um, because their fight with the line
  pull-downs is current. A copy of the supply deck drew 165.0 uA against 166.9 uA, but in the
  edges bench WBL, still rising when the write wordline opens, dipped to 1.42 V at ss_cold under a
  cell being flipped, below the bench's 0.9 VDD threshold. edges_write read -6.29 ns at ss_cold and
  -3.18 ns at ff_hot (``signoff sim edges`` at revision 29feec6). The pull-ups are back at 0.84 um.
* Pull-ups in series with the cross-coupled pair, so that a line rises only after the other has
  fallen, were simulated on a copy of one column with its driver (a write of one every 40 ns).
  They remove the fight but not the charge (171.6 fC a write against 171.7 fC at tt), and WBL then
  reached 0.9 VDD 0.67 ns after WEN instead of 0.26 ns, after the write wordline. Not used.
* The supply deck sets no cell state, and its operating point can leave cells of words that it
  never writes at their metastable point. A copy of the supply deck of revision bb49c75 with a
  1 mOhm resistor in each supply drew 5.4 mA in the array, and a ``signoff sim supply --corner tt``
  run of revision 29feec6 printed 3136.5 uA, whose cell states were not saved. The copy that gives
  the split of revision bb49c75 sets every cell with .nodeset, and then draws 161 nA from VDD at
  the operating point.
* edges_write reads -3.16 ns at ff_hot at revision bb49c75 (``signoff sim edges --corner
  ff_hot``). With the park gates of revision f270e5f put back into a copy of that deck it reads
  0.67 ns. The figure takes the first fall of WBL through 0.9 VDD after 10 ns, which includes the
  write itself. At revision bb49c75 the operating point leaves the written cell at a stored zero,
  and WBL dips to 1.74 V while the cell flips, below 0.9 VDD (1.78 V). With the gates of f270e5f it left that cell with N1
  at 1.90 V and STB at 1.68 V, so the write flipped little and WBL stayed above 1.80 V. Taken from
  the fall of the write wordline below 0.3 V, the margin is 0.62 ns at bb49c75 and 0.67 ns with the
  gates of f270e5f (plain ngspice on copies of the run's deck, read from their waveforms). The
  bench now takes the park as the last fall of WBL through 0.9 VDD in the write cycle, so a dip
  under a flipping cell is no longer read as the park, and a park before the wordline's fall still
  reads negative.

Equalized write bitlines
~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn cell in every column, each write bitline carries about 93 fF (the cell's own wire of
3.5 fF and its access junctions, 16 times, and the driver), four times the estimated load. The
supply bench then drew 264.4 uA at tt, 143.4 uA of it in the write drivers (copy of the run of
revision 1c7b6b7, split below). A write of a one drives WBL from VSS to VDD, and parking drives
WBLB from VSS to VDD, so each line costs its full charge from the supply.

The write driver now joins WBL and WBLB through a transmission gate (2 um n and p devices) while
the equalize enable EQE is high and the driver holds a one, and its park devices wait until that
gate is off again. The control raises EQE for one delay cell after CLK fall in a write cycle, holding
WEN and the write wordline enable back by that cell, and again for one delay cell after WEN falls.
Each line is then charged from the middle level only. The cross-coupled pull-ups are gone, because
they would pull both joined lines up, and the line pull-ups grew from 2 to 3 um in their place.

.. list-table:: Attempts at 225 uA with the drawn cell (tt, ``signoff sim supply --corner tt``, schematic blocks with the extracted cell; attempts 1 and 2 on working copies before revision 274e668, attempt 3 at 274e668)
   :header-rows: 1

   * - Attempt
     - supply.idd_ua
     - Result
   * - EQE for one delay cell after WEN falls only
     - 249.7
     - kept as the second half of the scheme
   * - EQE also high for the whole high phase of CLK while the latches are open in a write cycle
     - not run to its end
     - rejected, hold_traffic 203.7 mV at ff_hot (148.8 mV without equalizing), because the
       lines sit at the middle level for about 8 ns before every write and the floating nodes
       of the unselected cells drift
   * - EQE for one delay cell at the start of the write, with WEN and EN_W held back by it
     - 239.6
     - kept; EN_W and WEN rise 0.72 and 0.85 ns later at ss_cold (control bench), and
       edges_write is 1.53 ns at ss_cold

.. list-table:: Supply current at tt by block with the drawn cell (uA)
   :header-rows: 1

   * - Block
     - Revision 1c7b6b7
     - Revision 274e668
     - Revision b23b80e
   * - write drivers
     - 143.4
     - 107.1
     - 105.1
   * - control
     - 47.6
     - 60.6
     - 60.7
   * - precharge
     - 37.5
     - 37.3
     - 37.3
   * - output latches
     - 11.0
     - 11.7
     - 11.7
   * - sense
     - 9.9
     - 10.2
     - 10.1
   * - write decoder
     - 9.1
     - 9.1
     - 9.1
   * - read decoder
     - 4.8
     - 4.8
     - 4.8
   * - array
     - 1.0
     - 0.4
     - 0.4
   * - sum on the copy
     - 264.3
     - 241.2
     - 239.3
   * - supply.idd_ua of the bench
     - 264.4
     - 239.6
     - 237.7

The split comes from copies of the supply run's deck with a zero-volt source in the VDD of every
block, in plain ngspice. The control draws 13 uA more at revision 274e668, because EQE (16 drivers
and its wire, about 100 fF) rises twice in every write and two more delay cells switch. The last
column is the circuit as built, with the junction-free stack nodes of the write driver and WBL
routed clear of N2 in the drawn cell (``signoff sim supply --corner tt`` and its split copy at
revision b23b80e, whose circuits and benches of the supply are those of dc2adaa).

The waveform of column 0 in a copy of the supply deck of revision 33238c9 (plain ngspice, tt) shows
the scheme acting in the write at 90 ns. CLK falls at 90.2 ns, EQE rises at 90.6 ns and the lines
meet at 0.94 and 1.00 V by 91.06 ns, when WEN rises. They reach 1.79 and 0.01 V by 91.6 ns, with the
write wordline up at 91.3 ns. After the wordline falls at 95.0 ns and WEN at 95.8 ns, the lines meet
again at 0.86 and 0.85 V at 96.9 ns and are parked by 97.7 ns.

The periphery bench makes EQE from WEN through one delay cell only, so it shows the second half of
the scheme. Its waveform at tt, read once on a copy of revision b23b80e that writes out WEN, EQE,
WBL and WBLB (``signoff sim periphery --corner tt``), has WEN high from 8.16 to 16.18 ns for a
write of one. The lines reach 1.64 and 0.04 V by 8.6 ns and stay there while EQE is high from
8.64 ns, because the driver's own data gates the equalizer. After WEN falls the lines meet at 0.83
and 0.81 V by 17.0 ns and are parked by 18.0 ns. In the write of zero at 28.16 ns neither line
moves.

A first driver made its own delayed enable from two long-channel inverters in every column. Their
slow edges drew crowbar current in the gates that they fed, and with the equalizer a column drew
327 to 343 fC a write of one against 365 fC without it (one column of drawn cells with its driver,
plain ngspice). One delay cell in the control with a buf_4 gives sharp edges, and the same column
draws 312 fC.

The limit of 225 uA is not reached. The rest of the current is the write of one itself (WBL from
the middle level to VDD in every column), the full discharge of every read bitline in a read of all
ones, and the control's delay chain and latches. It stands in ``signoff/pending`` with 237.3 uA,
the figure of the clean-clone ``make check`` of revision a178a93, with the junction-free stack nodes
described below (237.5 uA in ``signoff sim supply --corner tt`` at revision 33238c9).

In the clean-clone run of revision c2fe01d the hold bench at ss_cold did not finish in 10 minutes.
The equalizer gate (a nand3 of D, NA and EQE) and the park gate each have a stack node that floats
while the driver is parked (NE1 and NE2, and NP). With their junctions, every point of the hold
bench's sweeps at gmin 1e-19 and -40 C failed to converge directly and fell back to a transient
operating point. Those nodes now carry no junction, and the hold bench at ss_cold takes 2 s with
every level as before. Two other gates were tried on copies first. A nand2 of D and EQE, with WEN
kept out of EQE in the control, converged but drew 283.5 uA in the supply bench, because the
equalizer then stayed on for a few gate delays after WEN began to drive. With the start pulse also
cut to half a delay cell, the park devices drove the lines back between the pulse and WEN, and the
bench drew 265.5 uA (``signoff sim supply --corner tt`` on both copies).

Cross-coupled write driver
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each write driver again has a cross-coupled p pair, XMPC1 and XMPC2, whose drains are WBL and WBLB
and whose gates are the opposite lines. Their common source HX is fed from VDD through a header of
two p devices in series, gated by NA and EQ. The header conducts only in a write of one, once the
driver's own equalizer has let go of the lines, and the pair then holds WBL at VDD beside XMPL while
the selected cell flips. In a write of zero the lines keep their park levels, held by XMNL and
XMPR, and the pair stays off. The pair and the header are of minimum width (0.42 um), because XMPL
still carries the write and each gate of the pair is a line of 93 fF.

The pair is keyed on the driver's own signals, because EQE is high through most of the write. In a
copy of the edges deck at tt with the driver and control of revision 8321ae2 (plain ngspice, the
driver on its own supply source, waveform read once) WEN rises at
10.84 ns, EQE falls at the end of its early pulse at 11.01 ns and rises again at 11.36 ns, and it
stays high until 15.83 ns, 0.55 ns after WEN falls. The write wordline is above VDD/2 from 11.69 to
14.59 ns, so a pair that waited for EQE to fall would be off for the whole of it. A header on WEN
alone would open while EQ still joins the lines, because EQ falls after NA (11.05 ns, against
10.89 ns for NA). With NA and EQ as its gates, the header opens when EQ falls and closes when NA
rises at 15.40 ns, before EQB falls at 15.52 ns and EQ joins the lines again.

Parked nodes
^^^^^^^^^^^^

The parked driver leaves no node floating. The data takes the top device of the nand that makes
NA, of the equalizer gate and of the park gate. An inverse of the data (DB) drives a 0.42 um tie
from the node below each of those devices to VSS (NS, NE1 and NP, and NE2 through XMNE2, whose gate
NA is high when parked). With the data low those nodes would otherwise float between off devices
whenever WEN and EQE are low. With the data high each hangs from its gate's output through an on
device, and the tie is off. A tie is on only while the device above it is off, so it never carries
current. HX and the header's middle node HY are held at VDD through XMPC2 from the parked WBLB.
Every device now has its drain and source junctions, and the zero junctions of NE1, NE2 and NP are
gone.

.. list-table:: hold with the new driver (``signoff sim hold``, revision 8321ae2, schematic driver, extracted cell)
   :header-rows: 1

   * - Corner
     - dc_dev_mv
     - gmin_shift_mv
     - Time (s)
   * - tt
     - 69.842
     - 3.2e-05
     - 4.3
   * - ss_cold
     - 876.45
     - 0.374
     - 4.7
   * - ff_hot
     - 12.897
     - 0
     - 4.3
   * - sf_hot
     - 44.279
     - 1.2e-06
     - 3.4
   * - fs_hot
     - 17.855
     - 5.0e-07
     - 3.7

Every figure is the same as at revision 8f8b9e9 within 0.03 mV. No run fell back to a transient
operating point, and ss_cold took 4.7 s against about 7 s before.

Settling before the wordline
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

As built, EN_W and WEN left the control from one edge, and the write wordline opened while the
lines were still moving. The edges bench now prints settle_margin_ns, the time from both lines
within 10 % of their rails (the later of WBL rising through 0.9 VDD and WBLB falling through 0.1 VDD
after CLK fall) to the write wordline rising through 0.3 V. On revision 8f8b9e9 with this measure it
read -0.128 ns at tt (the wordline at 0.3 V at 11.08 ns and the lines settled at 11.21 ns).

The write wordline enable now takes eqe_late, WEN delayed by one delay cell, in place of
precharge_late, so the wordline opens one cell after WEN. No gate is added, and EN_W still falls
with the write window, before WEN. The wordline is shorter by that cell.

.. list-table:: Write timing (``signoff sim edges``, revision 8321ae2, and ``signoff sim control``, revision 16f85fa, schematic blocks, extracted cell)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - settle_margin_ns
     - 0.453
     - 0.775
     - 0.354
   * - write wordline above 0.3 V (ns)
     - 3.06
     - 4.92
     - 2.54
   * - edges_write, write_margin_ns
     - 0.939
     - 1.636
     - 0.709
   * - edges_read, read_margin_ns
     - 1.709
     - 3.016
     - 1.300
   * - CLK fall to EN_W (ns, control bench)
     - not run
     - 2.575
     - 1.210
   * - CLK fall to WEN (ns, control bench)
     - not run
     - 1.404
     - 0.681

The wordline was above 0.3 V for 3.59 ns at tt before. clock_stop is met at ss_cold and ff_hot.
The row edges_settle holds the margin at ss_cold and ff_hot. The edges bench took 38.5 s at tt,
41.3 s at ss_cold and 41.5 s at ff_hot, against 33.8 s at tt on revision 8f8b9e9.

Periphery bench
^^^^^^^^^^^^^^^

The periphery bench now makes EQE as the control does, as the or of an early pulse that ends just
after WEN rises and WEN delayed by one cell, so both edges of EQ are exercised. It raises the write
wordline of word 15 in the first column 0.5 ns after WEN in the write of one. That cell starts at 0
and must hold 1 at the end. Two figures feed the rows pair_drive and pair_equalizer at ss_cold and
ff_hot. A gate counts as on once it is past VDD/2 toward its conducting rail.

* pair_drive_mv is the least margin below VDD/2 of NA, EQ and WBLB (the pair's gate on its
  conducting side) while the write wordline is above VDD/2.
* pair_eq_overlap_ns is the time for which the header (NA and EQ both below VDD/2) and the
  equalizer (EQ above VDD/2 or EQB below it) are on together.

Because EQ is one of the header's gates, the start of a write cannot overlap under this definition,
and the figure is set by the end of the write, where NA must rise through VDD/2 before EQB falls
through it. Note that the figure reads the gates as the driver connects them. On a copy at tt with
the header's EQ device always on, it still read 0, so this figure does not check the wiring of the
header.

.. list-table:: Periphery bench (``signoff sim periphery``, revision 8321ae2, schematic blocks, extracted cell)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pair_drive_mv
     - 535.0
     - 508.6
     - 559.8
   * - pair_eq_overlap_ns
     - 0
     - 0
     - 0
   * - NA above VDD/2 to EQB below VDD/2 at the end of the write (ns, from the waveform)
     - 0.113
     - 0.171
     - 0.089
   * - t_write_ns
     - 0.312
     - 0.638
     - 0.247
   * - rbl_margin0_mv
     - 774.5
     - 791.2
     - 628.7
   * - ngspice time (s)
     - 50.6
     - 49.9
     - 61.0

t_write_ns now starts from the middle level that the early pulse leaves, and is 0.312 ns at tt
against 0.434 ns for the bench of revision 8f8b9e9, whose lines started from their park levels.
rbl_margin0_mv was 771.8 mV there, and the bench took 47.9 s at tt.

The waveform at tt, read once on a copy that writes out WEN, EQE, NA, EQ, EQB, HX, both lines, the
wordline and the written cell, shows EQ on from 7.86 to 8.37 ns with the lines at 0.87 and 1.06 V
when WEN rises at 8.15 ns. NA is below VDD/2 from 8.21 ns. The wordline is above VDD/2 from 8.64 to
12.38 ns, and during it WBL stays above 1.61 V, WBLB below 0.37 V and HX above 1.69 V while STB
falls (8.73 ns) and ST rises (9.06 ns) to 1.81 V. After WEN falls at 16.18 ns, NA rises through
VDD/2 at 16.31 ns and EQB falls at 16.42 ns, the lines meet at 0.89 and 0.82 V by 17.0 ns and are
parked by 18.0 ns. In the write of zero at 28 ns WBL stays below 2 mV and WBLB above 1.77 V.

Supply current
^^^^^^^^^^^^^^

The first form of the new driver (revision 16f85fa) drew 245.27 uA in ``signoff sim supply --corner
tt``, against 237.33 uA for revision 8f8b9e9 (run on an export of it), which left 4.7 uA under the
limit of 250 uA. The equalizer gate's stack (XMNE1 to XMNE3) is now 0.42 um wide in place of
0.84 um. It only has to bring EQ within the delay cell of each equalize window, and EQB now falls
0.11 ns after NA rises at the end of a write at tt in place of 0.08 ns. supply_current is
233.88 uA at revision 8321ae2, 16.1 uA under the limit. The equalized lines are a little further
apart when WEN rises (0.80 and 1.12 V in the edges deck at tt, against 0.86 and 1.10 V).

The charge of a write is taken on copies of the edges deck at tt with the driver's VDD on its own
source (plain ngspice, schematic driver and control, extracted cell), integrated from 5 to 22 ns
around the write of one that starts at CLK fall at 10 ns and ends with the park after CLK rise.

.. list-table:: Charge from the driver's VDD in one write of one at tt (fC)
   :header-rows: 1

   * - Driver and control
     - Charge
   * - revision 8f8b9e9 as built
     - 378.4
   * - copy of it with junctions on NE1, NE2 and NP
     - 383.4
   * - copy with the ties and DB as well
     - 386.0
   * - driver of 815eb87, control of 8f8b9e9
     - 392.0
   * - driver of 815eb87 without the pair, control of 9649ba3
     - 390.3
   * - driver and control of 16f85fa
     - 396.7
   * - driver and control of 8321ae2
     - 386.2
   * - driver of 8321ae2 without the pair
     - 379.9

The pair and its header take 6.3 fC a write, about 2.5 uA for 16 columns at one write
every 40 ns, against the 10 fC (4 uA) allowed to them. With the control of 9649ba3 the same driver
draws 4.3 fC more than with that of 8f8b9e9, which was not traced further. The supply bench fell
by 11.4 uA with the narrower stack, more than the driver's own 10.5 fC a write accounts for (4.2 uA
at 16 columns). Part of the rest is the lighter load on EQE, 3.3 fC a write from the main supply of
the same deck with one driver on EQE, and the remainder was not traced.

Had the pair taken more than 4 uA, XMPL would have been cut from 3 to 2 um, since the pair also
holds WBL. On the same copy of the edges deck that saves 3.9 fC a write in the driver's supply,
while the main supply draws 2.3 fC more, against 13.4 fC for the narrower stack (ngspice's own
integral over the same window). It was not needed, and XMPL stays at 3 um.

The pair shortens the write at ss_cold by 11 ps. write_ns is 1.627 ns at ss_cold without mismatch
(``signoff sim write_2ns --corner ss_cold --samples 0``, revision 8321ae2), 1.638 ns on a copy of
that run without the pair, and 1.638 ns at revision 8f8b9e9. At tt it is 0.919 ns against
0.924 ns at 8f8b9e9, and the bench takes 7.9 s against 7.7 s.

Rows run with the new driver
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table:: Rows that the driver and the control touch (``signoff sim``, schematic blocks, extracted cell)
   :header-rows: 1

   * - Row
     - Run
     - Result
   * - write_2ns
     - ss_cold and ff_hot, 30 samples each, revision 8321ae2; tt, sf_hot and fs_hot, 30 samples each, revision afafd62 (the same circuits)
     - 0 fails in every sample; write_ns 0.865 to 0.964 ns at tt, 1.558 to 1.710 ns at ss_cold, 0.454 to 0.545 ns at ff_hot, 1.190 to 1.329 ns at sf_hot and 0.459 to 0.549 ns at fs_hot (292, 433, 308, 279 and 279 s for the 30 runs)
   * - hold_dc, hold_gmin
     - all five corners, revision 8321ae2
     - as in the table above
   * - edges_write, edges_read, edges_settle
     - tt, ss_cold and ff_hot, revision 8321ae2; sf_hot and fs_hot, revision afafd62
     - as in the table above; settle_margin_ns 0.594 and 0.374 ns, write_margin_ns 1.211 and 0.831 ns, read_margin_ns 2.280 and 1.398 ns at sf_hot and fs_hot
   * - pair_drive, pair_equalizer
     - tt, ss_cold and ff_hot, revision 8321ae2; sf_hot and fs_hot, revision afafd62
     - as in the table above; pair_drive_mv 447.2 and 570.2 mV, pair_eq_overlap_ns 0 at sf_hot and fs_hot
   * - clock_stop
     - ss_cold and ff_hot, revision 16f85fa (the control is unchanged since)
     - met (wen_low_when_stopped 1)
   * - hold_traffic
     - ff_hot and sf_hot, revision 8321ae2
     - 65.33 mV at ff_hot (717 s) and 27.45 mV at sf_hot (688 s), against 64.7 mV (revision d2a68f5) and 28.46 mV (revision cfd6df3) above
   * - read_disturb
     - fs_hot and ff_hot, 10 samples each, revision 8321ae2, and 30 samples each, revision afafd62
     - worst of 30 samples 12.73 mV at fs_hot and 16.28 mV at ff_hot, read_errors 0 (328 s and 352 s for the 30 runs)
   * - supply_current
     - tt, revision 8321ae2
     - 233.88 uA
   * - patterns
     - tt and ss_cold, revision 8321ae2; ff_hot, sf_hot and fs_hot, revision afafd62
     - 0 errors at every corner (1045, 1028, 927, 825 and 936 s)
   * - function_tt
     - tt
     - 0 errors at revision 8321ae2 (706 s) and at revision 16f85fa (657 s)
   * - leak_hold0, leak_ratio
     - ff_hot and tt, revision 8321ae2
     - 0.235 nA at ff_hot, ratio 0.0133 at tt
   * - read_access, model_agreement
     - read_access at tt and ss_cold, model at tt, revision afafd62
     - 2.368 ns and 3.171 ns, 8.14 %, as before
   * - strike_50fc
     - tt, revision 8321ae2
     - 0 flips; the stretch rows print the same as at revision 8f8b9e9 (8 flips at 100 fC, 2 nodes stuck at 50 fC)

read_disturb ran at two of its five corners. Its other corners, and every row not in the table,
are left to the CI run.

Moving inputs and kit cells from their layouts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply bench of revision 8321ae2 changed only WE and RE. D, WA and RA stayed where the first
cycles left them, so 24 of the 26 input latches, the predecoders and the write drivers' data inputs
never switched, and every write rewrote the data that its word already held. Every macro bench also
took the kit cells from the kit's plain netlists, which have no junction areas and none of the
cells' own wiring, and the top level carried no wire on the control's nets.

The bench now writes all ones to word 3 and reads word 3 in alternate cycles, with D and WA at 0 in
the reads and RA at 0 in the writes, from an array whose every cell starts at 0 and is checked at
9 ns. It prints idd_ua over cycles 2 to 9 and idd_flip_ua over eight more cycles in which each write
turns a word of zeros into ones and the next cycle reads that word. Every kit cell of the macro's
configuration is simulated from the kit's own layout, extracted with capacitance by signoff. The top
level carries 37 fF of wire on PCHB, WEN, EQE and OLG, 29 fF on EN_R and EN_W and 2 fF on each
latched address and data net, and the control carries 46 fF on its latch gate (0.2 fF/um, the
drawn pitch, the data latches under their columns and the control and decoders at the left of the
array).

The waveform of the supply run of the clean-clone ``make check`` of revision 0e2024d, rerun in plain
ngspice with CLK, D0, WE, RE, RA0, WA0, DL0, WEN, the wordlines of words 3 and 5, Q0 and four cells
written out, was read once. WWL3 rises in every write cycle of the first ten and RWL3 in every read
cycle, D0, WE and WA0 are at 0 and RE and RA0 at 1 in the reads and the reverse in the writes, and Q0
ends every read at 1, after falling to 0 when the output latch opens in every read but the first. In
cycles 10 to 17 ST of word 4 of column 0, word 5 of column 0 and word 7 of column 15 rises from 0 in
the write of its word, having held 0 until then.

On revision 74f8176, which brought this bench and changed no circuit, ``signoff sim supply --corner
tt`` printed idd_ua = 321.1 uA against the limit of 250 uA, and idd_flip_ua = 388.7 uA (620 s of
ngspice time). The split below is from a copy of that run's deck with a zero-volt source in the VDD
of each group, in plain ngspice with signoff's start-up file, which printed 321.5 uA.

.. list-table:: Supply current at tt by block, revision 74f8176, the datasheet's pattern (uA)
   :header-rows: 1

   * - Block
     - Current
   * - write drivers
     - 114.3
   * - control, 26 input latches
     - 42.0
   * - control, delay cells
     - 26.7
   * - control, latch gate, precharge driver and CLK inverter
     - 22.3
   * - control, enable drivers and other gates
     - 30.0
   * - precharge
     - 37.2
   * - output latches
     - 18.7
   * - write decoder
     - 11.9
   * - read decoder
     - 7.9
   * - sense
     - 10.9
   * - array
     - -0.3

A lighter copy of the same deck, in which word 3 is the only drawn cell of each column and the
other words are lumped wordline and bitline capacitance, printed 320.1 uA with a source for each
instance of the control. An input latch whose data toggles every cycle draws 1.75 uA, and one whose
data is still 0.74 uA for its clock alone. The latch gate driver draws 9.7 uA, the EQE driver
9.0 uA and the PCHB driver 8.2 uA. In the write drivers XMPL and XMPR, which charge the lines, carry
about 77 uA, against 67 uA for one line charge of 93 fF from the middle level to VDD per column per
write.

Opening the data and write address latches only while WE is high, and the read address latches
only while RE is high, was tried on that lighter copy and does not save charge. With the inputs
changing 1 ns before CLK fall, WE and D fall together in a read after a write, and DL0 fell to
0.03 V while the gated latch gate was still at 0.34 V. The gated latches also still open at CLKD
rise, because WE is still high from the write. The copy's operating point was reached only by
source stepping. It was not run on the bench.

.. list-table:: Attempts at 250 uA (``signoff sim supply --corner tt`` on copies of revision 74f8176)
   :header-rows: 1

   * - Attempt
     - idd_ua
     - idd_flip_ua
     - Result
   * - precharge only in the high phase after a read, from a latch that holds the latched read enable through the high phase and a nand3 on the precharge driver
     - 316.8
     - 383.4
     - not kept
   * - every write driver device at two thirds of its width, 0.42 um at least
     - 309.6
     - 377.8
     - not kept; write_2ns still leaves no cell unwritten at ss_cold, ff_hot and sf_hot in 30 samples, but write_ns at ss_cold is 1.705 to 1.858 ns against 1.557 to 1.704 ns with the full driver
   * - both, with four delay cells to CLKD, a buf_4 on PCHB, an or2_2 on EQE and inv_2 for OLG and the CLK inverter
     - 301.8
     - 371.2
     - not kept

The row is out of reach with this architecture. In the datasheet's pattern, one write and one read
of all ones every 40 ns, the lines of the write drivers (77 uA through XMPL and XMPR), the read
bitlines (37.2 uA) and the 42 kit latches (60.7 uA) take about 175 uA whatever the control does. At
revision 74f8176 the rest is 146 uA: the control's clock, delay cells and enables 79 uA, the logic
of the write drivers about 37 uA, the decoders 19.8 uA and the sense 10.9 uA. The three attempts
cut 4.4 to 19.3 uA of it, and 250 uA would need 71 uA. Half of the output latches'
share is Q falling and rising again in each read of 1 after a read of 1, because the latch opens
while the sense still shows the precharged bitline. None of the three changes is kept, because the
row stays missed with each of them. The second takes about half of the write margin at ss_cold that
the 2 ns pulse leaves, and the first and third move the precharge and write timing that the edges,
control and model benches measure, for 4.4 to 8 uA. supply_current stands in ``signoff/pending``.

With the kit cells from their layouts, the retention bench at ss_cold found no operating point
(gmin stepping, source stepping and the transient op all ran, and the transient op lost word 1's
stored 1). The drawn sky130_fd_sc_hd__dlxtp_1 that loaded SO has feedback stack nodes that float
with their junctions while the latch is open or closed, and one such latch alone at ss, -40 C and
gmin 1e-21 failed dynamic gmin stepping, where the kit's plain netlist of it converged directly. SO
now drives a sky130_fd_sc_hd__inv_1 (1.65 um of gate against the latch's 1.06 um), and the bench
reaches its operating point by dynamic gmin stepping with word 0 at its settled levels (N1 0.549 V,
N2 0.743 V) and reads no word wrong (``signoff sim retention --corner ss_cold``). The model bench now
takes the kit cells from the same netlist as the other benches, in place of the kit's plain
netlists, and read access at tt is 2.525 ns on transistors against 2.32 ns in the model (8.13 %,
``signoff sim model --corner tt``).

hold_traffic with the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn cell, hold_traffic at ff_hot was 148.8 mV before the equalizer and 155.1 mV with it
(``signoff sim traffic --corner ff_hot`` on revisions 1c7b6b7 and 274e668, extracted cell), against
78 mV with the schematic cell. N2 of the cell holding 0 starts 84 mV above VDD after its write and
settled 149 mV below VDD after 100 writes of one to other words. XA4 leaks N2 to WBLB while WBLB is
low, and the drawn cell coupled 0.30 fF from WBL into N2 (0.07 fF from WBLB), so N2 sits above VDD
while WBL is high, XA4 conducts from N2 and that leakage grows. sf_hot was met at 27.6 mV.

Two faults were found and mended.

* The bench held WEN high for 8 ns of every 20 ns from a pulse source, more than twice the macro's
  write at ff_hot. WEN is high for 3.43 ns at ff_hot, 5.61 ns at sf_hot and 7.0 ns at ss_cold
  (``signoff sim control --corner ss_cold,ff_hot,sf_hot`` at revision 4d75251, from the rise of WEN
  after CLK fall to its fall after the write window). The bench now takes CLK at 50 MHz into
  ``rcs_control``, which latches the address and data and drives WEN, EQE and the write decoder's
  enable as in the macro. The first cycle writes word 0 and the next 100 write the other value to
  word 1.
* WBL left its n diffusion on metal 1 across N2's contact. It now leaves low in its diffusion, N2
  leaves high in its own, and the coupling is 0.17 fF (``signoff extract signoff/rcs_bitcell.toml``).

.. list-table:: hold_traffic (``signoff sim traffic``, extracted cell)
   :header-rows: 1

   * - Bench and cell
     - ff_hot (mV)
     - sf_hot (mV)
     - Run
   * - WEN from a pulse source, WBL across N2
     - 155.1
     - 27.6
     - revision 274e668
   * - WEN from the control, WBL across N2
     - 106.9
     - 24.2
     - working copy of revision 4d75251 with the new bench
   * - WEN from the control, WBL clear of N2
     - 64.8
     - 28.1
     - working copy with both changes

The waveform of the new bench at ff_hot, read once over its first 130 ns on a copy that saves the
control's outputs, shows CLK falling at 10.2 ns, WEN high from 10.96 to 14.76 ns and word 0's
write wordline from 10.88 to 13.97 ns. Every later cycle raises word 1's wordline, WBL rises and
WBLB falls, and N2 of the cell holding 0 moves from 2.077 V at 20 ns to 1.987 V at 129 ns.

With the control in the bench a run takes 520 s at ff_hot in place of about 100 s. A 0.5 ns step
limit in place of 0.1 ns gave 64.1 mV in 467 s, so the step limit stays.

The bench then still loaded each write line with a capacitor for the wire of the 15 other cells of
the column (53 fF, from 3.5 fF a cell) and had no cell at word 1, so the junctions of the other
cells' access devices and the cell that each write of word 1 flips were left out. It now holds two
``rcs_column`` instances of 16 extracted cells each, word 1 is written in a real cell, and words 2
to 15 hold 0 from ``.ic`` lines. On revision d2a68f5 it gives 64.7 mV at ff_hot and 28.1 mV at sf_hot
(``signoff sim traffic --corner ff_hot,sf_hot``), within 0.2 mV of the capacitor loads, and a run
takes 1,023 s at ff_hot in place of 520 s. Read once over its first 60 ns at ff_hot: word 0 of
column 1 is written to 1 by 13 ns, N2 of the cell holding 0 stands at 2.08 V at 15 ns, is kicked to
2.10 V by the write of word 1 at 32.6 ns and relaxes to 2.04 V, and ends at 1.915 V at 2.03 us.
The clean-clone ``make check`` of revision 4a3aa74 printed the same 64.7 mV and 28.1 mV, and its two
traffic runs took 2,208 s of ngspice time in place of 1,135 s at revision a178a93. With KLU (revision
a3fbade, Run time above) the clean-clone ``make check`` of revision b7c37e9 printed 64.7 mV and
28.5 mV, in 1,330 s.

Since revision cfd6df3 the traffic deck is written by hand and includes its held words from
``benches/traffic_held.spice``, which ``scripts/gen_benches.py`` types out. ``signoff sim traffic
--corner sf_hot`` gives 28.464 mV as before. A copy of that run's deck that saves word 1 of both
columns, words 2 and 15 and WWL1, run to 90 ns in plain ngspice, was read once. The held cells start
with ST at 0 V and N2 at 1.62 V from the included lines, WWL1 is high at 35, 55 and 75 ns, ST of word 1
in column 0 rises to 1.61 V by 35 ns and stays there, word 1 of column 1 stays at 0, and words 2 and
15 hold 0 throughout.

Timed model
-----------

The planted circuit fault of the model (``tests/faults/narrow_wordline_driver.patch``) first had
to be chosen so that a transistor row catches it, because the model bench builds its parameters
from the same faulty decoder and model_agreement still holds. A wordline driver pull-up of 1 um in
place of 4 um slows CLK fall to RWL1 at tt from 382 ps to 624 ps in the decode block of the model
bench (plain ngspice on that deck), about 0.25 ns, which no row catches. At the minimum width of
0.42 um the decode block gives 1085 ps at tt, and at ss_cold RWL1 reaches VDD/2 1.87 ns after CLK
fall (606 ps without the fault) and not 90 % of VDD within 3 ns. read_access at ss_cold is then
5.233 ns, above its 5 ns limit (``signoff sim signoff/rcs_sram16x16.toml read_access --corner
ss_cold`` on a copy with the patch and ``python3 scripts/gen_row_decoder.py``), against 3.171 ns
without it. On the same copy the model bench at tt gives ``T_CLK_Q_PS`` 2216 in place of 1163
(decode 1085 ps, column 910 ps, latch 221 ps) and ``access_error_pct`` 5.86. The fault is
therefore planted at 0.42 um and judged by read_access. Its margin over the limit is only 0.23 ns
at ss_cold, so a faster read path can hide it and it must be checked again after one.

Self-test controller
--------------------

* The logic fault was first planted on one descending element alone, with element 3 or element 4
  run upwards (two copies of ``rtl/rcs_bist.sv``, ``python3 scripts/bist_bench.py`` on each). Both
  copies printed failures = 0. The coupling fault of word 11 on word 2 needs a rising write of word
  11 before word 2 is read in the same element, and the descending element left in place does this
  in one of the two data passes. The planted fault now takes the word address from the step count
  without its inversion, so both descending elements run upwards, and the coupling fault is missed
  in both passes (failures = 1).
* In the first cut of the March C- bench, the check that ``pass`` equals the inverse of ``fail``
  ran in the same time step as the rising edge that set ``done``, before ``pass`` had followed, and
  the clean run failed. The bench now checks 1 ns after ``done`` rises, and counts cycles and checks
  the ports at CLK fall, where the macro captures them.

Layout
------

DRC failures met while drawing the bitcell (``layout/rcs_bitcell.tcl``):

* Shared source and drain contacts of an lvt and a standard device overlap only in part, and Magic
  reports such overlapping contacts between subcells. Every device is flattened into the cell.
* The gate contact of a 0.15 um gate is widened, and beside a contacted 0.29 um shared diffusion
  it broke poly.2 spacing to the next gate. Such diffusions are drawn 0.30 um wide.
* Gate contacts below the n row were too close to the substrate tap (licon.9 together with
  psdm.5a). The n row was raised away from the tap.
* Where a shared diffusion joins devices of different widths (XN2 0.42 um beside XN1 1.0 um, XP2
  1.5 um beside XP1 0.42 um), the end cap of the narrow gate lay 0.01 um from the wide diffusion
  (poly.4, found by the Magic DRC of the array). A shared diffusion is 0.375 um wide wherever the width steps.
* A via pad joined to the next pad by a 0.14 um metal-2 run, and a via pad ending a metal-1 track
  beside a metal-1 jog, left notches narrower than met2.2 and met1.2 (0.14 um). The run is drawn as
  wide as the pads, and the notch on metal 1 is filled.

Stock flow
----------

The first floorplan of the self-test controller took the flow's default sizing at 40 % core
utilisation, which gave a die of 58 x 58 um for its 80 ports. Detailed routing still had 8 metal 3
spacing violations at the 19th iteration, among the pins crowded on the die edge, and the run was
stopped. The die is now fixed at 100 x 100 um with an 80 x 80 um core (``DIE_AREA`` and
``CORE_AREA`` in ``flow/config.mk``), and routing ends with no violation.
