Design notes
============

Each entry records a design failure met while building the macro, its cause and its fix. Figures
come from schematic simulations (ngspice, sky130 combined models), named by bench and corner.
Figures of a block as built name their run. Figures of earlier sizings come from development runs
of the same benches, which were not kept.

Bitcell wiring
--------------

Six latch devices on four nodes leave two nodes with one device each. Four wirings were simulated
with a 50 fC strike on each storage node in each state, first in a scratch deck with ideal parked
bitlines judged 20 ns after the strike, then in ``benches/strike.sp``.

1. Floating nodes gating only holders (ST pull-up from STB, pull-down from N2; STB pull-up from
   N1, pull-down from ST; N1 and N2 fed from the rails). Two flips at tt. A strike on ST while a
   zero is held turns on the only device of N2, which clears N2. N2 gates the pull-down of ST, so
   ST stays high. The same pair (N1 and STB) flips the cell on a strike on N2 while a one is held.
2. A hybrid of 1 and 3 (ST as in 3, STB as in 1). Two flips at tt, from the same ST and N2 pair.
3. The four-node ring with two devices removed (ST pull-up from N2, pull-down from STB; STB
   pull-up from ST, pull-down from N1), N1 and N2 fed from the rails. No flip at tt, but a flip at
   ff_hot and fs_hot on strikes on ST and STB while a one is held, and N1 floated at 0.53 V at tt
   (its access device leaked less than its pull-up), which turned on the STB pull-down and drew
   47 nA holding zero.
4. Wiring 3 with N1 fed from ST and N2 fed from STB. A strike on N1 drives it to 3.4 V, and its
   own device then conducts into ST and flips the cell at tt.

The cell as built is wiring 3 with N2 fed from STB, an lvt access device on N1 and the sizes found
by a search over lengths and widths at all five corners. With N2 fed from STB, a strike on ST
while a zero is held turns on a device between two high nodes, so N2 keeps its level. The lvt
access device brings the floating N1 to 3 mV at ff_hot and 0.14 V at tt (hold bench, CI run of
revision c651bd3).

Failures of the cell, from ``benches/strike.sp`` and ``benches/hold.sp`` at each corner:

* ss_cold, zero held, 50 fC on N1, with an earlier sizing of the latch: N1 stays high, because
  nothing restores it at -40 C. It turns on XN2 against XP2, STB falls, and ST then drifts high by
  leakage. The bit is lost (strike.flips_50fc = 1). Fix: the sizes of the cell as built, with XN2
  at 0.42/1 weaker than XP2, keep STB above half of VDD while N1 is wrong. flips_50fc and
  flips_100fc are 0 at all five corners in the CI run of revision c651bd3. They are also 0 at
  ss_cold with XA4 at 0.15 um, in a ``signoff sim strike --corner ss_cold`` run on a copy.
* Open: zero held, 50 fC on N1 or on N2. The bit survives, but the struck node stays wrong after
  100 us. N1 stays high at tt, ss_cold and fs_hot, and N2 stays low at tt, ss_cold and sf_hot.
  In the CI run of revision c651bd3, strike.stuck_nodes_50fc is 2 (tt), 2 (ss_cold), 1 (sf_hot),
  1 (fs_hot) and 0 (ff_hot). A second strike from such a state is not simulated yet
  (signoff/pending).
* Open: the floating N1 is not held at its rail at the DC operating point at tt (136 mV), fs_hot
  (287 mV) and ss_cold (807 mV) in the hold bench of the CI run of revision c651bd3. At -40 C the
  devices' leakage is below the simulator's junction conductance, so the level is set by gmin, but
  a floating node held through a ratio of leakages does not reach its rail at low temperature. The
  hold_dc row stays open.

Benches
-------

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

Row decoder
-----------

* WLB rose 154 ps after WL fell at ss_cold. Its path has one more stage, and the first inverter's
  0.5 um nfet was weak. A 1.0/2.0 um first inverter and a 6 um WLB pfet bring the skew to 56 ps
  (``signoff sim decoder --corner ss_cold`` on revision f581afd).
* Equal 2 um stack devices put 3.5 um of gate on EN in every row, and EN rose in 0.6 ns at
  ss_cold. The EN device was narrowed and the address devices widened, and EN then rose in 0.48 ns
  in a development run. The committed decoder bench drives EN from a buffer and does not print
  its edge.

Control
-------

* sky130_fd_sc_hd__dlygate4sd3_1 stops ngspice at the ss corner on a BSIM4 parameter check of its
  0.42/0.5 hvt pfet. Every delay uses clkdlybuf4s50_1.
* A plain 16-cell write-window chain took 9.7 ns at ss_cold to rise again after CLK rise, so the
  park tap came late and WEN rose after EN_W. An or2 puts CLK back in at the start of each segment,
  and the park tap is high 2.06 ns after CLK rise.
* PCHB shared a nand with the latch gate and rose in 0.45 ns at ss_cold. It has its own nand2_2 and
  buf_8 (0.24 ns).
* EN_R came 0.46 ns after CLK fall at ss_cold. Larger gates bring it to 0.32 ns.

The figures of the control as built are from the control bench at ss_cold in a clean-clone
``make check`` of revision f581afd.
