# Typical tone on transistors: DC staircase, fit, then the tone after correction

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {readback stats spectrum fit simulate} { source [file join $root scripts $script.tcl] }

set folder [readback::folder]

proc simulate {name} {
    global folder
    return [simulate::run $folder $name]
}

# staircase and fit
set place [simulate tone_sweep]
set plan [readback::plan [file join $place plan.txt]]
set changes [vcd::read [file join $place codes.vcd]]
set period [dict get $plan period]
set levels [expr {int([dict get $plan levels])}]
set sweep [file join $folder sweep.txt]
set stream [open $sweep w]
puts $stream "# DC staircase of the tone bench\nmode fast\npoints $levels"
for {set level 0} {$level < $levels} {incr level} {
    set first [expr {[dict get $plan tfirst] + $level * [dict get $plan tlevel] + [dict get $plan settle] * $period}]
    set count [expr {int([dict get $plan average])}]
    readback::require_valid $changes $first $period $count
    set vin [expr {[dict get $plan vin_low] + $level * ([dict get $plan vin_high] - [dict get $plan vin_low]) / ($levels - 1)}]
    puts $stream "[format %.6f $vin] [format %.4f [stats::mean [readback::codes $changes $readback::raw_bits $first $period $count]]]"
}
puts $stream end
close $stream
set correction [fit::correction [fit::read_sweep $sweep]]

# tone
file mkdir [file join $folder tone_sine]
fit::write_correction [file join $folder tone_sine correction.txt] $correction
fit::write_correction_hex [file join $folder tone_sine correction.hex] $correction
set place [simulate tone_sine]
set plan [readback::plan [file join $place plan.txt]]
set changes [vcd::read [file join $place codes.vcd]]
set period [dict get $plan period]
set count [expr {int([dict get $plan samples])}]
set first [dict get $plan tfirst]
set later [expr {$first + [dict get $plan latency] * $period}]
readback::require_valid $changes $first $period $count
if {[lsearch -exact [readback::codes $changes dout_valid $later $period $count] 0] >= 0} {
    error "tone: dout_valid is low in the tone window"
}
set raw [readback::codes $changes $readback::raw_bits $first $period $count]
set dout [readback::codes $changes $readback::dout_bits $later $period $count]
set rate [expr {1.0 / $period}]
set band [expr {$rate / 16.0}]
set tone [expr {[dict get $plan cycles] * $rate / $count}]
set before [spectrum::analyse $raw $rate $tone $band]
set after [spectrum::analyse $dout $rate $tone $band]

puts "tone_mhz = [format %.6f [expr {$tone / 1e6}]]"
puts "gain_lsb_per_v = [format %.4f [dict get $correction gain]]"
puts "offset_lsb = [format %.4f [dict get $correction offset]]"
puts "amplitude_lsb = [format %.4f [dict get $before amplitude]]"
puts "sndr_raw_db = [format %.3f [dict get $before sndr_db]]"
puts "sfdr_raw_db = [format %.3f [dict get $before sfdr_db]]"
puts "sfdr_db = [format %.3f [dict get $after sfdr_db]]"
puts "sndr_db = [format %.3f [dict get $after sndr_db]]"
