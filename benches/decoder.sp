row decoder: enable to wordline delay, wl and wlb skew, unselected wordlines

* write access gates of one cell
.subckt write_access WL WLB VDD VSS
XN1 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XN2 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP1 VDD WLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP2 VDD WLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends

* one word of 16 cells
.subckt write_row WL WLB VDD VSS
X0 WL WLB VDD VSS write_access
X1 WL WLB VDD VSS write_access
X2 WL WLB VDD VSS write_access
X3 WL WLB VDD VSS write_access
X4 WL WLB VDD VSS write_access
X5 WL WLB VDD VSS write_access
X6 WL WLB VDD VSS write_access
X7 WL WLB VDD VSS write_access
X8 WL WLB VDD VSS write_access
X9 WL WLB VDD VSS write_access
X10 WL WLB VDD VSS write_access
X11 WL WLB VDD VSS write_access
X12 WL WLB VDD VSS write_access
X13 WL WLB VDD VSS write_access
X14 WL WLB VDD VSS write_access
X15 WL WLB VDD VSS write_access
.ends

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* word 5, then word 10
Va0 a0_in 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0)
Va1 a1_in 0 pwl(0 0 9n 0 9.05n {vdd})
Va2 a2_in 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0)
Va3 a3_in 0 pwl(0 0 9n 0 9.05n {vdd})
Ven en_in 0 pwl(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0)

* address buffers as weak as the latch outputs
Xba0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_1
Xba1 a1_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_1
Xba2 a2_in 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_1
Xba3 a3_in 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_1
Xben en_in 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

Xdut a0 a1 a2 a3 en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ vdd 0 row_decoder

* cells of the two selected words
Xrow5 wl5 wlb5 vdd 0 write_row
Xrow10 wl10 wlb10 vdd 0 write_row

* wire of 16 cells x 6 um x 0.2 fF/um = 19.2 fF, rounded to 20 fF
Cwl0 wl0 0 20f
Cwl1 wl1 0 20f
Cwl2 wl2 0 20f
Cwl3 wl3 0 20f
Cwl4 wl4 0 20f
Cwl5 wl5 0 20f
Cwl6 wl6 0 20f
Cwl7 wl7 0 20f
Cwl8 wl8 0 20f
Cwl9 wl9 0 20f
Cwl10 wl10 0 20f
Cwl11 wl11 0 20f
Cwl12 wl12 0 20f
Cwl13 wl13 0 20f
Cwl14 wl14 0 20f
Cwl15 wl15 0 20f
Cwlb0 wlb0 0 20f
Cwlb1 wlb1 0 20f
Cwlb2 wlb2 0 20f
Cwlb3 wlb3 0 20f
Cwlb4 wlb4 0 20f
Cwlb5 wlb5 0 20f
Cwlb6 wlb6 0 20f
Cwlb7 wlb7 0 20f
Cwlb8 wlb8 0 20f
Cwlb9 wlb9 0 20f
Cwlb10 wlb10 0 20f
Cwlb11 wlb11 0 20f
Cwlb12 wlb12 0 20f
Cwlb13 wlb13 0 20f
Cwlb14 wlb14 0 20f
Cwlb15 wlb15 0 20f

.tran 2p 18n

* word 5
.meas tran en_wl_5 trig v(en) val='vdd/2' rise=1 targ v(wl5) val='vdd/2' rise=1
.meas tran wl_off_5 trig v(en) val='vdd/2' fall=1 targ v(wl5) val=0.3 fall=1
.meas tran wl_rise_5 when v(wl5)='vdd/2' rise=1
.meas tran wlb_fall_5 when v(wlb5)='vdd/2' fall=1
.meas tran wl_fall_5 when v(wl5)='vdd/2' fall=1
.meas tran wlb_rise_5 when v(wlb5)='vdd/2' rise=1

* word 10
.meas tran en_wl_10 trig v(en) val='vdd/2' rise=2 targ v(wl10) val='vdd/2' rise=1
.meas tran wl_off_10 trig v(en) val='vdd/2' fall=2 targ v(wl10) val=0.3 fall=1
.meas tran wl_rise_10 when v(wl10)='vdd/2' rise=1
.meas tran wlb_fall_10 when v(wlb10)='vdd/2' fall=1
.meas tran wl_fall_10 when v(wl10)='vdd/2' fall=1
.meas tran wlb_rise_10 when v(wlb10)='vdd/2' rise=1

* unselected words, the loaded two only while the other one is selected
.meas tran unsel0 max v(wl0)
.meas tran unsel1 max v(wl1)
.meas tran unsel2 max v(wl2)
.meas tran unsel3 max v(wl3)
.meas tran unsel4 max v(wl4)
.meas tran unsel5 max v(wl5) from=10n to=18n
.meas tran unsel6 max v(wl6)
.meas tran unsel7 max v(wl7)
.meas tran unsel8 max v(wl8)
.meas tran unsel9 max v(wl9)
.meas tran unsel10 max v(wl10) from=0 to=10n
.meas tran unsel11 max v(wl11)
.meas tran unsel12 max v(wl12)
.meas tran unsel13 max v(wl13)
.meas tran unsel14 max v(wl14)
.meas tran unsel15 max v(wl15)
.meas tran unsel_low param='max(max(max(unsel0, unsel1), max(unsel2, unsel3)), max(max(unsel4, unsel5), max(unsel6, unsel7)))'
.meas tran unsel_high param='max(max(max(unsel8, unsel9), max(unsel10, unsel11)), max(max(unsel12, unsel13), max(unsel14, unsel15)))'

* figures
.meas tran t_en_wl_ns param='max(en_wl_5, en_wl_10)*1e9'
.meas tran t_wl_off_ns param='max(wl_off_5, wl_off_10)*1e9'
.meas tran t_wl_wlb_skew_ps param='max(abs(wl_rise_5 - wlb_fall_5), abs(wl_rise_10 - wlb_fall_10))*1e12'
.meas tran t_skew_fall_ps param='max(abs(wl_fall_5 - wlb_rise_5), abs(wl_fall_10 - wlb_rise_10))*1e12'
.meas tran v_unsel_max_mv param='max(unsel_low, unsel_high)*1e3'

.end
