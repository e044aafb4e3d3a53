periphery: precharge, read sense and write driver of one column at 50 MHz
.include $ROOT/macro/rcs_column.spice

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* precharge at 1 to 9 ns, read at 9.5 to 17.5 ns, every 20 ns
Vpchb pchb_in 0 pulse({vdd} 0 1n 100p 100p 7.9n 20n)
Vrwl rwl_in 0 pulse(0 {vdd} 9.5n 100p 100p 7.9n 20n)

* data 1 from 3 to 25 ns, write enable at 8 to 16 ns and 28 to 36 ns
* The early equalize pulse ends just after WEN rises and the write wordline opens 0.5 ns after WEN,
* as in the control.
Vd d_in 0 pwl(0 0 3n 0 3.1n {vdd} 25n {vdd} 25.1n 0)
Vwen wen_in 0 pulse(0 {vdd} 8n 100p 100p 7.9n 20n)
Vearly early_in 0 pulse(0 {vdd} 7.5n 100p 100p 0.5n 20n)
Vwwl wwl_in 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.2n {vdd} 12.3n 0)

Xbpchb pchb_in 0 0 vdrv vdrv pchb sky130_fd_sc_hd__buf_2
Xbrwl rwl_in 0 0 vdrv vdrv rwl sky130_fd_sc_hd__buf_2
Xbd d_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2
Xbwen wen_in 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2
Xbearly early_in 0 0 vdrv vdrv eqe_early sky130_fd_sc_hd__buf_2
Xeqe_delay wen 0 0 vdrv vdrv eqe_late sky130_fd_sc_hd__clkdlybuf4s50_1
Xeqe eqe_late eqe_early 0 0 vdrv vdrv eqe sky130_fd_sc_hd__or2_4
Xbwwl wwl_in 0 0 vdrv vdrv wwl sky130_fd_sc_hd__buf_4
Xbwwlb wwl_in 0 0 vdrv vdrv wwlb sky130_fd_sc_hd__inv_4

* two columns of drawn cells, word 0 read as 1 and as 0
* The other words hold 1, so their read stacks leak the read bitline and their access devices leak
* into the parked write bitlines. Word 15 of the first column starts at 0 and takes the write of 1.
Xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wwlb rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb d wen eqe so1 vdd 0 rcs_column
Xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb d wen eqe so0 vdd 0 rcs_column
.ic v(xcol1.xcell0.st)={vdd} v(xcol1.xcell0.n1)={vdd} v(xcol1.xcell0.stb)=0 v(xcol1.xcell0.n2)=0
.ic v(xcol1.xcell1.st)={vdd} v(xcol1.xcell1.n1)={vdd} v(xcol1.xcell1.stb)=0 v(xcol1.xcell1.n2)=0
.ic v(xcol1.xcell2.st)={vdd} v(xcol1.xcell2.n1)={vdd} v(xcol1.xcell2.stb)=0 v(xcol1.xcell2.n2)=0
.ic v(xcol1.xcell3.st)={vdd} v(xcol1.xcell3.n1)={vdd} v(xcol1.xcell3.stb)=0 v(xcol1.xcell3.n2)=0
.ic v(xcol1.xcell4.st)={vdd} v(xcol1.xcell4.n1)={vdd} v(xcol1.xcell4.stb)=0 v(xcol1.xcell4.n2)=0
.ic v(xcol1.xcell5.st)={vdd} v(xcol1.xcell5.n1)={vdd} v(xcol1.xcell5.stb)=0 v(xcol1.xcell5.n2)=0
.ic v(xcol1.xcell6.st)={vdd} v(xcol1.xcell6.n1)={vdd} v(xcol1.xcell6.stb)=0 v(xcol1.xcell6.n2)=0
.ic v(xcol1.xcell7.st)={vdd} v(xcol1.xcell7.n1)={vdd} v(xcol1.xcell7.stb)=0 v(xcol1.xcell7.n2)=0
.ic v(xcol1.xcell8.st)={vdd} v(xcol1.xcell8.n1)={vdd} v(xcol1.xcell8.stb)=0 v(xcol1.xcell8.n2)=0
.ic v(xcol1.xcell9.st)={vdd} v(xcol1.xcell9.n1)={vdd} v(xcol1.xcell9.stb)=0 v(xcol1.xcell9.n2)=0
.ic v(xcol1.xcell10.st)={vdd} v(xcol1.xcell10.n1)={vdd} v(xcol1.xcell10.stb)=0 v(xcol1.xcell10.n2)=0
.ic v(xcol1.xcell11.st)={vdd} v(xcol1.xcell11.n1)={vdd} v(xcol1.xcell11.stb)=0 v(xcol1.xcell11.n2)=0
.ic v(xcol1.xcell12.st)={vdd} v(xcol1.xcell12.n1)={vdd} v(xcol1.xcell12.stb)=0 v(xcol1.xcell12.n2)=0
.ic v(xcol1.xcell13.st)={vdd} v(xcol1.xcell13.n1)={vdd} v(xcol1.xcell13.stb)=0 v(xcol1.xcell13.n2)=0
.ic v(xcol1.xcell14.st)={vdd} v(xcol1.xcell14.n1)={vdd} v(xcol1.xcell14.stb)=0 v(xcol1.xcell14.n2)=0
.ic v(xcol1.xcell15.st)=0 v(xcol1.xcell15.n1)=0 v(xcol1.xcell15.stb)={vdd} v(xcol1.xcell15.n2)={vdd}
.ic v(xcol0.xcell0.st)=0 v(xcol0.xcell0.n1)=0 v(xcol0.xcell0.stb)={vdd} v(xcol0.xcell0.n2)={vdd}
.ic v(xcol0.xcell1.st)={vdd} v(xcol0.xcell1.n1)={vdd} v(xcol0.xcell1.stb)=0 v(xcol0.xcell1.n2)=0
.ic v(xcol0.xcell2.st)={vdd} v(xcol0.xcell2.n1)={vdd} v(xcol0.xcell2.stb)=0 v(xcol0.xcell2.n2)=0
.ic v(xcol0.xcell3.st)={vdd} v(xcol0.xcell3.n1)={vdd} v(xcol0.xcell3.stb)=0 v(xcol0.xcell3.n2)=0
.ic v(xcol0.xcell4.st)={vdd} v(xcol0.xcell4.n1)={vdd} v(xcol0.xcell4.stb)=0 v(xcol0.xcell4.n2)=0
.ic v(xcol0.xcell5.st)={vdd} v(xcol0.xcell5.n1)={vdd} v(xcol0.xcell5.stb)=0 v(xcol0.xcell5.n2)=0
.ic v(xcol0.xcell6.st)={vdd} v(xcol0.xcell6.n1)={vdd} v(xcol0.xcell6.stb)=0 v(xcol0.xcell6.n2)=0
.ic v(xcol0.xcell7.st)={vdd} v(xcol0.xcell7.n1)={vdd} v(xcol0.xcell7.stb)=0 v(xcol0.xcell7.n2)=0
.ic v(xcol0.xcell8.st)={vdd} v(xcol0.xcell8.n1)={vdd} v(xcol0.xcell8.stb)=0 v(xcol0.xcell8.n2)=0
.ic v(xcol0.xcell9.st)={vdd} v(xcol0.xcell9.n1)={vdd} v(xcol0.xcell9.stb)=0 v(xcol0.xcell9.n2)=0
.ic v(xcol0.xcell10.st)={vdd} v(xcol0.xcell10.n1)={vdd} v(xcol0.xcell10.stb)=0 v(xcol0.xcell10.n2)=0
.ic v(xcol0.xcell11.st)={vdd} v(xcol0.xcell11.n1)={vdd} v(xcol0.xcell11.stb)=0 v(xcol0.xcell11.n2)=0
.ic v(xcol0.xcell12.st)={vdd} v(xcol0.xcell12.n1)={vdd} v(xcol0.xcell12.stb)=0 v(xcol0.xcell12.n2)=0
.ic v(xcol0.xcell13.st)={vdd} v(xcol0.xcell13.n1)={vdd} v(xcol0.xcell13.stb)=0 v(xcol0.xcell13.n2)=0
.ic v(xcol0.xcell14.st)={vdd} v(xcol0.xcell14.n1)={vdd} v(xcol0.xcell14.stb)=0 v(xcol0.xcell14.n2)=0
.ic v(xcol0.xcell15.st)={vdd} v(xcol0.xcell15.n1)={vdd} v(xcol0.xcell15.stb)=0 v(xcol0.xcell15.n2)=0
Xlatch1 so1 vdd 0 0 vdd vdd lq1 sky130_fd_sc_hd__dlxtp_1
Xlatch0 so0 vdd 0 0 vdd vdd lq0 sky130_fd_sc_hd__dlxtp_1

* the other cells of the read wordline, holding zero with parked lines
Xrow2 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow3 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow4 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow5 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow6 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow7 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow8 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow9 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow10 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow11 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow12 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow13 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow14 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
Xrow15 0 vdd 0 vdd rwl vdd vdd 0 rcs_bitcell
.ic v(xrow2.st)=0 v(xrow2.n1)=0 v(xrow2.stb)={vdd} v(xrow2.n2)={vdd}
.ic v(xrow3.st)=0 v(xrow3.n1)=0 v(xrow3.stb)={vdd} v(xrow3.n2)={vdd}
.ic v(xrow4.st)=0 v(xrow4.n1)=0 v(xrow4.stb)={vdd} v(xrow4.n2)={vdd}
.ic v(xrow5.st)=0 v(xrow5.n1)=0 v(xrow5.stb)={vdd} v(xrow5.n2)={vdd}
.ic v(xrow6.st)=0 v(xrow6.n1)=0 v(xrow6.stb)={vdd} v(xrow6.n2)={vdd}
.ic v(xrow7.st)=0 v(xrow7.n1)=0 v(xrow7.stb)={vdd} v(xrow7.n2)={vdd}
.ic v(xrow8.st)=0 v(xrow8.n1)=0 v(xrow8.stb)={vdd} v(xrow8.n2)={vdd}
.ic v(xrow9.st)=0 v(xrow9.n1)=0 v(xrow9.stb)={vdd} v(xrow9.n2)={vdd}
.ic v(xrow10.st)=0 v(xrow10.n1)=0 v(xrow10.stb)={vdd} v(xrow10.n2)={vdd}
.ic v(xrow11.st)=0 v(xrow11.n1)=0 v(xrow11.stb)={vdd} v(xrow11.n2)={vdd}
.ic v(xrow12.st)=0 v(xrow12.n1)=0 v(xrow12.stb)={vdd} v(xrow12.n2)={vdd}
.ic v(xrow13.st)=0 v(xrow13.n1)=0 v(xrow13.stb)={vdd} v(xrow13.n2)={vdd}
.ic v(xrow14.st)=0 v(xrow14.n1)=0 v(xrow14.stb)={vdd} v(xrow14.n2)={vdd}
.ic v(xrow15.st)=0 v(xrow15.n1)=0 v(xrow15.stb)={vdd} v(xrow15.n2)={vdd}

* spare sense stage for its trip point
* The ramp goes down and back up and the two crossings are averaged, so the lag of the stage,
* slow near its trip point at ss_cold, cancels and the figure stays within 10 mV of the dc level.
Xtrip rtrip sotrip vdd 0 read_sense
Vramp rtrip 0 pwl(0 {0.9*vdd} 1n {0.9*vdd} 21n {0.3*vdd} 41n {0.9*vdd})

.tran 5p 42n

.control
set num_threads=1
run
let top = 0
let top = v(vdd)[0]
let half = top / 2

* stored states before the first read and at the end
* Cells start from .ic and settle, and any cell whose ST or STB is off its rail by more than a
* tenth of VDD stops the figures, because an operating point can lose the states.
let before = (time le 8e-9)
let after = (time ge 41e-9)
let lost_states = 0
foreach column 0 1
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let stored = top
let written = top
if ($column eq 0) * ($word eq 0)
let stored = 0
let written = 0
end
if ($column eq 1) * ($word eq 15)
let stored = 0
end
let st = v(xcol{$column}.xcell{$word}.st)
let stb = v(xcol{$column}.xcell{$word}.stb)
let off = (vecmax(before * abs(st - stored)) gt 0.1 * top) + (vecmax(before * abs(stb - top + stored)) gt 0.1 * top)
let off = off + (vecmax(after * abs(st - written)) gt 0.1 * top) + (vecmax(after * abs(stb - top + written)) gt 0.1 * top)
let lost_states = lost_states + (off gt 0)
end
end
echo "lost_states = $&lost_states"

* trip point
let vtrip_down = -1e30
meas tran vtrip_down find v(rtrip) when v(xtrip.sx)=half rise=1
let vtrip_up = -1e30
meas tran vtrip_up find v(rtrip) when v(xtrip.sx)=half fall=1
let vtrip = (vtrip_down + vtrip_up) / 2

* precharge of the column read as 1 in the first cycle
let near_top = top - 0.05
let t_pre = -1e30
meas tran t_pre trig v(pchb) val=half fall=2 targ v(xcol1.rbl) val=near_top rise=1 td=20n
let t_pre_ns = t_pre * 1e9

* read of 1 in the second cycle
let t_read1 = -1e30
meas tran t_read1 trig v(rwl) val=half rise=2 targ v(so1) val=half rise=2
let t_read1_ns = t_read1 * 1e9

* read of 0, both access phases
let rbl0_min1 = -1e30
meas tran rbl0_min1 min v(xcol0.rbl) from=9n to=21n
let rbl0_min2 = -1e30
meas tran rbl0_min2 min v(xcol0.rbl) from=29n to=41n
let rbl0_min = (rbl0_min1 lt rbl0_min2) * rbl0_min1 + (rbl0_min1 ge rbl0_min2) * rbl0_min2
let rbl_margin0_mv = (rbl0_min - vtrip) * 1e3

* write of 1
let line_high = 0.9 * top
let line_low = 0.1 * top
let t_wen = -1e30
meas tran t_wen when v(wen)=half rise=1
let t_wbl = -1e30
meas tran t_wbl when v(xcol1.wbl)=line_high rise=1
let t_wblb = -1e30
meas tran t_wblb when v(xcol1.wblb)=line_low fall=1
let t_write_ns = ((t_wbl gt t_wblb) * t_wbl + (t_wbl le t_wblb) * t_wblb - t_wen) * 1e9

* parked with data 0, with data 1, and after the write
let wbl_data0 = -1e30
meas tran wbl_data0 find v(xcol1.wbl) at=2.5n
let wblb_data0 = -1e30
meas tran wblb_data0 find v(xcol1.wblb) at=2.5n
let wbl_data1 = -1e30
meas tran wbl_data1 find v(xcol1.wbl) at=7.5n
let wblb_data1 = -1e30
meas tran wblb_data1 find v(xcol1.wblb) at=7.5n
let wbl_after = -1e30
meas tran wbl_after find v(xcol1.wbl) at=19.5n
let wblb_after = -1e30
meas tran wblb_after find v(xcol1.wblb) at=19.5n
let wbl_park_ok = (wbl_data0 lt 0.1) * (wbl_data1 lt 0.1) * (wbl_after lt 0.1) * (wblb_data0 gt top - 0.1) * (wblb_data1 gt top - 0.1) * (wblb_after gt top - 0.1)

* pair and equalizer in the write of one
* A gate counts as on once it is past VDD/2 toward its conducting rail. The pair conducts while its
* header gates NA and EQ and the gate of its on side (WBLB) are all below VDD/2. The equalizer is on
* while EQ is above VDD/2 or EQB below it, and the pair is on while NA and EQ are both below VDD/2.
let na_gate = v(xcol1.xdriver.na)
let eq_gate = v(xcol1.xdriver.eq)
let eqb_gate = v(xcol1.xdriver.eqb)
let wblb_gate = v(xcol1.wblb)
let gate_top = (na_gate gt eq_gate) * na_gate + (na_gate le eq_gate) * eq_gate
let gate_top = (gate_top gt wblb_gate) * gate_top + (gate_top le wblb_gate) * wblb_gate
let wwl_high = (v(wwl) gt half) * (time lt 20e-9)
let wwl_seen = vecmax(wwl_high)
let pair_drive_mv = vecmin(wwl_high * (half - gate_top) + (1 - wwl_high) * top) * 1e3
let header_on = (na_gate lt half) * (eq_gate lt half)
let equalizer_on = ((eq_gate gt half) + (eqb_gate lt half)) gt 0
let both_on = header_on * equalizer_on
let pair_eq_overlap_ns = -1e30
meas tran pair_eq_overlap_ns integ both_on from=0 to=42n
let pair_eq_overlap_ns = pair_eq_overlap_ns * 1e9
let header_seen = vecmax(header_on * (time lt 20e-9))
let equalizer_seen = vecmax(equalizer_on * (time lt 20e-9))

let missing = (top le 0) + (wwl_seen lt 1) + (header_seen lt 1) + (equalizer_seen lt 1) + (pair_eq_overlap_ns lt -1e20) + (vtrip_down lt -1e29) + (vtrip_up lt -1e29) + (t_pre lt -1e29) + (t_read1 lt -1e29) + (rbl0_min1 lt -1e29) + (rbl0_min2 lt -1e29) + (t_wen lt -1e29) + (t_wbl lt -1e29) + (t_wblb lt -1e29) + (wbl_data0 lt -1e29) + (wblb_data0 lt -1e29) + (wbl_data1 lt -1e29) + (wblb_data1 lt -1e29) + (wbl_after lt -1e29) + (wblb_after lt -1e29)
if (lost_states eq 0) * (missing eq 0)
echo "vtrip = $&vtrip"
echo "t_pre_ns = $&t_pre_ns"
echo "t_read1_ns = $&t_read1_ns"
echo "rbl_margin0_mv = $&rbl_margin0_mv"
echo "t_write_ns = $&t_write_ns"
echo "wbl_park_ok = $&wbl_park_ok"
echo "pair_drive_mv = $&pair_drive_mv"
echo "pair_eq_overlap_ns = $&pair_eq_overlap_ns"
end
rusage all
.endc

.end
