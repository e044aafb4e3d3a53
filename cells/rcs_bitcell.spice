.subckt rcs_bitcell WWL WWLB WBL WBLB RWL RBL VDD VSS

* write access
XA1 ST WWLB WBL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p, writes the one of st at full level so xp2 turns off
XA2 N1 WWL WBL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide lvt, its leakage to the parked wbl holds floating n1 low against xp3
XA3 STB WWL WBLB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide lvt, writes the zero of stb at full level and lifts it far enough to start xn1
XA4 N2 WWLB WBLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ outleaks xn3 at sf_hot; l above 0.15 so a wblb driven low for other words leaks little into n2

* latch
XP1 ST N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses to xn1 while n2 is left low
XN1 ST STB VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ strong zero holder of st, 1.25 wide so a zero written at ss_cold falls before xn3 drains n2
XP2 STB ST VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong one holder of stb, l above 0.15 for leakage
XN2 STB N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses to xp2 while n1 is left high
XP3 N1 STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lone device of n1, long so xa2 outleaks it
XN3 N2 ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lone device of n2, long so xa4 outleaks it at sf_hot

* strike charge
* A 50 fC strike on st or stb must move it well under half of vdd, so the holder across the cell
* keeps the fight it wins in every state that a first strike leaves.
XC1 ST VSS sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 32 fF
XC2 STB VSS sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47 $ 43 fF

* read port
XR1 RBL RWL RX VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.059 pd=1.42 ps=0.7 $ lvt for speed, minimum size for the rbl load
XR2 RX ST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.059 as=0.122 pd=0.7 ps=1.42 $ gated by st, off while a zero is held

.ends
