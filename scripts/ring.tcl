# Counter margin and tap-clock edge spacing from the ring bench's log

source [file join [file dirname [info script]] readback.tcl]

set folder [readback::folder]
set stream [open [file join $folder run.log] r]
set log [read $stream]
close $stream

proc measured {name} {
    global log
    if {![regexp -line -nocase "^${name}\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "ring: no value of $name in the log"
    }
    return $value
}

# counter margin
if {![info exists env(SIGNOFF_CORNER)]} { error "ring: SIGNOFF_CORNER is not set; run this through signoff" }
set corner $env(SIGNOFF_CORNER)
set timed {}
set stream [open [file join [file dirname [file dirname [file normalize [info script]]]] flow tap_clock.txt] r]
foreach line [split [read $stream] \n] {
    if {[lindex $line 0] eq $corner} { set timed [lindex $line 1] }
}
close $stream
if {$timed eq {}} { error "ring: flow/tap_clock.txt has no period for corner $corner" }
puts "timed_ns = $timed"
puts "counter_margin_pct = [format %.3f [expr {100.0 * ([measured tmin_ns] / $timed - 1.0)}]]"

# edge phases
# Each of the 22 edges should sit near its own multiple of period/22.
set period [measured edge_period]
set start [measured edge_start]
set phases {}
for {set tap 0} {$tap < 11} {incr tap} {
    foreach edge {rise fall} {
        set time [measured $edge$tap]
        lappend phases [expr {fmod($time - $start + 10 * $period, $period)}]
    }
}
set phases [lsort -real $phases]
set spacings {}
foreach earlier [lrange $phases 0 end-1] later [lrange $phases 1 end] {
    lappend spacings [expr {($later - $earlier) * 22 / $period}]
}
lappend spacings [expr {($period + [lindex $phases 0] - [lindex $phases end]) * 22 / $period}]
puts "phase_spacing_min = [format %.4f [tcl::mathfunc::min {*}$spacings]]"
puts "phase_spacing_max = [format %.4f [tcl::mathfunc::max {*}$spacings]]"

# tuning curve
set frequencies {}
for {set level 0} {$level < 9} {incr level} { lappend frequencies [measured f${level}_ghz] }
set rising 1
foreach lower [lrange $frequencies 0 end-1] higher [lrange $frequencies 1 end] {
    if {$higher <= $lower} { set rising 0 }
}
puts "monotonic = $rising"
