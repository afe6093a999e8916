# Codes read back from the event data that ngspice's eprvcd writes

namespace eval vcd {}

# Dictionary of name -> list of {time value} in seconds, in time order
proc vcd::read {path} {
    if {![file exists $path]} { error "vcd: no file $path" }
    set stream [open $path r]
    set text [::read $stream]
    close $stream

    set scale {}
    set names [dict create]
    set changes [dict create]
    set time {}
    set defined 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {}} continue
        if {!$defined} {
            if {[regexp {^\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $line -> count unit]} {
                set scale [expr {$count * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
            } elseif {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $line -> id name]} {
                dict set names $id $name
                dict set changes $name {}
            } elseif {[string match {$var*} $line]} {
                error "vcd: only 1-bit signals are read: '$line'"
            } elseif {[string match {$enddefinitions*} $line]} {
                set defined 1
            }
            continue
        }
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            if {$scale eq {}} { error "vcd: $path has no timescale" }
            set time [expr {$stamp * $scale}]
        } elseif {[regexp {^([01xzXZ])(\S+)$} $line -> value id]} {
            if {![dict exists $names $id]} { error "vcd: unknown signal '$id' in $path" }
            set name [dict get $names $id]
            dict lappend changes $name [list [expr {$time eq {} ? 0.0 : $time}] [string tolower $value]]
        } elseif {$line in {$dumpvars $end}} {
            continue
        } else {
            error "vcd: cannot read '$line' in $path"
        }
    }
    if {!$defined} { error "vcd: $path ends before its definitions do" }
    if {[dict size $names] == 0} { error "vcd: $path holds no signal" }
    return $changes
}

# Value of one signal at a time: the last change at or before it
proc vcd::value_at {changes name time} {
    if {![dict exists $changes $name]} { error "vcd: no signal $name" }
    set list [dict get $changes $name]
    set low 0
    set high [llength $list]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $list $middle 0] > $time} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    if {$low == 0} { return x }
    return [lindex $list [expr {$low - 1}] 1]
}

# Unsigned integers from bits listed LSB first, one at each time.
# A bit that is unknown at a sampling time is an error, never a zero.
proc vcd::bus_at {changes bits times} {
    set codes {}
    foreach time $times {
        set code 0
        set weight 1
        foreach bit $bits {
            set level [value_at $changes $bit $time]
            if {$level ni {0 1}} { error "vcd: $bit is '$level' at [format %.4g $time] s" }
            incr code [expr {$level * $weight}]
            set weight [expr {$weight * 2}]
        }
        lappend codes $code
    }
    return $codes
}

# Times in the middle of each clock period from first for count periods
proc vcd::mid_period_times {first period count} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$first + ($index + 0.5) * $period}]
    }
    return $times
}
