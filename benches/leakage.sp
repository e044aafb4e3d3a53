leakage bench: current drawn by one cell at rest from VDD and its high lines, DC operating point
.param n1_level=0 n2_level={vdd}
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

Vlow low_in 0 0
Xlow low_in 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2

* wordlines off and lines parked
* Kit buffers hold the idle wordlines, because with the row decoders the operating point at -40 C is
* found only by gmin stepping, which drops the held states.
Xwwl low 0 0 vdrv vdrv wwl0 sky130_fd_sc_hd__buf_4
Xwwlb low 0 0 vdrv vdrv wwlb0 sky130_fd_sc_hd__inv_4
Xrwl low 0 0 vdrv vdrv rwl0 sky130_fd_sc_hd__buf_4
Xwd0 low low low wbl0 wblb0 vdd 0 write_driver
Xwd1 low low low wbl1 wblb1 vdd 0 write_driver
Xpc0 low rbl0 vdd 0 rbl_precharge
Xpc1 low rbl1 vdd 0 rbl_precharge

* zero-volt sense sources on every pin that sits at VDD
Vz_vdd vdd z_vdd 0
Vz_wwlb wwlb0 z_wwlb 0
Vz_wblb wblb0 z_wblb 0
Vz_rbl rbl0 z_rbl 0
Xzero wwl0 z_wwlb wbl0 z_wblb rwl0 z_rbl z_vdd 0 rcs_bitcell
Vo_vdd vdd o_vdd 0
Vo_wwlb wwlb0 o_wwlb 0
Vo_wblb wblb1 o_wblb 0
Vo_rbl rbl1 o_rbl 0
Xone wwl0 o_wwlb wbl1 o_wblb rwl0 o_rbl o_vdd 0 rcs_bitcell
.nodeset v(xzero.st)=0 v(xzero.n1)={n1_level} v(xzero.stb)={vdd} v(xzero.n2)={n2_level}
.nodeset v(xone.st)={vdd} v(xone.n1)={vdd} v(xone.stb)=0 v(xone.n2)=0

* level search: a cell holding 0 on its own supply and on the parked levels from kit buffers, its
* floating nodes forced
Vlevel_vdd level_vdd 0 {vdd}
Xsearch_low 0 0 0 level_vdd level_vdd search_low sky130_fd_sc_hd__buf_2
Xsearch_high search_low 0 0 level_vdd level_vdd search_high sky130_fd_sc_hd__inv_2
Xlevel search_low search_high search_low search_high search_low search_high level_vdd 0 rcs_bitcell
Vlevel_n1 xlevel.n1 0 0
Vlevel_n2 level_vdd xlevel.n2 0
.nodeset v(xlevel.st)=0 v(xlevel.stb)={vdd}

.option gmin=1e-19
.control
set num_threads=1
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

* the cells at rest, the floating nodes of the cell holding 0 starting from their settled levels
op
print i(vz_vdd) i(vz_wwlb) i(vz_wblb) i(vz_rbl) i(vo_vdd) i(vo_wwlb) i(vo_wblb) i(vo_rbl) v(vdd) > leakage.out
print v(xzero.st) v(xzero.n1) v(xzero.stb) v(xzero.n2) v(xone.st) v(xone.n1) v(xone.stb) v(xone.n2) >> leakage.out
rusage all
.endc
.end
