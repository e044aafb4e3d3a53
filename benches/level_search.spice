* level search, included by every bench that starts a cell holding 0 from its settled levels
* The including bench supplies its cells from the source Vdd and takes the levels found as the
* parameters n1_level and n2_level. Include it ahead of the bench's own control block.

* a cell holding 0 on its own supply and on the parked levels from kit buffers, its floating nodes forced
Vlevel_vdd level_vdd 0 {vdd}
Xsearch_low 0 0 0 level_vdd level_vdd search_low sky130_fd_sc_hd__buf_2
Xsearch_high search_low 0 0 level_vdd level_vdd search_high sky130_fd_sc_hd__inv_2
Xlevel search_low search_high search_low search_high search_low search_high level_vdd 0 rcs_bitcell
Vlevel_n1 xlevel.n1 0 0
Vlevel_n2 level_vdd xlevel.n2 0
.nodeset v(xlevel.st)=0 v(xlevel.stb)={vdd}

.control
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
.endc
