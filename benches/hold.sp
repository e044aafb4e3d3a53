hold bench: where the floating nodes of a cell holding 0 settle, from their own currents

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2

* wordlines off and lines parked
Xwwl low 0 0 vdrv vdrv wwl0 sky130_fd_sc_hd__buf_4
Xwwlb low 0 0 vdrv vdrv wwlb0 sky130_fd_sc_hd__inv_4
Xrwl low 0 0 vdrv vdrv rwl0 sky130_fd_sc_hd__buf_4
Xwd0 low low low wbl0 wblb0 vdd 0 write_driver
Xpc0 low rbl0 vdd 0 rbl_precharge
* the 15 other cells of the column: wire of the extracted cell, 3.5 fF on each write line and 2.6 fF on rbl
Cwbl0 wbl0 0 53f
Cwblb0 wblb0 0 53f
Crbl0 rbl0 0 38f

Xzero wwl0 wwlb0 wbl0 wblb0 rwl0 rbl0 vdd 0 rcs_bitcell

* N1 and N2 of the cell holding 0 are forced and swept one at a time; the current that the cell drives
* into the forced node changes sign where the node would settle by itself
Vn1 xzero.n1 0 0
Vn2 xzero.n2 0 {vdd}
.nodeset v(xzero.st)=0 v(xzero.stb)={vdd}

.control
set num_threads=1
set wr_singlescale
option numdgt=7
option gmin=1e-19
dc vn1 0 2 0.01
wrdata n1_sweep i(vn1) v(xzero.st) v(xzero.stb) v(vdd)
dc vn2 0 2 0.01
wrdata n2_sweep i(vn2) v(xzero.st) v(xzero.stb) v(vdd)

* the same with a hundredth of the junction conductance, to show that it sets no level
option gmin=1e-21
dc vn1 0 2 0.01
wrdata n1_sweep_low_gmin i(vn1) v(xzero.st) v(xzero.stb) v(vdd)
dc vn2 0 2 0.01
wrdata n2_sweep_low_gmin i(vn2) v(xzero.st) v(xzero.stb) v(vdd)
rusage all
.endc
.end
