# Mean raw code at each DC level of the dclevels bench

source [file join [file dirname [info script]] readback.tcl]
source [file join [file dirname [info script]] stats.tcl]

set plan [readback::plan]
set changes [vcd::read [file join [readback::folder] codes.vcd]]
set period [dict get $plan period]

set means {}
for {set level 0} {$level < [dict get $plan levels]} {incr level} {
    set first [expr {[dict get $plan tfirst] + ($level * [dict get $plan tlevel]) + [dict get $plan settle] * $period}]
    set count [expr {int([dict get $plan average])}]
    readback::require_valid $changes $first $period $count
    set mean [stats::mean [readback::codes $changes $readback::raw_bits $first $period $count]]
    puts "mean$level = [format %.4f $mean]"
    lappend means $mean
}
puts "monotonic = [stats::strictly_increasing $means]"
puts "span_lsb = [format %.4f [expr {[lindex $means end] - [lindex $means 0]}]]"
