Datasheet
=========

rcs_sram16x16 is a 16-word by 16-bit two-port SRAM macro for SKY130 (sky130A, 1.8 V devices). It has
one write port with differential write bitlines, one read port with a single-ended read bitline, and
one clock. Its bitcell is the reduced-charge-sharing cell in its improved-leakage form, in which a
strike on any single storage node does not flip the stored bit. The macro is built for calibration
tables that are mostly zeros and are held through long idle periods at up to 125 C. It has no trim,
so every figure is untrimmed.

.. code-block:: text

     RA RE WA WE D ---> input latches ---------------------------------+
     CLK ---> CLKD delay ---> gating: EN_R EN_W WEN EQE PCHB OLG        |
                                                                       v
      +---------------+  WWL[15:0]                    +---------------+  RWL[15:0]
      | row_decoder   |  WWLB[15:0]                   | row_decoder   |
      | write, EN_W   |-------------+                 | read, EN_R    |------+
      +---------------+             v                 +---------------+      v
      +----------------------------------------------------------------------------+
      | 16 x rcs_column, each of 16 x rcs_bitcell, with WBL WBLB and RBL           |
      +-----^-------------------------------------------+--------------^-----------+
            |                                           |              |
      write_driver x16 (D, WEN, EQE)             read_sense x16   rbl_precharge x16 (PCHB)
                                                        | SO
                                             output latch x16 (OLG) ---> Q[15:0]

The input latches, the CLKD delay, the gating and the output latches are sky130_fd_sc_hd cells. The
row decoders, precharge, write drivers, sense and bitcell are transistor-level blocks.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock, whose high phase precharges the read bitlines and whose low phase is the access
   * - WE
     - in
     - write enable, active high
   * - WA[3:0]
     - in
     - write address
   * - D[15:0]
     - in
     - write data
   * - RE
     - in
     - read enable, active high
   * - RA[3:0]
     - in
     - read address
   * - Q[15:0]
     - out
     - read data, from a sky130_fd_sc_hd__dlxtp_1 latch each
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground

Every input but CLK drives the D pin of one sky130_fd_sc_hd__dlxtp_1 latch. All input latches share one gate,
which is open while CLK and its delayed copy CLKD are both high.

The timing figures and t_clk_q are for Q driving one sky130_fd_sc_hd__dfxtp_1 input. Q comes from a
dlxtp_1, so a larger load delays it and should be buffered.

Operation
---------

The inputs are captured when CLK falls. In the low phase of CLK that follows, the read wordline of the
addressed word rises if RE was high, and the write wordline of the addressed word rises if WE was high.
A read-only cycle raises no write wordline and a write-only cycle no read wordline. The write is
self-timed from CLK fall, and the write drivers park the write bitlines at the levels of a written zero
(WBL low, WBLB high) when it ends. In a write of one each driver first joins its two lines, then
pulls WBL up and WBLB down, and a cross-coupled p pair holds the high line at VDD while the cell
flips. The write wordline rises only once both lines are within 10 % of their rails. In the high
phase the read bitlines are precharged.

The output latches are transparent only in read cycles while CLK is low, and close at CLK rise, so Q
holds in every other cycle. A read and a write of different words in one cycle both take effect. A
read and a write of the same word in one cycle give an undefined Q. A word written in one cycle is
read back correctly in the next.

The macro has no reset, and no state is promised at power-up. Every word must be written before it is
read.

Timing
------

.. code-block:: text

                   |<-------- t_high -------->|<-------- t_low -------->|
                   +--------------------------+                         +-----
     CLK           |                          |                         |
              -----+                          +-------------------------+
                                    t_su       t_hold
                              |<------------->|<--->|
     RA RE WA  ---------------X=====================X---------------------------
     WE D                           stable
                                              |<-->| t_qh
                                              |<---------------->| t_clk_q
     Q, read   == previous =========================XXXXXXXXXXXXXX== read data =
     Q, no read == previous ====================================================

Read access, as the specification defines it, is t_su plus t_clk_q with the read address arriving
exactly t_su before CLK fall. t_qh is the time after CLK fall for which Q still shows the previous
read. Between t_qh and t_clk_q Q is not valid. In a read of a 1 that follows a read of a 1, Q falls to
0 in that window, because the output latch opens while the sense output still shows the precharged
read bitline, and returns to 1 when the read bitline has discharged.

.. list-table:: Timing (ns)
   :header-rows: 1

   * - Parameter
     - Rated
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
     - Run
   * - t_su, every input
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - read_access, met with it
   * - input latch setup alone
     -
     - -0.079
     - -0.100
     - -0.088
     - -0.058
     - -0.104
     - check
   * - t_hold, every input, for a CLK fall at the pin of at most 0.11 ns
     - 0.6
     - 0.316
     - 0.513
     - 0.228
     - 0.351
     - 0.277
     - check
   * - t_high, t_low, least
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
     - every macro bench
   * - read access, t_su + t_clk_q
     - at most 5
     - 2.525
     - 3.483
     - 2.145
     - 2.791
     - 2.328
     - read_window_C
   * - t_clk_q, read access less 1.0
     -
     - 1.525
     - 2.483
     - 1.145
     - 1.791
     - 1.328
     - read_window_C
   * - CLK fall to Q valid at the pins, read of 1
     -
     - 1.348
     - 2.249
     - 0.971
     - 1.594
     - 1.172
     - read_window_C
   * - t_qh
     -
     - 0.449
     - 0.730
     - 0.336
     - 0.498
     - 0.422
     - read_window_C
   * - Q low in a read of 1 after a read of 1
     -
     - 0.898
     - 1.515
     - 0.633
     - 1.093
     - 0.749
     - read_window_C

These pin figures come from a bench whose OLG drives one of the sixteen output latches, so in the
macro Q changes later than they give. The timing figures and t_clk_q are for Q driving one
sky130_fd_sc_hd__dfxtp_1 input. Q comes from a dlxtp_1, so a larger load delays it and should be
buffered.

The rated t_su of 1.0 ns covers the input latch and the address predecoder at the slowest corner, and
read access is measured with it. The control bench moves the data bits in 40 ps steps around CLK fall.
The input latch setup alone is the least setup at which every bit is still captured, and t_hold is the
time after CLK fall at the pin from which a change is no longer captured. Each is the worse of a
rising and a falling input. Both were found on D, and they hold for every input, because every input
passes the same latch cell on the same gate. A negative setup means that the latch still captures
data that arrive after CLK fall at the pin. The latch takes a falling input for longer than a rising
one (0.513 ns against 0.140 ns at ss_cold), so the hold of the table is that of a falling input.

The rated t_hold of 0.6 ns is the timed model's ``T_HOLD_PS``. It lies 87 ps above the largest hold
found at the corners (0.513 ns at ss_cold) and at the seven crossings (0.464 ns at ss, 1.62 V,
125 C). It holds for a CLK fall at the pin of 0.11 ns or less from 90 % to 10 % of VDD, which the
benches' sky130_fd_sc_hd__buf_4 gives from a 0.1 ns source edge. A slower clock edge closes the
latches later and lengthens the hold.

Every macro bench runs CLK at the rated 50 MHz with 10 ns high and 10 ns low phases and 0.1 ns edges
at the source, through a sky130_fd_sc_hd__buf_4. No shorter phase has been simulated, so 10 ns is the
least rated phase and not a limit of the circuit. The control bench also holds CLK low for 30 ns after
a write, and WEN and the write wordline enable are low by then at every corner (row clock_stop).

The rated t_clk_q is read access less the 1.0 ns setup. The timed model takes its own CLK fall to Q
from block simulations (the model document gives 1.320 ns at tt). At the pins it is
0.16 to 0.24 ns shorter, because in the read_access bench the address source edge ends 1.0 ns before
the clock source edge starts, and the two pass different buffers into different loads. The pin figures
come from the read_window bench (runs read_window_C), which ``scripts/gen_benches.py`` types out
beside read_access: the same deck with a fifth cycle that reads word 1 again while Q holds the 1 of
the previous read, and CLK, OLG, RBL, SO and Q written out. Every time is taken between
VDD/2 crossings of CLK and Q at the macro's pins. In that cycle Q falls fully to VSS at every corner.
In a read of 0 after a read of 1, Q changes only once, when the output latch opens.
It prints the same t_access_ns as the read_access run at tt (read_access_tt) to the last digit,
because its first 80 ns are unchanged, and its read access at each corner is the one in the table.

.. image:: datasheet_read_window.png

At tt, read access was also run at both ends of the supply range and of the temperature range.
It moves by 0.53 ns from 1.62 V to 1.98 V, and by less than 0.03 ns from -40 C to 125 C.

.. list-table:: Read access at tt (ns)
   :header-rows: 1

   * - Condition
     - Read access
     - Run
   * - 1.62 V, 27 C
     - 2.848
     - read_access_vdd
   * - 1.80 V, 27 C
     - 2.525
     - read_access_tt
   * - 1.98 V, 27 C
     - 2.322
     - read_access_vdd
   * - 1.80 V, -40 C
     - 2.527
     - read_access_temp
   * - 1.80 V, 125 C
     - 2.504
     - read_access_temp

.. image:: datasheet_read_access.png

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Run
   * - supply voltage
     -
     - 1.62 to 1.98 V
     -
   * - temperature
     -
     - -40 to 125 C
     -
   * - supply current
     - tt, 1.80 V, 27 C, 50 MHz, from an array holding zeros: all ones written to word 3 and word 3 read in alternate cycles, D and WA at 0 in the reads and RA at 0 in the writes, every input changing 3 ns after CLK rise through a sky130_fd_sc_hd__buf_2, each Q driving one sky130_fd_sc_hd__dfxtp_1 input, averaged over cycles 2 to 9
     - 321.1 uA (limit 250 uA, not met)
     - check
   * - supply current, writes of ones into words of zeros
     - as above, in cycles 10 to 17, where each write turns one of words 4 to 7 from zeros into ones and the next cycle reads it
     - 388.7 uA
     - check
   * - leakage per bit, holding 0
     - ff_hot (ff, 1.98 V, 125 C)
     - 0.235 nA (limit 10 nA)
     - leakage_ff_hot
   * - leakage per bit, holding 1
     - ff_hot (ff, 1.98 V, 125 C)
     - 211 nA
     - leakage_ff_hot
   * - strike charge without a flip, from rest
     - 5 ps and 50 ps double exponential, any single storage node, either state, five corners
     - at least 50 fC
     - strike_C
   * - strike charge without a flip, after a first strike
     - second strike on any other node of a cell left with a wrong node, five corners
     - at least 50 fC
     - strike_C

.. list-table:: Leakage per bit at tt, 1.80 V (nA)
   :header-rows: 1

   * - Temperature
     - Holding 0
     - Holding 1
     - Run
   * - -40 C
     - no figure
     - no figure
     - leakage_tt
   * - -20 C
     - 0.902
     - 0.0131
     - leakage_tt_low
   * - 0 C
     - 0.0305
     - 0.0547
     - leakage_tt_low
   * - 27 C
     - 0.0046
     - 0.345
     - leakage_tt
   * - 125 C
     - 0.136
     - 31.1
     - leakage_tt

Leakage is the current that one cell at rest draws from VDD and from its lines that sit at VDD, at a DC
operating point with parked bitlines. The floating N1 and N2 of the cell holding 0 start from the
levels that a long idle leaves, which the bench finds itself as the hold bench does, and are checked
against them at the operating point, with every other node checked against its rail. Leakage
holding 0 is the figure that the specification limits (10 nA per bit at the fast corner and 125 C),
because the calibration tables mostly hold zeros. Holding 1, the p access device XA1 is off with the
full supply across it, so the cell leaks more at 27 C and above.

In the cold the floating N1 of a cell holding 0 settles well above VSS (0.27 V at 0 C, 0.42 V at
-20 C and 0.57 V at -40 C at tt), because the gate-induced drain leakage of XP3 outweighs the off
current of XA2. It then turns XN2 partly on against XP2, and at -40 C the cell holding 0 drew
30.2 nA, most of it through XN2, when the kit buffers that hold the idle lines were the kit's plain
netlists (leakage bench at revision e8d4cca). This is a known limit of the cell (bitcell, section
Known limits). With the kit cells from their layouts, the operating point at tt and -40 C, and at
ss_cold, is found only by gmin stepping, which drops the held state, and the bench prints no figure
there.

.. image:: datasheet_leakage.png

The strike figures are from the strike bench. It writes a cell holding 0 and a cell holding 1 through
the macro's own decoder and write drivers and parks the bitlines. A third cell holding 0 is never
written and starts from the floating levels that a long idle leaves (N1 0.549 V and N2 0.743 V at
ss_cold), which the bench finds itself. Each of the four storage nodes of the three cells is struck
(twelve cases) at 50 fC and at 100 fC, and a strike counts only when its source has delivered its
charge within 1 %. From every case that leaves a node more than a tenth of VDD off its level 100 us
after a 50 fC strike, and has not flipped the cell, every other node of that cell is struck again with
50 fC. A flip is ST on the wrong side of VDD/2 20 ns after a strike or at the end of the run.

.. list-table:: Strike flips
   :header-rows: 1

   * - Corner
     - 50 fC, first strike
     - 50 fC, second strike
     - 50 fC, nodes left wrong
     - 100 fC, first strike
   * - tt
     - 0
     - 0
     - 4
     - 2
   * - ss_cold
     - 0
     - 0
     - 6
     - 1
   * - ff_hot
     - 0
     - 0
     - 0
     - 2
   * - sf_hot
     - 0
     - 0
     - 2
     - 2
   * - fs_hot
     - 0
     - 0
     - 2
     - 2

At 100 fC a first strike flips a cell holding 1 when STB is struck up, and at every corner but
ss_cold also when ST is struck down. No strike flips the cell holding 0, from its rails or from its
settled levels. The strike charge without a flip therefore lies between 50 fC and 100 fC at every
corner. The smallest move of a struck node under 50 fC is 0.33 V at tt, and 0.26 V (ST of the
settled cell) at ff, 1.98 V, -40 C, where the strike still delivers its full charge.

.. image:: datasheet_strike.png

Device choices
--------------

SKY130 has no high-threshold nfet, so the dual-threshold choice of the published cell is rebuilt from
the kit's standard and low-threshold devices. The latch uses nfet_01v8 and pfet_01v8, with lengths
chosen for leakage. The read port uses nfet_01v8_lvt for speed. Each access device has the type that
passes the level of its node strongly, and the n access devices are lvt for write speed.

.. list-table::
   :header-rows: 1

   * - Device
     - Type, W/L (um)
     - Role
     - Reason
   * - XR1, XR2
     - nfet_01v8_lvt, 0.42/0.15
     - read port, RBL to VSS, gated by RWL and ST
     - Low threshold for read speed. XR2 is gated by ST, so a held zero leaves the stack off and the
       read bitline does not move. Minimum width to keep the load on the read bitline small, and
       minimum length, because the stack leaks only about 0.1 nA at ff_hot.
   * - XP1
     - pfet_01v8, 0.42/1.0
     - pull-up of ST, gated by N2
     - Standard threshold and long, because it is off with the full supply across it while a zero is
       held. It is weak, so it loses to XN1 (20 times its W/L) while a strike leaves N2 low.
   * - XN1
     - nfet_01v8, 1.25/0.15
     - pull-down of ST, gated by STB
     - Strong zero holder of ST. 1.25 um wide, so that a zero written at ss_cold, which leaves STB
       only a threshold below VDD, pulls ST down before XN3 drains N2 and turns XP1 on.
   * - XP2
     - pfet_01v8, 1.5/0.25
     - pull-up of STB, gated by ST
     - Strong one holder of STB, and wins against XN2 (29 times its W/L) while a strike leaves N1 high.
       0.25 um long for leakage.
   * - XN2
     - nfet_01v8, 0.42/2.0
     - pull-down of STB, gated by N1
     - Standard threshold and long, because it is off with the full supply across it while a zero is
       held. Weak, so it loses to XP2.
   * - XP3
     - pfet_01v8, 0.42/2.0
     - only latch device of N1, gated by STB
     - Long, so that the leakage of XA2 to the parked WBL holds the floating N1 low against it.
   * - XN3
     - nfet_01v8, 0.42/4.0
     - only latch device of N2, gated by ST
     - Long, so that the leakage of XA4 from the parked WBLB holds the floating N2 high against it, also
       at sf_hot, where the p device leaks least against the n device.
   * - XA1
     - pfet_01v8, 1.0/0.15
     - write access of ST from WBL, gated by WWLB
     - A p device, so a written one reaches ST at full level and turns XP2 off. Standard threshold,
       because it is off with the full supply across it while a one is held, the state in which the
       cell leaks most.
   * - XA2
     - nfet_01v8_lvt, 1.0/0.15
     - write access of N1 from WBL, gated by WWL
     - An n device, because N1 floats low while a zero is held. Wide and lvt, so its leakage to the
       parked WBL holds N1 low against XP3, and a written zero reaches N1 within a 2 ns wordline pulse
       at ss_cold.
   * - XA3
     - nfet_01v8_lvt, 2.0/0.15
     - write access of STB from WBLB, gated by WWL
     - An n device, so a written one pulls STB to VSS at full level and turns XN1 off. Wide and lvt,
       so that a written zero lifts STB far enough to turn XN1 on within a 2 ns pulse at ss_cold.
   * - XA4
     - pfet_01v8, 0.42/0.18
     - write access of N2 from WBLB, gated by WWLB
     - A p device, because N2 floats high while a zero is held, and its leakage from the parked WBLB
       holds N2 against XN3. Standard threshold and 0.18 um long, so that a WBLB driven low for writes
       to other words of the column draws little charge out of N2. At 0.15 um one mismatch sample of
       read_disturb moved N2 by 100.6 mV at fs_hot.
   * - XC1, XC2
     - cap_mim_m3_1, 32 fF and 43 fF
     - ST and STB to VSS
     - A 50 fC strike then moves ST or STB by well under half of VDD, so the holder across the cell
       keeps the fight that it wins in every state a first strike leaves.

The bitcell section of this manual gives the wiring, the stored states and the hardening in full.
The drawn cell is 10.815 um by 8.38 um. Its image below is generated by ``layout/plot_layout.py`` from
the GDS that ``make layout`` writes, at the revision that the bitcell section names.

.. image:: rcs_bitcell_layout.png

Corners and crossings
---------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - RC
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low
   * - sf_hot
     - sf
     - 1.62 V
     - 125 C
     - high
   * - fs_hot
     - fs
     - 1.98 V
     - 125 C
     - low

Each row of the specification is run at the corners that it names, out of these five, and write_2ns
and read_disturb take 30 fixed-seed mismatch samples at each corner. The shortest bench of each block
was also run once at seven crossings that the specification's ranges allow:

* ss at 1.62 V and 125 C, and ff at 1.62 V and 125 C,
* ff at 1.98 V and -40 C, sf at 1.62 V and -40 C, and fs at 1.62 V and -40 C,
* ss at 1.62 V and -40 C with low RC, and ff at 1.98 V and 125 C with high RC.

The bitcell benches (strike, hold, leakage, write_2ns and read_disturb) ran there with the schematic
cell, and the decoder, periphery, control and read_access benches with the extracted cell as their
load. No crossing flips the cell at 50 fC or leaves it unwritten, and the decoder, periphery, control
and read_access pass at all of them (read access at most 3.171 ns). At -40 C the floating levels of a
cell holding 0 miss the project row hold_dc, and the leakage bench prints no figure there because N1
is off its rail at the operating point. These misses are listed in ``signoff/pending``. The design
review (section Crossings) holds the tables and names the runs. Those runs took the kit cells from
the kit's plain netlists. With the kit cells from their layouts only the control bench was run again
at the crossings, where the largest hold is 0.464 ns (ss, 1.62 V, 125 C), and the other benches were
not.

The macro contains no feedback amplifier and no self-biased block, so the specification's stability
and start-up rows do not apply.

Sources of the figures
----------------------

Every figure above is from ngspice. In every bench that contains the bitcell, the cell is extracted
from its layout (``make layout``, then the extraction that signoff makes of
``build/gds/rcs_bitcell.gds``, with capacitance). Every kit cell is simulated from the kit's own
layout, extracted with capacitance by signoff, and every other block is its schematic, with the
estimated wire of the top level. No figure comes from the timed model. The runs below were made at
revision 0e2024d from the project's root after ``make netlists`` and ``make layout``.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - check
     - ``make check`` on a clean clone of revision 0e2024d (the supply current and the control bench's setup and hold at each corner)
   * - read_access_tt
     - ``signoff sim signoff/rcs_sram16x16.toml read_access --corner tt --samples 0 -j 1 --out build/sheet/read_access_tt``
   * - read_access_vdd
     - ``signoff sim signoff/rcs_sram16x16.toml read_access --corner tt --at vdd=1.62,1.98 --samples 0 -j 2 --out build/sheet/read_access_vdd``
   * - read_access_temp
     - ``signoff sim signoff/rcs_sram16x16.toml read_access --corner tt --at temp=-40,125 --samples 0 -j 2 --out build/sheet/read_access_temp``
   * - strike_C
     - ``signoff sim signoff/rcs_sram16x16.toml strike --corner C --samples 0 -j 1 --out build/sheet/strike_C`` for each of the five corners
   * - leakage_tt
     - ``signoff sim signoff/rcs_sram16x16.toml leakage --corner tt --at temp=-40,27,125 --samples 0 -j 1 --out build/sheet/leakage_tt``
   * - leakage_tt_low
     - ``signoff sim signoff/rcs_sram16x16.toml leakage --corner tt --at temp=-20,0 --samples 0 -j 1 --out build/sheet/leakage_tt_low``
   * - leakage_ff_hot
     - ``signoff sim signoff/rcs_sram16x16.toml leakage --corner ff_hot --samples 0 -j 1 --out build/sheet/leakage_ff_hot``
   * - read_window_C
     - ``signoff sim signoff/rcs_sram16x16.toml read_window --corner C --samples 0 -j 1 --out build/sheet/window_C`` for each of the five corners

The plots are generated by ``python3 scripts/plot_datasheet.py`` from these runs' folders under
``build/sheet``. matplotlib is not installed on this machine, so the script draws with ImageMagick.
Other sections of this manual quote some of these figures from earlier revisions or from the
schematic cell, and name their runs.
