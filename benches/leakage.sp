leakage bench: current drawn by one cell at rest from VDD and its high lines, DC operating point
.param n1_level=0 n2_level={vdd}
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2

* wordlines off and lines parked
* Kit buffers hold the idle wordlines, because with the row decoders the operating point at -40 C is
* found only by gmin stepping, which drops the held states.
Xwwl low 0 0 vdrv vdrv wwl0 sky130_fd_sc_hd__buf_4
Xwwlb low 0 0 vdrv vdrv wwlb0 sky130_fd_sc_hd__inv_4
Xrwl low 0 0 vdrv vdrv rwl0 sky130_fd_sc_hd__buf_4
Xwd0 low low low wbl0 wblb0 vdd 0 write_driver
Xwd1 low low low wbl1 wblb1 vdd 0 write_driver
Xpc0 low rbl0 vdd 0 rbl_precharge
Xpc1 low rbl1 vdd 0 rbl_precharge

* zero-volt sense sources on every pin that sits at VDD
Vz_vdd vdd z_vdd 0
Vz_wwlb wwlb0 z_wwlb 0
Vz_wblb wblb0 z_wblb 0
Vz_rbl rbl0 z_rbl 0
Xzero wwl0 z_wwlb wbl0 z_wblb rwl0 z_rbl z_vdd 0 rcs_bitcell
Vo_vdd vdd o_vdd 0
Vo_wwlb wwlb0 o_wwlb 0
Vo_wblb wblb1 o_wblb 0
Vo_rbl rbl1 o_rbl 0
Xone wwl0 o_wwlb wbl1 o_wblb rwl0 o_rbl o_vdd 0 rcs_bitcell
.nodeset v(xzero.st)=0 v(xzero.n1)={n1_level} v(xzero.stb)={vdd} v(xzero.n2)={n2_level}
.nodeset v(xone.st)={vdd} v(xone.n1)={vdd} v(xone.stb)=0 v(xone.n2)=0

.option gmin=1e-19
.include $ROOT/benches/level_search.spice
.control
set num_threads=1

* the cells at rest, the floating nodes of the cell holding 0 starting from their settled levels
op
print i(vz_vdd) i(vz_wwlb) i(vz_wblb) i(vz_rbl) i(vo_vdd) i(vo_wwlb) i(vo_wblb) i(vo_rbl) v(vdd) > leakage.out
print v(xzero.st) v(xzero.n1) v(xzero.stb) v(xzero.n2) v(xone.st) v(xone.n1) v(xone.stb) v(xone.n2) >> leakage.out
rusage all
.endc
.end
