# rcs_sram16x16

A 16-word by 16-bit two-port SRAM macro for SKY130 (sky130A, 1.8 V devices), drawn at transistor
level, whose bitcell is the reduced-charge-sharing cell in its improved-leakage form. It has one
write port with differential write bitlines and one read port with a single-ended read bitline,
and one clock. It is built for an automotive body-control chip that holds calibration tables,
mostly zeros, through long idle periods at up to 125 C, supply 1.62 to 1.98 V, -40 to 125 C. The
macro has no trim.

```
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
```

## Results

Every figure below is from one `make check` run on a clean clone of revision cfd6df3, in which
`signoff run` ran each bench at the corners of its row. Every macro bench simulates the bitcell's
extracted netlist (drawn in `layout/`, extracted with capacitance by `signoff`) in every column,
with every other block as its schematic. The row cell_strike_50fc is from the extracted cell alone.
model_agreement compares the timed model with that extracted read path. bist_bench and bist_reset
are logic simulations in Icarus Verilog around the timed model, and the flow rows come from the
stock OpenROAD flow on the self-test controller. An empty cell is a corner that the row does not
run, and the rows that are not met stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| read_access (ns) | at most 5 | 2.37 | 3.17 | 2.04 | 2.60 | 2.20 |
| write_2ns (cells left unwritten, worst of 30 mismatch samples) | 0 | 0 | 0 | 0 | 0 | 0 |
| strike_50fc (flips, first and second strikes) | 0 | 0 | 0 | 0 | 0 | 0 |
| cell_strike_50fc (flips, extracted cell alone) | 0 | 0 | 0 | 0 | 0 | 0 |
| strike_100fc (flips, stretch) | 0 | 8 | 4 | 8 | 8 | 8 |
| strike_stuck_50fc (nodes left wrong, stretch) | 0 | 2 | 3 | 0 | 1 | 1 |
| read_disturb (mV, worst of 30 mismatch samples) | at most 100 | 7.9 | 10.3 | 16.3 | 6.7 | 12.9 |
| leak_hold0 (nA) | at most 10 at ff_hot | | | 0.24 | | |
| leak_ratio (hold 0 over hold 1, stretch) | at most 0.7 at tt | 0.013 | | | | |
| supply_current (uA) | at most 250 at tt | 237.3 | | | | |
| function_tt (bits wrong) | 0 | 0 | | | | |
| patterns (bits wrong) | 0 | 0 | 0 | 0 | 0 | 0 |
| model_agreement (%) | at most 15 at tt | 8.14 | | | | |
| bist_bench (wrong verdicts) | 0 | 0 | | | | |
| bist_reset (outputs X or Z after reset) | 0 | 0 | | | | |
| flow_route (violations) | 0 | 0 | | | | |
| flow_setup, flow_hold (ns, worst of slow and fast with 5 % derate) | at least 0 | 2.31, 0.31 | | | | |
| hold_dc (mV, project row) | at most 100 | 70 | 876 | 13 | 44 | 18 |
| hold_gmin (mV, project row) | at most 10 | 0.00003 | 0.37 | 0 | 0.000001 | 0.0000005 |
| hold_traffic (mV, project row) | at most 100 | | | 64.7 | 28.5 | |
| edges_write, edges_read (ns, project rows) | at least 0 | | 1.52, 3.02 | 0.67, 1.30 | | |
| clock_stop (WEN low with CLK stopped, project row) | 1 | 1 | 1 | 1 | 1 | 1 |

That run took 4821 s of wall time for `make check` on eight cores, and 20,522 s of ngspice time
summed over 349 runs, above the budget of 30 minutes and 6,000 s (see `signoff/pending`). The clean
clone of revision b7c37e9, whose circuits and benches take the same time points, printed the same
figures in 3018 s and 12,998 s before the machine was restarted. The same patterns deck at tt took its
8,732 time points and 46,141 Newton iterations in 1,515 s in the later run and in 1,232 s in the
earlier one. Both ended in SIGNOFF PASS for the bitcell and SIGNOFF OPEN for the macro, whose one
open row is hold_dc at ss_cold. The planted faults (a latch p device at minimum length, a read
wordline driver too narrow, a descending March element run upwards, and an open gate contact in the
layout) were each caught. The datasheet (`doc/datasheet.rst`) gives the timing at each corner.

## Commands

| Command | What it does |
|---|---|
| `make sim` | whole macro at tt: each word written with its own value in two-port traffic, then read back; prints each read and the error count |
| `make bist` | the March C- bench of the self-test controller on the clean and faulty models, and its reset test; prints failures and x_after_reset |
| `make layout` | draws the bitcell and its 2 x 2 array in Magic (`layout/rcs_bitcell.tcl`) and writes their GDS to `build/gds/` |
| `make check` | the test command: regenerates the typed-out netlists and decks and checks them against the committed ones, runs the project's tests, draws the bitcell, prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/`, and prints the ngspice time summed over every run (failing a run log that states none) and its own wall time |

`.ci/run` calls `make check`.

## Tools

The project needs the sign-off command `signoff`, ngspice, Magic, Netgen and KLayout (which
`signoff` calls for DRC, LVS and extraction), Icarus Verilog and GNU patch, OpenROAD-flow-scripts
under `$FLOW_HOME` (platform sky130hd, with its OpenROAD and Yosys), the SKY130 PDK under
`$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd), Python 3 and GNU make. The datasheet's plots are rendered by
ImageMagick (`magick`), because matplotlib is not installed on the project's machine. `signoff` is the project's
sign-off: it runs the benches at the corners of the specification and holds each figure to its
row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the five leaf blocks, one subcircuit each (`row_decoder.spice` is typed out by `scripts/gen_row_decoder.py`), and the schematic of the bitcell's 2 x 2 array |
| `layout/` | the Magic script that draws the bitcell and its array, and the script that plots the layout |
| `macro/` | clock and control logic from kit cells (hand-written), the column and the top level (typed out by `scripts/gen_macro.py`) |
| `benches/` | ngspice decks; function, patterns, supply, read_access, read_window, write_2ns, read_disturb and edges, and the held words of the traffic bench (`traffic_held.spice`), are typed out by `scripts/gen_benches.py`, strike and cell_strike by `scripts/strike.py`; the others are hand-written |
| `scripts/` | the generators, the measurements that the strike, hold, traffic and leakage benches run after ngspice (`strike.py`, `cell_measure.py`), the runner of the self-test benches (`bist_bench.py`), the model's block simulations and agreement bench (`model_bench.py`), the reader of the flow's reports (`flow_figures.py`), the bitcell search (`search_bitcell.py`), the plots of the datasheet (`plot_datasheet.py`), the ngspice time summary, and the extra corners of the crossing runs (`crossings.toml`) |
| `signoff/` | the configurations of the macro (kind models) and of the drawn bitcell (kind analog), the locked limits they include, and the pending list |
| `rtl/` | the March C- self-test controller (hand-written SystemVerilog for sky130_fd_sc_hd) |
| `flow/` | the script, settings and constraints that run the stock OpenROAD flow on the self-test controller |
| `model/` | the timed SystemVerilog model of the macro |
| `doc/` | reference manual: datasheet, bitcell, timed model, self-test controller, design notes, review table, and the datasheet's plots |
| `tests/` | tests of the generators and measurements, the Icarus benches of the model and of the self-test controller with its reset test, the planted memory faults of the model (`tests/cases/memory_faults/`), and the planted faults (`tests/faults/`) |
