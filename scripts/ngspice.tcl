# ----------------------------------------------------------------------------
# ngspice.tcl    Batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval shim::ngspice {
    variable timeout  900
    variable spiceinit {set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
}

    # Lines that mean ngspice gave up on something, however it exits
    variable error_patterns {
        {^\s*error\M}
        {^\s*fatal\M}
        {failed!\s*$}
        {timestep too small}
        {simulation\(s\) aborted}
        {could not find a valid modelname}
    }

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    namespace export run check_log figures is_number require_env read_text analysis_temp
}

# ============================================================================
# Bench inputs
# ============================================================================

proc shim::ngspice::require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc shim::ngspice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A deck of one analysis must say once at which temperature it ran.
proc shim::ngspice::analysis_temp {logfile} {
    set found [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} [read_text $logfile]]
    if {[llength $found] == 0} {
        error "no analysis temperature in $logfile"
    }
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] analyses in $logfile, not one"
    }
    return [lindex $found 1]
}

# ============================================================================
# Log checks
# ============================================================================

proc shim::ngspice::is_number {text} {
    variable number
    regexp -- $number $text
}

proc shim::ngspice::check_log {text {source log}} {
    variable error_patterns
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "ngspice reported an error in $source, line $lineno: [string trim $line]"
            }
        }
    }
}

# Only lines that start with a wanted name are read. Every such line must be
# exactly `name = number`, and a name printed twice is refused because a
# failed meas in ngspice repeats the value it held before.
proc shim::ngspice::figures {text wanted {source log}} {
    set result [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        set value [string trim $value]
        if {![is_number $value]} {
            error "cannot parse figure $name in $source, line $lineno: [string trim $line]"
        }
        if {[dict exists $result $name]} {
            error "figure $name printed twice in $source, again at line $lineno"
        }
        dict set result $name [expr {double($value)}]
    }

    set missing {}
    foreach name $wanted {
        if {![dict exists $result $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "missing figures in $source: [join $missing {, }]"
    }
    return $result
}

# ============================================================================
# Batch run
# ============================================================================

proc shim::ngspice::run {folder name deck wanted args} {
    variable timeout
    variable spiceinit

    set limit $timeout
    foreach {option value} $args {
        switch -- $option {
            -timeout { set limit $value }
            default  { error "unknown option $option" }
        }
    }
    if {![string is integer -strict $limit] || $limit <= 0} {
        error "time-out must be a positive number of seconds, not '$limit'"
    }

    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice not found on PATH"
    }
    set watchdog [auto_execok timeout]
    if {$watchdog eq ""} {
        error "timeout (coreutils) not found on PATH"
    }

    file mkdir $folder
    set folder [file normalize $folder]
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set channel [open $init w]
        puts -nonewline $channel $spiceinit
        close $channel
    }
    set deckfile [file join $folder $name.sp]
    set logfile  [file join $folder $name.log]
    set channel [open $deckfile w]
    puts $channel $deck
    close $channel
    file delete $logfile

    # ngspice takes .spiceinit from its working folder
    set here [pwd]
    cd $folder
    try {
        exec {*}$watchdog --kill-after=10 $limit {*}$ngspice -b $name.sp >& $logfile
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status == 124 || $status == 137} {
            error "ngspice run $deckfile timed out after $limit s, see $logfile"
        }
        error "ngspice run $deckfile exited with $status, see $logfile"
    } trap CHILDKILLED {message options} {
        error "ngspice run $deckfile was killed ([lindex [dict get $options -errorcode] 2]), see $logfile"
    } finally {
        cd $here
    }

    if {![file exists $logfile]} {
        error "ngspice run $deckfile left no log"
    }
    set channel [open $logfile r]
    set text [read $channel]
    close $channel

    check_log $text $logfile
    return [figures $text $wanted $logfile]
}

package provide shim::ngspice 1.0
