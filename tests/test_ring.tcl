# ring post script

proc ring_log {name lines} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set stream [open [file join $folder run.log] w]
    puts $stream [join $lines \n]
    close $stream
    return $folder
}

proc ring_post {folder corner} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_CORNER) $corner
    set status [catch {exec tclsh [file join $root scripts ring.tcl]} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    if {$status} { error "ring.tcl failed: $output" }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    return $values
}

# A 2.2 ns tap period with its 22 edges evenly spaced, rises on even slots,
# one edge moved by a quarter of a spacing.
proc ring_lines {frequencies moved} {
    set lines {"tmin_ns             =  2.400000e+00" "edge_period         =  2.200000e-09 targ= 1e-7 trig= 1e-7" "edge_start          =  1.000000e-07"}
    foreach level {0 1 2 3 4 5 6 7 8} frequency $frequencies { lappend lines "f${level}_ghz = $frequency" }
    for {set tap 0} {$tap < 11} {incr tap} {
        foreach edge {rise fall} offset {0 11} {
            set slot [expr {(2 * $tap + $offset) % 22}]
            set time [expr {1e-7 + $slot * 1e-10 + ($slot == $moved ? 0.25e-10 : 0.0)}]
            lappend lines "$edge$tap = $time"
        }
    }
    return $lines
}

check ring_margin_and_spacing {
    set values [ring_post [ring_log ring [ring_lines {1 2 3 4 5 6 7 8 9} 5]] tt]
    # 2.4 ns against the 2.6 ns timed at tt
    expect {[dict get $values counter_margin_pct] == -7.692} "margin [dict get $values counter_margin_pct]"
    expect {[dict get $values phase_spacing_min] == 0.7500} "closest [dict get $values phase_spacing_min]"
    expect {[dict get $values phase_spacing_max] == 1.2500} "widest [dict get $values phase_spacing_max]"
    expect {[dict get $values monotonic] == 1} "monotonic"
}

check ring_fold_is_not_monotonic {
    expect {[dict get [ring_post [ring_log ring_fold [ring_lines {1 2 3 4 5 4.5 7 8 9} -1]] tt] monotonic] == 0} "fold in the middle"
    expect {[dict get [ring_post [ring_log ring_fold_start [ring_lines {2 1 3 4 5 6 7 8 9} -1]] tt] monotonic] == 0} "fold at the start"
}

check ring_missing_input_fails {
    expect_error {ring_post [ring_log ring_short [lrange [ring_lines {1 2 3 4 5 6 7 8 9} -1] 1 end]] tt} "*no value of tmin_ns*"
    expect_error {ring_post [ring_log ring_corner [ring_lines {1 2 3 4 5 6 7 8 9} -1]] nokit_corner} "*no period for corner*"
}
