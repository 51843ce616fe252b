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

proc nmos {name w l x} {
    global ring_n
    device nfet $name $w $l $x [expr {$ring_n + $w / 2.0 + 0.785}] viagb 100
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
# pad by 0.15 um, and a gate by a stub on the left half of its pad.
proc leg_x {name side} {
    global placed
    lassign $placed($name) type w l x y
    set sign [expr {$side eq "right" ? 1 : -1}]
    return [expr {$x + $sign * ($l / 2.0 + 0.315)}]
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

# Coordinates are in um. The NMOS row stands on the VSS rail and the PMOS
# row hangs from the VDD rail, with the signal tracks between them. The MPU
# chain hangs on the right above the tracks, so MNK, MND and MNR fit under
# it, and the sense device MPS hangs beside it.
set ring_n   0.70
set ring_p   15.20
set stack_x  25.95
set vss_end  32.60
set vdd_end  45.25

# Tracks of the devices under the chain lie lowest. The lower gate pad of
# MPU4 is metal1 over the whole 20 um gate, so ring_p keeps it clear of the
# S vias below it.
array set track_y {
    K    4.80
    PG   5.40
    D    6.00
    S    6.60
    NG   7.20
    ENB  7.80
    EN   8.40
}

# ============================================================================
# Enable inverter and switches
# ============================================================================

nmos MNI  0.5 0.5  1.25
nmos MNE1 1   0.5  4.35
nmos MNE2 1   0.5  7.45

pmos MPI  1   0.5  1.25
pmos MPE1 2   0.5  5.90
pmos MPE2 1   0.5 13.65

# ============================================================================
# Sense and kick devices
# ============================================================================

nmos MNKI 0.5  0.5 10.55
nmos MNK  0.42 1   13.90
nmos MND  1    4   18.50
nmos MNR  0.5  4   29.40

pmos MPKI 0.5  0.5 10.55
pmos MPS  18   6   41.25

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

# Gate spine to VSS, between MND and MNR
rect metal1 [expr {$stack_x - 0.2}] 0 [expr {$stack_x + 0.2}] \
            [expr {[centre_y MPU1] + 0.645}]

# ============================================================================
# Wells and rails
# ============================================================================

# One well over the PMOS row, the chain and the top of MPS
rect nwell 0.02 [expr {$ring_p - 3.925}] [expr {$stack_x - 10.88}] [expr {$ring_p + 0.265}]
rect nwell [expr {$stack_x + 10.70}] [expr {[centre_y MPU4] - 1.305}] \
           [expr {[centre_x MPS] - 3.70}] [expr {$ring_p + 0.265}]

rect metal1 0 0 $vss_end [expr {$ring_n + 0.115}]
rect metal1 0 [expr {$ring_p - 0.115}] $vdd_end [expr {$ring_p + 0.7}]

# Sources
foreach name {MNI MNE1 MNE2 MNKI MNK MND MNR} {
    leg $name left 0
}
foreach name {MPI MPE1 MPE2 MPS} {
    leg $name left [expr {$ring_p + 0.7}]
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
track EN [gate_x MNI] [gate_x MPE1]

# ENB
via [leg_x MNI right] $track_y(ENB)
foreach name {MNE1 MNE2 MPE2} {
    gate $name $track_y(ENB)
    via [gate_x $name] $track_y(ENB)
}
track ENB [leg_x MNI right] [gate_x MPE2]

# ============================================================================
# Core nets
# ============================================================================

# PG
leg MPE1 right $track_y(PG)
leg MNK  right $track_y(PG)
gate MPS $track_y(PG)
via [leg_x MPE1 right] $track_y(PG)
via [leg_x MNK right]  $track_y(PG)
via [gate_x MPS]       $track_y(PG)
track PG [leg_x MPE1 right] [gate_x MPS]

# NG
leg MNE1 right $track_y(NG)
via [leg_x MNE1 right] $track_y(NG)
track NG [leg_x MNE1 right] [expr {[leg_x MNE1 right] + 1.0}]

# ============================================================================
# Pull-up node U
# ============================================================================

# From MPE2 to the top of the chain in metal1, and over to the source of
# MPKI in metal2
rect metal1 [expr {[centre_x MPE2] + 0.28}] [expr {[centre_y MPU1] - 0.21}] \
            [expr {$stack_x - 10.03}]                [expr {[centre_y MPU1] + 0.21}]

set u_y [centre_y MPKI]
via [leg_x MPKI left]  $u_y
via [leg_x MPE2 right] $u_y
rect metal2 [expr {[leg_x MPKI left] - 0.16}] [expr {$u_y - 0.15}] \
            [expr {[leg_x MPE2 right] + 0.16}] [expr {$u_y + 0.15}]

# ============================================================================
# Sense nodes D and S
# ============================================================================

# D from the bottom of the chain to the diode MND and the gate of MNR
set d_x [expr {$stack_x - 11.115}]
bar MPU4 left [expr {$d_x - 0.185}]
rect metal1 [expr {$d_x - 0.185}] [expr {[centre_y MPU4] - 0.21}] \
            [expr {$d_x + 0.185}] $track_y(D)
via $d_x $track_y(D)

gate MND $track_y(D)
leg  MND right $track_y(D)
gate MNR $track_y(D)
via [gate_x MND]      $track_y(D)
via [leg_x MND right] $track_y(D)
via [gate_x MNR]      $track_y(D)
track D $d_x [gate_x MNR]

# S from the drains of MPS and MNR to the inverter gates, which run
# straight from MNKI to MPKI
rect metal1 [expr {[gate_x MNKI] - 0.115}] [expr {[centre_y MNKI] + 0.525}] \
            [expr {[gate_x MNKI] + 0.115}] [expr {[centre_y MPKI] - 0.57}]
leg MNR right $track_y(S)
via [gate_x MNKI]     $track_y(S)
via [leg_x MNR right] $track_y(S)
via [leg_x MPS right] $track_y(S)
track S [gate_x MNKI] [leg_x MPS right]

# ============================================================================
# Kick node K
# ============================================================================

# Inverter output straight from MNKI to MPKI
rect metal1 [expr {[leg_x MNKI right] - 0.185}] [expr {[centre_y MNKI] - 0.25}] \
            [expr {[leg_x MNKI right] + 0.185}] [expr {[centre_y MPKI] + 0.25}]

leg MNE2 right $track_y(K)
via [leg_x MNE2 right] $track_y(K)
via [leg_x MNKI right] $track_y(K)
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

proc pin {name layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

pin VDD metal1 0.50                              [expr {$ring_p + 0.3}] 1
pin VSS metal1 0.50                              0.40                   2
pin EN  metal2 [expr {[gate_x MNI] + 0.8}]       $track_y(EN)           3
pin PG  metal2 [expr {[leg_x MPE1 right] + 0.8}] $track_y(PG)           4
pin NG  metal2 [expr {[leg_x MNE1 right] + 0.8}] $track_y(NG)           5
pin K   metal2 [expr {[leg_x MNE2 right] + 0.8}] $track_y(K)            0
pin D   metal2 [expr {$d_x + 0.8}]               $track_y(D)            0
pin S   metal2 [expr {[gate_x MNKI] + 0.8}]      $track_y(S)            0
pin U   metal2 [expr {[leg_x MPKI left] + 1.2}]  $u_y                   0

# ============================================================================
# Output
# ============================================================================

select top cell
gds write shim_startup
quit -noprompt
