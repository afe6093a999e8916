# Fit against a known quartic, and a truncated sweep

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]
package require math::linearalgebra

# synthetic sweep
# vin(u) is the known quartic, u = (4 raw - mid) / 2^shift over 17 points.
# Mean codes are written with three decimals, as the benches print them.
set known {0.62 0.17 -0.012 0.006 -0.003}
set mid 200
set shift 7
set points {}
for {set index 0} {$index < 17} {incr index} {
    set raw [expr {20.0 + 60.0 * $index / 16.0}]
    set u [expr {(4 * $raw - $mid) / double(1 << $shift)}]
    set vin 0.0
    foreach power {0 1 2 3 4} q $known { set vin [expr {$vin + $q * $u ** $power}] }
    lappend points [list [format %.6f $vin] [format %.3f $raw]]
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build fit]}]
file mkdir $folder
set whole [file join $folder sweep.txt]
set stream [open $whole w]
puts $stream "mode fast\npoints [llength $points]"
foreach point $points { puts $stream [join $point " "] }
puts $stream end
close $stream

# expected coefficients
# The raw line comes from an SVD solve here, apart from the fit's own sums.
# The correction is the line less raw' = mid + 2^shift u.
set matrix {}
set raws {}
foreach point $points {
    lappend matrix [list 1.0 [lindex $point 0]]
    lappend raws [lindex $point 1]
}
lassign [::math::linearalgebra::leastSquaresSVD $matrix $raws] offset gain
set expected {}
foreach power {0 1 2 3 4} q $known {
    set value [expr {4 * $gain * $q}]
    if {$power == 0} { set value [expr {$value + 4 * $offset - $mid}] }
    if {$power == 1} { set value [expr {$value - (1 << $shift)}] }
    lappend expected $value
}

set result [fit::correction [fit::read_sweep $whole]]
if {[dict get $result mid] != $mid || [dict get $result shift] != $shift} {
    puts stderr "fit chose mid [dict get $result mid] and shift [dict get $result shift], not $mid and $shift"
    exit 1
}
set worst 0.0
foreach value [dict get $result real] reference $expected {
    set worst [expr {max($worst, 100.0 * abs($value - $reference) / abs($reference))}]
}
puts "quartic_error_pct = [format %.4g $worst]"

# truncated sweep
set cut [file join $folder truncated.txt]
set stream [open $whole r]
set lines [split [string trim [read $stream]] \n]
close $stream
set stream [open $cut w]
puts $stream [join [lrange $lines 0 end-8] \n]
close $stream
puts "truncated_rejected = [expr {[catch {fit::read_sweep $cut}] ? 1 : 0}]"
