Bitcell
=======

The cell (``cells/rcs_bitcell.spice``) is the reduced-charge-sharing cell of *Low-leakage soft error
tolerant dual-port SRAM cells for cache memory applications* (Microelectronics Journal, 2012, section 2
and table 1) in its improved-leakage form. It has four storage nodes. ST and N1 hold the stored bit,
STB and N2 its complement, and the two nodes of each pair are never joined by a conducting device
while a zero is held. The published figure with the latch wiring is not available, so the wiring
below was derived for this macro.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type, W/L (um)
     - Drain, gate, source
     - Role
   * - XA1
     - nfet_01v8_lvt, 1.0/0.15
     - ST, WWL, WBL
     - write access of ST, passes a one high enough to turn off XP2
   * - XA2
     - nfet_01v8_lvt, 0.42/0.15
     - N1, WWL, WBL
     - write access of N1, holds N1 low by leakage
   * - XA3
     - pfet_01v8, 1.5/0.15
     - STB, WWLB, WBLB
     - write access of STB
   * - XA4
     - pfet_01v8, 0.42/0.25
     - N2, WWLB, WBLB
     - write access of N2, holds N2 high by leakage
   * - XP1
     - pfet_01v8, 0.42/0.5
     - ST, N2, VDD
     - pull-up of ST
   * - XN1
     - nfet_01v8, 1.0/0.35
     - ST, STB, VSS
     - pull-down of ST
   * - XP2
     - pfet_01v8, 1.0/0.25
     - STB, ST, VDD
     - pull-up of STB
   * - XN2
     - nfet_01v8, 0.42/1.0
     - STB, N1, VSS
     - pull-down of STB
   * - XP3
     - pfet_01v8, 0.42/0.5
     - N1, STB, VDD
     - only latch device of N1
   * - XN3
     - nfet_01v8_lvt, 0.42/0.5
     - N2, ST, STB
     - only latch device of N2
   * - XR1, XR2
     - nfet_01v8_lvt, 0.42/0.15 each
     - RBL to VSS, gates RWL and ST
     - single-ended read port

SKY130 has no high-threshold nfet, so the latch uses nfet_01v8 and pfet_01v8 with lengths of
0.25 um or more (0.5 um on the p devices that are off while a zero is held), which keep the cell
below 10 nA at ff_hot. The read port uses nfet_01v8_lvt for speed. Its length stays at 0.15 um
because the two series devices are both off while a zero is held, and the stack leaks about 0.1 nA
at ff_hot. Three more devices are lvt for reasons other than speed. XA2 must leak more than XP3 to
hold the floating N1 low. XA1 and XN3 carry no leakage while a zero is held (XN3 joins two nodes at
the same level, XA1 joins ST to WBL, both low), and their lower threshold lets a 2 ns pulse write a
one at ss_cold, where a standard device leaves ST near 0.63 V. XA4 is 0.25 um long, so a WBLB driven
low by writes to other words of the column leaks less into the floating N2. In the hold bench at
ff_hot, traffic_dev_mv is 46 mV at 0.25 um (CI run of revision c651bd3) and 70 mV at 0.15 um
(``signoff sim hold`` on a copy). The cost is a weaker hold of N2 at sf_hot: dc_dev_mv is 27.6 mV
against 5.8 mV. All figures are from the schematic.

States
------

.. list-table::
   :header-rows: 1

   * - Stored
     - ST
     - N1
     - STB
     - N2
     - Driven nodes
   * - 1
     - 1 (XP1)
     - 1 (XP3)
     - 0 (XN2)
     - 0 (XN3 to STB)
     - all four
   * - 0
     - 0 (XN1)
     - 0, floating
     - 1 (XP2)
     - 1, floating
     - ST and STB

The cell is fully static while it holds a one. While it holds a zero, N1 and N2 float. N1 is held
low by the leakage of its lvt access device to WBL, which the write driver parks low, against the
leakage of XP3. N2 sits between WBLB, parked high, and STB through XN3, so both of its paths lead to
the same level. The access device of each floating node is of the type that passes its level
strongly (n for the node that floats low, p for the node that floats high), so the parked line
holds it at every corner where leakage is large enough to matter.

Strikes
-------

A strike is a double-exponential current (5 ps and 50 ps) of 50 fC or 100 fC on one node. A node at 1
is struck through its n diffusion, with the current leaving the node, and a node at 0 through its p
diffusion. Every storage node has both diffusions, so all eight cases are struck.

In the state holding one, a strike on ST or STB turns on no device that opposes another node. The
struck node is restored by its holder, whose gate is a node that the strike does not reach. A
strike on N1 turns on XP2, and a strike on N2 turns on XN1. Each of these fights the holder of its
node until the struck node is restored.

In the state holding zero, a strike on ST turns on XN3, which joins N2 to STB. Both are high, so
N2 keeps its level. This replaces a pull-down to VSS, which let a strike on ST clear N2 and then
hold ST high through the loss of XN1's gate. A strike on STB turns on XP3 for its duration. XP3 is
long, so N1 rises only partly. A strike on N1 leaves it high with nothing to restore it at low
temperature. N1 then turns on XN2 against XP2. XN2 is long, so STB stays above half of VDD at every
corner and the bit survives, but N1 stays wrong (stuck_nodes in the strike bench). A strike on N2
leaves it low in the same way, with only the leakage of XA4 from the parked WBLB to restore it.
N2 then turns on XP1 against XN1. XP1 is weak, so ST stays low and the bit survives, but N2 stays
wrong.

The read port is gated by ST. ST has a holder in both states, so no single strike leaves it wrong
at the corners where the cell holds.

Known limits
------------

The ST and STB pull-ups and pull-downs fight in opposite directions in the two states. With six
latch devices on four nodes, every wiring tried leaves one of those fights to be won by sizing.
The results of each wiring are listed in the design notes.
