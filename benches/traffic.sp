traffic bench: a cell holding 0 and a cell holding 1 under 100 writes of the other value to other words of their columns

.include $ROOT/macro/rcs_control.spice
.include $ROOT/benches/traffic_column.spice
.include $ROOT/build/load/rcs_bitcell_load.spice

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2

* clock at 50 MHz, falling at 10 ns and every 20 ns after
Vclk clk_in 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n 101)
Xclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4

* word 0 is written in the first cycle, word 1 with the other value in the next 100
Vwa0 wa0_in 0 PWL(0 0 23n 0 23.1n {vdd})
Xwa0 wa0_in 0 0 vdrv vdrv wa0 sky130_fd_sc_hd__buf_2
Vd0 d0_in 0 PWL(0 0 23n 0 23.1n {vdd})
Xd0 d0_in 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
Vd1 d1_in 0 PWL(0 {vdd} 23n {vdd} 23.1n 0)
Xd1 d1_in 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2

Xcontrol clk low high low low low low wa0 low low low
+ d0 d1 low low low low low low low low low low low low low low
+ ral0 ral1 ral2 ral3 wal0 wal1 wal2 wal3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ en_r en_w wen eqe pchb olg vdd 0 rcs_control

* loads of the 14 other columns, the idle read decoder and the output latches, with wire
Cwen wen 0 89f
Ceqe eqe 0 89f
Cpchb pchb 0 61f
Cen_r en_r 0 72f
Colg olg 0 47f

Xwdec wal0 wal1 wal2 wal3 en_w wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 vdd 0 row_decoder
Xrwl low 0 0 vdrv vdrv rwl0 sky130_fd_sc_hd__buf_4

* two columns: word 0 of column 0 is written with 0 and of column 1 with 1, word 1 takes the
* other value in every later cycle, and words 2 to 15 are idle cells holding 0
Xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ rwl0 low low low low low low low low low low low low low low low
+ pchb dl0 wen eqe so0 vdd 0 traffic_column
Xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ rwl0 low low low low low low low low low low low low low low low
+ pchb dl1 wen eqe so1 vdd 0 traffic_column

.option gmin=1e-19 klu
.save v(xcol0.xcell0.st) v(xcol0.xcell0.n1) v(xcol0.xcell0.stb) v(xcol0.xcell0.n2) v(xcol1.xcell0.st) v(xcol1.xcell0.n1) v(xcol1.xcell0.stb) v(xcol1.xcell0.n2) v(vdd)
.control
set num_threads=1
set wr_singlescale
option numdgt=7
tran 0.1n 2.03u
wrdata traffic v(xcol0.xcell0.st) v(xcol0.xcell0.n1) v(xcol0.xcell0.stb) v(xcol0.xcell0.n2) v(xcol1.xcell0.st) v(xcol1.xcell0.n1) v(xcol1.xcell0.stb) v(xcol1.xcell0.n2) v(vdd)
rusage all
.endc
.end
