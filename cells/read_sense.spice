.subckt read_sense RBL SO VDD VSS

* skewed stage
XMP1 SX RBL VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, lifts the trip point
XMN1 SX RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long for a higher trip point

* keeper
* The long channel is deliberate. It holds the keeper near a tenth of one read stack's current, so a
* single cell still pulls RBL through the trip point at sf_hot, yet at 0.1 V below VDD it still
* sources over a hundred times the leakage of fifteen cells holding 1.
XMK RBL SX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak on purpose

* output buffer
XMP2 SB SX VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on sx
XMN2 SB SX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on sx
XMP3 SO SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one latch input
XMN3 SO SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one latch input

.ends
