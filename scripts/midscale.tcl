# Spread of raw codes at a DC input

source [file join [file dirname [info script]] readback.tcl]
source [file join [file dirname [info script]] stats.tcl]

set plan [readback::plan]
set changes [vcd::read [file join [readback::folder] codes.vcd]]
set period [dict get $plan period]
set first [dict get $plan tfirst]
set count [expr {int([dict get $plan samples])}]

readback::require_valid $changes $first $period $count
set codes [readback::codes $changes $readback::raw_bits $first $period $count]
puts "mean_lsb = [format %.4f [stats::mean $codes]]"
puts "dev_lsb = [format %.4f [stats::largest_deviation $codes]]"
puts "codes_low = [tcl::mathfunc::min {*}$codes]"
puts "codes_high = [tcl::mathfunc::max {*}$codes]"
