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

Every figure below is from one `make check` run on a clean clone of revision 0e2024d, in which
`signoff run` ran each bench at the corners of its row. Every macro bench simulates the bitcell's
extracted netlist (drawn in `layout/`, extracted with capacitance by `signoff`) and every kit cell
from the kit's own layout, extracted with capacitance by `signoff`, with every other block as its
schematic and the top level's estimated wire. In write_2ns, read_disturb and traffic the words that a
bench neither writes nor reads are idle cells, the extracted cell's access devices, read stack and
wire with its storage nodes tied to their rails. The row cell_strike_50fc is from the extracted cell
alone. model_agreement compares the timed model with that extracted read path. bist_bench and
bist_reset are logic simulations in Icarus Verilog around the timed model, and the flow rows come
from the stock OpenROAD flow on the self-test controller. An empty cell is a corner that the row
does not run, and the rows that are not met stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| read_access (ns) | at most 5 | 2.53 | 3.48 | 2.14 | 2.79 | 2.33 |
| write_2ns (cells left unwritten, worst of 30 mismatch samples) | 0 | 0 | 0 | 0 | 0 | 0 |
| strike_50fc (flips, first and second strikes, from rest and from the settled levels) | 0 | 0 | 0 | 0 | 0 | 0 |
| cell_strike_50fc (flips, extracted cell alone) | 0 | 0 | 0 | 0 | 0 | 0 |
| strike_100fc (flips of single strikes, stretch) | 0 | 2 | 1 | 2 | 2 | 2 |
| strike_stuck_50fc (nodes left wrong, stretch) | 0 | 4 | 6 | 0 | 2 | 2 |
| read_disturb (mV, worst of 30 mismatch samples, the other word's write data on its bitlines before the read opens) | at most 100 | 7.7 | 5.9 | 15.7 | 6.6 | 12.3 |
| leak_hold0 (nA) | at most 10 at ff_hot | | | 0.24 | | |
| leak_ratio (hold 0 over hold 1, stretch) | at most 0.7 at tt | 0.013 | | | | |
| supply_current (uA, the datasheet's pattern, not met) | at most 250 at tt | 321.1 | | | | |
| function_tt (bits wrong) | 0 | 0 | | | | |
| patterns (bits wrong) | 0 | 0 | 0 | 0 | 0 | 0 |
| model_agreement (%) | at most 15 at tt | 8.13 | | | | |
| bist_bench (wrong verdicts) | 0 | 0 | | | | |
| bist_reset (outputs X or Z after reset) | 0 | 0 | | | | |
| flow_route (violations) | 0 | 0 | | | | |
| flow_setup, flow_hold (ns, worst of slow and fast with 5 % derate) | at least 0 | 2.31, 0.31 | | | | |
| hold_dc (mV, project row, out of reach at ss_cold) | at most 100 | 70 | 876 | 13 | 44 | 18 |
| hold_gmin (mV, project row) | at most 10 | 0.00003 | 0.37 | 0 | 0 | 0 |
| hold_traffic (mV, project row) | at most 100 | | | 80.1 | 39.5 | |
| retention (words read wrong after 1 ms idle, project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| edges_write, edges_read (ns, project rows) | at least 0 | | 2.39, 4.29 | 1.00, 1.75 | | |
| edges_settle (ns, write bitlines settled before the write wordline, project row) | at least 0 | | 1.09 | 0.47 | | |
| pair_drive (mV, cross-coupled pair's gates below VDD/2 while the write wordline is high, project row) | at least 0 | | 510 | 562 | | |
| pair_equalizer (ns, pair and equalizer on together, project row) | at most 0 | | 0 | 0 | | |
| wordline_delay (ns, EN to WL into sixteen drawn cells, project row) | at most 0.5 | 0.24 | 0.38 | 0.19 | 0.29 | 0.21 |
| wordline_skew, wordline_skew_fall (ps, WL to WLB, project rows) | at most 100 | 6.9, 5.7 | 38.0, 20.8 | 7.0, 16.4 | 9.5, 8.0 | 17.4, 22.6 |
| input_hold (ns, input change after CLK fall still taken, against the rated t_hold, project row) | at most 0.6 | 0.32 | 0.51 | 0.23 | 0.35 | 0.28 |
| clock_stop (WEN low with CLK stopped, project row) | 1 | 1 | 1 | 1 | 1 | 1 |

That run took 2060 s of wall time for `make check` on eight cores, and 9,865 s of ngspice time
summed over 361 runs, within the project's budget of 60 minutes and 12,000 s. patterns took 5,210 s
of it at its five corners, traffic 1,196 s, function 727 s and supply 596 s, and write_2ns and
read_disturb 377 s and 327 s for their 300 mismatch runs. The specification's aim of 30 minutes is
not met, and stands in `signoff/pending`, because patterns simulates the 49 cycles that read every
word after its whole pattern is written on the whole extracted macro at five corners, and a
whole-macro run holds 3.94 GB, so at most five run at once on the machine's 23 GB. On two cores
`make check` runs two macro jobs and one bitcell job at a time. A clean clone of revision b9385ac,
with the kit's plain cell netlists, run with `.ci/run` held to two cores of the same machine
(`taskset -c 0,1`), took 4685 s (78 minutes) of wall time and 9,178 s of ngspice time. The run of
0e2024d ended in SIGNOFF PASS for the bitcell and SIGNOFF OPEN for the macro, whose open rows are
hold_dc at ss_cold, recorded as out of reach, and supply_current at tt, out of reach after three
attempts (design notes, Moving inputs and kit cells from their layouts). The planted faults (a latch
p device at minimum length, a read wordline driver too narrow, a descending March element run
upwards, and an open gate contact in the layout) were each caught. The datasheet
(`doc/datasheet.rst`) gives the timing at each corner.

## Commands

| Command | What it does |
|---|---|
| `make sim` | whole macro at tt: each word written with its own value in two-port traffic, then read back; prints each read and the error count |
| `make bist` | the March C- bench of the self-test controller on the clean and faulty models, and its reset test; prints failures and x_after_reset, and exits with status 1 on a failure or an unknown output |
| `make layout` | draws the bitcell and its 2 x 2 array in Magic (`layout/rcs_bitcell.tcl`), writes their GDS to `build/gds/`, and extracts the idle cell that the one-column benches load their lines with (`scripts/bitcell_load.py`, into `build/load/`) |
| `make check` | the test command: regenerates the typed-out netlists and decks and checks them against the committed ones, runs the project's tests, draws the bitcell, prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/`, and prints the ngspice time summed over every run (failing a run log that states none) and its own wall time. It stops before `signoff run` when a build step or a test fails. The macro's configuration takes as many jobs as the memory holds whole-macro runs (3.94 GB each, measured on patterns at tt, with 2 GB kept back), and the bitcell's configuration runs beside it on the cores that are left, with its output in `build/check/` and printed after |

`.ci/run` checks every tool and path that `make check` uses, installs from Debian those that Debian carries, stops with a message naming any that it cannot install, and then calls `make check`.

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
| `macro/` | clock and control logic from kit cells (hand-written), the column and the top level (typed out by `scripts/gen_macro.py`), and one row of the row decoder for the one-column benches (`decoder_row.spice`, typed out by `scripts/gen_row_decoder.py`) |
| `benches/` | ngspice decks; function, patterns, supply, read_access, read_window, write_2ns, read_disturb and edges, and the columns of the traffic bench (`traffic_column.spice`), are typed out by `scripts/gen_benches.py`, strike and cell_strike by `scripts/strike.py`; the others (traffic, hold, retention, leakage, decoder, periphery, control), and the search for the settled levels of a cell holding 0 that strike, cell_strike, retention and leakage include (`level_search.spice`), are hand-written |
| `scripts/` | the generators, the measurements that the strike, hold, traffic, retention and leakage benches run after ngspice (`strike.py`, `cell_measure.py`), the extraction of the idle cell (`bitcell_load.py`), the runner of the self-test benches (`bist_bench.py`), the model's block simulations and agreement bench (`model_bench.py`), the reader of the flow's reports (`flow_figures.py`), the bitcell search (`search_bitcell.py`), the plots of the datasheet (`plot_datasheet.py`), the ngspice time summary, and the extra corners of the crossing runs (`crossings.toml`) |
| `signoff/` | the configurations of the macro (kind models) and of the drawn bitcell (kind analog), the locked limits they include, and the pending list |
| `rtl/` | the March C- self-test controller (hand-written SystemVerilog for sky130_fd_sc_hd) |
| `flow/` | the script, settings and constraints that run the stock OpenROAD flow on the self-test controller |
| `model/` | the timed SystemVerilog model of the macro |
| `doc/` | reference manual: datasheet, bitcell, timed model, self-test controller, design notes, review table, and the datasheet's plots |
| `tests/` | tests of the generators and measurements, the Icarus benches of the model and of the self-test controller with its reset test, the planted memory faults of the model (`tests/cases/memory_faults/`), and the planted faults (`tests/faults/`) |
