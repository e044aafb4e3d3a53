retention bench: a word holding 0 from its settled levels and a word holding 1, idle for 1 ms on parked lines, then read
.param n1_level=0 n2_level={vdd}

.include $ROOT/macro/rcs_column.spice

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2

* after the idle, precharge off, word 0 read, precharge, word 1 read
Vpchb pchb_in 0 PWL(0 0 1000000n 0 1000000.1n {vdd} 1000010n {vdd} 1000010.1n 0 1000020n 0 1000020.1n {vdd} 1000030n {vdd} 1000030.1n 0)
Xpchb pchb_in 0 0 vdrv vdrv pchb sky130_fd_sc_hd__buf_4
Vrwl0 rwl0_in 0 PWL(0 0 1000001n 0 1000001.1n {vdd} 1000009n {vdd} 1000009.1n 0)
Xrwl0 rwl0_in 0 0 vdrv vdrv rwl0 sky130_fd_sc_hd__buf_4
Vrwl1 rwl1_in 0 PWL(0 0 1000021n 0 1000021.1n {vdd} 1000029n {vdd} 1000029.1n 0)
Xrwl1 rwl1_in 0 0 vdrv vdrv rwl1 sky130_fd_sc_hd__buf_4

* one column on parked lines: word 0 holds 0, word 1 holds 1, the other fourteen hold 1 and leak the
* read bitline
Xcol low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ pchb low low low so vdd 0 rcs_column
* SO drives a kit inverter in place of the output latch. The drawn latch's feedback stack nodes float
* with their junctions, and at -40 C with this gmin ngspice then finds no operating point at all.
Xload so 0 0 vdrv vdrv so_bar sky130_fd_sc_hd__inv_1

* stored states held through the operating point, word 0 at the levels found
.ic v(xcol.xcell0.st)=0 v(xcol.xcell0.n1)={n1_level} v(xcol.xcell0.stb)={vdd} v(xcol.xcell0.n2)={n2_level}
.ic v(xcol.xcell1.st)={vdd} v(xcol.xcell1.n1)={vdd} v(xcol.xcell1.stb)=0 v(xcol.xcell1.n2)=0
.ic v(xcol.xcell2.st)={vdd} v(xcol.xcell2.n1)={vdd} v(xcol.xcell2.stb)=0 v(xcol.xcell2.n2)=0
.ic v(xcol.xcell3.st)={vdd} v(xcol.xcell3.n1)={vdd} v(xcol.xcell3.stb)=0 v(xcol.xcell3.n2)=0
.ic v(xcol.xcell4.st)={vdd} v(xcol.xcell4.n1)={vdd} v(xcol.xcell4.stb)=0 v(xcol.xcell4.n2)=0
.ic v(xcol.xcell5.st)={vdd} v(xcol.xcell5.n1)={vdd} v(xcol.xcell5.stb)=0 v(xcol.xcell5.n2)=0
.ic v(xcol.xcell6.st)={vdd} v(xcol.xcell6.n1)={vdd} v(xcol.xcell6.stb)=0 v(xcol.xcell6.n2)=0
.ic v(xcol.xcell7.st)={vdd} v(xcol.xcell7.n1)={vdd} v(xcol.xcell7.stb)=0 v(xcol.xcell7.n2)=0
.ic v(xcol.xcell8.st)={vdd} v(xcol.xcell8.n1)={vdd} v(xcol.xcell8.stb)=0 v(xcol.xcell8.n2)=0
.ic v(xcol.xcell9.st)={vdd} v(xcol.xcell9.n1)={vdd} v(xcol.xcell9.stb)=0 v(xcol.xcell9.n2)=0
.ic v(xcol.xcell10.st)={vdd} v(xcol.xcell10.n1)={vdd} v(xcol.xcell10.stb)=0 v(xcol.xcell10.n2)=0
.ic v(xcol.xcell11.st)={vdd} v(xcol.xcell11.n1)={vdd} v(xcol.xcell11.stb)=0 v(xcol.xcell11.n2)=0
.ic v(xcol.xcell12.st)={vdd} v(xcol.xcell12.n1)={vdd} v(xcol.xcell12.stb)=0 v(xcol.xcell12.n2)=0
.ic v(xcol.xcell13.st)={vdd} v(xcol.xcell13.n1)={vdd} v(xcol.xcell13.stb)=0 v(xcol.xcell13.n2)=0
.ic v(xcol.xcell14.st)={vdd} v(xcol.xcell14.n1)={vdd} v(xcol.xcell14.stb)=0 v(xcol.xcell14.n2)=0
.ic v(xcol.xcell15.st)={vdd} v(xcol.xcell15.n1)={vdd} v(xcol.xcell15.stb)=0 v(xcol.xcell15.n2)=0

* restores no node by itself, so a level moves only by the devices' own currents
.option gmin=1e-21
* Gear, because the trapezoidal rule rings on SO by 0.3 V from point to point once the step has grown.
.option method=gear
.save v(so) v(xcol.xcell0.st) v(xcol.xcell0.n1) v(xcol.xcell0.stb) v(xcol.xcell0.n2)
+ v(xcol.xcell1.st) v(xcol.xcell1.n1) v(xcol.xcell1.stb) v(xcol.xcell1.n2) v(vdd)
.save i(vlevel_n1) i(vlevel_n2) v(xlevel.st) v(xlevel.stb) v(level_vdd)

.include $ROOT/benches/level_search.spice
.control
set num_threads=1
set wr_singlescale
option numdgt=12

* the step grows through the idle and shrinks again at the edges of the reads
tran 10p 1000040n 0 10u
wrdata retention v(so) v(xcol.xcell0.st) v(xcol.xcell0.n1) v(xcol.xcell0.stb) v(xcol.xcell0.n2) v(xcol.xcell1.st) v(xcol.xcell1.n1) v(xcol.xcell1.stb) v(xcol.xcell1.n2) v(vdd)
rusage all
.endc
.end
