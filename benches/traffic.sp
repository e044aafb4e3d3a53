traffic bench: a cell holding 0 and a cell holding 1 under 100 writes of the other value to other words of their columns

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2

* word 0 is written in the first window only; the next 100 windows drive the lines with no wordline
Ven en_in 0 PWL(0 0 4n 0 4.1n {vdd} 8.1n {vdd} 8.2n 0)
Xen en_in 0 0 vdrv vdrv en_w sky130_fd_sc_hd__buf_2
Vwen wen_in 0 PULSE(0 {vdd} 2n 100p 100p 8n 20n 101)
Xwen wen_in 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2
* equalize enable as the control makes it, one delay cell before WEN rises and after it falls
Vearly early_in 0 PULSE(0 {vdd} 1.55n 100p 100p 0.3n 20n 101)
Xearly early_in 0 0 vdrv vdrv early sky130_fd_sc_hd__buf_2
Xeqe_delay wen 0 0 vdrv vdrv eqe_late sky130_fd_sc_hd__clkdlybuf4s50_1
Xeqe eqe_late early 0 0 vdrv vdrv eqe sky130_fd_sc_hd__or2_4
Vd0 d0_in 0 PWL(0 0 15n 0 15.1n {vdd})
Xd0 d0_in 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
Vd1 d1_in 0 PWL(0 {vdd} 15n {vdd} 15.1n 0)
Xd1 d1_in 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2

Xwdec low low low low en_w wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 vdd 0 row_decoder
Xrwl low 0 0 vdrv vdrv rwl0 sky130_fd_sc_hd__buf_4

Xwd0 d0 wen eqe wbl0 wblb0 vdd 0 write_driver
Xwd1 d1 wen eqe wbl1 wblb1 vdd 0 write_driver
Xpc0 low rbl0 vdd 0 rbl_precharge
Xpc1 low rbl1 vdd 0 rbl_precharge
* the 15 other cells of the column: wire of the extracted cell, 3.5 fF on each write line and 2.6 fF on rbl
Cwbl0 wbl0 0 53f
Cwblb0 wblb0 0 53f
Cwbl1 wbl1 0 53f
Cwblb1 wblb1 0 53f
Crbl0 rbl0 0 38f
Crbl1 rbl1 0 38f

Xzero wwl0 wwlb0 wbl0 wblb0 rwl0 rbl0 vdd 0 rcs_bitcell
Xone wwl0 wwlb0 wbl1 wblb1 rwl0 rbl1 vdd 0 rcs_bitcell

.option gmin=1e-19
.save v(xzero.st) v(xzero.n1) v(xzero.stb) v(xzero.n2) v(xone.st) v(xone.n1) v(xone.stb) v(xone.n2) v(vdd)
.control
set num_threads=1
set wr_singlescale
option numdgt=7
tran 0.1n 2.03u
wrdata traffic v(xzero.st) v(xzero.n1) v(xzero.stb) v(xzero.n2) v(xone.st) v(xone.n1) v(xone.stb) v(xone.n2) v(vdd)
rusage all
.endc
.end
