leakage bench: current drawn by one cell at rest from VDD and its high lines, DC operating point
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2

Xwdec low low low low low wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 vdd 0 row_decoder
Xrdec low low low low low rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 vdd 0 row_decoder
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
.nodeset v(xzero.st)=0 v(xzero.n1)=0 v(xzero.stb)={vdd} v(xzero.n2)={vdd}
.nodeset v(xone.st)={vdd} v(xone.n1)={vdd} v(xone.stb)=0 v(xone.n2)=0

.option gmin=1e-19
.control
set num_threads=1
op
print i(vz_vdd) i(vz_wwlb) i(vz_wblb) i(vz_rbl) i(vo_vdd) i(vo_wwlb) i(vo_wblb) i(vo_rbl) v(vdd) > leakage.out
print v(xzero.st) v(xzero.n1) v(xzero.stb) v(xzero.n2) v(xone.st) v(xone.n1) v(xone.stb) v(xone.n2) >> leakage.out
rusage all
.endc
.end
