hold bench: leakage-held levels at a DC operating point, then 100 opposite writes to other words of the column
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2

* 100 write windows at 50 MHz, each 8 ns of WEN
Vwen wen_in 0 PULSE(0 {vdd} 20n 100p 100p 8n 20n 100)
Xwen wen_in 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_2

Xwdec low low low low low wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 vdd 0 row_decoder
Xrdec low low low low low rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 vdd 0 row_decoder

* column 0 writes ones past a cell holding zero, column 1 zeros past a cell holding one
Xwd0 high wen wbl0 wblb0 vdd 0 write_driver
Xwd1 low wen wbl1 wblb1 vdd 0 write_driver
Xpc0 low rbl0 vdd 0 rbl_precharge
Xpc1 low rbl1 vdd 0 rbl_precharge
* 16 fF of wire per line: 16 cells of 5 um at 0.2 fF/um
Cwbl0 wbl0 0 16f
Cwblb0 wblb0 0 16f
Cwbl1 wbl1 0 16f
Cwblb1 wblb1 0 16f
Crbl0 rbl0 0 16f
Crbl1 rbl1 0 16f

Xzero wwl0 wwlb0 wbl0 wblb0 rwl0 rbl0 vdd 0 rcs_bitcell
Xone wwl0 wwlb0 wbl1 wblb1 rwl0 rbl1 vdd 0 rcs_bitcell
.nodeset v(xzero.st)=0 v(xzero.n1)=0 v(xzero.stb)={vdd} v(xzero.n2)={vdd}
.nodeset v(xone.st)={vdd} v(xone.n1)={vdd} v(xone.stb)=0 v(xone.n2)=0

.option gmin=1e-15
.save v(vdd) v(xzero.st) v(xzero.stb) v(xzero.n1) v(xzero.n2) v(xone.st) v(xone.stb) v(xone.n1) v(xone.n2) v(wbl0)

.control
set num_threads=1
op
let rail = v(vdd)
let zero_n1 = v(xzero.n1)
let zero_n2 = v(xzero.n2)
let zero_st = v(xzero.st)
let zero_stb = v(xzero.stb)
let one_worst = vecmax(abs(rail - v(xone.st))) + 0
let dev = vecmax(abs(zero_n1)) * 1000
let dev2 = vecmax(abs(rail - zero_n2)) * 1000
if dev2 gt dev
  let dev = dev2
end
let dev3 = vecmax(abs(zero_st)) * 1000
if dev3 gt dev
  let dev = dev3
end
let dev4 = vecmax(abs(rail - zero_stb)) * 1000
if dev4 gt dev
  let dev = dev4
end
let dev5 = vecmax(abs(rail - v(xone.st))) * 1000
if dev5 gt dev
  let dev = dev5
end
let dev6 = vecmax(abs(rail - v(xone.n1))) * 1000
if dev6 gt dev
  let dev = dev6
end
let dev7 = vecmax(abs(v(xone.stb))) * 1000
if dev7 gt dev
  let dev = dev7
end
let dev8 = vecmax(abs(v(xone.n2))) * 1000
if dev8 gt dev
  let dev = dev8
end
echo "levels at the operating point: zero cell n1 $&zero_n1 n2 $&zero_n2 st $&zero_st stb $&zero_stb"
echo "dc_dev_mv = $&dev"
set zn1 = $&zero_n1
set zn2 = $&zero_n2
set vrail = $&rail

tran 1n 2.02u
meas tran n1_end find v(xzero.n1) at=2.019u
meas tran n2_end find v(xzero.n2) at=2.019u
meas tran n1_one_end find v(xone.n1) at=2.019u
meas tran n2_one_end find v(xone.n2) at=2.019u
let t1 = abs(n1_end - $zn1)
let t2 = abs(n2_end - $zn2)
let t3 = abs(n1_one_end - $vrail)
let t4 = abs(n2_one_end)
let traffic = t1
if t2 gt traffic
  let traffic = t2
end
if t3 gt traffic
  let traffic = t3
end
if t4 gt traffic
  let traffic = t4
end
let traffic_mv = traffic * 1000
echo "traffic_dev_mv = $&traffic_mv"
.endc
.end
