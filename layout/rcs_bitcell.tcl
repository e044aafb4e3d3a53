# device sizes (um), as in cells/rcs_bitcell.spice
set size(XA1) {1.0 0.15}
set size(XA2) {1.0 0.15}
set size(XA3) {2.0 0.15}
set size(XA4) {0.42 0.18}
set size(XP1) {0.42 1.0}
set size(XN1) {1.25 0.15}
set size(XP2) {1.5 0.25}
set size(XN2) {0.42 2.0}
set size(XP3) {0.42 2.0}
set size(XN3) {0.42 4.0}
set size(XR1) {0.42 0.15}
set size(XR2) {0.42 0.15}

# mim capacitors (um), top plate on ST and STB
set capacitor(XC1) {3.87 3.87}
set capacitor(XC2) {4.47 4.47}

foreach device {XA2 XA3 XR1 XR2} {set model($device) nfet_01v8_lvt}
foreach device {XN1 XN2 XN3} {set model($device) nfet_01v8}
foreach device {XA1 XA4 XP1 XP2 XP3} {set model($device) pfet_01v8}

# shared diffusion: contacted, between a standard and an lvt gate (lvtn.3b),
# beside the widened contact of a short gate (poly.2), and where the width
# steps, so the narrow gate's end cap clears the wide diffusion (poly.4)
set contacted 0.29
set mixed 0.42
set widened 0.30
set stepped 0.375
set diffspace 0.27
set edge 0.135
set welledge 0.18

# n diffusion tops, p diffusion bottoms, cell height
set yn 3.19
set yp 6.14
set height 8.38

set outdir build/gds
file mkdir $outdir
units internal
snap internal

proc unit {x} {return [expr {int(round($x * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to m1
proc mcon {x y} {
    square li $x $y 0.085
    square mcon $x $y 0.085
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# m1 to m2, pads long in the direction of the m1 and m2 runs
proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square m3 $x $y 0.165
}

proc hwire {layer y x1 x2 {half 0.115}} {
    rect $layer [expr {min($x1, $x2) - 0.145}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.145}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.085}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc bbox_of {cell layer} {
    load $cell
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set result [select bbox]
    select clear
    return $result
}

# one device from the kit's generator, gate centred at x, diffusion edge at y
# (top edge for the n row, bottom edge for the p row), gate contact on side
proc device {top name x y side} {
    global size model gate
    lassign $size($name) w l
    set diff [expr {[string match n* $model($name)] ? "ndiff" : "pdiff"}]
    set top_contact [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model($name) \
        w $w l $l nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 \
        topc $top_contact botc [expr {1 - $top_contact}]]
    lassign [bbox_of $cell $diff] dx1 dy1 dx2 dy2
    lassign [bbox_of $cell polycont] px1 py1 px2 py2
    load $top
    set tx [expr {[unit $x] - ($dx1 + $dx2) / 2}]
    set ty [expr {$diff eq "ndiff" ? [unit $y] - $dy2 : [unit $y] - $dy1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $tx $ty
    identify $name
    set gate($name) [list [expr {($px1 + $px2) / 400.0 + $tx / 200.0}] [expr {($py1 + $py2) / 400.0 + $ty / 200.0}]]
}

# a row of devices sharing diffusion, nets and devices alternating
proc chain {top x y items} {
    global size model contacted mixed widened stepped region
    set left $x
    set previous ""
    set widest 0
    foreach {net next} [concat $items {{}}] {
        if {$next ne ""} {
            set widest [expr {max($widest, [lindex $size([lindex $next 0]) 0])}]
        }
    }
    foreach {net next} [concat $items {{}}] {
        if {$next eq ""} {
            set right [expr {$left + $contacted}]
            lappend region($net) [list $left $right $widest]
            return $right
        }
        lassign $next name side
        set l [lindex $size($name) 1]
        set width $contacted
        if {$previous ne "" && ([string match *lvt $model($previous)] != [string match *lvt $model($name)])} {
            set width $mixed
        } elseif {$previous ne "" && min($l, [lindex $size($previous) 1]) < 0.33} {
            set width $widened
        }
        if {$previous ne "" && [lindex $size($name) 0] != [lindex $size($previous) 0]} {
            set width [expr {max($width, $stepped)}]
        }
        set gateleft [expr {$left + $width}]
        lappend region($net) [list $left $gateleft $widest]
        device $top $name [expr {$gateleft + $l / 2.0}] $y $side
        set left [expr {$gateleft + $l}]
        set previous $name
    }
}

# centre of a source or drain contact strip beside a gate
proc beside {name which} {
    global gate size
    set x [lindex $gate($name) 0]
    set l [lindex $size($name) 1]
    set offset [expr {$l / 2.0 + 0.145}]
    return [expr {$which eq "left" ? $x - $offset : $x + $offset}]
}

proc gx {name} {global gate; return [lindex $gate($name) 0]}
proc gy {name} {global gate; return [lindex $gate($name) 1]}

cellname create rcs_bitcell
load rcs_bitcell

# n row, diffusion tops aligned
set x $edge
set x [chain rcs_bitcell $x $yn {WBLB {XA3 bottom} STB {XN2 top} VSS {XN1 top} ST}]
set x [chain rcs_bitcell [expr {$x + $diffspace}] $yn {RBL {XR1 bottom} RX {XR2 top} VSS {XN3 top} N2}]
set x [chain rcs_bitcell [expr {$x + $diffspace}] $yn {WBL {XA2 bottom} N1}]
set width [expr {$x + $edge}]
foreach node {ST STB N1 N2} {set nrow($node) $region($node)}
array unset region

# p row, diffusion bottoms aligned, kept inside the well at both sides
chain rcs_bitcell $welledge $yp {STB {XP2 bottom} VDD {XP1 bottom} ST {XA1 top} WBL}
set right [expr {$width - $welledge}]
set q3 [expr {$right - 2 * $contacted - [lindex $size(XP3) 1]}]
chain rcs_bitcell $q3 $yp {VDD {XP3 bottom} N1}
set q4 [expr {$q3 - $diffspace - 2 * $contacted - [lindex $size(XA4) 1]}]
chain rcs_bitcell $q4 $yp {WBLB {XA4 top} N2}
foreach node {ST STB N1 N2} {set prow($node) $region($node)}

# contact strips
set x_wblb_n [beside XA3 left]
set x_stb_n [beside XA3 right]
set x_vss1 [expr {([beside XN2 right] + [beside XN1 left]) / 2.0}]
set x_st_n [beside XN1 right]
set x_rbl [beside XR1 left]
set x_vss2 [expr {([beside XR2 right] + [beside XN3 left]) / 2.0}]
set x_n2_n [beside XN3 right]
set x_wbl_n [beside XA2 left]
set x_n1_n [beside XA2 right]
set x_stb_p [beside XP2 left]
set x_vdd1 [expr {([beside XP2 right] + [beside XP1 left]) / 2.0}]
set x_st_p [expr {([beside XP1 right] + [beside XA1 left]) / 2.0}]
set x_wbl_p [beside XA1 right]
set x_vdd2 [beside XP3 left]
set x_n1_p [beside XP3 right]
set x_wblb_p [beside XA4 left]
set x_n2_p [beside XA4 right]

# channel tracks between the rows
set t_st [expr {$yn + 0.75}]
set t_n2 [expr {$yn + 1.25}]
set t_n1 [expr {$yn + 1.75}]
set t_stb [expr {$yn + 2.25}]

# bit line columns, WBLB left of WBL so that neither row needs a crossing
set x_wblbcol 5.0
set x_rblcol 5.6
set x_wblcol 6.2

# word lines, on metal 1 beside the rows that they gate
set y_rwl 0.545
set y_wwl 0.915
set y_wwlb [gy XA1]

# wells, taps and rails
rect nwell 0 [expr {$yp - 0.5}] $width $height
rect psd 0 0 $width 0.29
rect li 0 0 $width 0.29
rect m1 0 0 $width 0.29
set ntap_y1 [expr {$height - 0.47}]
set ntap_y2 [expr {$height - 0.18}]
rect nsd $welledge $ntap_y1 [expr {$width - $welledge}] $ntap_y2
rect li $welledge $ntap_y1 [expr {$width - $welledge}] $ntap_y2
rect m1 0 $ntap_y1 $width $height
for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 1.0}]} {
    square psc $x 0.145 0.085
    square mcon $x 0.145 0.085
    square nsc $x [expr {$ntap_y1 + 0.145}] 0.085
    square mcon $x [expr {$ntap_y1 + 0.145}] 0.085
}

# supplies
foreach x [list $x_vss1 $x_vss2] {vwire li $x 0.2 [expr {$yn - 0.3}]}
foreach x [list $x_vdd1 $x_vdd2] {vwire li $x [expr {$yp + 0.3}] [expr {$ntap_y1 + 0.1}]}

# word lines
foreach y [list $y_rwl $y_wwl $y_wwlb] {rect m1 0 [expr {$y - 0.115}] $width [expr {$y + 0.115}]}
mcon [gx XA3] $y_wwl
vwire li [gx XA2] [gy XA2] $y_wwl
mcon [gx XA2] $y_wwl
vwire li [gx XR1] [gy XR1] $y_rwl
mcon [gx XR1] $y_rwl
mcon [gx XA1] $y_wwlb
vwire li [gx XA4] [gy XA4] $y_wwlb
mcon [gx XA4] $y_wwlb

# write bit lines, each row's runs leaving to opposite sides
set y_bl_n [expr {$yn - 0.21}]
mcon $x_wblb_n $y_bl_n
hwire m1 $y_bl_n $x_wblb_n $x_wblbcol
via1 $x_wblbcol $y_bl_n
# WBL leaves low in its diffusion and N2 high in its own, so a write of one to
# another word does not kick N2 above VDD
set y_wbl_n [expr {$yn - 0.89}]
mcon $x_wbl_n $y_wbl_n
hwire m1 $y_wbl_n $x_wbl_n $x_wblcol
via1 $x_wblcol $y_wbl_n
set y_wblb_p [expr {$yp + 0.21}]
mcon $x_wblb_p $y_wblb_p
hwire m1 $y_wblb_p $x_wblb_p $x_wblbcol
via1 $x_wblbcol $y_wblb_p
set y_wbl_p [expr {$yp + 0.7}]
mcon $x_wbl_p $y_wbl_p
hwire m1 $y_wbl_p $x_wbl_p $x_wblcol
via1 $x_wblcol $y_wbl_p

# read bit line, up from its strip and over to its column
set y_rbl [expr {$yn + 0.275}]
vwire li $x_rbl [expr {$yn - 0.1}] [expr {$y_rbl + 0.085}]
mcon $x_rbl $y_rbl
hwire m1 $y_rbl $x_rbl $x_rblcol 0.13
via1 $x_rblcol $y_rbl

foreach column [list $x_rblcol $x_wblcol $x_wblbcol] {vwire m2 $column 0 $height 0.1}

# a gate contact up or down to its track, on li
proc gate_to {name x track} {
    vwire li $x [gy $name] $track
    mcon $x $track
}

# a source or drain strip to its track, on m2
proc strip_to {x y track} {
    mcon $x $y
    via1 $x $y
    vwire m2 $x $y $track 0.07
    via1 $x $track
}

# ST
gate_to XP2 [gx XP2] $t_st
gate_to XR2 [gx XR2] $t_st
set x_xn3 [expr {[gx XN3] - 0.8}]
gate_to XN3 $x_xn3 $t_st
strip_to $x_st_n [expr {$yn - 0.6}] $t_st
strip_to $x_st_p [expr {$yp + 0.25}] $t_st
hwire m1 $t_st [gx XP2] $x_xn3

# STB
gate_to XN1 [gx XN1] $t_stb
gate_to XP3 [gx XP3] $t_stb
strip_to $x_stb_n [expr {$yn - 1.4}] $t_stb
mcon $x_stb_p [expr {$yp + 0.3}]
rect m1 [expr {$x_stb_p - 0.145}] $t_stb [expr {$x_stb_p + 0.145}] [expr {$yp + 0.3}]
rect m1 [expr {$x_stb_p - 0.145}] [expr {$t_stb - 0.13}] [expr {$x_stb_n + 0.16}] [expr {$t_stb + 0.13}]
hwire m1 $t_stb $x_stb_p [gx XP3]

# N1
set x_xn2 [expr {[gx XN2] + 0.5}]
gate_to XN2 $x_xn2 $t_n1
strip_to $x_n1_n [expr {$yn - 0.6}] $t_n1
strip_to $x_n1_p [expr {$yp + 0.25}] $t_n1
hwire m1 $t_n1 $x_xn2 $x_n1_n

# N2
set x_xp1 [expr {[gx XP1] - 0.2}]
gate_to XP1 $x_xp1 $t_n2
strip_to $x_n2_n [expr {$yn - 0.2}] $t_n2
vwire li $x_n2_p [expr {$t_n2 - 0.085}] [expr {$yp + 0.1}]
mcon $x_n2_p $t_n2
hwire m1 $t_n2 $x_xp1 $x_n2_n

# strike charge
# Both mims sit on one VSS plate of metal 3 along the VSS edge. Their top plates
# are taken up on metal 4 to metal 3 pads over the p row, because any other
# metal 3 must stay 1.34 um from capm (capm.11, capm.2b).
proc via3 {x y} {
    square via3 $x $y 0.16
    square m4 $x $y 0.2
}

set spread [expr {[lindex $capacitor(XC1) 0] + 0.84 + [lindex $capacitor(XC2) 0]}]
set x_c1 [expr {($width - $spread) / 2.0}]
set x_c2 [expr {$x_c1 + [lindex $capacitor(XC1) 0] + 0.84}]
set y_cap 0.42
set plate_top $y_cap
foreach {name x} [list XC1 $x_c1 XC2 $x_c2] {
    lassign $capacitor($name) w l
    rect mimcap $x $y_cap [expr {$x + $w}] [expr {$y_cap + $l}]
    set plate_top [expr {max($plate_top, $y_cap + $l + 0.14)}]
}
rect m3 0 0 $width $plate_top

# plate to the VSS rail at the cell edge
set x_plate 0.17
via1 $x_plate 0.145
rect m2 0 0 [expr {$x_plate + 0.14}] 0.885
via2 $x_plate 0.7

# top plates to ST and STB
set x_stb_pad 7.7
set y_pad [expr {$yp + 0.6}]
set y_pad_v3 [expr {$y_pad + 0.45}]
foreach {name x} [list XC1 $x_st_p XC2 $x_stb_pad] {
    rect m3 [expr {$x - 0.2}] [expr {$y_pad - 0.2}] [expr {$x + 0.2}] [expr {$y_pad_v3 + 0.2}]
    via2 $x $y_pad
    via3 $x $y_pad_v3
    set y_contact [expr {$y_cap + [lindex $capacitor($name) 1] - 0.5}]
    square mimcc $x $y_contact 0.16
    square m4 $x $y_contact 0.2
    vwire m4 $x $y_contact $y_pad_v3 0.2
}
vwire m2 $x_st_p [expr {$yp + 0.25}] $y_pad 0.14
via1 $x_stb_pad $t_stb
vwire m2 $x_stb_pad $t_stb $y_pad 0.07

# ports, on metal in the top cell
# a patch of the line's own metal carries the label, so it stays on metal in
# the array, whose lines are drawn in the cells below it
proc pin {name layer x y index class use} {
    square $layer $x $y 0.1
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

set mid [expr {$width / 2.0}]
pin WWL m1 0.3 $y_wwl 1 input signal
pin WWLB m1 0.3 $y_wwlb 2 input signal
pin WBL m2 $x_wblcol 3.0 3 inout signal
pin WBLB m2 $x_wblbcol 3.0 4 inout signal
pin RWL m1 0.3 $y_rwl 5 input signal
pin RBL m2 $x_rblcol 3.0 6 inout signal
pin VDD m1 $mid [expr {$height - 0.1}] 7 inout power
pin VSS m1 $mid 0.1 8 inout ground

# the pairs that one strike must not reach together
proc gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
    return [expr {hypot($dx, $dy)}]
}
proc pieces {node} {
    global nrow prow yn yp
    set result {}
    foreach span $nrow($node) {
        lassign $span x1 x2 w
        lappend result [list $x1 [expr {$yn - $w}] $x2 $yn]
    }
    foreach span $prow($node) {
        lassign $span x1 x2 w
        lappend result [list $x1 $yp $x2 [expr {$yp + $w}]]
    }
    return $result
}
foreach {a b} {ST N1 STB N2} {
    set nearest 1e9
    foreach pa [pieces $a] {foreach pb [pieces $b] {set nearest [expr {min($nearest, [gap $pa $pb])}]}}
    puts [format "separation %s-%s = %.2f um" $a $b $nearest]
}
puts [format "cell = %.3f x %.3f um" $width $height]

# shared contacts of an lvt and a standard device overlap only in part, which
# magic refuses between subcells, so every device is flattened into the cell
foreach name [array names size] {flatten -doinplace $name}

proc report_drc {cell} {
    set errors [drc list count total]
    puts "magic drc $cell = $errors"
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {puts "  $why at [lmap v $b {expr {$v / 200.0}}]"}
    }
}

select top cell
drc catchup
drc check
report_drc rcs_bitcell
gds write $outdir/rcs_bitcell.gds

# unit array, mirrored in both axes
cellname create rcs_bitcell_array
load rcs_bitcell_array
set w [unit $width]
set h [unit $height]
foreach {name orient x y} [list X0 0 0 0  X1 h $w 0  X2 v 0 $h  X3 180 $w $h] {
    box values $x $y $x $y
    getcell rcs_bitcell $orient
    identify $name
}
set right [expr {2 * $width}]
set top [expr {2 * $height}]
set index 0
foreach row {0 1} {
    foreach {line y} [list WWL $y_wwl WWLB $y_wwlb RWL $y_rwl] {
        if {$row} {set y [expr {$top - $y}]}
        pin $line$row m1 0.3 $y [incr index] input signal
    }
}
foreach column {0 1} {
    foreach {line x} [list WBL $x_wblcol WBLB $x_wblbcol RBL $x_rblcol] {
        if {$column} {set x [expr {$right - $x}]}
        pin $line$column m2 $x $height [incr index] inout signal
    }
}
pin VDD m1 $width $height [incr index] inout power
pin VSS m1 $width 0.1 [incr index] inout ground
set y [expr {$top - 0.1}]
square m1 $width $y 0.1
box values [unit $width] [unit $y] [unit $width] [unit $y]
label VSS c m1
port make $index

select top cell
drc catchup
drc check
report_drc rcs_bitcell_array
gds write $outdir/rcs_bitcell_array.gds
quit -noprompt
