# Tests of the measurement scripts and the fit

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {readback stats spectrum fit} { source [file join $root scripts $script.tcl] }
set cases [file join $root tests cases]

set passed 0
set failed 0
set missed {}
array set known_misses {}
set stream [open [file join $root tests known_misses.txt] r]
foreach line [split [read $stream] \n] {
    if {[regexp {^(\S+)\s+(.+)$} $line -> name reason] && [string index $name 0] ne "#"} { set known_misses($name) $reason }
}
close $stream

proc check {name script} {
    global passed failed missed known_misses
    set status [catch {uplevel 1 $script} message]
    if {$status == 0 || $status == 2} {
        incr passed
        return
    }
    if {[info exists known_misses($name)]} {
        lappend missed "$name: $message ($known_misses($name))"
        return
    }
    incr failed
    puts "FAIL $name: $message"
}

proc expect {condition text} {
    if {![uplevel 1 [list expr $condition]]} { error $text }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} { error "no error from: $script" }
    if {![string match $pattern $message]} { error "error '$message' does not match '$pattern'" }
}

proc near {value reference tolerance} {
    return [expr {abs($value - $reference) <= $tolerance}]
}

# Figures that a post script prints for a run folder
proc post {script folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root scripts $script]} output]
    unset env(SIGNOFF_DIR)
    if {$status} { error "$script failed: $output" }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    return $values
}

# tone records
proc tone {count bin amplitude {spurs {}}} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {100.0 + $amplitude * sin(2 * acos(-1) * $bin * $index / $count)}]
        foreach {spur_bin spur_amplitude} $spurs {
            set value [expr {$value + $spur_amplitude * cos(2 * acos(-1) * $spur_bin * $index / $count)}]
        }
        lappend codes $value
    }
    return $codes
}

foreach file [lsort [glob [file join $root tests test_*.tcl]]] { source $file }

foreach line $missed { puts "known miss $line" }
puts "[llength $missed] known misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
