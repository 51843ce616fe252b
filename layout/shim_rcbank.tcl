# ----------------------------------------------------------------------------
# shim_rcbank.tcl    Layout of the regulated-cascode bank
# ----------------------------------------------------------------------------

drc off
units microns
load shim_rcbank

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

# Single-finger amplifier device by the centre of its channel in x and the
# bottom of its diffusion in y. The generator puts the well of a pfet 0.5 um
# and the gate of an nfet 0.13 um below the diffusion.
proc device {name type w l x y args} {
    global placed
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf 1 guard 0 {*}$args
    select cell $name
    findbox
    lassign [box values] x0 y0 x1 y1
    set below [expr {$type eq "pfet" ? 0.5 : 0.13}]
    move to [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y - $below}]
    select clear
    set placed($name) [list $type $w $l $x $y]
}

proc pmos {name w l x y} {
    device $name pfet $w $l $x $y topc 0 botc 1
}

proc nmos {name w l x y} {
    device $name nfet $w $l $x $y topc 1 botc 0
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

# One-cut vias with pads on both metals
proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc bus {layer x0 x1 span} {
    rect $layer $x0 [lindex $span 0] $x1 [lindex $span 1]
}

# One side of a tap ring, strapped in local interconnect and metal1
proc tap_side {diffusion contact a b c d} {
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

proc tap_ring {diffusion contact x0 y0 x1 y1} {
    set width 0.5
    tap_side $diffusion $contact $x0 $y0 [expr {$x0 + $width}] $y1
    tap_side $diffusion $contact [expr {$x1 - $width}] $y0 $x1 $y1
    tap_side $diffusion $contact $x0 $y0 $x1 [expr {$y0 + $width}]
    tap_side $diffusion $contact $x0 [expr {$y1 - $width}] $x1 $y1
}

proc pin {name layer x0 y0 x1 y1 index} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ============================================================================
# Amplifier helpers
# ============================================================================

# A source or drain leaves its contact strip by a leg that clears the gate
# pad by 0.15 um, and a gate by a stub on one half of its pad.
proc leg_x {name side} {
    global placed
    lassign $placed($name) type w l x y
    set sign [expr {$side eq "right" ? 1 : -1}]
    return [expr {$x + $sign * ($l / 2.0 + 0.315)}]
}

proc strip_x {name side} {
    global placed
    lassign $placed($name) type w l x y
    set sign [expr {$side eq "right" ? 1 : -1}]
    return [expr {$x + $sign * ($l / 2.0 + 0.145)}]
}

proc leg {name side y_to} {
    global placed
    lassign $placed($name) type w l x y
    set centre [leg_x $name $side]
    rect metal1 [expr {$centre - 0.185}] [expr {min($y, $y_to)}] \
                [expr {$centre + 0.185}] [expr {max($y + $w, $y_to)}]
}

proc gate_x {name side} {
    global placed
    lassign $placed($name) type w l x y
    return [expr {$side eq "right" ? $x + 0.115 : $x - 0.115}]
}

proc gate {name side y_to} {
    global placed
    lassign $placed($name) type w l x y
    set centre [gate_x $name $side]
    if {$type eq "nfet"} {
        rect metal1 [expr {$centre - 0.115}] [expr {$y + $w + 0.16}] [expr {$centre + 0.115}] $y_to
    } else {
        rect metal1 [expr {$centre - 0.115}] $y_to [expr {$centre + 0.115}] [expr {$y - 0.205}]
    }
}

proc track {y x0 x1} {
    rect metal2 [expr {$x0 - 0.16}] [expr {$y - 0.15}] [expr {$x1 + 0.16}] [expr {$y + 0.15}]
}

# The x of every via of one net, from a list of net and x pairs
proc via_x {vias net} {
    set xs {}
    foreach {name x} $vias {
        if {$name eq $net} {
            lappend xs $x
        }
    }
    return $xs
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
set ring_right    [expr {$right_dummy + $dummy_half + 0.9}]
set well_right    [expr {$ring_right + 0.2}]

# Spines over the right dummies join the drain buses of both rows
set spine_x2      {140.6 141.6}
set spine_x1      {142.4 143.4}

# Cascodes of 12 x 0.5 in twenty fingers, in a column right of the mirror
set cascode_x     158.0
set cascode_pitch 0.79
set cascode_bar   6.32
set cascode_ring  8.47
set cascode_end   [expr {$cascode_x + 7.9}]

# Amplifiers, each a slice about its centre line
set slice_x       {176.2 195.4}
set block_w       205.1
set block_h       44.1

# The substrate ring's implant reaches 0.13 um past its metal, so the pins
# are drawn out to that outline.
set outline       0.13

# Metal3 drops of X and G into the amplifier slices
set drop_x1       [expr {$cascode_x + 9.2}]
set drop_g1       [expr {$cascode_x + 10.2}]
set drop_g2       [expr {[lindex $slice_x 1] - 10.0}]
set drop_x2       [expr {[lindex $slice_x 1] - 9.0}]

# Bus spans, measured from a row centre towards the gate channel
set span_x1       {2.0 4.8}
set span_x2       {-3.3 -0.5}
set span_vdd      {-8.5 -5.7}

proc span {row toward offsets} {
    lassign $offsets near far
    if {$toward > 0} {
        return [list [expr {$row + $near}] [expr {$row + $far}]]
    }
    return [list [expr {$row - $far}] [expr {$row - $near}]]
}

# ============================================================================
# Supply rails
# ============================================================================

# The bank draws about 32 uA from VDD at ff_hot, 29 uA in the copies and
# 3 uA in the amplifiers. Over the mirror the rail is metal2 (0.125 Ohm/sq)
# under metal3 (0.047 Ohm/sq), 5.8 um wide, so 0.0059 Ohm/um. Fed from the
# left end, with the copies' current spread over 148 um of rows and the
# amplifiers' beyond them, the far end of the rows sits
# 0.0059 Ohm/um x (3 uA x 148 um + 29 uA x 74 um) = 15 uV below the pin.
# The lower row's four metal3 straps (2 um by 41 um, 1.0 Ohm each) and its
# metal2 bus add about 4 uV. The 19 uV is under 0.01% of the copy's VDS of
# 0.2 V or more, against 0.05%. VSS carries only the amplifiers' current.
set rail_vdd      [list [expr {$row_high + 5.7}] $block_h]
set rail_vss      {0 2.6}
set bus_vdd_high  [span $row_high -1 $span_vdd]
set strap_x       {8.0 44.0 80.0 116.0}

bus metal2 -$outline [expr {$block_w + $outline}] $rail_vdd
bus metal3 0 $ring_right $rail_vdd
bus metal2 -$outline [expr {$block_w + $outline}] $rail_vss

# Metal3 of the rail stitched to its metal2
for {set x 4.0} {$x < $ring_right - 2.0} {set x [expr {$x + 12.0}]} {
    via2 $x [expr {[lindex $rail_vdd 0] + 0.2}] [expr {$x + 1.5}] [expr {[lindex $rail_vdd 0] + 2.6}]
}

# ============================================================================
# Mirror array MPR1 and MPR2
# ============================================================================

# Two rows of ten units, 1 2 1 2 ... under 2 1 2 1 ..., so both copies share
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

foreach row [list $row_low $row_high] toward {1 -1} first {1 2} second {2 1} tag {L H} {
    set bus_x1  [span $row $toward $span_x1]
    set bus_x2  [span $row $toward $span_x2]
    set bus_vdd [span $row $toward $span_vdd]
    set drains  [dict create 1 $bus_x1 2 $bus_x2]

    mirror_dummy MPD${tag}1 $left_dummy $row $bus_vdd
    mirror_dummy MPD${tag}2 $right_dummy $row $bus_vdd
    for {set unit 0} {$unit < 10} {incr unit} {
        set side [expr {$unit % 2 ? $second : $first}]
        set x [expr {$first_unit + $unit * $unit_step}]
        mirror_unit MPR${side}${tag}$unit $x $row [dict get $drains $side] $bus_vdd
    }
}

# Lower VDD bus, fed from the top rail by metal3 straps
set bus_vdd_low [span $row_low 1 $span_vdd]
bus metal2 $ring_left $ring_right $bus_vdd_low
foreach x $strap_x {
    rect metal3 $x [lindex $bus_vdd_low 0] [expr {$x + 2.0}] [lindex $rail_vdd 1]
    via2 $x [lindex $bus_vdd_low 0] [expr {$x + 2.0}] [lindex $bus_vdd_low 1]
    via2 $x [expr {[lindex $rail_vdd 0] + 0.2}] [expr {$x + 2.0}] [expr {[lindex $rail_vdd 0] + 2.6}]
}

# Drain buses. X1 runs on to the source of MPCR1 and X2 to that of MPCR2.
set bus_x1_low  [span $row_low 1 $span_x1]
set bus_x1_high [span $row_high -1 $span_x1]
set bus_x2_low  [span $row_low 1 $span_x2]
set bus_x2_high [span $row_high -1 $span_x2]

bus metal2 2.0 [expr {$drop_x1 + 0.22}] $bus_x1_low
bus metal2 2.0 [lindex $spine_x1 1] $bus_x1_high
bus metal2 2.0 [lindex $spine_x2 1] $bus_x2_low
bus metal2 2.0 [expr {$drop_x1 + 0.22}] $bus_x2_high

rect metal3 [lindex $spine_x1 0] [lindex $bus_x1_low 0] [lindex $spine_x1 1] [lindex $bus_x1_high 1]
via2 [lindex $spine_x1 0] [lindex $bus_x1_low 0] [lindex $spine_x1 1] [lindex $bus_x1_low 1]
via2 [lindex $spine_x1 0] [lindex $bus_x1_high 0] [lindex $spine_x1 1] [lindex $bus_x1_high 1]
rect metal3 [lindex $spine_x2 0] [lindex $bus_x2_low 0] [lindex $spine_x2 1] [lindex $bus_x2_high 1]
via2 [lindex $spine_x2 0] [lindex $bus_x2_low 0] [lindex $spine_x2 1] [lindex $bus_x2_low 1]
via2 [lindex $spine_x2 0] [lindex $bus_x2_high 0] [lindex $spine_x2 1] [lindex $bus_x2_high 1]

# ============================================================================
# Gate channel PG
# ============================================================================

# One metal1 plate joins every gate contact of both rows. Past the last unit
# it narrows to clear the dummy gates, and it crosses the well ring and the
# cascode column in metal2.
set channel_low  [expr {$row_low + $pad_edge}]
set channel_high [expr {$row_high - $pad_edge}]
set pg_low       [expr {$channel - 0.9}]
set pg_high      [expr {$channel + 0.9}]
rect metal1 [expr {$first_unit - $pitch + 0.165}] $channel_low \
    [expr {$last_unit + $pitch - 0.165}] $channel_high
rect metal1 [expr {$last_unit + $pitch - 1.0}] $pg_low [expr {$ring_right - 0.9}] $pg_high

set pg_cross_left  [expr {$ring_right - 2.4}]
set pg_cross_right [expr {[lindex $slice_x 0] - 7.6}]
rect metal2 $pg_cross_left [expr {$pg_low + 0.1}] $pg_cross_right [expr {$pg_high - 0.1}]
rect via1 [expr {$pg_cross_left + 0.1}] [expr {$pg_low + 0.2}] [expr {$pg_cross_left + 1.2}] [expr {$pg_high - 0.2}]
rect metal1 [expr {$pg_cross_right - 1.4}] $pg_low [expr {[lindex $slice_x 1] + 6.5}] $pg_high
rect via1 [expr {$pg_cross_right - 1.2}] [expr {$pg_low + 0.2}] [expr {$pg_cross_right - 0.1}] [expr {$pg_high - 0.2}]

# PG leaves on metal2 at the left edge
rect metal2 -$outline [expr {$pg_low + 0.1}] 13.5 [expr {$pg_high - 0.1}]
rect via1 11.0 [expr {$pg_low + 0.2}] 13.3 [expr {$pg_high - 0.2}]

# ============================================================================
# Cascodes MPCR1 and MPCR2
# ============================================================================

# Each cascode sits in its own well, tied to its source Xk through the
# generator's guard ring. Its gate bar runs right to the metal3 drop of Gk.
proc cascode {name row bus_source bus_drain gate_side} {
    global cascode_x cascode_pitch cascode_bar cascode_ring cascode_end drop_g1
    place $name $cascode_x $row sky130_fd_pr__pfet_01v8 \
        w 12 l 0.5 nf 20 guard 1
    for {set strip 0} {$strip <= 20} {incr strip} {
        set x [expr {$cascode_x + ($strip - 10) * $cascode_pitch}]
        if {$strip % 2} {
            strap $x {*}$bus_drain
        } else {
            strap $x {*}$bus_source
        }
    }
    bus metal2 [expr {$cascode_x - 8.2}] [expr {$cascode_end + 0.2}] $bus_drain

    # Guard ring to source
    set ring [expr {$cascode_x - $cascode_ring}]
    lassign $bus_source y0 y1
    rect locali [expr {$ring - 0.165}] [expr {$y0 + 0.1}] [expr {$ring + 0.165}] [expr {$y1 - 0.1}]
    rect mcon [expr {$ring - 0.085}] [expr {$y0 + 0.2}] [expr {$ring + 0.085}] [expr {$y1 - 0.2}]
    rect metal1 [expr {$ring - 0.2}] [expr {$y0 + 0.1}] [expr {$cascode_x - 7.7}] [expr {$y1 - 0.1}]

    # Gate bar
    set bar [expr {$row + $gate_side * $cascode_bar}]
    rect metal1 [expr {$cascode_x - 7.735}] [expr {$bar - 0.115}] [expr {$drop_g1 + 0.22}] [expr {$bar + 0.115}]
    via $drop_g1 $bar
    via23 $drop_g1 $bar
    return $bar
}

set bus_irc1 $bus_x2_low
set bus_irc2 $bus_x1_high
set bar_g1 [cascode MPCR1 $row_low $bus_x1_low $bus_irc1 1]
set bar_g2 [cascode MPCR2 $row_high $bus_x2_high $bus_irc2 -1]

# X1 and X2 leave their source buses for the amplifiers
set x1_tap [expr {([lindex $bus_x1_low 0] + [lindex $bus_x1_low 1]) / 2.0}]
set x2_tap [expr {([lindex $bus_x2_high 0] + [lindex $bus_x2_high 1]) / 2.0}]
via23 $drop_x1 $x1_tap
via23 $drop_x1 $x2_tap

# IRC1 leaves at the bottom edge and IRC2 at the top, on metal3
set irc_left  [expr {$cascode_x - 0.3}]
set irc_right [expr {$cascode_x + 0.3}]
set irc1_tap [expr {([lindex $bus_irc1 0] + [lindex $bus_irc1 1]) / 2.0}]
set irc2_tap [expr {([lindex $bus_irc2 0] + [lindex $bus_irc2 1]) / 2.0}]
via2 [expr {$irc_left - 0.2}] [expr {$irc1_tap - 0.5}] [expr {$irc_right + 0.2}] [expr {$irc1_tap + 0.5}]
via2 [expr {$irc_left - 0.2}] [expr {$irc2_tap - 0.5}] [expr {$irc_right + 0.2}] [expr {$irc2_tap + 0.5}]
rect metal3 $irc_left -$outline $irc_right $irc1_tap
rect metal3 $irc_left $irc2_tap $irc_right [expr {$block_h + $outline}]

# ============================================================================
# Error amplifiers AR1 and AR2
# ============================================================================

# Both slices are drawn by one procedure, shifted by the slice pitch. The
# folding sources hang from the VDD rail in line with the upper mirror row,
# the small pfets stand above the signal tracks and the nfets on the VSS
# rail below them, each side of the slice a mirror image of the other.
set nmos_y   1.3
set pmos_y   13.3
array set track_y {
    PC   6.3
    NG   6.9
    NC   7.5
    PD   8.1
    X    8.7
    T    9.3
    M    9.9
    FB   10.5
    FA   11.1
    G    11.7
    EN   12.3
}

proc amplifier {k xc drop_x drop_g} {
    global placed track_y nmos_y pmos_y row_high bus_vdd_high mirror_w mirror_l

    # Folding sources MPFkA and MPFkB
    foreach half {A B} sign {-1 1} {
        place MPF${k}$half [expr {$xc + $sign * 3.425}] $row_high sky130_fd_pr__pfet_01v8 \
            w $mirror_w l $mirror_l nf 1 guard 0
        strap [expr {$xc + $sign * 0.28}] {*}$bus_vdd_high
    }

    # Small pfets
    pmos MPK${k}A 3   0.5 [expr {$xc - 6.175}] $pmos_y
    pmos MPH$k    1   0.5 [expr {$xc - 4.2}]   $pmos_y
    pmos MPC$k    5   5   $xc                  $pmos_y
    pmos MPK${k}B 3   0.5 [expr {$xc + 6.175}] $pmos_y

    # Nfets
    nmos MNM${k}A 1   2   [expr {$xc - 7.4}]  $nmos_y
    nmos MNK${k}A 4   0.5 [expr {$xc - 4.85}] $nmos_y
    nmos MNI${k}A 4   1   [expr {$xc - 2.8}]  $nmos_y
    nmos MNT$k    1   2   $xc                 $nmos_y
    nmos MNI${k}B 4   1   [expr {$xc + 2.8}]  $nmos_y
    nmos MNK${k}B 4   0.5 [expr {$xc + 4.85}] $nmos_y
    nmos MNM${k}B 1   2   [expr {$xc + 7.4}]  $nmos_y

    # Well tap beside MPCk, and the VDD bar over MPHk and MPCk
    set tap [expr {$xc + 4.2}]
    tap_side nsd nsc [expr {$tap - 0.25}] $pmos_y [expr {$tap + 0.25}] [expr {$pmos_y + 5}]
    set bar_low  [expr {$pmos_y + 5.15}]
    set bar_high [expr {$pmos_y + 5.55}]
    rect metal1 [expr {[strip_x MPH$k left] - 0.115}] $bar_low [expr {$tap + 0.25}] $bar_high
    rect metal1 [expr {$tap - 0.25}] [expr {$pmos_y + 4.9}] [expr {$tap + 0.25}] $bar_high
    rect metal1 [expr {[strip_x MPH$k left] - 0.115}] [expr {$pmos_y + 0.9}] \
                [expr {[strip_x MPH$k left] + 0.115}] $bar_high
    foreach side {left right} {
        set x [strip_x MPC$k $side]
        rect metal1 [expr {$x - 0.115}] [expr {$pmos_y + 4.9}] [expr {$x + 0.115}] $bar_high
    }

    # VDD from the folding sources down across the PG plate to the bar
    set jump_top [expr {$row_high - $mirror_w / 2.0 + 0.8}]
    rect metal1 [expr {$xc - 0.48}] [expr {$jump_top - 0.55}] [expr {$xc + 0.48}] [expr {$jump_top - 0.05}]
    rect via1 [expr {$xc - 0.4}] [expr {$jump_top - 0.45}] [expr {$xc + 0.4}] [expr {$jump_top - 0.15}]
    rect metal2 [expr {$xc - 0.44}] $bar_low [expr {$xc + 0.44}] [expr {$jump_top - 0.05}]
    rect via1 [expr {$xc - 0.4}] [expr {$bar_low + 0.07}] [expr {$xc + 0.4}] [expr {$bar_high - 0.07}]

    # FA and FB from the folding drains down to the sources of MPKkA and MPKkB
    foreach half {A B} side {left right} {
        set x [strip_x MPK${k}$half $side]
        strap $x [expr {$jump_top - 0.7}] [expr {$jump_top + 0.1}]
        rect metal2 [expr {$x - 0.2}] [expr {$pmos_y + 6.5}] [expr {$x + 0.2}] [expr {$jump_top}]
        rect metal1 [expr {$x - 0.2}] [expr {$pmos_y + 6.5}] [expr {$x + 0.2}] [expr {$pmos_y + 7.0}]
        rect via1 [expr {$x - 0.15}] [expr {$pmos_y + 6.55}] [expr {$x + 0.15}] [expr {$pmos_y + 6.95}]
        rect metal1 [expr {$x - 0.15}] [expr {$pmos_y + 2.9}] [expr {$x + 0.15}] [expr {$pmos_y + 7.0}]
    }

    # Gate plate PG over the folding-source gate pads
    rect metal1 [expr {$xc - 6.5}] [expr {$row_high - $mirror_w / 2.0 - 1.6}] \
                [expr {$xc + 6.5}] [expr {$row_high - $mirror_w / 2.0 - 0.205}]

    # Legs down to VSS and the source bridges SA and SB
    leg MNM${k}A left 0.25
    leg MNT$k    right 0.25
    leg MNM${k}B right 0.25
    foreach left_device [list MNM${k}A MNK${k}B] right_device [list MNK${k}A MNM${k}B] {
        set x0 [strip_x $left_device right]
        set x1 [strip_x $right_device left]
        rect metal1 [expr {$x0 - 0.115}] 0.7 [expr {$x1 + 0.115}] 1.05
        rect metal1 [expr {$x0 - 0.115}] 0.7 [expr {$x0 + 0.115}] [expr {$nmos_y + 0.3}]
        rect metal1 [expr {$x1 - 0.115}] 0.7 [expr {$x1 + 0.115}] [expr {$nmos_y + 0.3}]
    }

    # Legs and stubs to the tracks, with the x of each via
    set vias {}
    foreach {name side net} [list \
            MNK${k}A right G   MNI${k}A left FA  MNI${k}A right T \
            MNT$k    left  T   MNI${k}B left T   MNI${k}B right FB \
            MNK${k}B left  M \
            MPK${k}A left  FA  MPK${k}A right G  MPH$k right G \
            MPK${k}B left  M   MPK${k}B right FB] {
        leg $name $side $track_y($net)
        lappend vias $net [leg_x $name $side]
    }
    foreach {name side net} [list \
            MNM${k}A left  M   MNK${k}A left NC  MNI${k}A left X \
            MNT$k    left  NG  MNI${k}B right PD MNK${k}B right NC \
            MNM${k}B right M \
            MPK${k}A left  PC  MPH$k left EN  MPK${k}B right PC] {
        gate $name $side $track_y($net)
        lappend vias $net [gate_x $name $side]
    }

    # MPCk takes its gate stub left of centre, clear of the T legs below
    set stub [expr {$xc - 0.885}]
    rect metal1 [expr {$stub - 0.115}] $track_y(G) [expr {$stub + 0.115}] [expr {$pmos_y - 0.205}]
    lappend vias G $stub

    foreach {net x} $vias {
        via $x $track_y($net)
    }

    # Local tracks, X and G from their metal3 drops
    foreach net {T M FB FA} {
        set xs [via_x $vias $net]
        track $track_y($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    foreach {net drop} [list X $drop_x G $drop_g] {
        track $track_y($net) $drop [tcl::mathfunc::max {*}[via_x $vias $net]]
        via23 $drop $track_y($net)
    }
    return $vias
}

lassign $slice_x slice1 slice2
set vias1 [amplifier 1 $slice1 $drop_x1 $drop_g1]
amplifier 2 $slice2 $drop_x2 $drop_g2

# Shared tracks run from the first slice to the pins at the right edge
foreach net {PC NG NC PD EN} {
    track $track_y($net) [tcl::mathfunc::min {*}[via_x $vias1 $net]] [expr {$block_w + $outline - 0.16}]
}

# Metal3 drops of X and G
set x1_bottom [expr {$track_y(X) - 0.25}]
rect metal3 [expr {$drop_x1 - 0.15}] $x1_bottom [expr {$drop_x1 + 0.15}] $x1_tap
rect metal3 [expr {$drop_g1 - 0.15}] [expr {$track_y(G) - 0.25}] [expr {$drop_g1 + 0.15}] $bar_g1
rect metal3 [expr {$drop_x1 - 0.15}] [expr {$x2_tap - 0.15}] [expr {$drop_x2 + 0.15}] [expr {$x2_tap + 0.15}]
rect metal3 [expr {$drop_x2 - 0.15}] $x1_bottom [expr {$drop_x2 + 0.15}] $x2_tap
rect metal3 [expr {$drop_g1 - 0.15}] [expr {$bar_g2 - 0.15}] [expr {$drop_g2 + 0.15}] [expr {$bar_g2 + 0.15}]
rect metal3 [expr {$drop_g2 - 0.15}] [expr {$track_y(G) - 0.25}] [expr {$drop_g2 + 0.15}] $bar_g2

# ============================================================================
# Wells and taps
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

# VDD buses onto the well ring
foreach row [list $row_low $row_high] toward {1 -1} {
    lassign [span $row $toward $span_vdd] y0 y1
    rect via1 [expr {$ring_left + 0.05}] [expr {$y0 + 0.1}] [expr {$ring_left + 0.45}] [expr {$y1 - 0.1}]
    rect via1 [expr {$ring_right - 0.45}] [expr {$y0 + 0.1}] [expr {$ring_right - 0.05}] [expr {$y1 - 0.1}]
}

# Amplifier well, with a tap along its top under the VDD rail
set amp_left  [expr {$slice1 - 7.1}]
set amp_right [expr {$slice2 + 7.1}]
rect nwell $amp_left [expr {$pmos_y - 0.5}] $amp_right [expr {$block_h - 0.9}]
set amp_tap [expr {$block_h - $ring_left}]
tap_side nsd nsc [expr {$amp_left + 0.2}] [expr {$amp_tap - 0.5}] [expr {$amp_right - 0.2}] $amp_tap
for {set x [expr {$amp_left + 0.5}]} {$x < $amp_right - 1.5} {set x [expr {$x + 4.0}]} {
    rect via1 $x [expr {$amp_tap - 0.45}] [expr {$x + 1.0}] [expr {$amp_tap - 0.05}]
}

# VSS rail onto the substrate ring
for {set x 1.0} {$x < $block_w - 2.0} {set x [expr {$x + 6.0}]} {
    rect via1 $x 0.05 [expr {$x + 1.5}] 0.45
}

# ============================================================================
# Ports and probed nets
# ============================================================================

set left_edge  -$outline
set right_edge [expr {$block_w + $outline}]
proc edge_pin {name y index} {
    global right_edge
    pin $name metal2 [expr {$right_edge - 0.6}] [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}] $index
}

pin VDD metal2 $left_edge [expr {[lindex $rail_vdd 0] + 1.0}] 1.0 [expr {[lindex $rail_vdd 1] - 1.0}] 1
pin VSS metal2 $left_edge 0.5 1.0 2.0 2
edge_pin EN $track_y(EN) 3
pin PG  metal2 $left_edge [expr {$pg_low + 0.2}] 1.0 [expr {$pg_high - 0.2}] 4
edge_pin PC $track_y(PC) 5
edge_pin PD $track_y(PD) 6
edge_pin NG $track_y(NG) 7
edge_pin NC $track_y(NC) 8
pin IRC1 metal3 $irc_left -$outline $irc_right 1.0 9
pin IRC2 metal3 $irc_left [expr {$block_h - 1.0}] $irc_right [expr {$block_h + $outline}] 10

pin X1 metal2 100.0 [lindex $bus_x1_low 0] 101.0 [lindex $bus_x1_low 1] 0
pin X2 metal2 100.0 [lindex $bus_x2_high 0] 101.0 [lindex $bus_x2_high 1] 0
pin G1 metal1 [expr {$cascode_end + 0.5}] [expr {$bar_g1 - 0.115}] [expr {$cascode_end + 1.0}] [expr {$bar_g1 + 0.115}] 0
pin G2 metal1 [expr {$cascode_end + 0.5}] [expr {$bar_g2 - 0.115}] [expr {$cascode_end + 1.0}] [expr {$bar_g2 + 0.115}] 0

select top cell
gds write shim_rcbank
quit -noprompt
