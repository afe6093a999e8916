# Raw and corrected codes of a converter run, from its event data

source [file join [file dirname [info script]] vcd.tcl]

namespace eval readback {
    variable raw_bits {raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10}
    variable dout_bits {dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15}
}

# The run's folder: SIGNOFF_DIR, or the current folder by hand
proc readback::folder {} {
    global env
    return [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
}

# Dictionary from plan.txt, which the deck writes as name value pairs
proc readback::plan {{path {}}} {
    if {$path eq {}} { set path [file join [folder] plan.txt] }
    if {![file exists $path]} { error "readback: no plan file $path, so the deck did not finish" }
    set stream [open $path r]
    set words [string trim [read $stream]]
    close $stream
    if {[llength $words] % 2 != 0} { error "readback: cannot read the plan '$words'" }
    foreach {name value} $words {
        if {![string is double -strict $value]} { error "readback: plan value $name is '$value'" }
    }
    return $words
}

# Codes held by a bus in the middle of count clock periods from first.
# The clock rises at period/2, so the middle of a period is a multiple of it.
proc readback::codes {changes bits first period count} {
    set start [expr {$period * ceil($first / $period - 1e-6)}]
    return [vcd::bus_at $changes $bits [vcd::mid_period_times [expr {$start - $period / 2}] $period $count]]
}

proc readback::require_valid {changes first period count} {
    set flags [codes $changes raw_valid $first $period $count]
    if {[lsearch -exact $flags 0] >= 0} {
        error "readback: raw_valid is low in the window from [format %.4g $first] s"
    }
}
