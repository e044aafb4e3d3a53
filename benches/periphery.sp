periphery: precharge, read sense and write driver of one column at 50 MHz

* read stack of one cell
.subckt read_stack RBL RWL Q VSS
XMO RBL RWL MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.059 pd=1.42 ps=0.7
XMI MID Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.059 as=0.122 pd=0.7 ps=1.42
.ends

* write access drains of one cell, storage nodes at the rail that leaks against the parked line
.subckt wbl_tap LINE VDD VSS
XMA LINE VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMB LINE VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
.subckt wblb_tap LINE VDD VSS
XMA LINE VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB LINE VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* one read column, fifteen unselected cells holding 1
.subckt read_column PCHB RWL Q RBL SO VDD VSS
Xpre PCHB RBL VDD VSS rbl_precharge
Xsense RBL SO VDD VSS read_sense
Xlatch SO VDD VSS VSS VDD VDD LQ sky130_fd_sc_hd__dlxtp_1
Cwire RBL VSS 16f
Xcell RBL RWL Q VSS read_stack
Xleak1 RBL VSS VDD VSS read_stack
Xleak2 RBL VSS VDD VSS read_stack
Xleak3 RBL VSS VDD VSS read_stack
Xleak4 RBL VSS VDD VSS read_stack
Xleak5 RBL VSS VDD VSS read_stack
Xleak6 RBL VSS VDD VSS read_stack
Xleak7 RBL VSS VDD VSS read_stack
Xleak8 RBL VSS VDD VSS read_stack
Xleak9 RBL VSS VDD VSS read_stack
Xleak10 RBL VSS VDD VSS read_stack
Xleak11 RBL VSS VDD VSS read_stack
Xleak12 RBL VSS VDD VSS read_stack
Xleak13 RBL VSS VDD VSS read_stack
Xleak14 RBL VSS VDD VSS read_stack
Xleak15 RBL VSS VDD VSS read_stack
.ends

* write bitlines of sixteen cells
.subckt write_lines WBL WBLB VDD VSS
Cwbl WBL VSS 16f
Cwblb WBLB VSS 16f
Xn1 WBL VDD VSS wbl_tap
Xn2 WBL VDD VSS wbl_tap
Xn3 WBL VDD VSS wbl_tap
Xn4 WBL VDD VSS wbl_tap
Xn5 WBL VDD VSS wbl_tap
Xn6 WBL VDD VSS wbl_tap
Xn7 WBL VDD VSS wbl_tap
Xn8 WBL VDD VSS wbl_tap
Xn9 WBL VDD VSS wbl_tap
Xn10 WBL VDD VSS wbl_tap
Xn11 WBL VDD VSS wbl_tap
Xn12 WBL VDD VSS wbl_tap
Xn13 WBL VDD VSS wbl_tap
Xn14 WBL VDD VSS wbl_tap
Xn15 WBL VDD VSS wbl_tap
Xn16 WBL VDD VSS wbl_tap
Xp1 WBLB VDD VSS wblb_tap
Xp2 WBLB VDD VSS wblb_tap
Xp3 WBLB VDD VSS wblb_tap
Xp4 WBLB VDD VSS wblb_tap
Xp5 WBLB VDD VSS wblb_tap
Xp6 WBLB VDD VSS wblb_tap
Xp7 WBLB VDD VSS wblb_tap
Xp8 WBLB VDD VSS wblb_tap
Xp9 WBLB VDD VSS wblb_tap
Xp10 WBLB VDD VSS wblb_tap
Xp11 WBLB VDD VSS wblb_tap
Xp12 WBLB VDD VSS wblb_tap
Xp13 WBLB VDD VSS wblb_tap
Xp14 WBLB VDD VSS wblb_tap
Xp15 WBLB VDD VSS wblb_tap
Xp16 WBLB VDD VSS wblb_tap
.ends

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* precharge at 1 to 9 ns, read at 9.5 to 17.5 ns, every 20 ns
Vpchb pchb_in 0 pulse({vdd} 0 1n 100p 100p 7.9n 20n)
Vrwl rwl_in 0 pulse(0 {vdd} 9.5n 100p 100p 7.9n 20n)

* data 1 from 3 to 25 ns, write enable at 8 to 16 ns and 28 to 36 ns
Vd d_in 0 pwl(0 0 3n 0 3.1n {vdd} 25n {vdd} 25.1n 0)
Vwen wen_in 0 pulse(0 {vdd} 8n 100p 100p 7.9n 20n)

Xbpchb pchb_in 0 0 vdrv vdrv pchb sky130_fd_sc_hd__buf_2
Xbrwl rwl_in 0 0 vdrv vdrv rwl sky130_fd_sc_hd__buf_2
Xbd d_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2
Xbwen wen_in 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2

* wordline wire, 16 cells x 6 um x 0.2 fF/um
Crwl rwl 0 20f

* two columns on one wordline, reading 1 and 0
Xcol1 pchb rwl vdd rbl1 so1 vdd 0 read_column
Xcol0 pchb rwl 0 rbl0 so0 vdd 0 read_column

Xwrite d wen wbl wblb vdd 0 write_driver
Xlines wbl wblb vdd 0 write_lines

* spare sense stage for its trip point
* The ramp goes down and back up and the two crossings are averaged, so the lag of the stage,
* slow near its trip point at ss_cold, cancels and the figure stays within 10 mV of the dc level.
Xtrip rtrip sotrip vdd 0 read_sense
Vramp rtrip 0 pwl(0 {0.9*vdd} 1n {0.9*vdd} 21n {0.3*vdd} 41n {0.9*vdd})

.tran 5p 42n

* trip point
.meas tran vtrip_down find v(rtrip) when v(xtrip.sx)='vdd/2' rise=1
.meas tran vtrip_up find v(rtrip) when v(xtrip.sx)='vdd/2' fall=1
.meas tran vtrip param='(vtrip_down+vtrip_up)/2'

* precharge of the column read as 1 in the first cycle
.meas tran t_pre trig v(pchb) val='vdd/2' fall=2 targ v(rbl1) val='vdd-0.05' rise=1 td=20n
.meas tran t_pre_ns param='t_pre*1e9'

* read of 1 in the second cycle
.meas tran t_read1 trig v(rwl) val='vdd/2' rise=2 targ v(so1) val='vdd/2' rise=2
.meas tran t_read1_ns param='t_read1*1e9'

* read of 0, both access phases
.meas tran rbl0_min1 min v(rbl0) from=9n to=21n
.meas tran rbl0_min2 min v(rbl0) from=29n to=41n
.meas tran rbl_margin0_mv param='(min(rbl0_min1,rbl0_min2)-vtrip)*1e3'

* write of 1
.meas tran t_wen when v(wen)='vdd/2' rise=1
.meas tran t_wbl when v(wbl)='0.9*vdd' rise=1
.meas tran t_wblb when v(wblb)='0.1*vdd' fall=1
.meas tran t_write_ns param='(max(t_wbl,t_wblb)-t_wen)*1e9'

* parked with data 0, with data 1, and after the write
.meas tran wbl_data0 find v(wbl) at=2.5n
.meas tran wblb_data0 find v(wblb) at=2.5n
.meas tran wbl_data1 find v(wbl) at=7.5n
.meas tran wblb_data1 find v(wblb) at=7.5n
.meas tran wbl_after find v(wbl) at=19.5n
.meas tran wblb_after find v(wblb) at=19.5n
.meas tran wbl_park_ok param='(max(wbl_data0,wbl_data1,wbl_after)<0.1)*(min(wblb_data0,wblb_data1,wblb_after)>vdd-0.1)'

.end
