# ----------------------------------------------------------------------------
# shim_cascode.tcl    Layout of the wide-swing cascode mirror
# ----------------------------------------------------------------------------

drc off
units microns
load shim_cascode

# ============================================================================
# Drawing helpers
# ============================================================================

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# Device centred on (x, y), whatever the generator draws around it
proc place {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    findbox
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y - ($y1 - $y0) / 2.0}]
    select clear
}

# Strap from a source or drain strip at x up to a metal2 bus
proc strap {x y0 y1} {
    rect metal1 [expr {$x - 0.2}] [expr {$y0 + 0.1}] [expr {$x + 0.2}] [expr {$y1 - 0.1}]
    rect via1 [expr {$x - 0.15}] [expr {$y0 + 0.15}] [expr {$x + 0.15}] [expr {$y1 - 0.15}]
}

proc via2 {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
}

proc bus {layer x0 x1 span} {
    rect $layer $x0 [lindex $span 0] $x1 [lindex $span 1]
}

# Tap ring of outer box x0 y0 x1 y1, strapped in local interconnect and metal1
proc tap_ring {diffusion contact x0 y0 x1 y1} {
    set width 0.5
    foreach side [list \
            [list $x0 $y0 [expr {$x0 + $width}] $y1] \
            [list [expr {$x1 - $width}] $y0 $x1 $y1] \
            [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
            [list $x0 [expr {$y1 - $width}] $x1 $y1]] {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect metal1 $a $b $c $d
        if {$c - $a < $d - $b} {
            set middle [expr {($a + $c) / 2.0}]
            rect locali [expr {$middle - 0.165}] [expr {$b + 0.085}] [expr {$middle + 0.165}] [expr {$d - 0.085}]
            rect $contact [expr {$middle - 0.085}] [expr {$b + 0.165}] [expr {$middle + 0.085}] [expr {$d - 0.165}]
            rect mcon [expr {$middle - 0.085}] [expr {$b + 0.165}] [expr {$middle + 0.085}] [expr {$d - 0.165}]
        } else {
            set middle [expr {($b + $d) / 2.0}]
            rect locali [expr {$a + 0.085}] [expr {$middle - 0.165}] [expr {$c - 0.085}] [expr {$middle + 0.165}]
            rect $contact [expr {$a + 0.165}] [expr {$middle - 0.085}] [expr {$c - 0.165}] [expr {$middle + 0.085}]
            rect mcon [expr {$a + 0.165}] [expr {$middle - 0.085}] [expr {$c - 0.165}] [expr {$middle + 0.085}]
        }
    }
}

proc pin {name layer x0 y0 x1 y1 index} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# ============================================================================
# Floor plan
# ============================================================================

# Mirror fingers of 18 x 6, two to a unit around a shared drain
set mirror_w      18
set mirror_l      6
set pitch         [expr {$mirror_l + 0.29}]
set unit_half     [expr {$pitch + 0.145}]
set dummy_half    [expr {$pitch / 2.0 + 0.145}]
set gap           0.27
set unit_step     [expr {2 * $unit_half + $gap}]
set dummy_step    [expr {$dummy_half + $gap + $unit_half}]

# Cascodes of 12 x 0.5 in ten fingers
set cascode_pitch 0.79
set cascode_bar   6.32
set cascode_ring  4.52

# Rows and gate channel
set row_low       11.6
set row_high      32.6
set channel       [expr {($row_low + $row_high) / 2.0}]
set pad_edge      [expr {$mirror_w / 2.0 + 0.205}]

set ring_left     1.1
set left_dummy    [expr {$ring_left + 0.9 + $dummy_half}]
set first_unit    [expr {$left_dummy + $dummy_step}]
set last_unit     [expr {$first_unit + 9 * $unit_step}]
set right_dummy   [expr {$last_unit + $dummy_step}]

# Right-hand column, left to right
set spine_b       {140.6 141.6}
set spine_a       {142.4 143.4}
set pg_exit       {144.6 146.4}
set strip_x       {148.0 150.0 152.0}
set ring_right    153.7
set well_right    153.9
set pc_spine      {154.1 155.1}
set cascode_x     160.185
set pg_drop       {162.7 163.7}

# RC strips hang from the channel, with their upper contacts on PG
set strip_y       [expr {$channel - 4.6775}]

set block_w       165.9
set block_h       44.1

# The substrate ring's implant sets the outline, 0.125 um beyond the ring
set edge_left     -0.125
set edge_bottom   -0.125
set edge_right    [expr {$block_w + 0.125}]
set edge_top      [expr {$block_h + 0.125}]

# Rails in metal3 along the top and bottom edges, risers at both row ends
set vdd_rail_low  38.3
set vss_rail_high 2.6
set riser_left    {-0.125 3.0}
set riser_right   {150.7 153.7}

# Bus spans, measured from a row centre towards the gate channel
set span_a        {2.0 4.8}
set span_b        {-3.3 -0.5}
set span_vdd      {-8.5 -5.7}

proc span {row toward offsets} {
    lassign $offsets near far
    if {$toward > 0} {
        return [list [expr {$row + $near}] [expr {$row + $far}]]
    }
    return [list [expr {$row - $far}] [expr {$row - $near}]]
}

# ============================================================================
# Mirror array MPA and MPB
# ============================================================================

# Two rows of ten units, A B A B ... under B A B A ..., so both devices share
# one centroid. Each row ends in a dummy finger tied wholly to VDD.
proc mirror_unit {name x row bus_drain bus_vdd} {
    global mirror_w mirror_l pitch
    place $name $x $row sky130_fd_pr__pfet_01v8 \
        w $mirror_w l $mirror_l nf 2 guard 0
    strap [expr {$x - $pitch}] {*}$bus_vdd
    strap [expr {$x + $pitch}] {*}$bus_vdd
    strap $x {*}$bus_drain
}

proc mirror_dummy {name x row bus_vdd} {
    global mirror_w mirror_l pitch
    place $name $x $row sky130_fd_pr__pfet_01v8 \
        w $mirror_w l $mirror_l nf 1 guard 0
    set half [expr {$pitch / 2.0 + 0.115}]
    set top [expr {$mirror_w / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$row + $top - 0.4}] [expr {$x + $half}] [expr {$row + $top + 0.435}]
    rect metal1 [expr {$x - $half}] [expr {$row - $top - 0.435}] [expr {$x + $half}] [expr {$row - $top + 0.4}]
    strap [expr {$x - $pitch / 2.0}] {*}$bus_vdd
    strap [expr {$x + $pitch / 2.0}] {*}$bus_vdd
}

foreach row [list $row_low $row_high] toward {1 -1} first {A B} second {B A} tag {L H} {
    set bus_a   [span $row $toward $span_a]
    set bus_b   [span $row $toward $span_b]
    set bus_vdd [span $row $toward $span_vdd]
    set drains  [dict create A $bus_a B $bus_b]

    mirror_dummy MPD${tag}1 $left_dummy $row $bus_vdd
    mirror_dummy MPD${tag}2 $right_dummy $row $bus_vdd
    for {set unit 0} {$unit < 10} {incr unit} {
        set side [expr {$unit % 2 ? $second : $first}]
        set x [expr {$first_unit + $unit * $unit_step}]
        mirror_unit MP${side}${tag}$unit $x $row [dict get $drains $side] $bus_vdd
    }

    bus metal2 $ring_left $ring_right $bus_vdd
}

# Drain buses
set bus_a_low   [span $row_low 1 $span_a]
set bus_a_high  [span $row_high -1 $span_a]
set bus_b_low   [span $row_low 1 $span_b]
set bus_b_high  [span $row_high -1 $span_b]

bus metal2 2.0 [expr {$cascode_x + 4.2}] $bus_a_low
bus metal2 2.0 [lindex $spine_a 1] $bus_a_high
bus metal2 2.0 [lindex $spine_b 1] $bus_b_low
bus metal2 2.0 [expr {$cascode_x + 4.2}] $bus_b_high

# Spines join the drains of both rows
rect metal3 [lindex $spine_a 0] [lindex $bus_a_low 0] [lindex $spine_a 1] [lindex $bus_a_high 1]
via2 [lindex $spine_a 0] [lindex $bus_a_low 0] [lindex $spine_a 1] [lindex $bus_a_low 1]
via2 [lindex $spine_a 0] [lindex $bus_a_high 0] [lindex $spine_a 1] [lindex $bus_a_high 1]
rect metal3 [lindex $spine_b 0] [lindex $bus_b_low 0] [lindex $spine_b 1] [lindex $bus_b_high 1]
via2 [lindex $spine_b 0] [lindex $bus_b_low 0] [lindex $spine_b 1] [lindex $bus_b_low 1]
via2 [lindex $spine_b 0] [lindex $bus_b_high 0] [lindex $spine_b 1] [lindex $bus_b_high 1]

# ============================================================================
# Gate channel PG
# ============================================================================

# One metal1 plate joins every gate contact of both rows, because PG carries
# about 100 pF of gate. Past the last unit it narrows to clear the dummy gates.
set channel_low  [expr {$row_low + $pad_edge}]
set channel_high [expr {$row_high - $pad_edge}]
rect metal1 [expr {$first_unit - $pitch + 0.165}] $channel_low \
    [expr {$last_unit + $pitch - 0.165}] $channel_high
rect metal1 [expr {$last_unit + $pitch - 1.0}] [expr {$channel - 0.9}] \
    [expr {[lindex $strip_x 0] + 0.295}] [expr {$channel + 0.9}]

# ============================================================================
# Bias resistor RC
# ============================================================================

foreach name {RC1 RC2 RC3} x $strip_x {
    place $name $x $strip_y sky130_fd_pr__res_high_po_0p69 l 7.36 guard 0
}
set pad_top    [expr {$strip_y + 4.6775}]
set pad_bottom [expr {$strip_y - 4.6775}]

# R1 below, R2 above
rect metal1 [expr {[lindex $strip_x 0] - 0.295}] [expr {$pad_bottom - 0.7}] \
    [expr {[lindex $strip_x 1] + 0.295}] [expr {$pad_bottom + 0.7}]
rect metal1 [expr {[lindex $strip_x 1] - 0.295}] [expr {$pad_top - 0.7}] \
    [expr {[lindex $strip_x 2] + 0.295}] [expr {$pad_top + 0.7}]

# ============================================================================
# Cascodes MPCA and MPCB
# ============================================================================

# Each cascode sits in its own well, tied to its source through the
# generator's guard ring.
proc cascode {name row bus_source bus_drain gate_side} {
    global cascode_x cascode_pitch cascode_bar cascode_ring pc_spine
    lassign $pc_spine spine_left spine_right
    place $name $cascode_x $row sky130_fd_pr__pfet_01v8 \
        w 12 l 0.5 nf 10 guard 1
    for {set strip 0} {$strip <= 10} {incr strip} {
        set x [expr {$cascode_x + ($strip - 5) * $cascode_pitch}]
        if {$strip % 2} {
            strap $x {*}$bus_drain
        } else {
            strap $x {*}$bus_source
        }
    }
    bus metal2 [expr {$cascode_x - 4.2}] [expr {$cascode_x + 4.2}] $bus_drain

    # Guard ring to source
    set ring [expr {$cascode_x - $cascode_ring}]
    lassign $bus_source y0 y1
    rect locali [expr {$ring - 0.165}] [expr {$y0 + 0.1}] [expr {$ring + 0.165}] [expr {$y1 - 0.1}]
    rect mcon [expr {$ring - 0.085}] [expr {$y0 + 0.2}] [expr {$ring + 0.085}] [expr {$y1 - 0.2}]
    rect metal1 [expr {$ring - 0.2}] [expr {$y0 + 0.1}] [expr {$cascode_x - 3.75}] [expr {$y1 - 0.1}]

    # Gate bar to the PC spine on the left
    set bar [expr {$row + $gate_side * $cascode_bar}]
    rect metal1 $spine_left [expr {$bar - 0.115}] [expr {$cascode_x + 3.785}] [expr {$bar + 0.115}]
    rect metal1 $spine_left [expr {$bar - 0.37}] $spine_right [expr {$bar + 0.37}]
    rect via1 [expr {$spine_left + 0.1}] [expr {$bar - 0.27}] [expr {$spine_right - 0.1}] [expr {$bar + 0.27}]
    via2 $spine_left [expr {$bar - 0.37}] $spine_right [expr {$bar + 0.37}]
}

# Each drain bus takes the slot that the other row's drain leaves free
cascode MPCA $row_low $bus_a_low $bus_b_low 1
cascode MPCB $row_high $bus_b_high $bus_a_high -1

# ============================================================================
# PG and PC to the cascodes
# ============================================================================

# PG leaves the channel in metal2 and drops onto the MPCA drain bus
set pg_bus [list [expr {$channel - 0.7}] [expr {$channel + 0.7}]]
lassign $pg_exit exit_left exit_right
lassign $pg_drop drop_left drop_right
rect metal1 $exit_left [expr {$channel - 0.8}] $exit_right [expr {$channel + 0.8}]
rect via1 [expr {$exit_left + 0.1}] [expr {$channel - 0.6}] [expr {$exit_right - 0.1}] [expr {$channel + 0.6}]
bus metal2 $exit_left $drop_right $pg_bus
rect metal3 $drop_left [lindex $bus_b_low 0] $drop_right [lindex $pg_bus 1]
via2 $drop_left [lindex $pg_bus 0] $drop_right [lindex $pg_bus 1]
via2 $drop_left [lindex $bus_b_low 0] $drop_right [lindex $bus_b_low 1]

# PC leaves the last strip in metal2 and climbs the spine to both gate bars
set pc_x [lindex $strip_x 2]
set pc_bus [list [expr {$pad_bottom - 0.95}] [expr {[lindex $bus_a_low 0] - 0.3}]]
rect via1 [expr {$pc_x - 0.2}] [expr {[lindex $pc_bus 0] + 0.1}] \
    [expr {$pc_x + 0.2}] [expr {[lindex $pc_bus 1] - 0.1}]
lassign $pc_spine spine_left spine_right
bus metal2 [expr {$pc_x - 0.3}] $spine_right $pc_bus
via2 $spine_left [lindex $pc_bus 0] $spine_right [lindex $pc_bus 1]
rect metal3 $spine_left [lindex $pc_bus 0] $spine_right [expr {$row_high - $cascode_bar + 0.37}]

# ============================================================================
# Well and substrate taps
# ============================================================================

rect nwell [expr {$ring_left - 0.2}] [expr {$ring_left - 0.2}] $well_right [expr {$block_h - 0.9}]
tap_ring nsd nsc $ring_left $ring_left $ring_right [expr {$block_h - $ring_left}]
tap_ring psd psc 0 0 $block_w $block_h

# The rows are too tall for the ring alone to hold every drain within 15 um
# of a well tap (LU.3), so one more tap runs down the gate channel under the
# PG plate. It is strapped only in local interconnect, into the ring.
set tap_end [expr {$right_dummy + $dummy_half}]
rect nsd $ring_left [expr {$channel - 0.25}] $tap_end [expr {$channel + 0.25}]
rect locali [expr {$ring_left + 0.1}] [expr {$channel - 0.165}] [expr {$tap_end - 0.085}] [expr {$channel + 0.165}]
rect nsc [expr {$ring_left + 0.5}] [expr {$channel - 0.085}] [expr {$tap_end - 0.165}] [expr {$channel + 0.085}]

# The well ring meets the lower VDD bus at one point only, so no supply
# current runs in the ring or its local interconnect
lassign [span $row_low 1 $span_vdd] y0 y1
rect via1 [expr {$ring_left + 0.05}] [expr {$y0 + 0.1}] [expr {$ring_left + 0.45}] [expr {$y1 - 0.1}]

# ============================================================================
# Supply rails
# ============================================================================

# The VDD rail feeds the mirror sources and nothing else, so the level above
# must take no other block's supply through it. It lies over the upper source
# bus and reaches the lower one through a riser at each end of the rows.
# The mirror draws 20 uA. The rail (met3, 0.047 Ohm/sq, 28 sq, 1.3 Ohm end
# to end), each riser (14 sq, 0.64 Ohm) and the lower bus (met2, 0.125
# Ohm/sq, 55 sq, 6.8 Ohm fed at both ends) keep every source within about
# 40 uV of the rail, wherever the rail is tapped. That is 0.02% of the 0.2 V
# mirror VDS at sf_cold. MPA and MPB alternate along each bus, so their
# sources differ by far less.
set high_vdd [span $row_high -1 $span_vdd]
set low_vdd  [span $row_low 1 $span_vdd]
rect metal3 $edge_left $vdd_rail_low $edge_right $edge_top
via2 [expr {$ring_left + 0.9}] [lindex $high_vdd 0] [expr {$ring_right - 0.9}] [lindex $high_vdd 1]

bus metal2 $edge_left $ring_left $low_vdd
foreach riser [list $riser_left $riser_right] {
    lassign $riser x0 x1
    rect metal3 $x0 [lindex $low_vdd 0] $x1 $vdd_rail_low
    via2 $x0 [lindex $low_vdd 0] $x1 [lindex $low_vdd 1]
}

# VSS carries only the substrate ring, which the rail straps along its foot
rect metal3 $edge_left $edge_bottom $edge_right $vss_rail_high
rect metal2 $edge_left $edge_bottom $edge_right $vss_rail_high
rect via1 0.6 0.12 [expr {$block_w - 0.6}] 0.38
via2 0.6 1.0 [expr {$block_w - 0.6}] [expr {$vss_rail_high - 0.2}]

# ============================================================================
# Ports and probed nets
# ============================================================================

# PG, PC and NC leave at the right edge, PD at the left
bus metal2 [lindex $pg_exit 0] $edge_right $pg_bus
bus metal2 [expr {$cascode_x + 4.2}] $edge_right $bus_a_high
set pc_exit [list [expr {$channel + 1.3}] [expr {$channel + 2.3}]]
rect metal3 [lindex $pc_spine 0] [lindex $pc_exit 0] $edge_right [lindex $pc_exit 1]
bus metal2 $edge_left 2.0 $bus_a_low

set pin_left  [expr {$edge_left + 1.0}]
set pin_right [expr {$edge_right - 1.0}]
pin VDD metal3 $edge_left $vdd_rail_low $edge_right $edge_top 1
pin VSS metal3 $edge_left $edge_bottom $edge_right $vss_rail_high 2
pin PG  metal2 $pin_right [lindex $pg_bus 0] $edge_right [lindex $pg_bus 1] 3
pin PC  metal3 $pin_right [lindex $pc_exit 0] $edge_right [lindex $pc_exit 1] 4
pin NC  metal2 $pin_right [lindex $bus_a_high 0] $edge_right [lindex $bus_a_high 1] 5
pin PD  metal2 $edge_left [lindex $bus_a_low 0] $pin_left [lindex $bus_a_low 1] 6

box 100.0 [lindex $bus_b_high 0] 101.0 [lindex $bus_b_high 1]
label B c metal2

select top cell
gds write shim_cascode
quit -noprompt
