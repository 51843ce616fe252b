# ----------------------------------------------------------------------------
# leaf_schematics.tcl    Types out the four leaf schematics
# ----------------------------------------------------------------------------

set out_dir [lindex $argv 0]

# ============================================================================
# Writers
# ============================================================================

proc begin {cell description} {
    global lines label_count
    set lines {}
    set label_count 0
    set rule [string repeat - 76]
    lappend lines "v \{xschem version=3.4.7 file_version=1.2"
    lappend lines "* $rule"
    lappend lines [format "* %-18s %s" $cell.sch $description]
    lappend lines "* typed out by leaf_schematics.tcl, edit that script instead"
    lappend lines "* $rule"
    lappend lines "\}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
}

proc finish {path} {
    global lines
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

proc wire {x1 y1 x2 y2 net} {
    global lines
    lappend lines "N $x1 $y1 $x2 $y2 {lab=$net}"
}

proc label {net x y side} {
    global lines label_count
    incr label_count
    set flip [expr {$side eq "right" ? 1 : 0}]
    lappend lines "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$label_count sig_type=std_logic lab=$net}"
}

proc pin {type net order x y} {
    global lines
    lappend lines "C {devices/$type.sym} $x $y 0 0 {name=p$order lab=$net sim_pinnumber=$order}"
}

proc note {text x y {size 0.25}} {
    global lines
    lappend lines "T {$text} $x $y 0 0 $size $size {}"
}

proc title {text x y} {
    note $text $x $y 0.4
}

# kit MOS symbol, labels on short stubs at every pin
proc mos {type name x y w l nf gate drain source body} {
    global lines
    set attributes [join [list \
        "name=$name" "W=$w" "L=$l" "nf=$nf" "mult=1" \
        {ad="'int((nf+1)/2) * W/nf * 0.29'"} \
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'"} \
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'" nrs="'0.29 / W'"} \
        "sa=0 sb=0 sd=0" \
        "model=${type}_01v8" "spiceprefix=X"] \n]
    lappend lines "C {sky130_fd_pr/${type}_01v8.sym} $x $y 0 0 {$attributes\n}"
    if {$type eq "nfet"} {
        set top $drain
        set bottom $source
    } else {
        set top $source
        set bottom $drain
    }
    set xp [expr {$x + 20}]
    wire [expr {$x - 20}] $y [expr {$x - 40}] $y $gate
    label $gate [expr {$x - 40}] $y left
    wire $xp [expr {$y - 30}] $xp [expr {$y - 50}] $top
    label $top $xp [expr {$y - 50}] right
    wire $xp [expr {$y + 30}] $xp [expr {$y + 50}] $bottom
    label $bottom $xp [expr {$y + 50}] right
    wire $xp $y [expr {$x + 50}] $y $body
    label $body [expr {$x + 50}] $y right
}

# column of kit poly resistors in series, nodes from top to bottom, with
# the bodies on one rail. Each symbol is mirrored top to bottom so that
# its first terminal in the netlist is the upper node.
proc resistors {width prefix x y l nodes body {first 0}} {
    global lines
    set model res_high_po_$width
    set count [expr {[llength $nodes] - 1}]
    wire $x [expr {$y - 30}] $x [expr {$y - 50}] [lindex $nodes 0]
    label [lindex $nodes 0] $x [expr {$y - 50}] right
    wire [expr {$x - 20}] [expr {$y - 50}] [expr {$x - 20}] $y $body
    label $body [expr {$x - 20}] [expr {$y - 50}] left
    for {set i 0} {$i < $count} {incr i} {
        set yc [expr {$y + 100 * $i}]
        set name $prefix[expr {$first + $i}]
        set attributes "name=$name\nL=$l\nmodel=$model\nspiceprefix=X\nmult=1"
        lappend lines "C {sky130_fd_pr/$model.sym} $x $yc 2 1 {$attributes}"
        set node [lindex $nodes [expr {$i + 1}]]
        wire $x [expr {$yc + 30}] $x [expr {$yc + 50}] $node
        label $node $x [expr {$yc + 50}] right
        if {$i < $count - 1} {
            wire $x [expr {$yc + 50}] $x [expr {$yc + 70}] $node
            wire [expr {$x - 20}] $yc [expr {$x - 20}] [expr {$yc + 100}] $body
        }
    }
}

proc cap {name x y value top bottom} {
    global lines
    lappend lines "C {devices/capa.sym} $x $y 0 0 {name=$name\nm=1\nvalue=$value}"
    wire $x [expr {$y - 30}] $x [expr {$y - 50}] $top
    label $top $x [expr {$y - 50}] right
    wire $x [expr {$y + 30}] $x [expr {$y + 50}] $bottom
    label $bottom $x [expr {$y + 50}] right
}

# row of wire-load capacitors, one for each internal node
proc wire_loads {x y nodes ground} {
    title "Wire load" [expr {$x - 60}] [expr {$y - 160}]
    note "estimated wire load" [expr {$x - 60}] [expr {$y - 120}]
    if {$ground eq "VDD"} {
        note "to VDD, the block has no VSS pin" [expr {$x - 60}] [expr {$y - 90}]
    }
    foreach node $nodes {
        cap CW$node $x $y 20f $node $ground
        incr x 120
    }
}

proc pins {x y spec} {
    set order 0
    foreach {type net} $spec {
        incr order
        pin $type $net $order $x $y
        incr y 40
    }
}

# ============================================================================
# shim_startup
# ============================================================================

begin shim_startup "Start-up kick and enable switches"
pins -400 0 {iopin VDD iopin VSS ipin EN iopin PG iopin NG}

title "Enable inverter" 100 -160
mos pfet MPI 200 0   1   0.5 1 EN ENB VDD VDD
mos nfet MNI 200 240 0.5 0.5 1 EN ENB VSS VSS
note "off-state logic only, small" 140 320

title "Shutdown switches" 500 -160
mos pfet MPE1 600 0   2 0.5 1 EN  PG  VDD VDD
note "PG to VDD when off" 540 80
mos nfet MNE1 600 240 1 0.5 1 ENB NG  VSS VSS
note "NG to VSS when off" 540 320
mos nfet MNE2 600 480 1 0.5 1 ENB K   VSS VSS
note "K to VSS when off" 540 560

title "Kick path" 1000 -160
mos pfet MPE2 1100 0    1    0.5 1 ENB U  VDD VDD
note "cuts the MPU supply when off" 1040 80
mos pfet MPU1 1100 240  0.42 20  1 VSS K1 U   VDD
mos pfet MPU2 1100 480  0.42 20  1 VSS K2 K1  VDD
mos pfet MPU3 1100 720  0.42 20  1 VSS K3 K2  VDD
mos pfet MPU4 1100 960  0.42 20  1 VSS K  K3  VDD
note "0.42/20 x4 in series, gates on VSS so that" 1040 1040
note "a half-charged NG cannot starve the pull-up;" 1040 1070
note "idle 0.21 uA at ff_hot 105 C (R2, C4)" 1040 1100
mos nfet MNS  1100 1200 2    2   1 NG  K  VSS VSS
note "a tenth of MN1, releases K near 0.8 uA of core" 1040 1280
note "current and holds it at 16 mV when running (R3)" 1040 1310
mos nfet MNK  1500 480  2    0.5 1 K   PG VSS VSS
note "sinks 20 uA or more from PG (R1)" 1440 560

finish [file join $out_dir shim_startup.sch]

# ============================================================================
# shim_core
# ============================================================================

begin shim_core "Beta-multiplier core with trimmed source resistor"
pins -400 0 {iopin VSS iopin NG iopin NC iopin PC ipin TRIM0 ipin TRIM1 ipin TRIM2 ipin TRIM3 ipin TRIM4}

title "Cascode and RN" 100 -160
resistors 0p69 RN 200 0 15.5 {NC RNM NG} VSS 1
note "about 16 kOhm, I*RN near 0.16 V" 140 220
mos nfet MNC2 600 0 200 1 1 NC PC X VSS
note "wide, keeps MN2 drain at I*RN (R5)" 540 80

title "Beta multiplier" 100 340
mos nfet MN1 200 500 20 2 1 NG NG VSS VSS
note "unit device of the K = 8 pair" 140 580
set x 600
foreach suffix {a b c d e f g h} {
    mos nfet MN2$suffix $x 500 20 2 1 NG X S VSS
    incr x 260
}
note "K = 8, repeated for mismatch" 540 580

# RS segment of unit resistors in columns of at most ten, left to right
proc segment {x y prefix node_prefix units top bottom} {
    set nodes [list $top]
    for {set i 1} {$i < $units} {incr i} { lappend nodes ${node_prefix}_$i }
    lappend nodes $bottom
    set columns [expr {($units + 9) / 10}]
    set first 0
    for {set c 0} {$c < $columns} {incr c} {
        set count [expr {($units - $first + $columns - $c - 1) / ($columns - $c)}]
        resistors 5p73 $prefix $x $y 2.15 [lrange $nodes $first [expr {$first + $count}]] VSS $first
        incr first $count
        incr x 260
    }
    return $x
}

title "Source resistor RS" 100 740
note "Ru about 195 Ohm, LSB about 2.5%" 100 780
set y 960
note "R0 of 25 Ru puts 10 uA at code 16" 140 840
set x [segment 200 $y R0u R0 25 S T4]
set top T4
foreach bit {4 3 2 1 0} {
    set units [expr {1 << $bit}]
    set bottom [expr {$bit > 0 ? "T[expr {$bit - 1}]" : "VSS"}]
    set prefix [expr {$bit > 0 ? "R${bit}u" : "R00u"}]
    note "$units Ru, bit $bit" [expr {$x - 60}] 840
    set x [segment $x $y $prefix R$bit $units $top $bottom]
    mos nfet S$bit [expr {$x + 20}] $y 120 0.15 12 TRIM$bit $top $bottom VSS
    if {$bit == 4} {
        note "switches S0 to S4 each about" [expr {$x - 40}] [expr {$y + 480}]
        note "10 Ohm on at fs_hot 1.62 V (R10)" [expr {$x - 40}] [expr {$y + 510}]
    }
    incr x 320
    set top $bottom
}

finish [file join $out_dir shim_core.sch]

# ============================================================================
# shim_cascode
# ============================================================================

begin shim_cascode "Wide-swing cascode mirror of the core"
pins -400 0 {iopin VDD iopin VSS iopin PG iopin PC iopin NC}

title "Mirror" 100 -160
mos pfet MPA 200 0 360 6 20 PG A VDD VDD
mos pfet MPB 600 0 360 6 20 PG B VDD VDD
note "W/L 60, WL 2160 um2 for 0.25% sigma (R7)" 140 80

title "Cascodes" 100 180
mos pfet MPCA 200 340 120 0.5 10 PC PG A A
mos pfet MPCB 600 340 120 0.5 10 PC NC B B
note "quarter of mirror density, own well (R6)" 140 420

title "Cascode bias RC" 1000 -160
resistors 0p69 RC 1100 0 7.36 {PG R1 R2 PC} VDD 1
note "about 12 kOhm, sets mirror VDS" 1040 320

note "VSS ties the substrate under the wells, so that the" 1000 420
note "extracted well capacitance has its own node" 1000 450
finish [file join $out_dir shim_cascode.sch]

# ============================================================================
# shim_outbank
# ============================================================================

begin shim_outbank "Four cascoded 10 uA PMOS outputs"
pins -400 0 {iopin VDD ipin PG ipin PC opin IOUT1 opin IOUT2 opin IOUT3 opin IOUT4}

title "Output copies" 100 -160
set x 200
foreach k {1 2 3 4} {
    mos pfet MPO$k\[19:0\]  $x 0   18 6   1 PG O$k  VDD   VDD
    mos pfet MPCO$k\[9:0\]  $x 340 12 0.5 1 PC IOUT$k O$k O$k
    incr x 400
}
note "20 fingers of 18/6 as MPA is drawn, WL 2160 um2 (R7)" 140 80
note "10 fingers of 12/0.5 as MPCA, quarter density (R6)" 140 420
note "each finger its own instance, so that the copies are" 140 450
note "modelled and drawn as the extracted mirror is" 140 480

wire_loads 200 700 {O1 O2 O3 O4} VDD
finish [file join $out_dir shim_outbank.sch]
