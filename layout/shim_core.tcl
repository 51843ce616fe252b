# ----------------------------------------------------------------------------
# shim_core.tcl    Layout of the beta-multiplier core
# ----------------------------------------------------------------------------

load shim_core

# ============================================================================
# Drawing helpers
# ============================================================================

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {device name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# Pads of 0.40 um or more enclose each cut by the wider margin on every side.
proc mcon {x y} {
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.22}]  [expr {$y - 0.22}]  [expr {$x + 0.22}]  [expr {$y + 0.22}]
}

# A via of several cuts is one contact area, which Magic fills with a grid
# of cuts. Every via on a current path has at least two by two.
proc via1 {x y {pad 0.44} {cuts 1} {rows {}}} {
    if {$rows eq ""} {
        set rows $cuts
    }
    set half_w [expr {(0.26 + 0.32*($cuts - 1))/2}]
    set half_h [expr {(0.26 + 0.32*($rows - 1))/2}]
    set pad_x  [expr {max($pad/2, $half_w + 0.09)}]
    rect via1   [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    rect metal1 [expr {$x - $pad_x}] [expr {$y - $half_h - 0.09}] [expr {$x + $pad_x}] [expr {$y + $half_h + 0.09}]
    rect metal2 [expr {$x - $half_w - 0.09}] [expr {$y - $half_h - 0.09}] \
                [expr {$x + $half_w + 0.09}] [expr {$y + $half_h + 0.09}]
}

# Finger strips of one device, strapped alternately to two metal2 straps
proc strap_strips {first pitch last even_y odd_y {rows 1}} {
    for {set strip 0} {$strip <= $last} {incr strip} {
        set x [expr {$first + $pitch*$strip}]
        via1 $x [expr {$strip % 2 == 0 ? $even_y : $odd_y}] 0.40 1 $rows
    }
}

proc via2 {x y {cuts 1}} {
    set half [expr {(0.28 + 0.4*($cuts - 1))/2}]
    rect via2   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal2 [expr {$x - $half - 0.08}] [expr {$y - $half - 0.08}] [expr {$x + $half + 0.08}] [expr {$y + $half + 0.08}]
    rect metal3 [expr {$x - $half - 0.11}] [expr {$y - $half - 0.11}] [expr {$x + $half + 0.11}] [expr {$y + $half + 0.11}]
}

proc stack {x y {cuts 1}} {
    via1 $x $y 0.44 $cuts
    via2 $x $y $cuts
}

proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width/2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# A tap line runs along a centre line, as the kit's own guard rings do. Its
# contact stops 0.4 um short of each end to clear the contact of a ring side
# that it meets.
proc tap_line {x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2) - 0.085}]
    set right  [expr {max($x1, $x2) + 0.085}]
    set bottom [expr {min($y1, $y2) - 0.085}]
    set top    [expr {max($y1, $y2) + 0.085}]
    rect psd $left $bottom $right $top
    rect li  $left $bottom $right $top
    if {$y1 == $y2} {
        rect psc [expr {$left + 0.4}] $bottom [expr {$right - 0.4}] $top
    } else {
        rect psc $left [expr {$bottom + 0.4}] $right [expr {$top - 0.4}]
    }
}

proc tap_ring {x1 y1 x2 y2} {
    tap_line $x1 $y1 $x2 $y1
    tap_line $x1 $y2 $x2 $y2
    tap_line $x1 $y1 $x1 $y2
    tap_line $x2 $y1 $x2 $y2
}

# Metal1 over a tap line, broken where a wire of another net crosses it.
# Each crossing is given as its centre and half width along the line.
proc strap_line {x1 y1 x2 y2 {crossings {}}} {
    set across [expr {$y1 == $y2 ? $y1 : $x1}]
    set low    [expr {$y1 == $y2 ? min($x1, $x2) : min($y1, $y2)}]
    set high   [expr {$y1 == $y2 ? max($x1, $x2) : max($y1, $y2)}]
    set pieces {}
    set start  $low
    foreach {centre half} [lsort -real -stride 2 $crossings] {
        lappend pieces $start [expr {$centre - $half - 0.14}]
        set start [expr {$centre + $half + 0.14}]
    }
    lappend pieces $start $high
    foreach {from to} $pieces {
        if {$to - $from < 0.6} {
            continue
        }
        if {$y1 == $y2} {
            rect metal1 $from [expr {$across - 0.145}] $to [expr {$across + 0.145}]
            rect mcon [expr {$from + 0.06}] [expr {$across - 0.085}] [expr {$to - 0.06}] [expr {$across + 0.085}]
        } else {
            rect metal1 [expr {$across - 0.145}] $from [expr {$across + 0.145}] $to
            rect mcon [expr {$across - 0.085}] [expr {$from + 0.06}] [expr {$across + 0.085}] [expr {$to - 0.06}]
        }
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ============================================================================
# Floorplan
# ============================================================================

# Device band at the bottom, RS array above it, routing channels between.
set band_y    1.2
set array_x   1.0
set array_y   [expr {$band_y + 29.8}]
set pitch_x   6.21
set pitch_y   6.83
set unit_w    5.73
set unit_h    6.31
set columns   16
set rows      4
set array_w   [expr {($columns - 1)*$pitch_x + $unit_w}]
set array_h   [expr {($rows - 1)*$pitch_y + $unit_h}]
set track_w   0.8
set stub_w    0.5

# Outline: VSS rail on the left edge, trim inputs at the foot, analog nets
# at the top
set edge_left   0.2
set edge_bottom 0.1
set edge_top    62.0
set rail_right  2.7

proc column_x {column} {
    global array_x pitch_x
    return [expr {$array_x + $column*$pitch_x}]
}

proc row_y {row} {
    global array_y pitch_y rows
    return [expr {$array_y + ($rows - 1 - $row)*$pitch_y}]
}

proc column_centre {column} {
    return [expr {[column_x $column] + 2.865}]
}

# Channel tracks, counted outwards from the array
set tracks(A)  [expr {$array_y + $array_h + 1.6}]
set tracks(B)  [expr {$array_y + $array_h + 2.6}]
set tracks(C)  [expr {$array_y + $array_h + 3.6}]
set tracks(D)  [expr {$array_y - 1.6}]
set tracks(E)  [expr {$array_y - 2.6}]
set tracks(T4) [expr {$array_y - 3.6}]
set tracks(T3) [expr {$array_y - 4.6}]
set tracks(T2) [expr {$array_y - 5.6}]
set tracks(T1) [expr {$array_y - 6.6}]
set tracks(T0) [expr {$array_y - 7.6}]

# ============================================================================
# RS unit array
# ============================================================================

# Sixteen columns of four units. Columns 0 and 15 are dummies. Each whole
# column holds one segment, its units in series through jumpers, and the
# columns of a segment sit symmetrically about the array centre. Columns 7
# and 8 share their eight units, top row first, so that R2, R1 and R00 each
# have their centroid at the array centre or next to it. R0 takes the last
# unit of column 8 into column 9's run.
set segments {- R0 R4 R0 R3 R4 R0 M M R0 R4 R3 R0 R4 R0 -}
array set shared {
    7 {R2 R1 R00 R2}
    8 {R2 R0  R1 R2}
}

proc segment_at {column row} {
    global segments shared
    set segment [lindex $segments $column]
    if {$segment eq "M"} {
        return [lindex $shared($column) $row]
    }
    return $segment
}

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set segment [segment_at $column $row]
        if {$segment eq "-"} {
            set name RD_${column}_$row
        } else {
            set name ${segment}_${column}_$row
        }
        place res_high_po_5p73 $name [column_x $column] [row_y $row] l 2.15 guard 0
    }
}

proc top_pad {row} {
    set y [row_y $row]
    return [list [expr {$y + 4.205}] [expr {$y + 6.25}]]
}

proc bottom_pad {row} {
    set y [row_y $row]
    return [list [expr {$y + 0.06}] [expr {$y + 2.105}]]
}

proc top_middle {row} {
    return [expr {[tcl::mathop::+ {*}[top_pad $row]]/2}]
}

proc bottom_middle {row} {
    return [expr {[tcl::mathop::+ {*}[bottom_pad $row]]/2}]
}

# Jumpers join the facing heads of two rows across the full unit width.
proc jumper {column row} {
    set x [column_x $column]
    rect metal1 [expr {$x + 0.02}] [lindex [top_pad [expr {$row + 1}]] 0] \
                [expr {$x + 5.71}] [lindex [bottom_pad $row] 1]
}

# Bridges join two heads at the same height across the gap between columns.
proc bridge {column y} {
    set x [column_x $column]
    rect metal1 [expr {$x + 5.4}] [expr {$y - 0.5}] [expr {$x + 6.5}] [expr {$y + 0.5}]
}

# Column, rows whose lower head is left apart from the head below
array set apart {
    7 {1 2}
    8 {0 1 2}
    9 {0}
}

for {set column 1} {$column < $columns - 1} {incr column} {
    foreach row {0 1 2} {
        if {[info exists apart($column)] && $row in $apart($column)} {
            continue
        }
        jumper $column $row
    }
}

# Dummy units have both heads on VSS, joined down the column.
foreach column [list 0 [expr {$columns - 1}]] {
    set x [column_centre $column]
    wire metal1 $x [expr {$array_y - 0.565}] $x [expr {$array_y + $array_h + 0.565}] 1.0
    mcon $x [expr {$array_y - 0.565}]
    mcon $x [expr {$array_y + $array_h + 0.565}]
}

tap_ring [expr {$array_x - 0.565}] [expr {$array_y - 0.565}] \
         [expr {$array_x + $array_w + 0.565}] [expr {$array_y + $array_h + 0.565}]

# ============================================================================
# Series links in the channels
# ============================================================================

# A stub runs from the outer head of a column to its track in metal1.
proc top_stub {column track {offset 0}} {
    global tracks stub_w
    set x [expr {[column_centre $column] + $offset}]
    wire metal1 $x [expr {[lindex [top_pad 0] 1] - 1.0}] $x $tracks($track) $stub_w
    via1 $x $tracks($track) 0.44 2
    return $x
}

proc bottom_stub {column track} {
    global tracks stub_w
    set x [column_centre $column]
    wire metal1 $x [expr {[lindex [bottom_pad 3] 0] + 1.0}] $x $tracks($track) $stub_w
    via1 $x $tracks($track) 0.44 2
    return $x
}

proc track {name x1 x2} {
    global tracks track_w
    wire metal2 $x1 $tracks($name) $x2 $tracks($name) $track_w
}

# Links over the top: track, first column, second column
foreach {name first second} {
    A  1  3
    B  2  5
    C  4 11
    A  6  9
    B 10 13
    A 12 14
} {
    track $name [top_stub $first $name] [top_stub $second $name]
}

# Links underneath
foreach {name first second} {
    D  3  6
    E  5 10
    D  9 12
} {
    track $name [bottom_stub $first $name] [bottom_stub $second $name]
}

# ============================================================================
# Shared columns
# ============================================================================

# R2 runs from T2 at the foot of column 7 through the bottom pair, up to the
# top pair in metal3 over column 8, and ends on T1 at the jumper under (7,0).
# R1 runs from that jumper through (7,1), crosses to (8,2) in metal2 and ends
# on T0, which R00 at (7,2) shares. T1 and T0 leave the array in metal3.
set left_x   [column_x 7]
set right_x  [column_x 8]
set t1_x     [expr {$left_x + 4.3}]
set t0_x     [expr {$right_x + 1.2}]
set r2_x     [column_centre 8]

bridge 7 [expr {[lindex [top_pad 0] 0] + 1.0}]
bridge 7 [expr {[top_middle 3] - 0.4}]
bridge 7 [expr {[bottom_middle 2] + 0.4}]

set r2_top    [bottom_middle 0]
set r2_bottom [expr {[bottom_middle 3] + 0.5}]
stack $r2_x $r2_top 2
stack $r2_x $r2_bottom 2
wire metal3 $r2_x $r2_top $r2_x $r2_bottom 0.5

set r1_left  [expr {$left_x + 5.2}]
set r1_right [expr {$right_x + 0.8}]
via1 $r1_left [bottom_middle 1] 0.44 2
via1 $r1_right [top_middle 2] 0.44 2
wire metal2 $r1_left [bottom_middle 1] $r1_right [bottom_middle 1] 0.4
wire metal2 $r1_right [bottom_middle 1] $r1_right [top_middle 2] 0.4

set t1_y [expr {[lindex [bottom_pad 0] 0] - 0.3}]
stack $t1_x $t1_y 2
wire metal3 $t1_x $t1_y $t1_x $tracks(T1) 0.5
via2 $t1_x $tracks(T1) 2

stack $t0_x [bottom_middle 2] 2
wire metal3 $t0_x [bottom_middle 2] $t0_x $tracks(T0) 0.5
via2 $t0_x $tracks(T0) 2

# The R0 unit at (8,1) sits between (9,0) and (9,1): its upper head is
# bridged to (9,1), its lower head goes up in metal2 to (9,0).
bridge 8 [top_middle 1]
set r0_x  [expr {$right_x + 4.8}]
set r0_to [expr {[column_x 9] + 1.0}]
via1 $r0_x [bottom_middle 1] 0.44 2
via1 $r0_to [bottom_middle 0] 0.44 2
wire metal2 $r0_x [bottom_middle 1] $r0_x [bottom_middle 0] 0.4
wire metal2 $r0_x [bottom_middle 0] $r0_to [bottom_middle 0] 0.4

# ============================================================================
# Device band
# ============================================================================

set band_top  [expr {$band_y + 21.3}]
set band_low  [expr {$band_y - 0.345}]

# MN row: dummy, MN2a to MN2d, MN1, MN2e to MN2h, dummy
set mn_x      1.0
set mn_pitch  3.0
set mn_names  {MND1 MN2a MN2b MN2c MN2d MN1 MN2e MN2f MN2g MN2h MND2}
set index 0
foreach name $mn_names {
    place nfet_01v8 $name [expr {$mn_x + $index*$mn_pitch}] $band_y w 20 l 2 nf 1 guard 0
    incr index
}

proc mn_left {index} {
    global mn_x mn_pitch
    return [expr {$mn_x + $index*$mn_pitch}]
}

# RN strips: dummy, RN2 (NG end), RN1 (NC end), dummy
set rn_x      34.57
set rn_pitch  1.17
set rn_y      [expr {$band_y + 0.61}]
set index 0
foreach name {RND1 RN2 RN1 RND2} {
    place res_high_po_0p69 $name [expr {$rn_x + $index*$rn_pitch}] $rn_y l 15.5 guard 0
    incr index
}

# MNC2 and the five trim switches
set mnc_x        39.76
set switch_x     53.80
set switch_pitch 6.9
place nfet_01v8 MNC2 $mnc_x $band_y w 20 l 1 nf 10 guard 0
set index 0
foreach name {S4 S3 S2 S1 S0} {
    place nfet_01v8 $name [expr {$switch_x + $index*$switch_pitch}] $band_y w 10 l 0.15 nf 12 guard 0
    incr index
}

# Band taps: outer ring, walls between groups, a lid over the switches
set band_right [expr {$switch_x + 4*$switch_pitch + 6.05 + 0.9}]
tap_ring [expr {$mn_x - 0.425}] $band_low $band_right $band_top
foreach x [list [expr {[mn_left 10] + 2.58 + 0.425}] [expr {$rn_x + 3*$rn_pitch + 0.69 + 0.565}] \
                [expr {$mnc_x + 13.19 + 0.425}]] {
    tap_line $x $band_low $x $band_top
}
for {set index 0} {$index < 4} {incr index} {
    set x [expr {$switch_x + $index*$switch_pitch + 6.05 + 0.425}]
    tap_line $x $band_low $x [expr {$band_y + 11.225}]
}
tap_line [expr {$mnc_x + 13.19 + 0.425}] [expr {$band_y + 11.225}] $band_right [expr {$band_y + 11.225}]

# ============================================================================
# MN row wiring
# ============================================================================

set x_strap   [expr {$band_y + 14.25}]
set s_strap   [expr {$band_y + 7.25}]
set vss_strap [expr {$band_y + 3.25}]
set gate_low  [expr {$band_y + 20.6}]
set gate_high [expr {$band_y + 21.0}]

# Gates of MN1 and MN2 joined over their top contacts, MN1 drain to them
rect metal1 [expr {[mn_left 1] + 0.31}] $gate_low [expr {[mn_left 9] + 2.27}] $gate_high
rect metal1 [expr {[mn_left 5] + 0.03}] [expr {$band_y + 20.3}] [expr {[mn_left 5] + 0.26}] $gate_low

# Each dummy is covered in metal1 and taken to the ring below it.
foreach index {0 10} {
    rect metal1 [expr {[mn_left $index] + 0.03}] [expr {$band_low - 0.085}] \
                [expr {[mn_left $index] + 2.55}] [expr {$band_y + 20.83}]
    mcon [expr {[mn_left $index] + 1.29}] $band_low
}

# Drains to X on the left strips, sources to S on the right strips
foreach index {1 2 3 4 6 7 8 9} {
    via1 [expr {[mn_left $index] + 0.145}] $x_strap 0.40
    via1 [expr {[mn_left $index] + 2.435}] $s_strap 0.40
}
via1 [expr {[mn_left 5] + 2.435}] $vss_strap 0.40

wire metal2 [mn_left 1] $s_strap [expr {[mn_left 9] + 2.58}] $s_strap 0.5
wire metal2 [mn_left 1] $x_strap [expr {$mnc_x + 13.045}] $x_strap 0.5

# ============================================================================
# RN wiring
# ============================================================================

proc rn_left {index} {
    global rn_x rn_pitch
    return [expr {$rn_x + $index*$rn_pitch}]
}

# Dummies tied to VSS, RNM across the lower heads
foreach index {0 3} {
    rect metal1 [expr {[rn_left $index] + 0.05}] [expr {$band_low - 0.085}] \
                [expr {[rn_left $index] + 0.64}] [expr {$rn_y + 19.63}]
    mcon [expr {[rn_left $index] + 0.345}] $band_low
}
rect metal1 [expr {[rn_left 1] + 0.05}] [expr {$rn_y + 0.03}] [expr {[rn_left 2] + 0.64}] [expr {$rn_y + 1.2}]

set rn_head [expr {$rn_y + 18.6}]
set gate_mid [expr {($gate_low + $gate_high)/2}]

# NG from the MN gates to RN2, NC from RN1 to the MNC2 gates
set ng_x [expr {[rn_left 1] + 0.345}]
via1 $ng_x $rn_head
via1 [expr {[mn_left 9] + 2.0}] $gate_mid
wire metal2 [expr {[mn_left 9] + 2.0}] $gate_mid $ng_x $gate_mid 0.4
wire metal2 $ng_x $rn_head $ng_x $gate_mid 0.44

set nc_x [expr {[rn_left 2] + 0.345}]
via1 $nc_x $rn_head
via1 [expr {$mnc_x + 0.8}] $gate_mid
wire metal2 $nc_x $gate_mid [expr {$mnc_x + 0.8}] $gate_mid 0.4
wire metal2 $nc_x $rn_head $nc_x $gate_mid 0.44

# ============================================================================
# MNC2 wiring
# ============================================================================

set pc_strap $s_strap
rect metal1 [expr {$mnc_x + 0.31}] $gate_low [expr {$mnc_x + 12.88}] $gate_high
strap_strips [expr {$mnc_x + 0.145}] 1.29 10 $x_strap $pc_strap
wire metal2 [expr {$mnc_x + 1.435}] $pc_strap [expr {$mnc_x + 11.755}] $pc_strap 0.5

# ============================================================================
# Trim switches
# ============================================================================

set high_strap [expr {$band_y + 7.25}]
set low_strap  [expr {$band_y + 3.25}]
set block_low  0.2

# Fingers take their gate contacts alternately above and below, so both
# rows of contacts are joined and brought down on the left to the pin.
for {set index 0} {$index < 5} {incr index} {
    set x [expr {$switch_x + $index*$switch_pitch}]
    rect metal1 [expr {$x - 0.60}] [expr {$band_y + 10.60}] [expr {$x + 5.81}] [expr {$band_y + 10.83}]
    rect metal1 [expr {$x - 0.60}] [expr {$band_y + 0.05}]  [expr {$x + 5.33}] [expr {$band_y + 0.28}]
    rect metal1 [expr {$x - 0.60}] $block_low [expr {$x - 0.30}] [expr {$band_y + 10.83}]
    strap_strips [expr {$x + 0.145}] 0.48 12 $high_strap $low_strap 2
}

# Each switch has its upper node on the even strips and its lower node on
# the odd ones, and the gap between two switches carries their shared node.
# The straps are 0.8 um tall to hold the two-cut vias, and keep the ends of
# 0.5 um wires.
proc strap {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.25}] [expr {$y - 0.4}] [expr {$x2 + 0.25}] [expr {$y + 0.4}]
}

strap [expr {$switch_x - 0.3}] [expr {$switch_x + 5.905}] $high_strap
for {set index 0} {$index < 4} {incr index} {
    set x   [expr {$switch_x + $index*$switch_pitch}]
    set gap [expr {$x + 6.55}]
    strap [expr {$x + 0.625}] $gap $low_strap
    wire metal2 $gap $low_strap $gap $high_strap 0.44
    strap $gap [expr {$x + $switch_pitch + 5.905}] $high_strap
}
set x [expr {$switch_x + 4*$switch_pitch}]
strap [expr {$x + 0.625}] $band_right $low_strap

# ============================================================================
# Segment ends
# ============================================================================

# S leaves column 1 in metal3 for the MN2 sources.
set x [bottom_stub 1 D]
via2 $x $tracks(D) 2
wire metal3 $x $tracks(D) $x $s_strap 0.5
via2 $x $s_strap 2

# Each node track meets its segment ends and drops to its switch node.
set drops(T4) [expr {$switch_x - 0.3}]
foreach node {T3 T2 T1 T0} index {0 1 2 3} {
    set drops($node) [expr {$switch_x + $index*$switch_pitch + 6.55}]
}

# Node, columns whose lower head ends on it
foreach {node columns} {
    T4 {2 14}
    T3 {4 13}
    T2 {7 11}
    T1 {}
    T0 {}
} {
    set ends [list $drops($node)]
    foreach column $columns {
        lappend ends [bottom_stub $column $node]
    }
    if {$node eq "T1"} {
        lappend ends $t1_x
    }
    if {$node eq "T0"} {
        lappend ends $t0_x
    }
    track $node [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    if {$node eq "T4"} {
        set drop_y $high_strap
    } else {
        set drop_y [expr {($low_strap + $high_strap)/2}]
    }
    via2 $drops($node) $tracks($node) 2
    wire metal3 $drops($node) $tracks($node) $drops($node) $drop_y 0.5
    via2 $drops($node) $drop_y 2
}

# ============================================================================
# Returns to VSS
# ============================================================================

# The foot of R00 at (7,2) is the return head. A metal2 rise over column 7
# takes it down to one trunk along the foot of the array, which runs left
# to the VSS rail and right to the riser from S0. MN1 joins the trunk by a
# metal3 riser from its source strip.
set trunk_low   [expr {$array_y - 0.95}]
set trunk_high  [expr {$array_y + 0.7}]
set trunk_right [expr {$band_right + 0.4}]
set trunk_join  [expr {$array_y - 0.2}]
set pin_low     [expr {$band_top + 0.8}]
rect metal2 0.3 $trunk_low $trunk_right $trunk_high
rect metal2 0.3 $pin_low 2.3 $trunk_high

set rise_left  [expr {$left_x + 0.3}]
set rise_right [expr {$left_x + 2.3}]
rect metal2 $rise_left $trunk_high $rise_right [expr {[lindex [top_pad 2] 1] - 0.2}]
via1 [expr {($rise_left + $rise_right)/2}] [top_middle 2] 0.44 4

set x [expr {[mn_left 5] + 2.435}]
via2 $x $vss_strap 2
wire metal3 $x $vss_strap $x $trunk_join 0.5
via2 $x $trunk_join 2

via2 $band_right $low_strap 2
wire metal3 $band_right $low_strap $band_right $trunk_join 0.5
via2 $band_right $trunk_join 2

# ============================================================================
# Tap ring straps
# ============================================================================

# Band ring, walls and lid. The switch walls stay in local interconnect,
# because the trim gate straps run beside them, and the top side is broken
# at the gate vias of NG and NC.
set trim_straps {}
for {set index 0} {$index < 5} {incr index} {
    lappend trim_straps [expr {$switch_x + $index*$switch_pitch - 0.45}] 0.15
}
set band_left [expr {$mn_x - 0.425}]
strap_line $band_left $band_low $band_right $band_low $trim_straps
strap_line $band_left $band_top $band_right $band_top \
    [list [expr {[mn_left 9] + 2.0}] 0.22 [expr {$mnc_x + 0.8}] 0.22]
strap_line $band_left $band_low $band_left $band_top
strap_line $band_right $band_low $band_right $band_top
foreach x [list [expr {[mn_left 10] + 2.58 + 0.425}] [expr {$rn_x + 3*$rn_pitch + 0.69 + 0.565}]] {
    strap_line $x $band_low $x $band_top
}
set wall_x [expr {$mnc_x + 13.19 + 0.425}]
strap_line $wall_x [expr {$band_y + 11.1}] $wall_x $band_top
strap_line $wall_x [expr {$band_y + 11.225}] $band_right [expr {$band_y + 11.225}]

# Array ring, broken where the column stubs leave it. Both rings reach VSS
# only through the link below, so no current flows in their local
# interconnect.
set ring_left   [expr {$array_x - 0.565}]
set ring_right  [expr {$array_x + $array_w + 0.565}]
set ring_bottom [expr {$array_y - 0.565}]
set ring_top    [expr {$array_y + $array_h + 0.565}]
set over  {}
set under {}
foreach column {1 2 3 4 5 6 9 10 11 12 13 14} {
    lappend over [column_centre $column] 0.25
}
foreach column {1 2 3 4 5 6 7 9 10 11 12 13 14} {
    lappend under [column_centre $column] 0.25
}
strap_line $ring_left $ring_top $ring_right $ring_top $over
strap_line $ring_left $ring_bottom $ring_right $ring_bottom $under
strap_line $ring_left $ring_bottom $ring_left $ring_top
strap_line $ring_right $ring_bottom $ring_right $ring_top

# Link between the rings, tied to the trunk beside the rail
rect metal1 0.3 [expr {$band_top - 1.0}] 0.72 [expr {$array_y + 0.3}]
mcon $band_left [expr {$band_top - 0.8}]
mcon $ring_left [expr {$array_y - 0.2}]
foreach y [list [expr {$pin_low + 0.5}] [expr {$pin_low + 2.5}] [expr {$pin_low + 4.5}]] {
    via1 0.51 $y
}

# ============================================================================
# VSS rail
# ============================================================================

# The core returns 20 uA through the trunk into the rail. Tapped at either
# end, the rail adds at most 31 um of met3 2.5 um wide (0.047 Ohm/sq, 12 sq,
# 0.58 Ohm), 12 uV common to MN1 and the foot of RS, 0.015% of the 80 mV
# VDS of MN2.
rect metal3 $edge_left $edge_bottom $rail_right $edge_top
rect via2 0.4 [expr {$pin_low + 0.1}] 2.2 [expr {$trunk_high - 0.1}]

# ============================================================================
# Pins and probe labels
# ============================================================================

# NG, NC and PC rise in metal3 to the top edge. NC and PC carry the branch
# currents, so they take two by two cuts.
set ng_riser 33.0
set pc_riser 45.0
via2 $ng_riser $gate_mid
wire metal3 $ng_riser $gate_mid $ng_riser [expr {$edge_top - 0.25}] 0.5
via2 $nc_x $gate_mid 2
wire metal3 $nc_x $gate_mid $nc_x [expr {$edge_top - 0.4}] 0.8
via2 $pc_riser $pc_strap 2
wire metal3 $pc_riser $pc_strap $pc_riser [expr {$edge_top - 0.4}] 0.8

# Each trim gate strap ends on a via to its pin at the foot
foreach index {0 1 2 3 4} {
    set x [expr {$switch_x + $index*$switch_pitch - 0.45}]
    rect via1   [expr {$x - 0.13}] 0.22 [expr {$x + 0.13}] 0.48
    rect metal1 [expr {$x - 0.215}] 0.165 [expr {$x + 0.215}] 0.535
    rect metal2 [expr {$x - 0.215}] $edge_bottom [expr {$x + 0.215}] 0.6
}

pin VSS 1 metal3 $edge_left $edge_bottom $rail_right $edge_top
pin NG  2 metal3 [expr {$ng_riser - 0.25}] [expr {$edge_top - 1.0}] [expr {$ng_riser + 0.25}] $edge_top
pin NC  3 metal3 [expr {$nc_x - 0.4}] [expr {$edge_top - 1.0}] [expr {$nc_x + 0.4}] $edge_top
pin PC  4 metal3 [expr {$pc_riser - 0.4}] [expr {$edge_top - 1.0}] [expr {$pc_riser + 0.4}] $edge_top
foreach name {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} index {9 8 7 6 5} column {0 1 2 3 4} {
    set x [expr {$switch_x + $column*$switch_pitch - 0.45}]
    pin $name $index metal2 [expr {$x - 0.215}] $edge_bottom [expr {$x + 0.215}] 0.6
}
pin X 0 metal2 [expr {[mn_left 2] + 1.0}] [expr {$x_strap - 0.25}] [expr {[mn_left 2] + 2.0}] [expr {$x_strap + 0.25}]
pin S 0 metal2 [expr {[mn_left 2] + 1.0}] [expr {$s_strap - 0.25}] [expr {[mn_left 2] + 2.0}] [expr {$s_strap + 0.25}]

# ============================================================================
# Output
# ============================================================================

select top cell
gds write shim_core
quit -noprompt
