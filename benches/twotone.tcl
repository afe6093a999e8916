# Two tones near the top of the band on transistors, in the mode and at the level that
# signoff sets: DC staircase, fit, then the two-tone record after correction

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {readback stats spectrum fit simulate converter} { source [file join $root scripts $script.tcl] }

set folder [readback::folder]
set slow [converter::slow]
# -3 dBFS without --at, the level of twotone_tt
set dbfs [converter::level -3]

set correction [converter::fitted_correction $folder $slow]

# two tones
set record [converter::record $folder twotone_sine $correction ".param slow=$slow dbfs=$dbfs"]
set raw [dict get $record raw]
set dout [dict get $record dout]
set count [llength $raw]
set rate [dict get $record rate]
set band [expr {$rate / 16.0}]
set first [expr {[dict get $record first_cycles] * $rate / $count}]
set second [expr {[dict get $record second_cycles] * $rate / $count}]
set before [spectrum::twotone $raw $rate $first $second $band]
set after [spectrum::twotone $dout $rate $first $second $band]

puts "first_mhz = [format %.6f [expr {$first / 1e6}]]"
puts "second_mhz = [format %.6f [expr {$second / 1e6}]]"
puts "level_dbfs = [format %.3f [dict get $record dbfs]]"
puts "rate_msps = [format %.3f [expr {$rate / 1e6}]]"
puts "gain_lsb_per_v = [format %.4f [dict get $correction gain]]"
puts "offset_lsb = [format %.4f [dict get $correction offset]]"
lassign [dict get $before amplitudes] first_lsb second_lsb
puts "first_amplitude_lsb = [format %.4f $first_lsb]"
puts "second_amplitude_lsb = [format %.4f $second_lsb]"
foreach {result suffix} [list $before _raw $after {}] {
    puts "sndr${suffix}_db = [format %.3f [dict get $result sndr_db]]"
    puts "sfdr${suffix}_db = [format %.3f [dict get $result sfdr_db]]"
    puts "im2${suffix}_dbc = [format %.3f [dict get $result im2_dbc]]"
    puts "im3${suffix}_dbc = [format %.3f [dict get $result im3_dbc]]"
}
