.subckt rbl_precharge PCHB RBL VDD VSS
XMP RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full swing in 1.33 ns at ss_cold on the drawn column, light on pchb
.ends
