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

proc via1 {x y {pad 0.44}} {
    set half [expr {$pad/2}]
    rect via1   [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.22}]  [expr {$x + $half}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}]  [expr {$y - 0.22}]  [expr {$x + 0.22}]  [expr {$y + 0.22}]
}

# Finger strips of one device, strapped alternately to two metal2 straps
proc strap_strips {first pitch last even_y odd_y} {
    for {set strip 0} {$strip <= $last} {incr strip} {
        set x [expr {$first + $pitch*$strip}]
        via1 $x [expr {$strip % 2 == 0 ? $even_y : $odd_y}] 0.40
    }
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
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
set track_w   0.6
set stub_w    0.5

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

# Sixteen columns of four units. Columns 0 and 15 are dummies. Each active
# column holds one segment, its units in series through jumpers, and the
# columns of a segment sit symmetrically about the array centre. Column 8
# is shared by the last unit of R0, R1 and the single unit of T0 to VSS.
set segments {- R0 R4 R0 R3 R4 R0 R2 M R0 R4 R3 R0 R4 R0 -}

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set segment [lindex $segments $column]
        if {$segment eq "-"} {
            set name RD_${column}_$row
        } else {
            set name RS_${column}_$row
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

# Jumpers join the facing heads of two rows across the full unit width.
proc jumper {column row} {
    set x [column_x $column]
    rect metal1 [expr {$x + 0.02}] [lindex [top_pad [expr {$row + 1}]] 0] \
                [expr {$x + 5.71}] [lindex [bottom_pad $row] 1]
}

for {set column 1} {$column < $columns - 1} {incr column} {
    foreach row {0 1 2} {
        if {[lindex $segments $column] eq "M" && $row == 0} {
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
    via1 $x $tracks($track)
    return $x
}

proc bottom_stub {column track} {
    global tracks stub_w
    set x [column_centre $column]
    wire metal1 $x [expr {[lindex [bottom_pad 3] 0] + 1.0}] $x $tracks($track) $stub_w
    via1 $x $tracks($track)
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
# Shared column
# ============================================================================

# Column 8 from the top: last unit of R0, the two units of R1, and the unit
# from T0 to VSS. T1 and T0 sit on inner heads, so they leave the array in
# metal3, and so does the lower head of the R0 unit.
set shared      8
set shared_x    [column_x $shared]
set t1_x        [expr {$shared_x + 1.25}]
set inner_x     [expr {$shared_x + 4.05}]
set pad_middle  [expr {([lindex [top_pad 1] 0] + [lindex [top_pad 1] 1])/2}]
set r0_middle   [expr {([lindex [bottom_pad 0] 0] + [lindex [bottom_pad 0] 1])/2}]
set t0_middle   [expr {([lindex [top_pad 3] 0] + [lindex [top_pad 3] 1])/2}]

track A [top_stub 6 A] [top_stub $shared A -2.365]
stack $inner_x $r0_middle
wire metal3 $inner_x $r0_middle $inner_x $tracks(A) 0.5
via2 $inner_x $tracks(A)
track A $inner_x [top_stub 9 A]

track B [top_stub 7 B] $t1_x
stack $t1_x $pad_middle
wire metal3 $t1_x $tracks(B) $t1_x $tracks(T1) 0.5
via2 $t1_x $tracks(B)
via2 $t1_x $tracks(T1)

stack $inner_x $t0_middle
wire metal3 $inner_x $t0_middle $inner_x $tracks(T0) 0.5
via2 $inner_x $tracks(T0)

set x [column_centre $shared]
wire metal1 $x [expr {[lindex [bottom_pad 3] 0] + 1.0}] $x [expr {$array_y - 0.565}] $stub_w
mcon $x [expr {$array_y - 0.565}]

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
    via1 [expr {[mn_left $index] + 1.29}] $vss_strap
}

# Drains to X on the left strips, sources to S on the right strips
foreach index {1 2 3 4 6 7 8 9} {
    via1 [expr {[mn_left $index] + 0.145}] $x_strap 0.40
    via1 [expr {[mn_left $index] + 2.435}] $s_strap 0.40
}
via1 [expr {[mn_left 5] + 2.435}] $vss_strap 0.40

wire metal2 [mn_left 1] $s_strap [expr {[mn_left 9] + 2.58}] $s_strap 0.5
wire metal2 [expr {[mn_left 0] + 1.29}] $vss_strap [expr {[mn_left 10] + 1.29}] $vss_strap 0.5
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
    strap_strips [expr {$x + 0.145}] 0.48 12 $high_strap $low_strap
}

# Each switch has its upper node on the even strips and its lower node on
# the odd ones, and the gap between two switches carries their shared node.
wire metal2 [expr {$switch_x - 0.3}] $high_strap [expr {$switch_x + 5.905}] $high_strap 0.5
for {set index 0} {$index < 4} {incr index} {
    set x   [expr {$switch_x + $index*$switch_pitch}]
    set gap [expr {$x + 6.55}]
    wire metal2 [expr {$x + 0.625}] $low_strap $gap $low_strap 0.5
    wire metal2 $gap $low_strap $gap $high_strap 0.44
    wire metal2 $gap $high_strap [expr {$x + $switch_pitch + 5.905}] $high_strap 0.5
}
set x [expr {$switch_x + 4*$switch_pitch}]
wire metal2 [expr {$x + 0.625}] $low_strap $band_right $low_strap 0.5
via1 $band_right $low_strap
mcon $band_right $low_strap

# ============================================================================
# Segment ends
# ============================================================================

# S leaves column 1 in metal3 for the MN2 sources.
set x [bottom_stub 1 D]
via2 $x $tracks(D)
wire metal3 $x $tracks(D) $x $s_strap 0.5
via2 $x $s_strap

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
        lappend ends $inner_x
    }
    track $node [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    if {$node eq "T4"} {
        set drop_y $high_strap
    } else {
        set drop_y [expr {($low_strap + $high_strap)/2}]
    }
    via2 $drops($node) $tracks($node)
    wire metal3 $drops($node) $tracks($node) $drops($node) $drop_y 0.5
    via2 $drops($node) $drop_y
}

# ============================================================================
# VSS between the two rings
# ============================================================================

rect metal1 0.3 [expr {$band_top - 1.0}] 0.72 [expr {$array_y + 0.3}]
mcon [expr {$mn_x - 0.425}] [expr {$band_top - 0.8}]
mcon [expr {$array_x - 0.565}] [expr {$array_y - 0.2}]

# ============================================================================
# Pins and probe labels
# ============================================================================

pin VSS 1 metal1 0.3 [expr {$band_top + 1.0}] 0.72 [expr {$band_top + 2.0}]
pin NG  2 metal2 [expr {$ng_x - 0.2}] [expr {$gate_mid - 0.2}] [expr {$ng_x + 0.2}] [expr {$gate_mid + 0.2}]
pin NC  3 metal2 [expr {$nc_x - 0.2}] [expr {$gate_mid - 0.2}] [expr {$nc_x + 0.2}] [expr {$gate_mid + 0.2}]
pin PC  4 metal2 [expr {$mnc_x + 6.0}] [expr {$pc_strap - 0.25}] [expr {$mnc_x + 7.0}] [expr {$pc_strap + 0.25}]
foreach name {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} index {9 8 7 6 5} column {0 1 2 3 4} {
    set x [expr {$switch_x + $column*$switch_pitch}]
    pin $name $index metal1 [expr {$x - 0.60}] $block_low [expr {$x - 0.30}] [expr {$block_low + 0.5}]
}
pin X 0 metal2 [expr {[mn_left 2] + 1.0}] [expr {$x_strap - 0.25}] [expr {[mn_left 2] + 2.0}] [expr {$x_strap + 0.25}]
pin S 0 metal2 [expr {[mn_left 2] + 1.0}] [expr {$s_strap - 0.25}] [expr {[mn_left 2] + 2.0}] [expr {$s_strap + 0.25}]

# ============================================================================
# Output
# ============================================================================

select top cell
gds write shim_core
quit -noprompt
