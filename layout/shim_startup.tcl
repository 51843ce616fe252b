# ----------------------------------------------------------------------------
# shim_startup.tcl    Start-up kick and enable switches, layout
# ----------------------------------------------------------------------------

load shim_startup
select top cell
drc off

# ============================================================================
# Drawing primitives
# ============================================================================

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via1 with metal pads wide enough for the directional overlap rule
proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ============================================================================
# Device placement
# ============================================================================

# The generator places a device by the centre line of its guard ring, which
# lies 0.785 um (nfet) or 0.83 um (pfet) beyond the channel edge and 0.715 um
# beyond the gate edge. Every device keeps its own ring.
proc device {type name w l x y args} {
    global placed
    set ring [expr {$type eq "pfet" ? 0.83 : 0.785}]
    box [um [expr {$x - $l / 2.0 - 0.715}]] [um [expr {$y - $w / 2.0 - $ring}]] \
        [um [expr {$x - $l / 2.0 - 0.715}]] [um [expr {$y - $w / 2.0 - $ring}]]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 {*}$args
    set placed($name) [list $type $w $l $x $y]
}

proc nmos {name w l x args} {
    global ring_n
    device nfet $name $w $l $x [expr {$ring_n + $w / 2.0 + 0.785}] viagb 100 {*}$args
}

proc pmos {name w l x} {
    global ring_p
    device pfet $name $w $l $x [expr {$ring_p - $w / 2.0 - 0.83}] viagt 100
}

proc centre_x {name} {
    global placed
    return [lindex $placed($name) 3]
}

proc centre_y {name} {
    global placed
    return [lindex $placed($name) 4]
}

# ============================================================================
# Pin straps
# ============================================================================

# A source or drain leaves its contact strip by a leg that clears the gate
# pad by 0.14 um, and a gate by a stub on the left half of its pad. At
# L = 0.15 um the pad is wider than the gate, so the leg moves out with it.
proc leg_x {name side} {
    global placed
    lassign $placed($name) type w l x y
    set sign [expr {$side eq "right" ? 1 : -1}]
    return [expr {$x + $sign * max($l / 2.0 + 0.315, 0.48)}]
}

proc leg {name side y_to} {
    global placed
    lassign $placed($name) type w l x y
    set centre [leg_x $name $side]
    rect metal1 [expr {$centre - 0.185}] [expr {min($y - $w / 2.0, $y_to)}] \
                [expr {$centre + 0.185}] [expr {max($y + $w / 2.0, $y_to)}]
}

proc gate_x {name} {
    return [expr {[centre_x $name] - 0.115}]
}

proc gate {name y_to} {
    global placed
    lassign $placed($name) type w l x y
    set pad [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    set y_pad [expr {$y_to > $y ? $y + $pad : $y - $pad}]
    rect metal1 [expr {$x - 0.23}] [expr {min($y_pad, $y_to)}] \
                $x                 [expr {max($y_pad, $y_to)}]
}

# A metal2 track runs between the via pads at its two ends
proc track {net x1 x2} {
    global track_y
    rect metal2 [expr {$x1 - 0.16}] [expr {$track_y($net) - 0.15}] \
                [expr {$x2 + 0.16}] [expr {$track_y($net) + 0.15}]
}

# A bar runs sideways from a contact strip at the height of the channel
proc bar {name side x_to} {
    global placed
    lassign $placed($name) type w l x y
    set sign [expr {$side eq "right" ? 1 : -1}]
    set x_strip [expr {$x + $sign * ($l / 2.0 + 0.03)}]
    rect metal1 [expr {min($x_strip, $x_to)}] [expr {$y - $w / 2.0}] \
                [expr {max($x_strip, $x_to)}] [expr {$y + $w / 2.0}]
}

# ============================================================================
# Floorplan
# ============================================================================

# Coordinates are in um. The NMOS row stands on the VSS rail at the bottom
# edge and the PMOS row hangs from the VDD rail at the top edge, with the
# signal tracks between them. MPS sits beside the inverter that reads its
# drain, and the MPU chain hangs at the right end over MND.
set ring_n   0.70
set mps_x    12.30
set mps_y    8.20

# Without its top gate contacts MPS spans 10.31 um between ring centre
# lines, and its top ring sets the rail line.
set ring_p   [expr {$mps_y + 10.31}]
set stack_x  37.94
set width    [expr {$stack_x + 11.35}]
set height   [expr {$ring_p + 0.70}]

# S lies highest, next to the drain of MPS, so its metal stays short
array set track_y {
    K    4.00
    PG   4.60
    D    5.20
    NG   5.80
    ENB  6.40
    EN   7.00
    S    7.60
}

# ============================================================================
# Enable inverter and switches
# ============================================================================

nmos MNI  0.5 0.5  1.25
nmos MNE1 1   0.5  4.35
nmos MNE2 1   0.5  7.45

pmos MPI  1   0.5  1.25
pmos MPE1 2   0.5  5.90
pmos MPE2 1   0.5  8.80

# ============================================================================
# Sense and kick devices
# ============================================================================

# The inverter gate at L = 0.15 um keeps S light. Its unused lower gate pad
# is widened to the minimum metal1 area.
nmos MNKI 1    0.15 10.55
rect metal1 [expr {[centre_x MNKI] - 0.145}] [expr {[centre_y MNKI] - 1.005}] \
            [expr {[centre_x MNKI] + 0.145}] [expr {[centre_y MNKI] - 0.66}]
nmos MNK  0.42 1.25 14.00
nmos MNR  0.5  4    21.00
nmos MND  1    4    29.00

# MPKI sits low in the well, next to the S track, with its ring tied
# through the shared well.
device pfet MPKI 0.42 0.5 10.55 [expr {$mps_y + 1.04}]

# MPS is two 9 um fingers with the drain S between them, which halves the
# drain junction on S. Its gates take contacts at the bottom only, so the
# sources rise straight to the rail.
box [um $mps_x] [um $mps_y] [um $mps_x] [um $mps_y]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 MPS w 9 l 6 nf 2 topc 0 viagt 100
set mps_drain [expr {$mps_x + 6.86}]

# ============================================================================
# MPU chain
# ============================================================================

# Four 20 um strips share their guard rings, MPU1 at the top and MPU4 at the
# bottom, and are joined end to end on alternate sides.
foreach index {1 2 3 4} {
    set contacts [expr {$index == 1 ? 100 : 0}]
    device pfet MPU$index 0.42 20 $stack_x [expr {$ring_p - 1.04 - 2.08 * ($index - 1)}] \
        viagt $contacts
}

proc link {side upper lower} {
    global placed stack_x
    set sign   [expr {$side eq "right" ? 1 : -1}]
    set inner  [expr {$stack_x + $sign * 10.40}]
    set outer  [expr {$stack_x + $sign * 10.77}]
    bar $upper $side $outer
    bar $lower $side $outer
    rect metal1 [expr {min($inner, $outer)}] [expr {[centre_y $lower] - 0.21}] \
                [expr {max($inner, $outer)}] [expr {[centre_y $upper] + 0.21}]
}

# K1, K2 and K3
link right MPU1 MPU2
link left  MPU2 MPU3
link right MPU3 MPU4

# Gate spine to VSS, right of MND
rect metal1 [expr {$stack_x - 0.2}] 0 [expr {$stack_x + 0.2}] \
            [expr {[centre_y MPU1] + 0.645}]

# ============================================================================
# Wells and rails
# ============================================================================

# One well over the whole PMOS band, down to the bottom of MPS and MPKI
rect nwell 0.02 [expr {$mps_y - 0.265}] [expr {$width - 0.02}] [expr {$ring_p + 0.265}]

# Each rail is metal1, metal2 and metal3 stacked along its edge. The block
# draws well under 1 uA once running and at most a few hundred uA while the
# kick fires, so the rail resistance (below 0.1 Ohm/um) costs nothing.
# Magic keeps one contact type at a point, so via1 and via2 run in separate
# bands along the rail.
proc rail {y1 y2} {
    global width
    foreach layer {metal1 metal2 metal3} {
        rect $layer 0 $y1 $width $y2
    }
    rect via1 0.30 [expr {$y1 + 0.13}] [expr {$width - 0.30}] [expr {$y1 + 0.39}]
    rect via2 0.30 [expr {$y2 - 0.40}] [expr {$width - 0.30}] [expr {$y2 - 0.08}]
}

rail 0 [expr {$ring_n + 0.115}]
rail [expr {$ring_p - 0.115}] $height

# Sources
foreach name {MNI MNE1 MNE2 MNKI MNK MND} {
    leg $name left 0
}
leg MNR right 0
foreach name {MPI MPE1} {
    leg $name left $height
}
leg MPE2 left $height

# The outer strips of MPS are its sources, carried straight up to the rail
foreach strip {0.455 13.035} {
    rect metal1 [expr {$mps_x + $strip}] [expr {$mps_y + 0.83}] \
                [expr {$mps_x + $strip + 0.23}] $height
}

# ============================================================================
# Enable nets
# ============================================================================

# Inverter gate and output straight from MNI to MPI
rect metal1 [expr {[gate_x MNI] - 0.115}] [expr {[centre_y MNI] + 0.525}] \
            [expr {[gate_x MNI] + 0.115}] [expr {[centre_y MPI] - 0.82}]
rect metal1 [expr {[leg_x MNI right] - 0.185}] [expr {[centre_y MNI] - 0.25}] \
            [expr {[leg_x MNI right] + 0.185}] [expr {[centre_y MPI] + 0.5}]

# EN
via [gate_x MNI] $track_y(EN)
gate MPE1 $track_y(EN)
via [gate_x MPE1] $track_y(EN)
track EN 0.16 [gate_x MPE1]

# ENB
via [leg_x MNI right] $track_y(ENB)
foreach name {MNE1 MNE2 MPE2} {
    gate $name $track_y(ENB)
    via [gate_x $name] $track_y(ENB)
}
track ENB [leg_x MNI right] [gate_x MPE2]

# NG
leg MNE1 right $track_y(NG)
via [leg_x MNE1 right] $track_y(NG)
track NG 0.16 [leg_x MNE1 right]

# ============================================================================
# PG
# ============================================================================

# The two gate pads of MPS are joined under the drain strip, and MNK's
# drain rises straight into them.
rect metal1 [expr {$mps_x + 6.60}] [expr {$mps_y + 0.395}] \
            [expr {$mps_x + 7.12}] [expr {$mps_y + 0.625}]
leg MNK right [expr {$mps_y + 0.625}]

leg MPE1 right $track_y(PG)
via [leg_x MPE1 right] $track_y(PG)
via [leg_x MNK right]  $track_y(PG)
track PG 0.16 [leg_x MNK right]

# ============================================================================
# Pull-up node U
# ============================================================================

# MPE2 feeds MPKI below it in metal1 and the top of the chain in metal2,
# over MPS.
set u_y [centre_y MPU1]
leg MPE2 right [expr {[centre_y MPKI] - 0.21}]
rect metal1 [leg_x MPE2 right] [expr {[centre_y MPKI] - 0.21}] \
            [leg_x MPKI left]  [expr {[centre_y MPKI] + 0.21}]
leg MPKI left [centre_y MPKI]

bar MPU1 left [expr {$stack_x - 10.71}]
via [leg_x MPE2 right] $u_y
via [expr {$stack_x - 10.55}] $u_y
rect metal2 [leg_x MPE2 right] [expr {$u_y - 0.15}] [expr {$stack_x - 10.55}] [expr {$u_y + 0.15}]

# ============================================================================
# Sense nodes D and S
# ============================================================================

# D from the bottom of the chain to the diode MND and the gate of MNR
set d_x [expr {$stack_x - 11.115}]
bar MPU4 left [expr {$d_x - 0.185}]
rect metal1 [expr {$d_x - 0.185}] $track_y(D) [expr {$d_x + 0.185}] [centre_y MPU4]
via $d_x $track_y(D)

gate MND $track_y(D)
leg  MND right $track_y(D)
gate MNR $track_y(D)
via [gate_x MND]      $track_y(D)
via [leg_x MND right] $track_y(D)
via [gate_x MNR]      $track_y(D)
track D [gate_x MNR] [leg_x MND right]

# S runs from the inverter gates, which meet straight over the track, to
# the drain of MNR and the drain of MPS, which drops onto it in metal2.
gate MNKI $track_y(S)
gate MPKI $track_y(S)
via [gate_x MNKI] $track_y(S)
leg MNR left $track_y(S)
via [leg_x MNR left] $track_y(S)
via $mps_drain [expr {$mps_y + 1.10}]
rect metal2 [expr {$mps_drain - 0.15}] [expr {$track_y(S) - 0.15}] \
            [expr {$mps_drain + 0.15}] [expr {$mps_y + 1.26}]
track S [gate_x MNKI] $mps_drain

# ============================================================================
# Kick node K
# ============================================================================

# Inverter output straight up from MNKI to MPKI, clear of the gate pads
bar MNKI right [leg_x MPKI right]
rect metal1 [expr {[leg_x MPKI right] - 0.185}] [expr {[centre_y MNKI] - 0.5}] \
            [expr {[leg_x MPKI right] + 0.185}] [expr {[centre_y MPKI] + 0.21}]

leg MNE2 right $track_y(K)
via [leg_x MNE2 right] $track_y(K)
via [leg_x MPKI right] $track_y(K)
track K [leg_x MNE2 right] [gate_x MNK]

# ============================================================================
# Kick gate
# ============================================================================

# MNK takes its gate from the K track by this stub and via alone, so the
# gate can be moved to another net without touching the rest of K.
gate MNK $track_y(K)
via [gate_x MNK] $track_y(K)

# ============================================================================
# Ports
# ============================================================================

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Every port meets the left edge: the supplies on their metal3 rails, the
# signals at the ends of their metal2 tracks.
proc edge_pin {name y index} {
    pin $name metal2 0 [expr {$y - 0.15}] 0.30 [expr {$y + 0.15}] $index
}

pin VDD metal3 0 [expr {$ring_p - 0.115}] 1.0 $height                   1
pin VSS metal3 0 0                       1.0 [expr {$ring_n + 0.115}] 2
edge_pin EN $track_y(EN) 3
edge_pin PG $track_y(PG) 4
edge_pin NG $track_y(NG) 5

pin K metal2 [expr {[leg_x MNE2 right] + 0.8}] [expr {$track_y(K) - 0.1}] \
             [expr {[leg_x MNE2 right] + 1.0}] [expr {$track_y(K) + 0.1}] 0
pin D metal2 [expr {$d_x - 1.0}] [expr {$track_y(D) - 0.1}] \
             [expr {$d_x - 0.8}] [expr {$track_y(D) + 0.1}] 0
pin S metal2 [expr {[gate_x MNKI] + 0.8}] [expr {$track_y(S) - 0.1}] \
             [expr {[gate_x MNKI] + 1.0}] [expr {$track_y(S) + 0.1}] 0
pin U metal2 [expr {[leg_x MPE2 right] + 1.2}] [expr {$u_y - 0.1}] \
             [expr {[leg_x MPE2 right] + 1.4}] [expr {$u_y + 0.1}] 0

# ============================================================================
# Output
# ============================================================================

select top cell
gds write shim_startup
quit -noprompt
