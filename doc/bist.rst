Self-test controller
====================

The self-test controller (``rtl/rcs_bist.sv``, module ``rcs_bist``) runs March C- on the macro for
the production tester. It is synthesisable SystemVerilog for sky130_fd_sc_hd and sits between the
chip's core logic and the macro's write and read ports. While ``test_mode`` is low, the core's
inputs pass through its muxes to the macro unchanged. While it is high, the controller owns both
ports, and a rising ``start`` begins a run over all 16 words. Q is not muxed, because it goes to the
core and to the controller alike.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - the macro's CLK, on the same net
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``test_mode``
     - in
     - hands the macro's ports to the controller; low aborts a run
   * - ``start``
     - in
     - a run begins at the first rising edge of ``clk`` at which ``start`` is high after it was low
   * - ``core_we``, ``core_wa[3:0]``, ``core_d[15:0]``, ``core_re``, ``core_ra[3:0]``
     - in
     - the core's write and read port
   * - ``macro_we``, ``macro_wa[3:0]``, ``macro_d[15:0]``, ``macro_re``, ``macro_ra[3:0]``
     - out
     - to the macro's WE, WA, D, RE and RA
   * - ``macro_q[15:0]``
     - in
     - from the macro's Q
   * - ``busy``
     - out
     - a run is in progress
   * - ``done``
     - out
     - the last run finished, held until the next start or reset
   * - ``pass``
     - out
     - ``done`` and no word read wrong
   * - ``fail``
     - out
     - a word was read wrong in the current or last run
   * - ``fail_address[3:0]``
     - out
     - the word of the first wrong read, 0 while ``fail`` is low

March C-
--------

Each element below is applied to every word in the order shown. A read checks all 16 bits of Q
against the expected word.

.. list-table::
   :header-rows: 1

   * - Element
     - Order
     - Operations
   * - 0
     - up
     - w0
   * - 1
     - up
     - r0, w1
   * - 2
     - up
     - r1, w0
   * - 3
     - down
     - r0, w1
   * - 4
     - down
     - r1, w0
   * - 5
     - up
     - r0

The run makes two passes. In the first, 0 is the word 0x0000 and 1 is 0xFFFF. In the second the
data are inverted, so 0 is 0xFFFF. Each cycle carries exactly one operation, so the read and the
write of one word in an element fall in consecutive cycles and never in one. A run takes
2 x (16 + 4 x 32 + 16) = 320 cycles, 6.4 us at 50 MHz.

The order of an element comes from a step counter that always counts up. The word address is the
step count inverted in the two descending elements.

Timing
------

The controller launches its outputs at the rising edge of ``clk``, so the macro's inputs settle
during CLK high, a whole phase before the CLK fall at which they are captured. They then stay
unchanged until the next rising edge, far beyond the macro's hold time. The macro's setup is met
while CLK high exceeds t_su plus the controller's clock-to-output and mux delay.

The read launched at one rising edge is captured by the macro at the following CLK fall, and Q is
valid t_clk_q after that fall. The controller compares Q at the next rising edge, where Q is held
by the macro's output latch. The comparison therefore needs CLK low to exceed t_clk_q, which the
macro's minimum CLK low time already ensures.

``test_mode`` switches the muxes without a register, so it must change while CLK is high, at least
t_su before CLK fall, and with both ports idle.

Reset
-----

``rst_n`` resets every flip-flop asynchronously. After reset the controller is idle: ``busy``,
``done``, ``pass`` and ``fail`` are low and ``fail_address`` is 0. With ``test_mode`` low the macro
ports follow the core, and with it high the controller drives WE and RE low. The release of
``rst_n`` must be synchronised to ``clk`` by the chip's reset logic.

Verification
------------

``scripts/bist_bench.py`` runs both benches in Icarus Verilog and prints the figures of the rows
bist_bench and bist_reset. The signoff bench ``bist`` calls it.

The March C- bench (``tests/rcs_bist_tb.sv``) places the controller around the timed model at
50 MHz. It first writes and reads a word through the muxes with ``test_mode`` low, then starts a run
and checks that it ends in 320 cycles, that no cycle reads and writes, and that the model counted
no timing violation. The script runs it on the clean model, which must pass, and on five copies of
the model with a planted fault, each of which must fail at the first address shown below. The
faults are patches in ``tests/cases/memory_faults/`` applied to a copy of the model in the run
folder. ``failures`` counts the runs with a wrong verdict.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted in the model copy
     - First failing address
   * - stuck_at_0
     - bit 3 of word 5 reads 0
     - 5
   * - stuck_at_1
     - bit 12 of word 9 reads 1
     - 9
   * - transition
     - bit 7 of word 3 cannot be written from 0 to 1
     - 3
   * - coupling
     - a rising bit 0 of word 11 sets bit 0 of word 2 (idempotent coupling)
     - 2
   * - address
     - a write of word 6 also writes word 14
     - 14

The reset test (``tests/rcs_bist_reset_tb.sv``) asserts ``rst_n`` between clock edges with every
flip-flop unknown and Q held at X, and samples every output bit during reset, while idle in either
mode, after a run aborted by ``test_mode`` and after a reset during a run. ``x_after_reset`` counts
the output bits that were X or Z.

The logic fault ``tests/faults/bist_descending_upwards.patch`` takes the word address from the step
count without its inversion, so every element runs upwards. The coupling fault is then missed and
bist_bench fails with ``failures = 1``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - bist_bench
     - failures = 0
     - 0
   * - bist_reset
     - x_after_reset = 0
     - 0
   * - bist_bench with the logic fault
     - failures = 1
     - must fail

The figures are from ``signoff sim signoff/rcs_sram16x16.toml bist --corner tt``, the last on a
copy of the project with the logic fault applied.
