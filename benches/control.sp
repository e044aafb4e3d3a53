rcs_control clock and control logic over write, read, read-and-write and a stopped clock
.include $ROOT/macro/rcs_control.spice

.param tr=0.1n
.param rise_lead=0.2n fall_lead=0 su_step=0.04n

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* clock, stopped low for 30 ns after the fourth cycle
Vclk clk_src 0 pwl(0 0 5n 0 {5n+tr} {vdd} 15n {vdd} {15n+tr} 0
+ 25n 0 {25n+tr} {vdd} 35n {vdd} {35n+tr} 0
+ 45n 0 {45n+tr} {vdd} 55n {vdd} {55n+tr} 0
+ 65n 0 {65n+tr} {vdd} 75n {vdd} {75n+tr} 0
+ 105n 0 {105n+tr} {vdd} 115n {vdd} {115n+tr} 0 125n 0 {125n+tr} {vdd})
Xdrv_clk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4

* controls and addresses, changed 1 ns after clock rise
Vre re_src 0 pwl(0 0 26n 0 {26n+tr} {vdd} 66n {vdd} {66n+tr} 0 106n 0 {106n+tr} {vdd})
Vwe we_src 0 pwl(0 {vdd} 26n {vdd} {26n+tr} 0 46n 0 {46n+tr} {vdd} 106n {vdd} {106n+tr} 0)
Vra0 ra0_src 0 pwl(0 0 106n 0 {106n+tr} {vdd})
Vra1 ra1_src 0 pwl(0 0 26n 0 {26n+tr} {vdd})
Vra2 ra2_src 0 pwl(0 0 46n 0 {46n+tr} {vdd})
Vra3 ra3_src 0 pwl(0 0 26n 0 {26n+tr} {vdd} 46n {vdd} {46n+tr} 0 106n 0 {106n+tr} {vdd})
Vwa0 wa0_src 0 pwl(0 {vdd} 66n {vdd} {66n+tr} 0)
Vwa1 wa1_src 0 pwl(0 0 66n 0 {66n+tr} {vdd})
Vwa2 wa2_src 0 pwl(0 {vdd} 46n {vdd} {46n+tr} 0 66n 0 {66n+tr} {vdd})
Vwa3 wa3_src 0 pwl(0 0 46n 0 {46n+tr} {vdd} 66n {vdd} {66n+tr} 0)
Xdrv_re re_src 0 0 vdrv vdrv re sky130_fd_sc_hd__buf_2
Xdrv_we we_src 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
Xdrv_ra0 ra0_src 0 0 vdrv vdrv ra0 sky130_fd_sc_hd__buf_2
Xdrv_ra1 ra1_src 0 0 vdrv vdrv ra1 sky130_fd_sc_hd__buf_2
Xdrv_ra2 ra2_src 0 0 vdrv vdrv ra2 sky130_fd_sc_hd__buf_2
Xdrv_ra3 ra3_src 0 0 vdrv vdrv ra3 sky130_fd_sc_hd__buf_2
Xdrv_wa0 wa0_src 0 0 vdrv vdrv wa0 sky130_fd_sc_hd__buf_2
Xdrv_wa1 wa1_src 0 0 vdrv vdrv wa1 sky130_fd_sc_hd__buf_2
Xdrv_wa2 wa2_src 0 0 vdrv vdrv wa2 sky130_fd_sc_hd__buf_2
Xdrv_wa3 wa3_src 0 0 vdrv vdrv wa3 sky130_fd_sc_hd__buf_2

* data, bit k one step later, rising around the clock fall at 35 ns and falling around the one at 115 ns,
* where the latch takes a falling input for longer
Vd0 d0_src 0 pwl(0 0 {35n-rise_lead} 0 {35n-rise_lead+tr} {vdd} {115n-fall_lead} {vdd} {115n-fall_lead+tr} 0)
Vd1 d1_src 0 pwl(0 0 {35n-rise_lead+1*su_step} 0 {35n-rise_lead+1*su_step+tr} {vdd} {115n-fall_lead+1*su_step} {vdd} {115n-fall_lead+1*su_step+tr} 0)
Vd2 d2_src 0 pwl(0 0 {35n-rise_lead+2*su_step} 0 {35n-rise_lead+2*su_step+tr} {vdd} {115n-fall_lead+2*su_step} {vdd} {115n-fall_lead+2*su_step+tr} 0)
Vd3 d3_src 0 pwl(0 0 {35n-rise_lead+3*su_step} 0 {35n-rise_lead+3*su_step+tr} {vdd} {115n-fall_lead+3*su_step} {vdd} {115n-fall_lead+3*su_step+tr} 0)
Vd4 d4_src 0 pwl(0 0 {35n-rise_lead+4*su_step} 0 {35n-rise_lead+4*su_step+tr} {vdd} {115n-fall_lead+4*su_step} {vdd} {115n-fall_lead+4*su_step+tr} 0)
Vd5 d5_src 0 pwl(0 0 {35n-rise_lead+5*su_step} 0 {35n-rise_lead+5*su_step+tr} {vdd} {115n-fall_lead+5*su_step} {vdd} {115n-fall_lead+5*su_step+tr} 0)
Vd6 d6_src 0 pwl(0 0 {35n-rise_lead+6*su_step} 0 {35n-rise_lead+6*su_step+tr} {vdd} {115n-fall_lead+6*su_step} {vdd} {115n-fall_lead+6*su_step+tr} 0)
Vd7 d7_src 0 pwl(0 0 {35n-rise_lead+7*su_step} 0 {35n-rise_lead+7*su_step+tr} {vdd} {115n-fall_lead+7*su_step} {vdd} {115n-fall_lead+7*su_step+tr} 0)
Vd8 d8_src 0 pwl(0 0 {35n-rise_lead+8*su_step} 0 {35n-rise_lead+8*su_step+tr} {vdd} {115n-fall_lead+8*su_step} {vdd} {115n-fall_lead+8*su_step+tr} 0)
Vd9 d9_src 0 pwl(0 0 {35n-rise_lead+9*su_step} 0 {35n-rise_lead+9*su_step+tr} {vdd} {115n-fall_lead+9*su_step} {vdd} {115n-fall_lead+9*su_step+tr} 0)
Vd10 d10_src 0 pwl(0 0 {35n-rise_lead+10*su_step} 0 {35n-rise_lead+10*su_step+tr} {vdd} {115n-fall_lead+10*su_step} {vdd} {115n-fall_lead+10*su_step+tr} 0)
Vd11 d11_src 0 pwl(0 0 {35n-rise_lead+11*su_step} 0 {35n-rise_lead+11*su_step+tr} {vdd} {115n-fall_lead+11*su_step} {vdd} {115n-fall_lead+11*su_step+tr} 0)
Vd12 d12_src 0 pwl(0 0 {35n-rise_lead+12*su_step} 0 {35n-rise_lead+12*su_step+tr} {vdd} {115n-fall_lead+12*su_step} {vdd} {115n-fall_lead+12*su_step+tr} 0)
Vd13 d13_src 0 pwl(0 0 {35n-rise_lead+13*su_step} 0 {35n-rise_lead+13*su_step+tr} {vdd} {115n-fall_lead+13*su_step} {vdd} {115n-fall_lead+13*su_step+tr} 0)
Vd14 d14_src 0 pwl(0 0 {35n-rise_lead+14*su_step} 0 {35n-rise_lead+14*su_step+tr} {vdd} {115n-fall_lead+14*su_step} {vdd} {115n-fall_lead+14*su_step+tr} 0)
Vd15 d15_src 0 pwl(0 0 {35n-rise_lead+15*su_step} 0 {35n-rise_lead+15*su_step+tr} {vdd} {115n-fall_lead+15*su_step} {vdd} {115n-fall_lead+15*su_step+tr} 0)
Xdrv_d0 d0_src 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
Xdrv_d1 d1_src 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
Xdrv_d2 d2_src 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
Xdrv_d3 d3_src 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
Xdrv_d4 d4_src 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
Xdrv_d5 d5_src 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
Xdrv_d6 d6_src 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
Xdrv_d7 d7_src 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
Xdrv_d8 d8_src 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
Xdrv_d9 d9_src 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
Xdrv_d10 d10_src 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
Xdrv_d11 d11_src 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
Xdrv_d12 d12_src 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
Xdrv_d13 d13_src 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
Xdrv_d14 d14_src 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
Xdrv_d15 d15_src 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2

Xdut clk re we ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ral0 ral1 ral2 ral3 wal0 wal1 wal2 wal3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ en_r en_w wen eqe pchb olg vdd 0 rcs_control

* loads of the macro, gate and the top level's estimated wire
* decoder enables: 16 rows at 2.7 um of gate (1.7 fF/um) and 29 fF of wire
Cen_w en_w 0 102f
Cen_r en_r 0 102f
* write driver enables: 16 drivers at 3.6 um on WEN and 2.26 um on EQE, 37 fF of wire each
Cwen wen 0 135f
Ceqe eqe 0 98f
* precharge gates: 16 at 1 um and 37 fF of wire
Cpchb pchb 0 64f
* predecoder inputs: 3.8 um of gate and 2 fF of wire
Cwal0 wal0 0 8.5f
Cwal1 wal1 0 8.5f
Cwal2 wal2 0 8.5f
Cwal3 wal3 0 8.5f
Cral0 ral0 0 8.5f
Cral1 ral1 0 8.5f
Cral2 ral2 0 8.5f
Cral3 ral3 0 8.5f
* write driver data inputs: 4.9 um of gate and 2 fF of wire
Cdl0 dl0 0 10f
Cdl1 dl1 0 10f
Cdl2 dl2 0 10f
Cdl3 dl3 0 10f
Cdl4 dl4 0 10f
Cdl5 dl5 0 10f
Cdl6 dl6 0 10f
Cdl7 dl7 0 10f
Cdl8 dl8 0 10f
Cdl9 dl9 0 10f
Cdl10 dl10 0 10f
Cdl11 dl11 0 10f
Cdl12 dl12 0 10f
Cdl13 dl13 0 10f
Cdl14 dl14 0 10f
Cdl15 dl15 0 10f
* output latch gates and 37 fF of wire
Xolg_load0 0 olg 0 0 vdd vdd olg_q0 sky130_fd_sc_hd__dlxtp_1
Xolg_load1 0 olg 0 0 vdd vdd olg_q1 sky130_fd_sc_hd__dlxtp_1
Xolg_load2 0 olg 0 0 vdd vdd olg_q2 sky130_fd_sc_hd__dlxtp_1
Xolg_load3 0 olg 0 0 vdd vdd olg_q3 sky130_fd_sc_hd__dlxtp_1
Xolg_load4 0 olg 0 0 vdd vdd olg_q4 sky130_fd_sc_hd__dlxtp_1
Xolg_load5 0 olg 0 0 vdd vdd olg_q5 sky130_fd_sc_hd__dlxtp_1
Xolg_load6 0 olg 0 0 vdd vdd olg_q6 sky130_fd_sc_hd__dlxtp_1
Xolg_load7 0 olg 0 0 vdd vdd olg_q7 sky130_fd_sc_hd__dlxtp_1
Xolg_load8 0 olg 0 0 vdd vdd olg_q8 sky130_fd_sc_hd__dlxtp_1
Xolg_load9 0 olg 0 0 vdd vdd olg_q9 sky130_fd_sc_hd__dlxtp_1
Xolg_load10 0 olg 0 0 vdd vdd olg_q10 sky130_fd_sc_hd__dlxtp_1
Xolg_load11 0 olg 0 0 vdd vdd olg_q11 sky130_fd_sc_hd__dlxtp_1
Xolg_load12 0 olg 0 0 vdd vdd olg_q12 sky130_fd_sc_hd__dlxtp_1
Xolg_load13 0 olg 0 0 vdd vdd olg_q13 sky130_fd_sc_hd__dlxtp_1
Xolg_load14 0 olg 0 0 vdd vdd olg_q14 sky130_fd_sc_hd__dlxtp_1
Xolg_load15 0 olg 0 0 vdd vdd olg_q15 sky130_fd_sc_hd__dlxtp_1
Colg olg 0 37f

.option acct klu bypass=1
.tran 20p 128n

* clock edges and write window
.meas tran clkd_delay trig v(clk) val='vdd/2' rise=1 td=20n targ v(xdut.clkd) val='vdd/2' rise=1 td=20n
.meas tran wp_width trig v(xdut.wp) val='vdd/2' rise=1 td=10n targ v(xdut.wp) val='vdd/2' fall=1 td=10n
.meas tran wp_width_stop trig v(xdut.wp) val='vdd/2' rise=1 td=70n targ v(xdut.wp) val='vdd/2' fall=1 td=70n
.meas tran park1 trig v(xdut.wp) val='vdd/2' fall=1 td=10n targ v(wen) val='vdd/2' fall=1 td=10n
.meas tran park3 trig v(xdut.wp) val='vdd/2' fall=1 td=50n targ v(wen) val='vdd/2' fall=1 td=50n
.meas tran park4 trig v(xdut.wp) val='vdd/2' fall=1 td=70n targ v(wen) val='vdd/2' fall=1 td=70n
.meas tran pchb_clkd trig v(xdut.clkd) val='vdd/2' rise=1 td=20n targ v(pchb) val='vdd/2' fall=1 td=20n
.meas tran recover trig v(clk) val='vdd/2' rise=1 td=20n targ v(xdut.park) val='vdd/2' rise=1 td=20n
.meas tran t_clkd_ns param='1e9 * clkd_delay'
.meas tran t_wp_ns param='1e9 * min(wp_width, wp_width_stop)'
.meas tran t_wen_after_wp_ns param='1e9 * min(min(park1, park3), park4)'
.meas tran t_pchb_after_clkd_ns param='1e9 * pchb_clkd'
.meas tran t_recover_ns param='1e9 * recover'

* outputs after clock fall
.meas tran en_r_on trig v(clk) val='vdd/2' fall=1 td=30n targ v(en_r) val='vdd/2' rise=1 td=30n
.meas tran olg_on trig v(clk) val='vdd/2' fall=1 td=30n targ v(olg) val='vdd/2' rise=1 td=30n
.meas tran pchb_off trig v(clk) val='vdd/2' fall=1 td=30n targ v(pchb) val='vdd/2' rise=1 td=30n
.meas tran en_w_on trig v(clk) val='vdd/2' fall=1 td=10n targ v(en_w) val='vdd/2' rise=1 td=10n
.meas tran wen_on trig v(clk) val='vdd/2' fall=1 td=10n targ v(wen) val='vdd/2' rise=1 td=10n
.meas tran t_en_r_ns param='1e9 * en_r_on'
.meas tran t_olg_ns param='1e9 * olg_on'
.meas tran t_pchb_off_ns param='1e9 * pchb_off'
.meas tran t_en_w_ns param='1e9 * en_w_on'
.meas tran t_wen_ns param='1e9 * wen_on'

* precharge start after read enable and output latch gate fall
.meas tran pchb_en_r trig v(en_r) val='vdd/2' fall=1 td=40n targ v(pchb) val='vdd/2' fall=1 td=40n
.meas tran pchb_olg trig v(olg) val='vdd/2' fall=1 td=40n targ v(pchb) val='vdd/2' fall=1 td=40n
.meas tran t_pchb_after_enr_ns param='1e9 * pchb_en_r'
.meas tran t_pchb_after_olg_ns param='1e9 * pchb_olg'

* edges, 10 to 90 percent
.meas tran pchb_rise trig v(pchb) val='0.1*vdd' rise=1 td=30n targ v(pchb) val='0.9*vdd' rise=1 td=30n
.meas tran pchb_fall trig v(pchb) val='0.9*vdd' fall=1 td=40n targ v(pchb) val='0.1*vdd' fall=1 td=40n
.meas tran wen_rise trig v(wen) val='0.1*vdd' rise=1 td=10n targ v(wen) val='0.9*vdd' rise=1 td=10n
.meas tran wen_fall trig v(wen) val='0.9*vdd' fall=1 td=10n targ v(wen) val='0.1*vdd' fall=1 td=10n
.meas tran t_pchb_rise_edge_ns param='1e9 * pchb_rise'
.meas tran t_pchb_fall_edge_ns param='1e9 * pchb_fall'
.meas tran t_wen_rise_edge_ns param='1e9 * wen_rise'
.meas tran t_wen_fall_edge_ns param='1e9 * wen_fall'
.meas tran clk_fall_edge trig v(clk) val='0.9*vdd' fall=1 td=110n targ v(clk) val='0.1*vdd' fall=1 td=110n
.meas tran t_clk_fall_edge_ns param='1e9 * clk_fall_edge'

* stopped clock
.meas tran wen_stop find v(wen) at=95n
.meas tran en_w_stop find v(en_w) at=95n
.meas tran wen_low_when_stopped param='(wen_stop < 0.1*vdd) * (en_w_stop < 0.1*vdd)'

* enables in the right cycles only
.meas tran en_r1 max v(en_r) from=16n to=25n
.meas tran en_r2 max v(en_r) from=36n to=45n
.meas tran en_r3 max v(en_r) from=56n to=65n
.meas tran en_r4 max v(en_r) from=76n to=105n
.meas tran en_r5 max v(en_r) from=116n to=125n
.meas tran en_w1 max v(en_w) from=16n to=25n
.meas tran en_w2 max v(en_w) from=36n to=45n
.meas tran en_w3 max v(en_w) from=56n to=65n
.meas tran en_w4 max v(en_w) from=76n to=105n
.meas tran en_w5 max v(en_w) from=116n to=125n
.meas tran wen1 max v(wen) from=16n to=25n
.meas tran wen2 max v(wen) from=36n to=45n
.meas tran wen3 max v(wen) from=56n to=65n
.meas tran wen4 max v(wen) from=76n to=105n
.meas tran wen5 max v(wen) from=116n to=125n
.meas tran olg1 max v(olg) from=16n to=25n
.meas tran olg2 max v(olg) from=36n to=45n
.meas tran olg3 max v(olg) from=56n to=65n
.meas tran olg4 max v(olg) from=76n to=105n
.meas tran olg5 max v(olg) from=116n to=125n
.meas tran enable_errors param='(en_r1 > vdd/2) + (en_r2 < vdd/2) + (en_r3 < vdd/2) + (en_r4 > vdd/2) + (en_r5 < vdd/2)
+ + (en_w1 < vdd/2) + (en_w2 > vdd/2) + (en_w3 < vdd/2) + (en_w4 < vdd/2) + (en_w5 > vdd/2)
+ + (wen1 < vdd/2) + (wen2 > vdd/2) + (wen3 < vdd/2) + (wen4 < vdd/2) + (wen5 > vdd/2)
+ + (olg1 > vdd/2) + (olg2 < vdd/2) + (olg3 < vdd/2) + (olg4 > vdd/2) + (olg5 < vdd/2)'

* data input to latch output, bit 0
.meas tran dq trig v(d0) val='vdd/2' rise=1 td=30n targ v(dl0) val='vdd/2' rise=1 td=30n
.meas tran t_dq_ns param='1e9 * dq'

* Setup and hold of the input latches. Bit k of D changes rise_lead or fall_lead before CLK fall at the
* source and k steps of su_step later, so the latches take the bits that change before their aperture.
* The first bit not taken gives the hold and the last bit taken the setup, each between VDD/2 crossings
* at the pins. Unless the bits taken are bits 0 to n-1 with n between 1 and 15, the division by
* decided fails the measure, so no figure is printed.
.meas tran clock_rise when v(clk)='vdd/2' fall=1 from=34n to=36n
.meas tran data_rise when v(d0)='vdd/2' rise=1 from=32n to=36n
.meas tran clock_fall when v(clk)='vdd/2' fall=1 from=114n to=116n
.meas tran data_fall when v(d0)='vdd/2' fall=1 from=112n to=116n
.meas tran q_rise0 find v(dl0) at=40n
.meas tran q_rise1 find v(dl1) at=40n
.meas tran q_rise2 find v(dl2) at=40n
.meas tran q_rise3 find v(dl3) at=40n
.meas tran q_rise4 find v(dl4) at=40n
.meas tran q_rise5 find v(dl5) at=40n
.meas tran q_rise6 find v(dl6) at=40n
.meas tran q_rise7 find v(dl7) at=40n
.meas tran q_rise8 find v(dl8) at=40n
.meas tran q_rise9 find v(dl9) at=40n
.meas tran q_rise10 find v(dl10) at=40n
.meas tran q_rise11 find v(dl11) at=40n
.meas tran q_rise12 find v(dl12) at=40n
.meas tran q_rise13 find v(dl13) at=40n
.meas tran q_rise14 find v(dl14) at=40n
.meas tran q_rise15 find v(dl15) at=40n
.meas tran q_fall0 find v(dl0) at=120n
.meas tran q_fall1 find v(dl1) at=120n
.meas tran q_fall2 find v(dl2) at=120n
.meas tran q_fall3 find v(dl3) at=120n
.meas tran q_fall4 find v(dl4) at=120n
.meas tran q_fall5 find v(dl5) at=120n
.meas tran q_fall6 find v(dl6) at=120n
.meas tran q_fall7 find v(dl7) at=120n
.meas tran q_fall8 find v(dl8) at=120n
.meas tran q_fall9 find v(dl9) at=120n
.meas tran q_fall10 find v(dl10) at=120n
.meas tran q_fall11 find v(dl11) at=120n
.meas tran q_fall12 find v(dl12) at=120n
.meas tran q_fall13 find v(dl13) at=120n
.meas tran q_fall14 find v(dl14) at=120n
.meas tran q_fall15 find v(dl15) at=120n
.meas tran n_rise param='(q_rise0 > vdd/2) + (q_rise1 > vdd/2) + (q_rise2 > vdd/2) + (q_rise3 > vdd/2)
+  + (q_rise4 > vdd/2) + (q_rise5 > vdd/2) + (q_rise6 > vdd/2) + (q_rise7 > vdd/2)
+  + (q_rise8 > vdd/2) + (q_rise9 > vdd/2) + (q_rise10 > vdd/2) + (q_rise11 > vdd/2)
+  + (q_rise12 > vdd/2) + (q_rise13 > vdd/2) + (q_rise14 > vdd/2) + (q_rise15 > vdd/2)'
.meas tran n_fall param='(q_fall0 < vdd/2) + (q_fall1 < vdd/2) + (q_fall2 < vdd/2) + (q_fall3 < vdd/2)
+  + (q_fall4 < vdd/2) + (q_fall5 < vdd/2) + (q_fall6 < vdd/2) + (q_fall7 < vdd/2)
+  + (q_fall8 < vdd/2) + (q_fall9 < vdd/2) + (q_fall10 < vdd/2) + (q_fall11 < vdd/2)
+  + (q_fall12 < vdd/2) + (q_fall13 < vdd/2) + (q_fall14 < vdd/2) + (q_fall15 < vdd/2)'
.meas tran order_rise param='(q_rise0 < vdd/2)*(q_rise1 > vdd/2) + (q_rise1 < vdd/2)*(q_rise2 > vdd/2)
+  + (q_rise2 < vdd/2)*(q_rise3 > vdd/2) + (q_rise3 < vdd/2)*(q_rise4 > vdd/2)
+  + (q_rise4 < vdd/2)*(q_rise5 > vdd/2) + (q_rise5 < vdd/2)*(q_rise6 > vdd/2)
+  + (q_rise6 < vdd/2)*(q_rise7 > vdd/2) + (q_rise7 < vdd/2)*(q_rise8 > vdd/2)
+  + (q_rise8 < vdd/2)*(q_rise9 > vdd/2) + (q_rise9 < vdd/2)*(q_rise10 > vdd/2)
+  + (q_rise10 < vdd/2)*(q_rise11 > vdd/2) + (q_rise11 < vdd/2)*(q_rise12 > vdd/2)
+  + (q_rise12 < vdd/2)*(q_rise13 > vdd/2) + (q_rise13 < vdd/2)*(q_rise14 > vdd/2)
+  + (q_rise14 < vdd/2)*(q_rise15 > vdd/2)'
.meas tran order_fall param='(q_fall0 > vdd/2)*(q_fall1 < vdd/2) + (q_fall1 > vdd/2)*(q_fall2 < vdd/2)
+  + (q_fall2 > vdd/2)*(q_fall3 < vdd/2) + (q_fall3 > vdd/2)*(q_fall4 < vdd/2)
+  + (q_fall4 > vdd/2)*(q_fall5 < vdd/2) + (q_fall5 > vdd/2)*(q_fall6 < vdd/2)
+  + (q_fall6 > vdd/2)*(q_fall7 < vdd/2) + (q_fall7 > vdd/2)*(q_fall8 < vdd/2)
+  + (q_fall8 > vdd/2)*(q_fall9 < vdd/2) + (q_fall9 > vdd/2)*(q_fall10 < vdd/2)
+  + (q_fall10 > vdd/2)*(q_fall11 < vdd/2) + (q_fall11 > vdd/2)*(q_fall12 < vdd/2)
+  + (q_fall12 > vdd/2)*(q_fall13 < vdd/2) + (q_fall13 > vdd/2)*(q_fall14 < vdd/2)
+  + (q_fall14 > vdd/2)*(q_fall15 < vdd/2)'
.meas tran decided param='(n_rise > 0) * (n_rise < 16) * (n_fall > 0) * (n_fall < 16) * (order_rise == 0) * (order_fall == 0)'
.meas tran hold_rise_ns param='1e9 * (data_rise + n_rise * su_step - clock_rise) / decided'
.meas tran hold_fall_ns param='1e9 * (data_fall + n_fall * su_step - clock_fall) / decided'
.meas tran t_hold_ns param='max(hold_rise_ns, hold_fall_ns)'
.meas tran t_su_ns param='1e9 * max(clock_rise - data_rise - (n_rise - 1) * su_step, clock_fall - data_fall - (n_fall - 1) * su_step) / decided'


.end
