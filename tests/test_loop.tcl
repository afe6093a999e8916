# loop bench margin

# linear loops of tests/cases/loop_linear.spice
set first_pole 1e6
set drive 500.0

# Loop gain as magnitude and phase in degrees
proc linear_gain {frequency gain pole load} {
    global first_pole drive
    set magnitude [expr {$gain * $load / ($load + $drive) / sqrt((1 + ($frequency / $first_pole) ** 2) * (1 + ($frequency / $pole) ** 2))}]
    set phase [expr {-(atan($frequency / $first_pole) + atan($frequency / $pole)) * 180 / acos(-1)}]
    return [list $magnitude $phase]
}

# Exact unity crossing and phase margin, by bisection
proc linear_margin {gain pole load} {
    set low 1e6
    set high 1e9
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [linear_gain $middle $gain $pole $load] 0] >= 1} { set low $middle } else { set high $middle }
    }
    return [list $low [expr {180 + [lindex [linear_gain $low $gain $pole $load] 1]}]]
}

# Run folder of the linear loops, fast mode, with loop.raw written by ngspice once
proc linear_run {name bottom top} {
    global root linear_folders first_pole drive
    if {[info exists linear_folders($name)]} { return $linear_folders($name) }
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set stream [open [file join $folder deck.sp] w]
    puts $stream "NAVE-TALLY loop test $name"
    puts $stream ".param slow=0 vin_low=0 vin_over=1 pole_first=$first_pole drive=$drive"
    foreach side {bottom top} values [list $bottom $top] {
        lassign $values gain pole load
        puts $stream ".param gain_$side=$gain pole_$side=$pole load_$side=$load"
    }
    puts $stream ".include [file join $root tests cases loop_linear.spice]"
    puts $stream ".end"
    close $stream
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > deck.log 2>@1} message]
    cd $here
    if {$status} { error "ngspice failed on $folder/deck.sp: $message" }
    set linear_folders($name) $folder
    return $folder
}

# The tone lines that loop.tcl prints, as side, frequency, magnitude and phase
proc loop_tone_lines {folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root scripts loop.tcl]} output]
    unset env(SIGNOFF_DIR)
    if {$status} { error "loop.tcl failed: $output" }
    set tones {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) tone at (\S+) MHz: \|T\| (\S+), phase (\S+) deg$} $line -> side frequency magnitude phase]} {
            lappend tones $side $frequency $magnitude $phase
        }
    }
    return $tones
}

# Second poles at 25 and 40 MHz, and sense loads of 2 and 1 kohm, so Tv and Ti differ.
set worse {40 25e6 2000}
set better {45 40e6 1000}

check loop_margin_known_worse_at_bottom {
    set values [post loop.tcl [linear_run loop_bottom_worse $worse $better]]
    lassign [linear_margin {*}$worse] crossover margin
    lassign [linear_margin {*}$better] other_crossover other_margin
    # The loops have 49.4 deg at 23.4 MHz and 59.9 deg at 25.3 MHz. Interpolating between
    # tones costs up to 0.25 deg and 0.7 %.
    expect {[near [dict get $values pm_bottom_deg] $margin 0.5]} "bottom margin [dict get $values pm_bottom_deg], not $margin"
    expect {[near [dict get $values pm_top_deg] $other_margin 0.5]} "top margin [dict get $values pm_top_deg], not $other_margin"
    expect {[near [dict get $values fc_bottom_mhz] [expr {$crossover / 1e6}] [expr {0.015 * $crossover / 1e6}]]} "bottom crossover [dict get $values fc_bottom_mhz]"
    expect {[near [dict get $values fc_top_mhz] [expr {$other_crossover / 1e6}] [expr {0.015 * $other_crossover / 1e6}]]} "top crossover [dict get $values fc_top_mhz]"
    expect {[dict get $values pm_deg] == [dict get $values pm_bottom_deg]} "worst [dict get $values pm_deg] is not the bottom's"
}

check loop_margin_known_worse_at_top {
    set values [post loop.tcl [linear_run loop_top_worse $better $worse]]
    lassign [linear_margin {*}$worse] crossover margin
    expect {[near [dict get $values pm_top_deg] $margin 0.5]} "top margin [dict get $values pm_top_deg], not $margin"
    expect {[near [dict get $values fc_top_mhz] [expr {$crossover / 1e6}] [expr {0.015 * $crossover / 1e6}]]} "top crossover [dict get $values fc_top_mhz]"
    expect {[dict get $values pm_deg] == [dict get $values pm_top_deg]} "worst [dict get $values pm_deg] is not the top's"
}

check loop_tones_known {
    set count 0
    foreach {side frequency magnitude phase} [loop_tone_lines [linear_run loop_bottom_worse $worse $better]] {
        lassign [linear_gain [expr {$frequency * 1e6}] {*}[expr {$side eq "bottom" ? $worse : $better}]] reference reference_phase
        # The bench's transient settings cost 0.3 % and 0.7 deg at the 120 MHz tone.
        expect {abs($magnitude / $reference - 1) < 0.005} "$side |T| $magnitude at $frequency MHz, not $reference"
        expect {[near $phase $reference_phase 1.0]} "$side phase $phase at $frequency MHz, not $reference_phase"
        incr count
    }
    expect {$count == 14} "$count tone lines"
}

check loop_without_crossing_fails {
    set folder [linear_run loop_low_gain {2 25e6 2000} $better]
    expect_error {post loop.tcl $folder} "*no unity crossing among the tones at the bottom input*"
    catch {post loop.tcl $folder} message
    expect {![string match "*pm_deg =*" $message]} "a figure was printed"
}

check loop_bad_input_fails {
    set folder [file join $root build tests loop_missing]
    file delete -force $folder
    file mkdir $folder
    expect_error {post loop.tcl $folder} "*no file*loop.raw*"

    set stream [open [file join [linear_run loop_bottom_worse $worse $better] loop.raw] r]
    set lines [split [read $stream] \n]
    close $stream
    set garbled [file join $root build tests loop_garbled]
    set cut [file join $root build tests loop_cut]
    set renamed [file join $root build tests loop_renamed]
    foreach folder [list $garbled $cut $renamed] {
        file delete -force $folder
        file mkdir $folder
    }
    set stream [open [file join $garbled loop.raw] w]
    puts -nonewline $stream [join [lreplace $lines 5000 5000 "\t4.1e-0.3"] \n]
    close $stream
    expect_error {post loop.tcl $garbled} "*line 5001*"
    set stream [open [file join $cut loop.raw] w]
    puts -nonewline $stream [join [lrange $lines 0 end-20] \n]
    close $stream
    expect_error {post loop.tcl $cut} "*cut short*"
    set stream [open [file join $renamed loop.raw] w]
    puts -nonewline $stream [string map {i(vsit) i(vsix)} [join $lines \n]]
    close $stream
    expect_error {post loop.tcl $renamed} "*no vector i(vsit)*"
}
