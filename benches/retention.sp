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
Xlatch so high 0 0 vdrv vdrv q sky130_fd_sc_hd__dlxtp_1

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

* level search: a cell holding 0 on its own supply and on the parked levels from kit buffers, its
* floating nodes forced
Vlevel_vdd level_vdd 0 {vdd}
Xsearch_low 0 0 0 level_vdd level_vdd search_low sky130_fd_sc_hd__buf_2
Xsearch_high search_low 0 0 level_vdd level_vdd search_high sky130_fd_sc_hd__inv_2
Xlevel search_low search_high search_low search_high search_low search_high level_vdd 0 rcs_bitcell
Vlevel_n1 xlevel.n1 0 0
Vlevel_n2 level_vdd xlevel.n2 0
.nodeset v(xlevel.st)=0 v(xlevel.stb)={vdd}

* restores no node by itself, so a level moves only by the devices' own currents
.option gmin=1e-21
* Gear, because the trapezoidal rule rings on SO by 0.3 V from point to point once the step has grown.
.option method=gear
.save v(so) v(xcol.xcell0.st) v(xcol.xcell0.n1) v(xcol.xcell0.stb) v(xcol.xcell0.n2)
+ v(xcol.xcell1.st) v(xcol.xcell1.n1) v(xcol.xcell1.stb) v(xcol.xcell1.n2) v(vdd)
.save i(vlevel_n1) i(vlevel_n2) v(xlevel.st) v(xlevel.stb) v(level_vdd)

.control
set num_threads=1
set wr_singlescale
option numdgt=12
* settled levels of the cell holding 0
* Each floating node is forced with the other at its rail and stepped away from its rail by 0.1 V until
* the current that the cell drives into it turns back. That step is halved four times, and the level is
* interpolated between its ends, as the hold bench does between the points of its 0.01 V sweep.
* Every point is a whole operating point in the kit's HSPICE mode. At -40 C the bench itself reaches one
* only through ngspice's transient op, whose currents are off by nanoamperes, so VDD is off during the
* search and only the level cell on its own supply is solved.
alter @vdd[dc] = 0
foreach node n1 n2
  alter @vlevel_$node[dc] = 0
  op
  let current = i(vlevel_$node)
  let supply = v(level_vdd)
  let st_at = v(xlevel.st)
  let stb_at = v(xlevel.stb)
  set current = "$&current"
  set supply = "$&supply"
  set {$node}_st = "$&st_at"
  set {$node}_stb = "$&stb_at"
  destroy all
  set low = 0
  set low_current = $current
  set high = -1
  set found = -1
  if $current le 0
    set found = 0
  else
    repeat 16
      let distance = $low + 0.1
      set distance = "$&distance"
      alter @vlevel_$node[dc] = $distance
      op
      let current = i(vlevel_$node)
      set current = "$&current"
      destroy all
      if $current le 0
        set high = $distance
        set high_current = $current
        break
      end
      set low = $distance
      set low_current = $current
    end
    if $high ge 0
      repeat 4
        let distance = ($low + $high) / 2
        set distance = "$&distance"
        alter @vlevel_$node[dc] = $distance
        op
        let current = i(vlevel_$node)
        set current = "$&current"
        destroy all
        if $current le 0
          set high = $distance
          set high_current = $current
        else
          set low = $distance
          set low_current = $current
        end
      end
      let found = $low + ($high - $low) * $low_current / ($low_current - $high_current)
      set found = "$&found"
    end
  end
  alter @vlevel_$node[dc] = 0
  set {$node}_found = $found
end
let n1_level = $n1_found
let n2_level = $supply - $n2_found
if $n2_found lt 0
  let n2_level = -1
end
set n1_settled = "$&n1_level"
set n2_settled = "$&n2_level"
echo "n1_level = $n1_settled" > settled_levels
echo "n2_level = $n2_settled" >> settled_levels
echo "n1_sweep_st = $n1_st" >> settled_levels
echo "n1_sweep_stb = $n1_stb" >> settled_levels
echo "n2_sweep_st = $n2_st" >> settled_levels
echo "n2_sweep_stb = $n2_stb" >> settled_levels
echo "settled_n1_v = $n1_settled"
echo "settled_n2_v = $n2_settled"
alterparam n1_level = $n1_settled
alterparam n2_level = $n2_settled
reset

* the step grows through the idle and shrinks again at the edges of the reads
tran 10p 1000040n 0 10u
wrdata retention v(so) v(xcol.xcell0.st) v(xcol.xcell0.n1) v(xcol.xcell0.stb) v(xcol.xcell0.n2) v(xcol.xcell1.st) v(xcol.xcell1.n1) v(xcol.xcell1.stb) v(xcol.xcell1.n2) v(vdd)
rusage all
.endc
.end
