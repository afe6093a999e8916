# ngspice runs of the project's deck bodies under a signoff command testbench

namespace eval simulate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Text of a project file with $ROOT filled in and its project includes read
# in, so that the deck runs from any folder
proc simulate::expand {path} {
    variable root
    set stream [open $path r]
    set text [string map [list {$ROOT} $root] [read $stream]]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> name] && [string match $root/* $name]} {
            lappend lines [expand $name]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# One ngspice run of benches/NAME.spice in a folder of its own under folder. The
# title, the corner's header and the cells come first, as in every signoff deck.
# Returns the run's folder; the run must leave the file expected there.
proc simulate::run {folder name {expected plan.txt} {prefix {}}} {
    variable root
    global env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)]} { error "simulate: $variable is not set; run this bench through signoff" }
    }
    set place [file join $folder $name]
    file mkdir $place
    set stream [open [file join $place $name.sp] w]
    puts $stream "NAVE-TALLY $name"
    puts $stream ".include \"$env(SIGNOFF_HEADER)\""
    puts $stream ".include \"$env(SIGNOFF_NETLIST)\""
    if {$prefix ne {}} { puts $stream $prefix }
    puts $stream [expand [file join $root benches $name.spice]]
    puts $stream ".end"
    close $stream

    # retry after a crash
    # ngspice once aborted with "free(): double free" at the start of the tone's sine run
    # in a CI check, and did not in two reruns of the same deck. A run that aborts is
    # kept as NAME.crash.log, reported, and run once more; a second abort fails the bench.
    set here [pwd]
    cd $place
    for {set attempt 1} {$attempt <= 2} {incr attempt} {
        set status [catch {exec ngspice -b $name.sp >& $name.log} message options]
        set aborted [expr {$status != 0 && [lindex [dict get $options -errorcode] 0] eq "CHILDKILLED"}]
        if {!$aborted} { break }
        file rename -force $name.log $name.crash.log
        puts stderr "simulate: ngspice aborted in $name ([lindex [dict get $options -errorcode] end]), attempt $attempt of 2"
    }
    cd $here
    if {$aborted} { error "simulate: ngspice aborted twice in $name, see [file join $place $name.crash.log]" }
    set stream [open [file join $place $name.log] r]
    set log [read $stream]
    close $stream
    set failure {^\s*(Error|ERROR|Fatal|fatal)\M.*$|simulation\(s\) aborted|Timestep too small|Cannot open|Message: .*(failed to|cannot open|mismatched)}
    if {[regexp -line $failure $log found]} {
        error "simulate: ngspice failed in $name: $found"
    }
    if {$expected ne {} && ![file exists [file join $place $expected]]} {
        error "simulate: $name wrote no $expected, see [file join $place $name.log]"
    }
    return $place
}

# Values printed as "name = number" in a run's log
proc simulate::values {place name} {
    set stream [open [file join $place $name.log] r]
    set log [read $stream]
    close $stream
    set values {}
    foreach {all key value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $log] {
        if {[string is double -strict $value]} { dict set values $key $value }
    }
    return $values
}
