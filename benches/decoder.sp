row decoder: enable to wordline delay, wl and wlb skew, unselected wordlines

* one word of drawn cells holding zero
* The cells abut, so their extracted wire is the whole wordline. Write bitlines are parked (WBL low,
* WBLB high), the read wordline is off and the read bitline precharged.
.subckt write_row WL WLB VDD VSS
Xc0 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc1 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc2 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc3 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc4 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc5 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc6 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc7 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc8 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc9 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc10 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc11 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc12 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc13 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc14 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
Xc15 WL WLB VSS VDD VSS VDD VDD VSS rcs_bitcell
* held through the operating point, then free to settle before the first enable at 3 ns
.ic v(xc0.st)=0 v(xc0.n1)=0 v(xc0.stb)={vdd} v(xc0.n2)={vdd}
.ic v(xc1.st)=0 v(xc1.n1)=0 v(xc1.stb)={vdd} v(xc1.n2)={vdd}
.ic v(xc2.st)=0 v(xc2.n1)=0 v(xc2.stb)={vdd} v(xc2.n2)={vdd}
.ic v(xc3.st)=0 v(xc3.n1)=0 v(xc3.stb)={vdd} v(xc3.n2)={vdd}
.ic v(xc4.st)=0 v(xc4.n1)=0 v(xc4.stb)={vdd} v(xc4.n2)={vdd}
.ic v(xc5.st)=0 v(xc5.n1)=0 v(xc5.stb)={vdd} v(xc5.n2)={vdd}
.ic v(xc6.st)=0 v(xc6.n1)=0 v(xc6.stb)={vdd} v(xc6.n2)={vdd}
.ic v(xc7.st)=0 v(xc7.n1)=0 v(xc7.stb)={vdd} v(xc7.n2)={vdd}
.ic v(xc8.st)=0 v(xc8.n1)=0 v(xc8.stb)={vdd} v(xc8.n2)={vdd}
.ic v(xc9.st)=0 v(xc9.n1)=0 v(xc9.stb)={vdd} v(xc9.n2)={vdd}
.ic v(xc10.st)=0 v(xc10.n1)=0 v(xc10.stb)={vdd} v(xc10.n2)={vdd}
.ic v(xc11.st)=0 v(xc11.n1)=0 v(xc11.stb)={vdd} v(xc11.n2)={vdd}
.ic v(xc12.st)=0 v(xc12.n1)=0 v(xc12.stb)={vdd} v(xc12.n2)={vdd}
.ic v(xc13.st)=0 v(xc13.n1)=0 v(xc13.stb)={vdd} v(xc13.n2)={vdd}
.ic v(xc14.st)=0 v(xc14.n1)=0 v(xc14.stb)={vdd} v(xc14.n2)={vdd}
.ic v(xc15.st)=0 v(xc15.n1)=0 v(xc15.stb)={vdd} v(xc15.n2)={vdd}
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

* the two selected words
* Only these carry their cells. The whole array costs 3 GB and minutes a corner, and the unselected
* wordlines, left bare, see the larger glitch.
Xrow5 wl5 wlb5 vdd 0 write_row
Xrow10 wl10 wlb10 vdd 0 write_row

.tran 10p 18n

.control
set num_threads=1
run
let top = 0
let top = v(vdd)[0]
let half = top / 2

* stored zero before the first enable and at the end
* A cell whose ST or STB is off its rail by more than a tenth of VDD stops the figures.
let before = (time le 2.95e-9)
let after = (time ge 17.5e-9)
let lost_states = 0
foreach w 5 10
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let st = v(xrow{$w}.xc{$c}.st)
let stb = v(xrow{$w}.xc{$c}.stb)
let cell_off = (vecmax(before * abs(st)) gt 0.1 * top) + (vecmax(before * abs(stb - top)) gt 0.1 * top)
let cell_off = cell_off + (vecmax(after * abs(st)) gt 0.1 * top) + (vecmax(after * abs(stb - top)) gt 0.1 * top)
let lost_states = lost_states + (cell_off gt 0)
end
end
echo "lost_states = $&lost_states"

* word 5, then word 10
let en_wl_5 = -1e30
meas tran en_wl_5 trig v(en) val=half rise=1 targ v(wl5) val=half rise=1
let wl_off_5 = -1e30
meas tran wl_off_5 trig v(en) val=half fall=1 targ v(wl5) val=0.3 fall=1
let wl_rise_5 = -1e30
meas tran wl_rise_5 when v(wl5)=half rise=1
let wlb_fall_5 = -1e30
meas tran wlb_fall_5 when v(wlb5)=half fall=1
let wl_fall_5 = -1e30
meas tran wl_fall_5 when v(wl5)=half fall=1
let wlb_rise_5 = -1e30
meas tran wlb_rise_5 when v(wlb5)=half rise=1
let en_wl_10 = -1e30
meas tran en_wl_10 trig v(en) val=half rise=2 targ v(wl10) val=half rise=1
let wl_off_10 = -1e30
meas tran wl_off_10 trig v(en) val=half fall=2 targ v(wl10) val=0.3 fall=1
let wl_rise_10 = -1e30
meas tran wl_rise_10 when v(wl10)=half rise=1
let wlb_fall_10 = -1e30
meas tran wlb_fall_10 when v(wlb10)=half fall=1
let wl_fall_10 = -1e30
meas tran wl_fall_10 when v(wl10)=half fall=1
let wlb_rise_10 = -1e30
meas tran wlb_rise_10 when v(wlb10)=half rise=1

* unselected words, the loaded two only while the other one is selected
let unsel0 = -1e30
meas tran unsel0 max v(wl0)
let unsel1 = -1e30
meas tran unsel1 max v(wl1)
let unsel2 = -1e30
meas tran unsel2 max v(wl2)
let unsel3 = -1e30
meas tran unsel3 max v(wl3)
let unsel4 = -1e30
meas tran unsel4 max v(wl4)
let unsel5 = -1e30
meas tran unsel5 max v(wl5) from=10n to=18n
let unsel6 = -1e30
meas tran unsel6 max v(wl6)
let unsel7 = -1e30
meas tran unsel7 max v(wl7)
let unsel8 = -1e30
meas tran unsel8 max v(wl8)
let unsel9 = -1e30
meas tran unsel9 max v(wl9)
let unsel10 = -1e30
meas tran unsel10 max v(wl10) from=0 to=10n
let unsel11 = -1e30
meas tran unsel11 max v(wl11)
let unsel12 = -1e30
meas tran unsel12 max v(wl12)
let unsel13 = -1e30
meas tran unsel13 max v(wl13)
let unsel14 = -1e30
meas tran unsel14 max v(wl14)
let unsel15 = -1e30
meas tran unsel15 max v(wl15)
let missing = (top le 0) + (en_wl_5 lt -1e29) + (wl_off_5 lt -1e29) + (wl_rise_5 lt -1e29) + (wlb_fall_5 lt -1e29) + (wl_fall_5 lt -1e29) + (wlb_rise_5 lt -1e29) + (en_wl_10 lt -1e29) + (wl_off_10 lt -1e29) + (wl_rise_10 lt -1e29) + (wlb_fall_10 lt -1e29) + (wl_fall_10 lt -1e29) + (wlb_rise_10 lt -1e29) + (unsel0 lt -1e29) + (unsel1 lt -1e29) + (unsel2 lt -1e29) + (unsel3 lt -1e29) + (unsel4 lt -1e29) + (unsel5 lt -1e29) + (unsel6 lt -1e29) + (unsel7 lt -1e29) + (unsel8 lt -1e29) + (unsel9 lt -1e29) + (unsel10 lt -1e29) + (unsel11 lt -1e29) + (unsel12 lt -1e29) + (unsel13 lt -1e29) + (unsel14 lt -1e29) + (unsel15 lt -1e29)
let unsel_low = unsel0
let unsel_high = unsel8
foreach w 1 2 3 4 5 6 7
let u = unsel{$w}
let unsel_low = (u gt unsel_low) * u + (u le unsel_low) * unsel_low
end
foreach w 9 10 11 12 13 14 15
let u = unsel{$w}
let unsel_high = (u gt unsel_high) * u + (u le unsel_high) * unsel_high
end

* figures
let t_en_wl_ns = ((en_wl_5 gt en_wl_10) * en_wl_5 + (en_wl_5 le en_wl_10) * en_wl_10) * 1e9
let t_wl_off_ns = ((wl_off_5 gt wl_off_10) * wl_off_5 + (wl_off_5 le wl_off_10) * wl_off_10) * 1e9
let skew5 = abs(wl_rise_5 - wlb_fall_5)
let skew10 = abs(wl_rise_10 - wlb_fall_10)
let t_wl_wlb_skew_ps = ((skew5 gt skew10) * skew5 + (skew5 le skew10) * skew10) * 1e12
let skew5 = abs(wl_fall_5 - wlb_rise_5)
let skew10 = abs(wl_fall_10 - wlb_rise_10)
let t_skew_fall_ps = ((skew5 gt skew10) * skew5 + (skew5 le skew10) * skew10) * 1e12
let v_unsel_max_mv = ((unsel_low gt unsel_high) * unsel_low + (unsel_low le unsel_high) * unsel_high) * 1e3
if (lost_states eq 0) * (missing eq 0)
echo "unsel_low = $&unsel_low"
echo "unsel_high = $&unsel_high"
echo "t_en_wl_ns = $&t_en_wl_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "t_wl_wlb_skew_ps = $&t_wl_wlb_skew_ps"
echo "t_skew_fall_ps = $&t_skew_fall_ps"
echo "v_unsel_max_mv = $&v_unsel_max_mv"
end
rusage all
.endc

.end
