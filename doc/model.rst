Timed model
===========

The timed model (``model/rcs_sram16x16.sv``) is a behavioural SystemVerilog view of the macro for
chip simulation. It has the macro's signal ports (CLK, WE, WA[3:0], D[15:0], RE, RA[3:0] and
Q[15:0]) and no supply ports. It is not synthesisable.

Operation
---------

The inputs are captured at CLK fall, as the macro's input latches close then. A cycle runs from one
CLK fall to the next CLK rise. In a read cycle Q is driven X from CLK fall, and it takes the
stored word ``T_CLK_Q_PS`` later. The write takes effect at CLK rise, so a read in the next cycle
returns the new word. Q holds in every cycle that does not read, because the output latch opens
only in read cycles. A read and a write of different words in one cycle both work.

Read access, as the specification's row defines it, is ``T_SU_PS`` plus ``T_CLK_Q_PS``, with the
read address arriving exactly ``T_SU_PS`` before CLK fall.

Parameters
----------

Every timing figure is a module parameter, in picoseconds. The defaults are the typical figures
below and can be overridden per instance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default (ps)
     - Meaning
     - Source of the default
   * - ``T_SU_PS``
     - 1000
     - setup of RA, RE, WA, WE and D before CLK fall
     - the architecture's first timing rule, which covers the latch and the predecoder at the slowest corner
   * - ``T_HOLD_PS``
     - 600
     - hold of every input after CLK fall
     - the datasheet's rated t_hold, over the control bench's largest hold, 0.513 ns for a falling input at ss_cold
   * - ``T_CLK_Q_PS``
     - 1320
     - CLK fall to Q valid in a read cycle
     - the sum of the three block delays of the model bench at tt (see below). The timing figures and T_CLK_Q are for Q driving one sky130_fd_sc_hd__dfxtp_1 input. Q comes from a dlxtp_1, so a larger load delays it and should be buffered.
   * - ``T_CLK_HIGH_MIN_PS``
     - 10000
     - least CLK high time
     - the rated 50 MHz clock with equal phases, at which every macro bench runs
   * - ``T_CLK_LOW_MIN_PS``
     - 10000
     - least CLK low time
     - the rated 50 MHz clock with equal phases, at which every macro bench runs

Note that no CLK phase shorter than 10 ns has been simulated on the transistors, so the clock
defaults are the tested phases and not the limits of the circuit.

Parameters from block simulations
---------------------------------

The bench ``model`` (``scripts/model_bench.py``) makes the parameters at the corner of its run from
three block simulations on the run's netlist, in which the bitcell is the extracted drawn cell,
every kit cell comes from the kit's own layout, extracted with capacitance, and every other block is
its schematic. Every block input is driven through a kit cell from a source
with 0.1 ns edges, and every block output carries its next stage.

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Delay
   * - decode
     - input latches and control (``macro/rcs_control.spice``), read decoder, RA0 rising t_su before CLK fall from the operating point with word 0 addressed, RWL0 and RWL1 loaded by 16 cells each and PCHB by 16 precharge devices
     - CLK fall to RWL1
   * - column
     - the critical column with word 0 holding 0 and words 1 to 15 holding 1, so the other 15 read stacks leak, a read of word 1. The read decoder drives every RWL of the column, with word 1 addressed through a ``sky130_fd_sc_hd__buf_2`` and EN_R driven by a ``sky130_fd_sc_hd__inv_4``, and RWL1 also carries the other 15 cells of row 1. PCHB comes from a ``sky130_fd_sc_hd__buf_8`` loaded by 16 precharge devices and OLG from a ``sky130_fd_sc_hd__inv_4`` loaded by 16 output latches, as in the control. SO is loaded by an output latch.
     - RWL1 to SO
   * - latch
     - ``sky130_fd_sc_hd__dlxtp_1`` held open by OLG as in a read cycle, SO driven by a ``read_sense`` cell whose RBL falls through a ``sky130_fd_sc_hd__buf_1``, Q loaded by a kit flip-flop as in read_access
     - SO to Q

The column sees the macro's order of events, with PCHB rising ahead of RWL1 by the time that the
decode block measures between their VDD/2 crossings (``pchb_to_rwl_ps``). The delays of the
column's drivers are known only after a run, so the bench runs the column twice, the second time
with the PCHB source moved by the error of the first, and prints the remaining error
(``column_pchb_error_ps``). The latch block takes SO from the sense cell itself, because no kit
inverter has the 0.84 um and 0.42 um devices of its output stage. The bench prints the 10 to 90 %
edges of RWL1, PCHB and SO in both blocks that have them, so the edges can be compared.

Every delay is taken between crossings of VDD/2. ``T_CLK_Q_PS`` is the sum of the three delays,
rounded to the picosecond, which is the model's time precision. ``T_SU_PS`` is the t_su of the
read_access bench (1.0 ns), the architecture's setup rule. The decode block prints the time from RA0
to the output of its predecoder (``address_to_predecode_ps``) to compare with it. No block simulation
times the hold or the clock phases, so ``T_HOLD_PS`` and the clock minimums keep their defaults. The
bench writes the five values to ``rcs_sram16x16.CORNER.parameters`` in its run folder and prints
them.

The bench then runs the model in Icarus with these parameters (``benches/model_access_tb.sv``) on a
read of 1 after a read of 0, with RA changing exactly t_su before CLK fall, and the read_access deck
on the same netlist. Both accesses are timed from the change of the read address to Q.
``access_error_pct`` is 100 times the difference of the two over the transistor access, and
``clk_q_error_pct`` is the same for CLK fall to Q. The row model_agreement holds
``access_error_pct`` to 15 % at tt. The bench fails when a measurement is missing, a cell loses its
state, the wrong read wordline rises in the decode or the column block, PCHB is more than 5 ps off
its place, or the model reads wrongly or flags a violation.

Note that in the read_access bench the address reaches the macro about 1.18 ns before CLK fall, and
not 1.0 ns, because the bench's kit buffers delay CLK by about 0.18 ns more than RA0
(``transistor_setup_ns``). The transistor access contains this extra time and the model's does not,
so most of ``access_error_pct`` is the bench's skew, and ``clk_q_error_pct`` is the model's own error.

.. list-table:: Figures of the model bench
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - decode (ps)
     - 416.8
     - 665.6
     - 340.3
   * - column (ps)
     - 575.3
     - 959.7
     - 384.5
   * - latch (ps)
     - 327.9
     - 599.8
     - 225.7
   * - ``T_CLK_Q_PS``
     - 1320
     - 2225
     - 951
   * - address_to_predecode (ps)
     - 476.9
     - 831.9
     - 350.2
   * - PCHB ahead of RWL1 (ps)
     - 200.4
     - 307.9
     - 163.8
   * - RWL1 edge, decode and column (ps)
     - 184.6, 184.4
     - 270.4, 270.8
     - 153.2, 152.4
   * - PCHB edge, decode and column (ps)
     - 57.7, 54.5
     - 84.9, 80.8
     - 61.9, 53.0
   * - SO edge, column and latch (ps)
     - 47.5, 45.4
     - 63.2, 62.8
     - 42.1, 38.1
   * - model access (ns)
     - 2.320
     - 3.225
     - 1.951
   * - transistor access (ns)
     - 2.525
     - 3.483
     - 2.145
   * - ``access_error_pct``
     - 8.13
     - 7.42
     - 9.04
   * - transistor setup at the pins (ns)
     - 1.177
     - 1.234
     - 1.174
   * - transistor CLK fall to Q (ns)
     - 1.348
     - 2.249
     - 0.971
   * - ``clk_q_error_pct``
     - 2.09
     - 1.06
     - 2.06

The figures come from ``signoff sim signoff/rcs_sram16x16.toml model --corner tt,ss_cold,ff_hot -j 3``
on the sources of revision 0e2024d, with the schematic blocks, the extracted bitcell and every kit
cell from the kit's own layout. ``T_SU_PS`` is 1000, ``T_HOLD_PS`` 600 and both clock minimums 10000
at every corner. The row model_agreement runs the bench at tt alone, where its five ngspice runs
(the column twice, each with its own deck and log so that ``make check`` counts both) took 104 s in
the clean-clone ``make check`` of revision 0e2024d.

The waveform of the column deck was read once, at tt on revision 809e5cb (the deck that
``signoff sim model --corner tt`` wrote, rerun in plain ngspice with its nodes written out). PCHB
rises through half of VDD at 3.14 ns and RWL1 at 3.35 ns. RBL falls from 1.82 V to 0.60 V by
3.94 ns, when SO has risen to 1.53 V. RWL0 stays within 2 mV of VSS, and ST of the cells holding 0
and 1 stays at 0 V and 1.79 V.

Unknown results
---------------

The model gives X wherever the circuit's result is not defined. Each case below except a word never
written also increments the counter ``violations`` and prints a message with the time.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - read of a word never written
     - Q is X
   * - Q from CLK fall of a read cycle until ``T_CLK_Q_PS``
     - Q is X
   * - read and write of the same word in one cycle
     - Q is X, the write takes effect
   * - input change within ``T_SU_PS`` before or ``T_HOLD_PS`` after CLK fall
     - that input is captured as X (a data bit writes X into its bit, an address or enable X makes Q X
       and spreads the write over every word that it may reach, with X in the bits that differ)
   * - CLK high shorter than ``T_CLK_HIGH_MIN_PS``
     - every input of that cycle is captured as X
   * - CLK low shorter than ``T_CLK_LOW_MIN_PS``
     - the word written in that cycle gets X data, and Q is X after a read
   * - CLK rise before Q is valid
     - Q stays X
   * - CLK unknown after it has been known
     - Q and every word are X

Verification
------------

``tests/rcs_sram16x16_tb.sv`` drives each case of the tables above and checks Q and the
violation count. It runs in Icarus Verilog from ``make test``. ``tests/test_model_bench.py`` checks
the model bench's arithmetic and parsing, and that a late address or a missing measurement fails it.
The March C- bench of the self-test controller runs around this model (see the self-test
controller).
