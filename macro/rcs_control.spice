.subckt rcs_control CLK RE WE RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RAL0 RAL1 RAL2 RAL3 WAL0 WAL1 WAL2 WAL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ EN_R EN_W WEN EQE PCHB OLG VDD VSS

* clkd, rising edge past the wordline turn-off
* clkdlybuf4s50_1 is used because dlygate4sd3_1 stops ngspice at ss with a
* fatal model check on its 0.5 um hvt pfet
Xdelay1 CLK VSS VSS VDD VDD delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay2 delay1 VSS VSS VDD VDD delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay3 delay2 VSS VSS VDD VDD delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay4 delay3 VSS VSS VDD VDD delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay5 delay4 VSS VSS VDD VDD clkd sky130_fd_sc_hd__clkdlybuf4s50_1

* write window end, falling edge
* each segment restarts from CLK through an or2, so the taps are high again
* within one segment of clock rise and never race the next clock fall
Xrestart1 CLK clkd wel VSS VSS VDD VDD restart1 sky130_fd_sc_hd__or3b_1
Xdelay6 restart1 VSS VSS VDD VDD delay6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay7 delay6 VSS VSS VDD VDD delay7 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay8 delay7 VSS VSS VDD VDD delay8 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay9 delay8 VSS VSS VDD VDD delay9 sky130_fd_sc_hd__clkdlybuf4s50_1
Xrestart2 CLK delay9 VSS VSS VDD VDD restart2 sky130_fd_sc_hd__or2_1
Xdelay10 restart2 VSS VSS VDD VDD delay10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay11 delay10 VSS VSS VDD VDD window sky130_fd_sc_hd__clkdlybuf4s50_1

* write driver park, falling edge
* After a write, park is held low from CLK rise until the latch gate (CLK and CLKD) restarts
* it, so it cannot rise before CLKD has pulled precharge_bar low. Restarted from CLK, park rose
* before CLKD and raised WEN for a moment after every write, which swung every write bitline a
* second time. After a read, the window stays high and park does not move.
Xpark_hold CLK wel VSS VSS VDD VDD park_hold sky130_fd_sc_hd__nand2_1
Xrestart3 window park_hold gate VSS VSS VDD VDD restart3 sky130_fd_sc_hd__a21o_1
Xdelay12 restart3 VSS VSS VDD VDD delay12 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay13 delay12 VSS VSS VDD VDD delay13 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdelay14 delay13 VSS VSS VDD VDD park sky130_fd_sc_hd__clkdlybuf4s50_1

* latch gate and precharge
Xopen CLK clkd VSS VSS VDD VDD openb sky130_fd_sc_hd__nand2_2
Xgate openb VSS VSS VDD VDD gate sky130_fd_sc_hd__clkinv_4 $ 26 latch gates
Cgate_wire gate VSS 46f $ 228 um of wire at 0.2 fF/um, 16 data latches at the column pitch and 10 beside the decoders
Xprecharge_nand CLK clkd VSS VSS VDD VDD precharge_bar sky130_fd_sc_hd__nand2_2
Xprecharge_drive precharge_bar VSS VSS VDD VDD PCHB sky130_fd_sc_hd__buf_8 $ 48 fF of precharge gates plus wire, edges under 0.3 ns at ss

* input latches
Xlatch_re RE gate VSS VSS VDD VDD rel sky130_fd_sc_hd__dlxtp_1
Xlatch_we WE gate VSS VSS VDD VDD wel sky130_fd_sc_hd__dlxtp_1
Xlatch_ra0 RA0 gate VSS VSS VDD VDD RAL0 sky130_fd_sc_hd__dlxtp_1
Xlatch_ra1 RA1 gate VSS VSS VDD VDD RAL1 sky130_fd_sc_hd__dlxtp_1
Xlatch_ra2 RA2 gate VSS VSS VDD VDD RAL2 sky130_fd_sc_hd__dlxtp_1
Xlatch_ra3 RA3 gate VSS VSS VDD VDD RAL3 sky130_fd_sc_hd__dlxtp_1
Xlatch_wa0 WA0 gate VSS VSS VDD VDD WAL0 sky130_fd_sc_hd__dlxtp_1
Xlatch_wa1 WA1 gate VSS VSS VDD VDD WAL1 sky130_fd_sc_hd__dlxtp_1
Xlatch_wa2 WA2 gate VSS VSS VDD VDD WAL2 sky130_fd_sc_hd__dlxtp_1
Xlatch_wa3 WA3 gate VSS VSS VDD VDD WAL3 sky130_fd_sc_hd__dlxtp_1
Xlatch_d0 D0 gate VSS VSS VDD VDD DL0 sky130_fd_sc_hd__dlxtp_1
Xlatch_d1 D1 gate VSS VSS VDD VDD DL1 sky130_fd_sc_hd__dlxtp_1
Xlatch_d2 D2 gate VSS VSS VDD VDD DL2 sky130_fd_sc_hd__dlxtp_1
Xlatch_d3 D3 gate VSS VSS VDD VDD DL3 sky130_fd_sc_hd__dlxtp_1
Xlatch_d4 D4 gate VSS VSS VDD VDD DL4 sky130_fd_sc_hd__dlxtp_1
Xlatch_d5 D5 gate VSS VSS VDD VDD DL5 sky130_fd_sc_hd__dlxtp_1
Xlatch_d6 D6 gate VSS VSS VDD VDD DL6 sky130_fd_sc_hd__dlxtp_1
Xlatch_d7 D7 gate VSS VSS VDD VDD DL7 sky130_fd_sc_hd__dlxtp_1
Xlatch_d8 D8 gate VSS VSS VDD VDD DL8 sky130_fd_sc_hd__dlxtp_1
Xlatch_d9 D9 gate VSS VSS VDD VDD DL9 sky130_fd_sc_hd__dlxtp_1
Xlatch_d10 D10 gate VSS VSS VDD VDD DL10 sky130_fd_sc_hd__dlxtp_1
Xlatch_d11 D11 gate VSS VSS VDD VDD DL11 sky130_fd_sc_hd__dlxtp_1
Xlatch_d12 D12 gate VSS VSS VDD VDD DL12 sky130_fd_sc_hd__dlxtp_1
Xlatch_d13 D13 gate VSS VSS VDD VDD DL13 sky130_fd_sc_hd__dlxtp_1
Xlatch_d14 D14 gate VSS VSS VDD VDD DL14 sky130_fd_sc_hd__dlxtp_1
Xlatch_d15 D15 gate VSS VSS VDD VDD DL15 sky130_fd_sc_hd__dlxtp_1

* read enable and output latch gate
Xclock_bar CLK VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_4 $ two nand2_2 inputs on the read path
Xread_nand clkb rel VSS VSS VDD VDD read_bar sky130_fd_sc_hd__nand2_2
Xread_drive read_bar VSS VSS VDD VDD EN_R sky130_fd_sc_hd__inv_4 $ 16 nand3 inputs of the decoder
Xolg_nand clkb rel VSS VSS VDD VDD olg_bar sky130_fd_sc_hd__nand2_2
Xolg_drive olg_bar VSS VSS VDD VDD OLG sky130_fd_sc_hd__inv_4 $ 16 output latch gates

* write window and write enable
* The write wordline enable waits for eqe_late, one delay cell after WEN, so both write bitlines
* are at their rails before the wordline opens a cell onto them.
Xwindow CLK window VSS VSS VDD VDD wp sky130_fd_sc_hd__and2b_1
Xwrite_nand wel wp eqe_late VSS VSS VDD VDD write_bar sky130_fd_sc_hd__nand3_2
Xwrite_drive write_bar VSS VSS VDD VDD EN_W sky130_fd_sc_hd__inv_4 $ 16 nand3 inputs of the decoder

* write driver enable
Xwen_nand wel precharge_bar park precharge_late VSS VSS VDD VDD wen_bar sky130_fd_sc_hd__nand4_2
Xwen_drive wen_bar VSS VSS VDD VDD WEN sky130_fd_sc_hd__inv_4 $ 16 write drivers at 4 fF

* equalize enable
* In a write cycle WEN waits one delay cell after CLK fall, and the equalize enable is high for
* that cell and again for one cell after WEN falls. Each write driver that holds a one joins its
* write bitlines then, so each line is charged from the middle level only. The lines are never
* left joined while the latches are open, because that holds them at the middle level for the
* whole high phase and lets the floating nodes of unselected cells drift.
Xprecharge_delay precharge_bar VSS VSS VDD VDD precharge_late sky130_fd_sc_hd__clkdlybuf4s50_1
Xeqe_early precharge_late wel precharge_bar VSS VSS VDD VDD eqe_early sky130_fd_sc_hd__and3b_1
Xeqe_delay WEN VSS VSS VDD VDD eqe_late sky130_fd_sc_hd__clkdlybuf4s50_1
Xeqe_drive eqe_late eqe_early VSS VSS VDD VDD EQE sky130_fd_sc_hd__or2_4 $ 16 write drivers at 5 fF, sharp edges
.ends
