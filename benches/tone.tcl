# Tone on transistors: DC staircase, fit, then the tone after correction

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {readback stats spectrum fit simulate converter} { source [file join $root scripts $script.tcl] }

set folder [readback::folder]
set slow [converter::slow]
lassign [converter::tone_settings] cycles fraction

set correction [converter::fitted_correction $folder $slow]

# tone
set record [converter::record $folder tone_sine $correction ".param slow=$slow cycles=$cycles fraction=$fraction"]
set raw [dict get $record raw]
set dout [dict get $record dout]
set count [llength $raw]
set rate [dict get $record rate]
set band [expr {$rate / 16.0}]
set tone [expr {[dict get $record cycles] * $rate / $count}]
set before [spectrum::analyse $raw $rate $tone $band]
set after [spectrum::analyse $dout $rate $tone $band]

puts "tone_mhz = [format %.6f [expr {$tone / 1e6}]]"
puts "level_dbfs = [format %.3f [expr {20.0 * log10([dict get $record fraction])}]]"
puts "rate_msps = [format %.3f [expr {$rate / 1e6}]]"
puts "gain_lsb_per_v = [format %.4f [dict get $correction gain]]"
puts "offset_lsb = [format %.4f [dict get $correction offset]]"
puts "amplitude_lsb = [format %.4f [dict get $before amplitude]]"
puts "sndr_raw_db = [format %.3f [dict get $before sndr_db]]"
puts "sfdr_raw_db = [format %.3f [dict get $before sfdr_db]]"
puts "sfdr_db = [format %.3f [dict get $after sfdr_db]]"
puts "sndr_db = [format %.3f [dict get $after sndr_db]]"
