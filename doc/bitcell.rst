Bitcell
=======

The cell (``cells/rcs_bitcell.spice``) is the reduced-charge-sharing cell of *Low-leakage soft error
tolerant dual-port SRAM cells for cache memory applications* (Microelectronics Journal, 2012, section 2
and table 1) in its improved-leakage form. It has four storage nodes. ST and N1 hold the stored bit,
STB and N2 its complement, and no device joins the two nodes of a pair in either state. The published
figure with the latch wiring is not available, so the wiring below was found by a search over every
wiring of six latch devices (see the design notes).

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type, W/L (um)
     - Drain, gate, source
     - Role
   * - XA1
     - pfet_01v8, 1.0/0.15
     - ST, WWLB, WBL
     - write access of ST
   * - XA2
     - nfet_01v8_lvt, 1.0/0.15
     - N1, WWL, WBL
     - write access of N1, holds the floating N1 low
   * - XA3
     - nfet_01v8_lvt, 2.0/0.15
     - STB, WWL, WBLB
     - write access of STB
   * - XA4
     - pfet_01v8, 0.42/0.18
     - N2, WWLB, WBLB
     - write access of N2, holds the floating N2 high
   * - XP1
     - pfet_01v8, 0.42/1.0
     - ST, N2, VDD
     - pull-up of ST
   * - XN1
     - nfet_01v8, 1.25/0.15
     - ST, STB, VSS
     - pull-down of ST
   * - XP2
     - pfet_01v8, 1.5/0.25
     - STB, ST, VDD
     - pull-up of STB
   * - XN2
     - nfet_01v8, 0.42/2.0
     - STB, N1, VSS
     - pull-down of STB
   * - XP3
     - pfet_01v8, 0.42/2.0
     - N1, STB, VDD
     - only latch device of N1
   * - XN3
     - nfet_01v8, 0.42/4.0
     - N2, ST, VSS
     - only latch device of N2
   * - XC1, XC2
     - cap_mim_m3_1, 3.87 x 3.87 and 4.47 x 4.47 (32 fF and 43 fF)
     - ST and STB to VSS
     - strike charge
   * - XR1, XR2
     - nfet_01v8_lvt, 0.42/0.15 each
     - RBL to VSS, gates RWL and ST
     - single-ended read port

The write bitlines park at WBL low and WBLB high, which are the levels of a written zero.

States
------

.. list-table::
   :header-rows: 1

   * - Stored
     - ST
     - N1
     - STB
     - N2
   * - 1
     - 1 (XP1)
     - 1 (XP3)
     - 0 (XN2)
     - 0 (XN3)
   * - 0
     - 0 (XN1)
     - 0, floating on XA2
     - 1 (XP2)
     - 1, floating on XA4

The cell is fully static while it holds a one. While it holds a zero, N1 and N2 float. N1 is held low
by the leakage of XA2 to the parked WBL against XP3, and N2 is held high by the leakage of XA4 from the
parked WBLB against XN3. Each access device of a floating node is of the type that passes its
floating level strongly, so the parked line also sets that node when the cell is written.

Device choices
--------------

The latch uses nfet_01v8 and pfet_01v8 only, because SKY130 has no high-threshold nfet. Every device
that is off with the full supply across it while a zero is held is long (XP1 1.0 um, XN2, XP3 2 um, XN3
4 um), which keeps the cell's current holding zero at 0.25 nA at ff_hot (leakage bench, schematic, clean-clone
``make check`` of revision de77ff7). The lone devices XP3 and
XN3 are long for a second reason: the floating levels are ratios of two leakages, and these lengths let
XA2 and XA4 win at the hot corners, including sf_hot, where the p access leaks least against the n
device. XA4 is 0.18 um long and not 0.15 um. While other words of the column are written with a one,
WBLB is driven low and XA4 leaks the floating N2 towards it, which at 0.15 um moved N2 by 100.6 mV at
fs_hot in one mismatch sample of read_disturb. The cost is the level of N2 at -40 C (see the known
limits).

The read port is two nfet_01v8_lvt devices for speed. The inner one is gated by ST, so a held zero leaves
both off and the read bitline does not move. Both are 0.15 um long, because the stack leaks about 0.1 nA
at ff_hot.

ST is written through a p device and STB through an n device. A written one then reaches both nodes at
full level, which turns off XN1 and XP2, the strong holders of the zero state. A written zero reaches ST
and STB only to within a threshold of their rails, but N1 and N2 are written at full level by their own
access devices, which turns off XN2 and XP1, so nothing opposes ST and STB until XN1 and XP2 finish the
write. XA2 and XA3 are lvt, so the held zero of N1 and the written one of STB arrive at ss_cold within a
2 ns wordline pulse.

After the pulse XN3 starts to drain N2 while ST is still above its threshold, so XN1 must pull ST down
before N2 falls far enough to turn XP1 on. At ss_cold STB arrives only about 0.84 V high, and XN1 is
1.25 um wide for that race. It is no wider, because a wider XN1 also pulls ST down faster while a
strike holds STB up with a one stored, and because a 50 fC strike on ST holding zero must still move
ST by 0.3 V for the strike bench to accept that it landed (0.33 V at tt with 1.25 um, 0.28 V with
1.5 um, extracted cell).

Hardening
---------

A strike is a 5 ps / 50 ps double-exponential current on one node. A node at 1 is struck through its n
diffusion, with the current leaving the node, and a node at 0 through its p diffusion. Every storage node
has both diffusions, so all eight cases are struck.

N1's pull-up is gated by STB and N2's pull-down by ST. A strike on a floating node, or on the node that
gates its lone device, can therefore leave at most that one floating node wrong, and at -40 C nothing
restores it for seconds or more. The devices that a floating node gates lose every fight that a wrong
floating node starts. With N1 left high, XN2 loses to XP2, which has 29 times its W/L, and with N2 left
low, XP1 loses to XN1, which has 20 times its W/L. Both fights stay won with N1 and N2 both wrong.

ST and STB carry a MIM capacitor each. A 50 fC strike then moves ST or STB by less than half of the
supply, so the holder across the cell keeps the gate drive with which it wins its fight. A strike on ST
while a one is held, for example, leaves XP2 too little drive to lift STB before XP1 restores ST, and a
second strike on ST after N1 was left high leaves XP2 enough drive to hold STB.

The strike bench (``benches/strike.sp``, typed out by ``scripts/strike.py``) writes a cell holding 0
and a cell holding 1 through the macro's own decoder and write drivers, checks all eight storage nodes
before each strike, and prints the peak move of every struck node. A strike that moved its node by less
than 0.3 V fails the run. From every state with a node more than 10 % of VDD off its level 100 us after a
first strike, every other node of that cell is struck again. A flip is ST on the other side of VDD/2
20 ns after a strike or at the end of the run (1 s after a first strike, 100 us after a second one). The
bench prints single and second-strike flips apart, their sum as the row's figure, and the recovery time
of every node left wrong.

Floating levels and recovery
----------------------------

The hold bench forces N1 and N2 of a cell holding 0 in turn, sweeps each across the supply, and takes
its level where the current that the cell drives into it turns back towards its rail, so the level is
the devices' and not the simulator's. The same sweeps with a hundredth of gmin move no level by more
than 0.4 mV. The recovery times are those the strike bench prints for a node left more than 10 % of
VDD off its level 100 us after a 50 fC strike, until it is back within 10 % for good. Where no node is
left wrong, the column says so.

.. list-table::
   :header-rows: 1

   * - Corner
     - N1 above VSS (mV)
     - N2 below VDD (mV)
     - After a strike on N1
     - After a strike on N2
   * - tt
     - 70
     - 4.4
     - 7.2 ms
     - 2.3 ms
   * - ss_cold
     - 549
     - 876
     - not within 1 s (STB back after 48 ms)
     - not within 1 s
   * - ff_hot
     - 2.4
     - 0.8
     - none left wrong
     - none left wrong
   * - sf_hot
     - 1.7
     - 44
     - none left wrong
     - 0.12 ms
   * - fs_hot
     - 18
     - 0.2
     - 0.17 ms
     - none left wrong

Strikes on ST and on STB leave no node wrong at any corner. All figures are from the schematic, in
the hold and strike benches of a clean-clone ``make check`` of revision de77ff7.

Known limits
------------

* At ss_cold the floating N2 settles about 0.88 V below VDD, where the off current of XN3 outweighs that
  of the 0.18 um XA4 (56 mV below VDD with XA4 at 0.15 um). XP1 is then partly on against XN1. No
  strike flips the cell there, but hold_dc is not met at ss_cold.
* At -40 C the floating N1 settles near 0.55 V. The gate-induced drain leakage of XP3, whose gate is at
  VDD, is 25 fA at ss_cold, while the off current of XA2 is 0.14 fA (with N1 at 0.2 V, schematic, a direct
  operating point of the search's level deck on a copy). The level
  is below the threshold of XN2 at those corners, and the strike bench finds no flip at ss_cold, but
  the project row hold_dc (100 mV) is not met at ss_cold and stands in ``signoff/pending``.
* With N1 at its settled level, XN2 is partly on against XP2, and at tt and -40 C the cell holding 0
  draws 30.2 nA, against 5 pA holding 1 (leakage bench at revision e8d4cca). The specification
  limits leakage at the fast corner and 125 C only.
* While a one is held, XA1 has the supply across it, and the cell draws 211 nA at ff_hot (leakage bench,
  schematic, same run). The
  specification limits the current holding zero, which the calibration tables mostly hold.
* A 100 fC strike (the stretch row) flips the cell at every corner.

Layout
------

The cell is drawn by ``layout/rcs_bitcell.tcl``, a Magic script that places each device from the
PDK's own generator (``magic::gencell_makecell`` with the ``sky130::sky130_fd_pr__*`` devices, no
guard ring) and wires them with painted rectangles. Device and capacitor sizes are Tcl variables at
the top of the script and must equal those of ``cells/rcs_bitcell.spice``. The n devices form one
row above the substrate tap and VSS rail, and the p devices one row in the n-well below the well
tap and VDD rail. Four horizontal metal-1 tracks (ST, N2, N1, STB) run in the channel between the
rows. ST and STB have their diffusions at the left of the cell and N1 and N2 at the right, with the
long devices XN2, XN3, XP1 and XP3 between them.
WBL and N2 have neighbouring n diffusions. WBL is contacted low in its diffusion and leaves on a
metal-1 run below N2's contact, which is high in its own, so the two never face each other on
metal 1. This holds the coupling from WBL into N2 to 0.17 fF (0.30 fF when WBL left across N2's
contact), because WBL swings in every write of one to another word while N2 floats.

The two MIM capacitors lie side by side over the n row at the drawn sizes of the schematic (XC1
3.87 x 3.87 um, XC2 4.47 x 4.47 um). Their bottom plates are one metal-3 plate, which reaches the
VSS edge and is tied to the VSS rail at the left edge. Any other metal 3 must stay 1.34 um from
capm, so the word lines are drawn on metal 1 and each top plate is taken up on metal 4 to a
metal-3 pad above the p row, from where metal 2 drops to the ST or STB track.

.. list-table::
   :header-rows: 1

   * - Line
     - Layer and direction
   * - WBL, WBLB, RBL
     - metal 2, vertical
   * - RWL, WWL (below the n row), WWLB (above the p row)
     - metal 1, horizontal
   * - VDD (top edge), VSS (bottom edge)
     - metal 1, horizontal, shared with the mirrored neighbour
   * - VSS plate of XC1 and XC2
     - metal 3, shared with the mirrored neighbours below and beside

The cell is 10.815 um wide and 8.38 um high (90.6 um2), and the array pitch is the same. The
implant of the substrate tap reaches past three edges and overlaps the neighbour's, so the area
figure of signoff, taken from the bounding box, is 94.11 um2 (371.85 um2 for the array). The array
cell ``rcs_bitcell_array`` holds four cells mirrored in both axes (2 x 2), with
``cells/rcs_bitcell_array.spice`` as its hand-written schematic. Its two VSS rails, at the top and
bottom edges, are joined by the level above.

The distance between a same-level pair is the shortest distance between any source or drain
diffusion of one node and any of the other, as printed by the script.

.. list-table::
   :header-rows: 1

   * - Pair
     - Distance (um)
     - Nearest diffusions
   * - ST, N1
     - 6.58
     - drain of XN1, drain of XA2 (both in the n row)
   * - STB, N2
     - 7.02
     - drain of XP2, drain of XA4 (both in the p row)

Wire capacitance per cell, summed over all couplings of the line, as extracted by
``signoff extract signoff/rcs_bitcell.toml`` (capacitance only, the MIM capacitors excluded):

.. list-table::
   :header-rows: 1

   * - Line
     - fF per cell
   * - WBL
     - 3.37
   * - WBLB
     - 3.58
   * - RBL
     - 2.55
   * - WWL
     - 2.80
   * - WWLB
     - 2.30
   * - RWL
     - 3.39

A column of 16 cells therefore carries about 54 fF on WBL, 57 fF on WBLB and 41 fF on RBL, and a
row of 16 cells 37 to 54 fF on each word line, against the 16 fF and 20 fF estimated before the cell was
drawn.

The layout is built and checked with these commands:

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - runs ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
       layout/rcs_bitcell.tcl``, which prints the pair distances and the Magic DRC count of both
       cells and writes ``build/gds/rcs_bitcell.gds`` and ``build/gds/rcs_bitcell_array.gds``
   * - ``signoff run signoff/rcs_bitcell.toml``
     - DRC in Magic's full rules and in the PDK's KLayout deck, LVS (Magic and Netgen) of the cell
       and the array, the planted layout fault, and the cell_strike_50fc row on the extracted cell
   * - ``signoff extract signoff/rcs_bitcell.toml``
     - writes the extracted netlists to ``build/extracted/``
   * - ``$PYTHON_EXE layout/plot_layout.py``
     - draws ``doc/rcs_bitcell_layout.png`` from the GDS, with the metal-3 plate and the MIM
       capacitors in outline

.. image:: rcs_bitcell_layout.png

All figures of this section and the image are from the layout of revision 9be2256, made by
``make layout``, ``signoff extract signoff/rcs_bitcell.toml`` and ``layout/plot_layout.py``. In the
clean-clone ``make check`` of revision a178a93, which has the same cell, ``signoff run
signoff/rcs_bitcell.toml`` ended in SIGNOFF PASS. It found no DRC violation in either cell, Netgen
matched the cell and the array uniquely, the planted fault (``tests/faults/layout_open_xp1_gate.patch``,
the gate contact of XP1 left out) was caught in LVS, and the extracted cell alone had no flip at
50 fC, first or second strike, at any of the five corners (cell_strike_50fc). The counts of 14
devices (12 transistors and 2 MIM capacitors) and 8 ports in the cell and 56 devices and 14 ports in
the array are from the same check at revision b23b80e, whose cell differs only in the width of XN1.
