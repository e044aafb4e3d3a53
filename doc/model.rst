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
     - 300
     - hold of every input after CLK fall
     - the control bench's latch hold, at most 0.219 ns at the crossings (design review, crossings of the decoder, periphery and control), rounded up
   * - ``T_CLK_Q_PS``
     - 1370
     - CLK fall to Q valid in a read cycle
     - t_access_ns of read_access at tt, 2.367 ns at revision 0d61df6 (design notes, benches), less ``T_SU_PS``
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
violation count. It runs in Icarus Verilog from ``make test``. The March C- bench of the self-test
controller runs around this model (see the self-test controller).
