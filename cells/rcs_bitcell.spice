.subckt rcs_bitcell WWL WWLB WBL WBLB RWL RBL VDD VSS

* write access
XA1 ST WWL WBL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide lvt, passes a high enough one to turn off xp2 at ss_cold
XA2 N1 WWL WBL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt, its leakage outweighs xp3 and holds floating n1 low
XA3 STB WWLB WBLB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide p, writes the strong one of stb
XA4 N2 WWLB WBLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ p, holds floating n2 high, l above 0.15 so a low wblb leaks little into n2

* latch
XP1 ST N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses to xn1 while n2 is struck low
XN1 ST STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong zero holder of st
XP2 STB ST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong one holder of stb, l above 0.15 for leakage
XN2 STB N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than xp2 while n1 is stuck high
XP3 N1 STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lone device of n1
XN3 N2 ST STB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lone device of n2, from stb so a strike on st cannot clear n2, lvt to finish a write of one

* read port
XR1 RBL RWL RX VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.059 pd=1.42 ps=0.7 $ lvt for speed, minimum size for the rbl load
XR2 RX ST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.059 as=0.122 pd=0.7 ps=1.42 $ gated by st, off while a zero is held

.ends
