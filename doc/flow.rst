Stock flow of the self-test controller
======================================

The self-test controller (``rtl/rcs_bist.sv``, module ``rcs_bist``) is taken through the stock
OpenROAD-flow-scripts flow in ``$FLOW_HOME`` on the sky130hd platform by ``flow/run.sh``. The script
runs the flow's ``finish`` target, which covers synthesis in Yosys, floorplan, placement, clock tree,
global and detailed routing, fill and the final report with extracted parasitics. The design's
configuration is ``flow/config.mk`` and its constraints ``flow/constraint.sdc``, laid out as in the
flow's own gcd design. Every file the flow writes is placed in ``build/flow``, which the script
empties first, and OpenROAD runs with two threads.

The script then prints three figures, which ``signoff`` reads as the bench ``flow``:

.. code-block:: text

   route_violations = 0
   setup_slack_ns = 2.3136
   hold_slack_ns = 0.3054

The bench has no corners of its own, because the flow reads its slow and fast Liberty itself and
simulates nothing. A failed flow step, a missing report or a value that can't be read makes the
script exit with an error, and no figure is printed.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast``
     - repair and report at both ends of the library
   * - ``SLOW_LIB_FILES``
     - sky130_fd_sc_hd__ss_100C_1v60
     - slowest standard cell corner at 1.60 V
   * - ``FAST_LIB_FILES``
     - sky130_fd_sc_hd__ff_n40C_1v95
     - fastest corner, which binds hold
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - repair stops with some margin above zero
   * - ``DIE_AREA``, ``CORE_AREA``
     - 100 x 100 um, core 80 x 80 um
     - room on the edge for 80 ports (see the design notes)
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - SystemVerilog source
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 20000
     - the flow would otherwise pass the period in ns to ABC as ps

Synthesis maps to the typical library, as the platform sets it. The final timing uses one
extraction of the routed nets (the platform's OpenRCX rules) for both corners.

Constraints
-----------

The clock ``core_clock`` is on ``clk`` with the macro's period of 20 ns. Every input is driven by
a sky130_fd_sc_hd__buf_2 and every output carries 10 fF. Timing derates of 0.95 (early) and 1.05
(late) are set on cell and net delays, so both slacks include the 5 % derate.

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay (ns)
     - Relative to
   * - ``rst_n``, ``test_mode``, ``start``, ``core_*`` (inputs)
     - 4.0
     - rising edge of ``clk``
   * - ``busy``, ``done``, ``pass``, ``fail``, ``fail_address`` (outputs)
     - 4.0
     - rising edge of ``clk``
   * - ``macro_we``, ``macro_wa``, ``macro_d``, ``macro_re``, ``macro_ra`` (outputs)
     - 1.0 max, -0.6 min
     - falling edge of ``clk``
   * - ``macro_q`` (inputs)
     - 5.0 max, 0.0 min
     - falling edge of ``clk``

The macro latches WE, WA, D, RE and RA at the fall of CLK, with a set-up time of 1 ns and a hold
time of 0.6 ns, and its read access is at most 5 ns from that fall. Its ports are therefore timed to
the falling edge. The 4 ns on the other ports is a fifth of the period, as in the flow's own designs.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken from
   * - ``route_violations``
     - the router's violations after its last iteration (``detailedroute__route__drc_errors`` in
       ``5_2_route.json``, or the entries of ``5_route_drc.rpt`` if there are more), plus the nets
       that ``check_antennas`` reports after routing
   * - ``setup_slack_ns``
     - ``finish__timing__setup__ws`` in ``6_report.json``, the worst setup slack over both corners
   * - ``hold_slack_ns``
     - ``finish__timing__hold__ws`` in ``6_report.json``, the worst hold slack over both corners

A slack of 1e29 ns or more means that no path is constrained, and fails. The parser is
``scripts/flow_figures.py``, and its cases are in ``tests/cases/flow``.

Results
-------

The figures below are from ``signoff sim signoff/rcs_sram16x16.toml flow --corner tt`` at revision
8762c84, with ``rtl/rcs_bist.sv`` as of revision cb07496. The run took 94 s of wall time, 32 s of it
in detailed routing. The split by corner comes from ``report_checks -corner`` in an OpenROAD
session on ``6_final.odb`` and ``6_final.spef`` of the same run, with both Liberty corners and the
final SDC loaded.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - slow
     - fast
   * - flow_route (violations)
     - 0
     - 0
     -
     -
   * - flow_setup (ns)
     - at least 0
     - 2.31
     - 2.31
     - 4.13
   * - flow_hold (ns)
     - at least 0
     - 0.31
     - 0.97
     - 0.31

The worst setup path runs from ``test_mode`` through the port mux to ``macro_d[13]``, which must
arrive 1 ns before the fall of ``clk``. The worst hold path ends at the D pin of the ``done``
register at the fast corner. Without fill and taps the routed block has 226 cells, of which 17 are
registers, 4 clock buffers and 81 port and repair buffers.

.. image:: rcs_bist_layout.png
   :alt: routed layout of rcs_bist
