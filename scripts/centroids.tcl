# ----------------------------------------------------------------------------
# centroids.tcl    Centroids of the RS segments in the core layout
# ----------------------------------------------------------------------------

package require Tcl 8.6

# ============================================================================
# Arguments and segments
# ============================================================================

if {[llength $argv] != 1} {
    puts stderr "usage: centroids.tcl LAYOUT.gds"
    exit 1
}
set gds [lindex $argv 0]
if {![file isfile $gds]} {
    puts stderr "centroids: no layout $gds"
    exit 1
}
set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] \
    sky130A libs.tech magic sky130A.magicrc]
if {![file isfile $magicrc]} {
    puts stderr "centroids: no Magic start-up file $magicrc"
    exit 1
}

# Segment, trim bit and unit count, as in the schematic
set segments {
    R0  fixed 25
    R4  4     16
    R3  3     8
    R2  2     4
    R1  1     2
    R00 0     1
    RD  dummy 8
}
set unit_cell sky130_fd_pr__res_high_po_5p73

# ============================================================================
# Unit boxes from Magic
# ============================================================================

# Magic keeps each instance name from the GDS, and the layout script names
# each unit after its segment, column and row (R2_7_0). Every instance is
# printed with its cell and box in microns.
set scratch [file join [file dirname [file normalize $gds]] .centroids.[pid]]
file mkdir $scratch
set cell [file rootname [file tail $gds]]
set channel [open [file join $scratch boxes.tcl] w]
puts $channel [join [list \
    "gds read [file normalize $gds]" \
    "load $cell" \
    "units microns" \
    "select top cell" \
    "foreach instance \[instance list children\] \{" \
    "    select clear" \
    "    select cell \$instance" \
    "    puts \"INSTANCE \$instance \[instance list celldef\] \[box values\]\"" \
    "\}" \
    "quit -noprompt"] \n]
close $channel

set status [catch {
    exec magic -dnull -noconsole -rcfile $magicrc [file join $scratch boxes.tcl] </dev/null 2>@1
} output]
file delete -force $scratch
if {$status} {
    puts stderr "centroids: Magic failed on $gds"
    exit 1
}

set units [dict create]
foreach {name bit count} $segments {
    dict set units $name {}
}
set instances 0
foreach line [split $output \n] {
    if {![string match "INSTANCE *" $line]} {
        continue
    }
    incr instances
    if {[llength $line] != 7} {
        puts stderr "centroids: cannot read '$line'"
        exit 1
    }
    lassign $line - name definition x0 y0 x1 y1
    if {![string match $unit_cell* $definition]} {
        continue
    }
    set segment [lindex [split $name _] 0]
    if {![dict exists $units $segment]} {
        puts stderr "centroids: unit $name belongs to no known segment"
        exit 1
    }
    dict lappend units $segment [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}
if {$instances == 0} {
    puts stderr "centroids: Magic listed no instance in $gds"
    exit 1
}
foreach {name bit count} $segments {
    if {[llength [dict get $units $name]] != $count} {
        puts stderr "centroids: $name has [llength [dict get $units $name]] units, not $count"
        exit 1
    }
}

# ============================================================================
# Table
# ============================================================================

set everything [concat {*}[dict values $units]]
set xs [lmap centre $everything {lindex $centre 0}]
set ys [lmap centre $everything {lindex $centre 1}]
set middle_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
set middle_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]

puts [format "RS array centre at x = %.3f um, y = %.3f um" $middle_x $middle_y]
puts [format "%-8s %-6s %5s %9s %9s %8s %8s" Segment Bit Units "x (um)" "y (um)" "dx (um)" "dy (um)"]
foreach {name bit count} $segments {
    set x 0.0
    set y 0.0
    foreach centre [dict get $units $name] {
        set x [expr {$x + [lindex $centre 0] / $count}]
        set y [expr {$y + [lindex $centre 1] / $count}]
    }
    # Rounded first, so that a centred segment prints 0.000 and never -0.000
    set dx [expr {round(($x - $middle_x) * 1000) / 1000.0 + 0.0}]
    set dy [expr {round(($y - $middle_y) * 1000) / 1000.0 + 0.0}]
    puts [format "%-8s %-6s %5d %9.3f %9.3f %8.3f %8.3f" $name $bit $count $x $y $dx $dy]
}
