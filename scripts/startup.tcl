# Sample periods from each rise of en until raw stays within 2 LSB of its final value

source [file join [file dirname [info script]] readback.tcl]
source [file join [file dirname [info script]] stats.tcl]

set plan [readback::plan]
set changes [vcd::read [file join [readback::folder] codes.vcd]]
set period [dict get $plan period]
set count [expr {int([dict get $plan on])}]

set worst 0
for {set start 0} {$start < [dict get $plan starts]} {incr start} {
    set enable [expr {[dict get $plan ten] + $start * [dict get $plan tcycle]}]

    # codes, with an invalid one never counted as settled
    set codes {}
    foreach code [readback::codes $changes $readback::raw_bits $enable $period $count] \
            flag [readback::codes $changes raw_valid $enable $period $count] {
        lappend codes [expr {$flag ? $code : -1000}]
    }
    # A start that never settles inside the window counts as the whole window.
    set final [stats::mean [lrange $codes end-3 end]]
    set index [stats::settling_index $codes $final 2.0]
    if {$index < 0 || $index > $count - 4} { set index $count }

    # The code read in a period's middle left the register at its rising edge.
    set first_edge [expr {$period * ceil($enable / $period - 1e-6) - $period / 2}]
    set periods [expr {int(ceil(($first_edge + $index * $period - $enable) / $period - 1e-6))}]
    puts "final$start = [format %.3f $final]"
    puts "periods$start = $periods"
    set worst [expr {max($worst, $periods)}]
}
puts "periods = $worst"
