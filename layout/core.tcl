set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# AMPLIFIER SIZES (per finger width, length, fingers)
set amp_m1 {w 5 l 0.5 nf 20}
set amp_m2 {w 10 l 8 nf 8}
set amp_m3 {w 5 l 0.5 nf 2}
set amp_m4 {w 5 l 2 nf 4}
set cc_side 10

# FEEDBACK UNIT AND ARRAY
set unit_w 0.42
set unit_l 20
set unit_lc 13.3
set fixed_units 8
set cf_side 6.92
set cinj_side 3.01

# Unit columns about Mf, mirrored pairs outwards. The single units sit next to Mf,
# where a gradient moves them least, with bit 3 and the half across from each other.
# The fixed units and bit 4 pair up about Mf, and the fixed half sits across from bit 0.
set unit_order {
    {T3 FQ} {T1 T2} {F0 F1} {T4A T4B} {F2 F3} {F4 F5} {F6 F7} {T0 FH}
}

# Extra Rc copies of the fractions, by column offset, four rows deep. A column under
# a fraction's head holds that fraction, so that one middle-node line serves both.
set extension {
    -8 T0 -7 spare -6 T0 -5 T0 -4 T0 -3 T1 -2 T1 -1 FQ
    0 FQ 1 FQ 2 T2 3 T0 4 T0 5 T1 6 T0 7 T0 8 FH
}
set extension_rows 4
# The fixed half keeps its Rc copies under its own column and its far end on vret, where
# it carries no signal into x.
set rc_copies(FH) 5
set far_net(FH) vret
array set rc_copies {FQ 13 T2 5 T1 13 T0 32}

# Far end of each unit
array set far_net {Mf in T4A far4 T4B far4 T3 far3 FQ x T2 far2 T1 far1 T0 far0}
for {set i 0} {$i < $fixed_units} {incr i} { set far_net(F$i) x }

# MIM array: Cf in the middle, ten Cd around it, a ring of dummies
set mim_rows {
    {D D D D D D D}
    {D D Cd Cd Cd D D}
    {D Cd Cd Cf Cd Cd D}
    {D D Cd Cd Cd D D}
    {D D D D D D D}
}
# Two Cd in the corners of the inner block would break the symmetry of ten about Cf,
# so those places hold dummies. Row 1 and 3 carry three each, row 2 four.
array set mim_nets {Cf {in pa} Cd {y x} D {vss vss} CC {pa vss} CI {in inj}}

# PITCHES, IN MAGIC'S INTERNAL UNITS OF 5 NM
set column_pitch 4400
set row_pitch 440
set track_pitch 160
set strap_pitch 100
set mim_pitch_x 2000
set mim_pitch_y 2080
set device_gap 300

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Contacts with their metal pads; dir is the side of the longer overlap
proc via1 {x y {dir y}} {
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    if {$dir eq "y"} {
        rect metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
        rect metal2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    } else {
        rect metal1 [expr {$x-32}] [expr {$y-26}] [expr {$x+32}] [expr {$y+26}]
        rect metal2 [expr {$x-32}] [expr {$y-26}] [expr {$x+32}] [expr {$y+26}]
    }
}
proc via2 {x y} {
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    rect metal2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
    rect metal3 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
}
proc via3 {x y} {
    rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    rect metal3 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    rect metal4 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
}
proc mcon {x y} {
    rect viali [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    rect metal1 [expr {$x-29}] [expr {$y-23}] [expr {$x+29}] [expr {$y+23}]
}
proc track_via {channel net x} {
    global upper_y lower_y track_span
    via2 $x [set ${channel}_y($net)]
    lappend track_span($channel,$net) $x
}
proc strap {x y1 y2} {
    rect metal2 [expr {$x-20}] $y1 [expr {$x+20}] $y2
}

# Generated cells, one per parameter set, with contacts read back from the cell
proc device_cell {type params} {
    global out_dir geometry
    set key [list $type $params]
    if {[info exists geometry($key)]} { return $key }
    set cell [magic::gencell_makecell sky130::$type {*}$params]
    load $cell
    select top cell
    set bbox [box values]
    set here [pwd]
    cd $out_dir/cells
    save $cell
    cd $here
    set layer ""
    array set found {}
    set handle [open $out_dir/cells/$cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found($layer) [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    set diffc {}
    foreach layer {pdiffc ndiffc} {
        if {[info exists found($layer)]} { set diffc [concat $diffc $found($layer)] }
    }
    set contacts {}
    set gates {}
    foreach layer {viali polycont} {
        if {![info exists found($layer)]} { set found($layer) {} }
    }
    foreach r $found(viali) {
        if {$r in $diffc} {
            lappend contacts $r
        } elseif {$r in $found(polycont)} {
            lappend gates $r
        }
    }
    set geometry($key) [list $cell $bbox [lsort -integer -index 0 $contacts] [lsort -integer -index 0 $gates]]
    return $key
}

proc place {name key x y} {
    global geometry
    set cell [lindex $geometry($key) 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# Absolute contacts of a placed device
proc contacts {key x y} {
    global geometry
    set result {}
    foreach r [lindex $geometry($key) 2] {
        lassign $r x1 y1 x2 y2
        lappend result [list [expr {$x+($x1+$x2)/2}] [expr {$y+$y1}] [expr {$y+$y2}]]
    }
    return $result
}
proc gates {key x y} {
    global geometry
    set result {}
    foreach r [lindex $geometry($key) 3] {
        lassign $r x1 y1 x2 y2
        lappend result [list [expr {$x+($x1+$x2)/2}] [expr {$y+($y1+$y2)/2}] [expr {$x+$x1}] [expr {$x+$x2}]]
    }
    return $result
}

file mkdir $out_dir/cells
units internal
snap internal
cellname create core
load core

# TRACKS
# Upper channel above the device row: drains, sources, bodies and MIM plates.
# Lower channel under it: gates and the unit array. Each track runs only between its
# own connections. in lies at the bottom of both channels beside supplies and bias
# lines, and x and y at the top of the upper one, next to the MIM array, since a
# metal3 pair of 200 um adds tens of fF across Cf or Cd.
set upper_nets {in vdd fold vss pa vret rstb bitb0 bitb1 bitb2 bitb3 bitb4 vtp inj far0 far1 far2 far3 far4 x y}
set lower_nets {in vwell x far4 far3 far2 far1 far0 vret vgf pa vgfn
    trim0 trim1 trim2 trim3 trim4 bitb0 bitb1 bitb2 bitb3 bitb4 rst rstb inject vbp vcn vbn ina}

set lower_base 300
set i 0
foreach net $lower_nets {
    set lower_y($net) [expr {$lower_base + $i*$track_pitch}]
    incr i
}
set device_base [expr {$lower_base + $i*$track_pitch + 500}]

# DEVICE ROW
# Drains, sources and bodies are strapped up on metal2 to the upper channel, gates down
# to the lower one. Every device keeps its own guard ring.
set feed_nets {pa vret rstb in bitb0 bitb1 x far0 far1 far2 far3 far4 bitb2 bitb3 bitb4}
set row_x 1000
set devices {}
proc add_device {name type params nets} {
    global devices
    lappend devices [list $name $type $params $nets]
}
add_device XM1 sky130_fd_pr__pfet_01v8_lvt $amp_m1 {fold ina vdd vdd}
add_device XM4 sky130_fd_pr__pfet_01v8 $amp_m4 {pa vbp vdd vdd}
add_device XM3 sky130_fd_pr__nfet_01v8 $amp_m3 {pa vcn fold vss}
add_device XM2 sky130_fd_pr__nfet_01v8 $amp_m2 {fold vbn vss vss}
add_device XRN sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1} {pa rst in vss}
add_device XRP sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1} {pa rstb in vdd}
add_device XRIP sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1} {rstb rst vdd vdd}
add_device XRIN sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1} {rstb rst vss vss}
add_device XIP sky130_fd_pr__pfet_01v8_lvt {w 0.84 l 0.35 nf 1} {inj inject vtp vtp}
add_device XIN sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1} {inj inject vss vss}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set b trim$bit
    set bb bitb$bit
    set f far$bit
    add_device XS${bit}IP sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1} [list $bb $b vdd vdd]
    add_device XS${bit}IN sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1} [list $bb $b vss vss]
    add_device XS${bit}NX sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1} [list $f $b x vss]
    add_device XS${bit}PX sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 1} [list $f $bb x vdd]
    add_device XS${bit}NR sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1} [list $f $bb vret vss]
    add_device XS${bit}PR sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 1} [list $f $b vret vdd]
}

set x $row_x
set row_top $device_base
set up_straps {}
set down_straps {}
foreach d $devices {
    lassign $d name type params nets
    lassign $nets dn gn sn bn
    set key [device_cell $type [concat $params {guard 1 topc 0 botc 1}]]
    load core
    lassign [lindex $geometry($key) 1] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$device_base - $by1}]
    place $name $key $ox $oy
    set index 0
    foreach c [contacts $key $ox $oy] {
        lassign $c cx cy1 cy2
        set net [expr {$index % 2 ? $dn : $sn}]
        via1 $cx [expr {$cy2 - 32}]
        lappend up_straps [list $cx [expr {$cy2 - 32}] $net]
        incr index
    }
    foreach g [gates $key $ox $oy] {
        lassign $g gx gy
        via1 $gx $gy x
        lappend down_straps [list $gx $gy $gn]
    }
    # Body tap on the ring's upper left corner
    set tx [expr {$ox + $bx1 + 53}]
    set ty [expr {$oy + $by2 - 53}]
    mcon $tx $ty
    via1 $tx $ty
    lappend up_straps [list $tx $ty $bn]
    set row_top [expr {max($row_top, $oy + $by2)}]
    set x [expr {$ox + $bx2 + $device_gap}]
}
set row_end $x
set upper_base [expr {$row_top + 600}]
set i 0
foreach net $upper_nets {
    set upper_y($net) [expr {$upper_base + $i*$track_pitch}]
    incr i
}
set upper_top [expr {$upper_base + ($i-1)*$track_pitch + 40}]

foreach s $up_straps {
    lassign $s sx sy net
    strap $sx $sy $upper_y($net)
    track_via upper $net $sx
}
foreach s $down_straps {
    lassign $s sx sy net
    strap $sx $lower_y($net) $sy
    track_via lower $net $sx
}


# UNIT ARRAY
# Rows from the top: Ra (far end on the left), Rb (near end on pa), Rc (return), then
# the fractions' extra Rc copies. The right contacts of a column form the unit's middle
# node on a metal1 line. All devices share one n-well on vwell.
set unit_key [device_cell sky130_fd_pr__pfet_01v8_lvt [list w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]]
set unit_c_key [device_cell sky130_fd_pr__pfet_01v8_lvt [list w $unit_w l $unit_lc nf 1 guard 0 topc 1 botc 0]]
load core
set half [expr {int(round($unit_l*100))}]
set half_c [expr {int(round($unit_lc*100))}]

set array_x [expr {$row_x + 9*$column_pitch + 2200}]
set row0_y [expr {$lower_base - 1100}]
set jumper_top [expr {$row0_y - 2*$row_pitch - 220}]
set ext0_y [expr {$row0_y - 2*$row_pitch - 920}]

# Column contents
set columns [dict create 0 Mf]
set offset 1
foreach pair $unit_order {
    dict set columns -$offset [lindex $pair 0]
    dict set columns $offset [lindex $pair 1]
    incr offset
}
dict set columns -9 end
dict set columns 9 end
set jumper_nets {T0 T2 FQ T1}

proc column_x {k} {
    global array_x column_pitch
    expr {$array_x + $k*$column_pitch}
}
proc mid_x {k} {
    global half
    expr {[column_x $k] + $half + 83}
}

# One device of the array: row origin y, left net, gate net; left=tie ties it off
proc unit_device {name k y length left gate} {
    global unit_key unit_c_key half half_c
    if {$length eq "c"} {
        set key $unit_c_key
        set h $half_c
    } else {
        set key $unit_key
        set h $half
    }
    set ox [expr {[column_x $k] + $half - $h}]
    place $name $key $ox $y
    set lx [expr {$ox - $h - 29}]
    set rx [expr {$ox + $h + 29}]
    # right contact out to the column's line
    rect metal1 [expr {$rx - 23}] [expr {$y - 78}] [expr {[mid_x $k] + 23}] [expr {$y + 6}]
    if {$gate eq "tie"} {
        rect metal1 [expr {$lx - 23}] [expr {$y - 78}] [expr {[mid_x $k] + 23}] [expr {$y + 93}]
    } else {
        via1 $ox [expr {$y + 70}] x
        via2 $ox [expr {$y + 70}]
    }
    if {$left eq "bus"} {
        via1 $lx [expr {$y - 36}]
        rect metal2 [expr {$lx - 28}] [expr {$y - 105 - 37}] [expr {$lx + 28}] [expr {$y - 36}]
        via2 $lx [expr {$y - 105}]
    }
    return $lx
}

set array_left [expr {[column_x -9] - $half - 300}]
set array_right [expr {[column_x 9] + $half + 300}]
set riser_x [expr {$array_right + 1800}]
set blocked {}
set risers {}

# Main rows
set row_names {RA RB RC}
set row_gate {vgf vgfn vgfn}
set row_bus {"" pa vret}
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$row0_y - $r*$row_pitch}]
    dict for {k unit} $columns {
        set name [lindex $row_names $r]_$unit
        if {$unit in {end spare}} {
            unit_device X${name}_$k $k $y 20 none tie
            continue
        }
        set length [expr {$r == 2 && ![info exists rc_copies($unit)] ? "c" : 20}]
        set left [expr {$r == 0 ? "far" : "bus"}]
        set lx [unit_device X$name $k $y $length $left gate]
        if {$r == 0} {
            via1 $lx [expr {$y - 36}]
            set net $far_net($unit)
            strap $lx [expr {$y - 36}] $lower_y($net)
            track_via lower $net $lx
        }
    }
    # gate bus, and the drain bus of rows 1 and 2
    rect metal3 $array_left [expr {$y + 34}] $riser_x [expr {$y + 106}]
    lappend risers [list [expr {$y + 70}] [lindex $row_gate $r]]
    if {$r > 0} {
        rect metal3 $array_left [expr {$y - 141}] $riser_x [expr {$y - 69}]
        lappend risers [list [expr {$y - 105}] [lindex $row_bus $r]]
    }
}

# Extension rows of Rc copies
set placed [array get rc_copies]
foreach unit [array names rc_copies] { dict incr placed $unit -1 }
for {set e 0} {$e < $extension_rows} {incr e} {
    set y [expr {$ext0_y - $e*$row_pitch}]
    foreach k {-9 9} { unit_device XRX_end_${k}_$e $k $y 20 none tie }
    foreach {k unit} $extension {
        if {$unit ne "spare" && [dict get $placed $unit] > 0} {
            dict incr placed $unit -1
            unit_device XRX_${unit}_${k}_$e $k $y 20 bus gate
        } elseif {$k == 8} {
            unit_device XRX_spare_${k}_$e $k $y 20 none tie
        } else {
            unit_device XRX_spare_${k}_$e $k $y 20 bus tie
            dict set blocked $k $e
        }
    }
    rect metal3 $array_left [expr {$y + 34}] $riser_x [expr {$y + 106}]
    lappend risers [list [expr {$y + 70}] vgfn]
    rect metal3 $array_left [expr {$y - 141}] $riser_x [expr {$y - 69}]
    lappend risers [list [expr {$y - 105}] vret]
}
set bottom_y [expr {$ext0_y - ($extension_rows-1)*$row_pitch}]

# Middle-node lines and the fractions' jumpers
set top_line [expr {$row0_y + 6}]
set rc_line [expr {$row0_y - 2*$row_pitch - 78}]
set bottom_line [expr {$bottom_y - 78}]
dict for {k unit} $columns {
    if {$unit in {end spare}} continue
    set y2 $rc_line
    if {$unit in $jumper_nets} {
        set j [lsearch $jumper_nets $unit]
        set y2 [expr {$jumper_top - $j*140 - 40}]
        via1 [mid_x $k] $y2
        via2 [mid_x $k] $y2
        lappend jumper_span($unit) [mid_x $k]
    }
    rect metal1 [expr {[mid_x $k] - 23}] $y2 [expr {[mid_x $k] + 23}] $top_line
}
foreach {k unit} $extension {
    if {$unit eq "spare"} continue
    set y2 $bottom_line
    if {[dict exists $blocked $k]} {
        set y2 [expr {$ext0_y - ([dict get $blocked $k]-1)*$row_pitch - 78}]
    }
    set j [lsearch $jumper_nets $unit]
    if {$j < 0} {
        # copies under the unit's own column join its middle-node line directly
        rect metal1 [expr {[mid_x $k] - 23}] $y2 [expr {[mid_x $k] + 23}] $rc_line
        continue
    }
    set y1 [expr {$jumper_top - $j*140 - 40}]
    via1 [mid_x $k] $y1
    via2 [mid_x $k] $y1
    lappend jumper_span($unit) [mid_x $k]
    rect metal1 [expr {[mid_x $k] - 23}] $y2 [expr {[mid_x $k] + 23}] $y1
}
foreach unit $jumper_nets {
    set y [expr {$jumper_top - [lsearch $jumper_nets $unit]*140 - 40}]
    set xs [lsort -integer $jumper_span($unit)]
    rect metal3 [expr {[lindex $xs 0] - 300}] [expr {$y - 40}] [expr {[lindex $xs end] + 300}] [expr {$y + 40}]
}

# Well ties: n-tap strips above and below, dummy columns on lines down to them
set tap_top [expr {$row0_y + 220}]
set tap_bottom [expr {$bottom_y - 300}]
foreach ty [list $tap_top $tap_bottom] {
    rect nsubdiff $array_left $ty $array_right [expr {$ty + 70}]
    rect nsubdiffcont [expr {$array_left + 40}] [expr {$ty + 18}] [expr {$array_right - 40}] [expr {$ty + 52}]
    rect locali [expr {$array_left + 40}] [expr {$ty + 18}] [expr {$array_right - 40}] [expr {$ty + 52}]
    rect viali [expr {$array_left + 60}] [expr {$ty + 18}] [expr {$array_right - 60}] [expr {$ty + 52}]
    rect metal1 [expr {$array_left + 40}] [expr {$ty + 12}] [expr {$array_right - 40}] [expr {$ty + 58}]
}
foreach k {-9 9} {
    rect metal1 [expr {[mid_x $k] - 23}] [expr {$tap_bottom + 12}] [expr {[mid_x $k] + 23}] [expr {$tap_top + 58}]
}
rect nwell [expr {$array_left - 40}] [expr {$tap_bottom - 40}] [expr {$array_right + 40}] [expr {$tap_top + 110}]
set wx [expr {$array_right - 200}]
via1 $wx [expr {$tap_top + 35}]
strap $wx [expr {$tap_top + 35}] $lower_y(vwell)
track_via lower vwell $wx

# Risers from the row buses
set i 0
foreach riser $risers {
    lassign $riser y net
    set rx [expr {$riser_x - 100 - $i*$strap_pitch}]
    via2 $rx $y
    strap $rx $y $lower_y($net)
    track_via lower $net $rx
    incr i
}

# Nets in both channels, in a gap of the array's far-end straps past the device row
set feed_x0 [expr {$row_end + 400}]
set feed_width [expr {[llength $feed_nets]*$strap_pitch}]
for {set k -8} {$k <= 8} {incr k} {
    set fx [expr {[column_x $k] - $half - 29}]
    if {$fx > $feed_x0 - 200 && $fx < $feed_x0 + $feed_width + 100} {
        set feed_x0 [expr {$fx + 300}]
    }
}
set i 0
foreach net $feed_nets {
    set fx [expr {$feed_x0 + $i*$strap_pitch}]
    strap $fx $lower_y($net) $upper_y($net)
    track_via lower $net $fx
    track_via upper $net $fx
    incr i
}

# MIM ARRAY
# Each unit brings its two plates down on metal2 lanes under its column. The top plate
# goes through a metal3 island in the gap below its row, kept 1.34 um from every MIM,
# so that Cf's lane never runs under its own bottom plate. The middle row's top lane
# (in) runs between the dummies' lanes, and its bottom lane (pa) has wider gaps.
set mim_x0 [expr {$feed_x0 + $feed_width + 3000}]
set mim_y0 [expr {$upper_top + 1200}]
proc mim_unit {name side x y row top bottom} {
    global upper_y
    set key [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
    load core
    place $name $key $x $y
    set w [expr {int(round($side*100))}]
    set top_lane [expr {$x - $w - 146 + [lindex {300 100 400 200 500} $row]}]
    set bottom_lane [expr {$x - $w - 146 + [lindex {700 800 1000 1200 1300} $row]}]
    # top plate
    set island [expr {$y - $w - 268 - 65}]
    rect metal4 [expr {$top_lane - 40}] $island [expr {$top_lane + 40}] [expr {$y - $w + 100}]
    rect metal3 [expr {$top_lane - 55}] [expr {$island - 55}] [expr {$top_lane + 55}] [expr {$island + 55}]
    via3 $top_lane $island
    via2 $top_lane $island
    strap $top_lane $upper_y($top) $island
    track_via upper $top $top_lane
    # bottom plate
    set bx [expr {$x + $w - 146 + 20 + 28 + 10}]
    via2 $bx $y
    rect metal2 $bottom_lane [expr {$y - 37}] $bx [expr {$y + 37}]
    strap $bottom_lane $upper_y($bottom) $y
    track_via upper $bottom $bottom_lane
}
set rows [llength $mim_rows]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$mim_y0 + ($rows - 1 - $r)*$mim_pitch_y}]
    set c 0
    foreach kind [lindex $mim_rows $r] {
        lassign $mim_nets($kind) top bottom
        mim_unit XC${kind}_${r}_$c $cf_side [expr {$mim_x0 + $c*$mim_pitch_x}] $y $r $top $bottom
        incr c
    }
}
set x [expr {$mim_x0 + [llength [lindex $mim_rows 0]]*$mim_pitch_x + 1000}]
mim_unit XCC $cc_side [expr {$x + int($cc_side*100)}] [expr {$mim_y0 + int($cc_side*100) - 700}] 0 pa vss
set x [expr {$x + int($cc_side*200) + 2000}]
mim_unit XCI $cinj_side $x $mim_y0 0 in inj

# TRACKS AND PORTS
foreach channel {upper lower} {
    foreach net [set ${channel}_nets] {
        set xs [lsort -integer $track_span($channel,$net)]
        set y [set ${channel}_y($net)]
        set track_left($channel,$net) [expr {[lindex $xs 0] - 200}]
        rect metal3 $track_left($channel,$net) [expr {$y - 40}] [expr {[lindex $xs end] + 200}] [expr {$y + 40}]
    }
}
set ports {in ina pa y x vgf vgfn vwell vret vbn vcn vbp vtp inject rst trim0 trim1 trim2 trim3 trim4 vdd vss}
set index 1
foreach net $ports {
    set channel [expr {[info exists upper_y($net)] ? "upper" : "lower"}]
    set y [set ${channel}_y($net)]
    set x $track_left($channel,$net)
    box values $x [expr {$y - 40}] [expr {$x + 200}] [expr {$y + 40}]
    label $net center metal3
    port make $index
    incr index
}

cd $out_dir
save core
gds write core.gds
quit -noprompt
