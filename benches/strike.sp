strike bench: 5 ps / 50 ps double-exponential strikes on each storage node of a parked cell
.param q_fc=0 case=0
.param i_peak='q_fc*1e-15/45e-12'

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* idle controls through kit buffers
Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
Xhigh low 0 0 vdrv vdrv high sky130_fd_sc_hd__inv_2

* write and read wordlines held off by the decoders
Xwdec low low low low low wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 vdd 0 row_decoder
Xrdec low low low low low rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 vdd 0 row_decoder

* two columns, parked bitlines, precharged read bitlines
Xwd0 low low wbl0 wblb0 vdd 0 write_driver
Xwd1 low low wbl1 wblb1 vdd 0 write_driver
Xpc0 low rbl0 vdd 0 rbl_precharge
Xpc1 low rbl1 vdd 0 rbl_precharge
Cwbl0 wbl0 0 16f
Cwblb0 wblb0 0 16f
Cwbl1 wbl1 0 16f
Cwblb1 wblb1 0 16f
Crbl0 rbl0 0 16f
Crbl1 rbl1 0 16f

* cell holding zero and cell holding one
Xzero wwl0 wwlb0 wbl0 wblb0 rwl0 rbl0 vdd 0 rcs_bitcell
Xone wwl0 wwlb0 wbl1 wblb1 rwl0 rbl1 vdd 0 rcs_bitcell
.nodeset v(xzero.st)=0 v(xzero.n1)=0 v(xzero.stb)={vdd} v(xzero.n2)={vdd}
.nodeset v(xone.st)={vdd} v(xone.n1)={vdd} v(xone.stb)=0 v(xone.n2)=0

* strikes: a node at 1 loses charge through its n diffusion, a node at 0 gains it through its p diffusion
Iz_st vdd xzero.st EXP(0 {case==1 ? i_peak : 0} 1n 5p 1n 50p)
Iz_n1 vdd xzero.n1 EXP(0 {case==2 ? i_peak : 0} 1n 5p 1n 50p)
Iz_stb xzero.stb 0 EXP(0 {case==3 ? i_peak : 0} 1n 5p 1n 50p)
Iz_n2 xzero.n2 0 EXP(0 {case==4 ? i_peak : 0} 1n 5p 1n 50p)
Io_st xone.st 0 EXP(0 {case==5 ? i_peak : 0} 1n 5p 1n 50p)
Io_n1 xone.n1 0 EXP(0 {case==6 ? i_peak : 0} 1n 5p 1n 50p)
Io_stb vdd xone.stb EXP(0 {case==7 ? i_peak : 0} 1n 5p 1n 50p)
Io_n2 vdd xone.n2 EXP(0 {case==8 ? i_peak : 0} 1n 5p 1n 50p)

.option gmin=1e-15
.save v(vdd) v(xzero.st) v(xzero.stb) v(xzero.n1) v(xzero.n2) v(xone.st) v(xone.stb) v(xone.n1) v(xone.n2)

.control
set num_threads=1
let names = 0
echo "case table: 1 zero ST up p-diffusion struck; 2 zero N1 up p-diffusion struck; 3 zero STB down n-diffusion struck; 4 zero N2 down n-diffusion struck"
echo "case table: 5 one ST down n-diffusion struck; 6 one N1 down n-diffusion struck; 7 one STB up p-diffusion struck; 8 one N2 up p-diffusion struck"
foreach charge 50 100
  let flips = 0
  let stuck = 0
  foreach k 1 2 3 4 5 6 7 8
    alterparam q_fc = $charge
    alterparam case = $k
    reset
    tran 1n 100u 0 5u
    let half = v(vdd)[0]/2
    let st_a = v(xzero.st)
    let stb_a = v(xzero.stb)
    let n1_a = v(xzero.n1)
    let n2_a = v(xzero.n2)
    let want = 0
    if $k > 4
      let st_a = v(xone.st)
      let stb_a = v(xone.stb)
      let n1_a = v(xone.n1)
      let n2_a = v(xone.n2)
      let want = 1
    end
    meas tran st_21 find st_a at=21n
    meas tran st_end find st_a at=99.99u
    meas tran stb_end find stb_a at=99.99u
    meas tran n1_end find n1_a at=99.99u
    meas tran n2_end find n2_a at=99.99u
    let bit_21 = st_21 gt half
    let bit_end = st_end gt half
    let flip = (bit_21 ne want) or (bit_end ne want)
    let wrong = ((st_end gt half) ne want) + ((n1_end gt half) ne want) + ((stb_end gt half) eq want) + ((n2_end gt half) eq want)
    let flips = flips + flip
    let stuck = stuck + wrong
    echo "case $k at $charge fC: st $&st_end stb $&stb_end n1 $&n1_end n2 $&n2_end flip $&flip wrong nodes $&wrong"
  end
  echo "flips_{$charge}fc = $&flips"
  echo "stuck_nodes_{$charge}fc = $&stuck"
end
.endc
.end
