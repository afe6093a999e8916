# readback and the post scripts of the converter benches

# A folder with a plan and a VCD of raw codes that change 1 ps after each
# rising clock edge (at period/2 + k period), as the logic's register does.
proc converter_run {name plan codes {valid {}}} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set stream [open [file join $folder plan.txt] w]
    puts $stream $plan
    close $stream
    set period [dict get $plan period]
    set names {raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw_valid}
    set stream [open [file join $folder codes.vcd] w]
    puts $stream "\$timescale 1 fs \$end"
    foreach bit $names index [lsort -integer [lrange {33 34 35 36 37 38 39 40 41 42 43 44} 0 end]] {
        puts $stream "\$var wire 1 [format %c $index] $bit \$end"
    }
    puts $stream "\$enddefinitions \$end\n\$dumpvars"
    foreach index {33 34 35 36 37 38 39 40 41 42 43 44} { puts $stream "0[format %c $index]" }
    puts $stream "\$end"
    set step 0
    foreach code $codes {
        set time [expr {round((($step + 0.5) * $period + 1e-12) * 1e15)}]
        puts $stream "#$time"
        for {set bit 0} {$bit < 11} {incr bit} { puts $stream "[expr {($code >> $bit) & 1}][format %c [expr {33 + $bit}]]" }
        set flag [expr {$valid eq {} ? 1 : [lindex $valid $step]}]
        puts $stream "$flag[format %c 44]"
        incr step
    }
    close $stream
    return $folder
}

check readback_codes_line_up_with_the_clock {
    # The code leaving the register at edge k is read in period k, not k + 1.
    set folder [converter_run readback {period 1e-8 tfirst 3e-8 samples 4} {5 6 7 8 9 10 11}]
    set changes [vcd::read [file join $folder codes.vcd]]
    set codes [readback::codes $changes $readback::raw_bits 3e-8 1e-8 4]
    expect {$codes eq {7 8 9 10}} "codes $codes"
}

check readback_plan_must_be_whole {
    set folder [file join $root build tests plan]
    file mkdir $folder
    set stream [open [file join $folder plan.txt] w]
    puts $stream "period 1e-8 tfirst"
    close $stream
    expect_error {readback::plan [file join $folder plan.txt]} "*cannot read the plan*"
    set stream [open [file join $folder plan.txt] w]
    puts $stream "period 1e-8 tfirst abc"
    close $stream
    expect_error {readback::plan [file join $folder plan.txt]} "*tfirst is 'abc'*"
    expect_error {readback::plan [file join $folder missing.txt]} "*no plan file*"
}

check midscale_deviation_either_order {
    # 64 codes alternate 56 and 57 with one 60: the mean is 56.5625, the worst 3.4375 away
    foreach place {2 60} {
        set codes {}
        for {set index 0} {$index < 64} {incr index} { lappend codes [expr {$index == $place ? 60 : 56 + $index % 2}] }
        set folder [converter_run midscale$place {period 1e-8 tfirst 5e-8 samples 64} [concat {0 0 0 0} $codes {56 57}]]
        set values [post midscale.tcl $folder]
        expect {[dict get $values dev_lsb] == 3.4375} "dev [dict get $values dev_lsb] with the outlier at $place"
        expect {[dict get $values mean_lsb] == 56.5625} "mean [dict get $values mean_lsb]"
    }
}

check midscale_invalid_window_fails {
    set folder [converter_run midscale_invalid {period 1e-8 tfirst 5e-8 samples 4} {0 0 0 0 0 56 57 56 57 56} {0 0 0 0 0 1 0 1 1 1}]
    expect_error {post midscale.tcl $folder} "*raw_valid is low*"
}

check dclevels_span_and_monotonic {
    # five levels of 4 settle and 4 averaged periods, codes 10, 20, 30, 40, 50 (+1 on odd samples)
    set codes {0 0}
    foreach level {10 20 30 40 50} { foreach sample {0 1 2 3 4 5 6 7} { lappend codes [expr {$level + $sample % 2}] } }
    set folder [converter_run dclevels {period 1e-8 tfirst 2e-8 tlevel 8e-8 settle 4 average 4 levels 5} $codes]
    set values [post dclevels.tcl $folder]
    expect {[dict get $values span_lsb] == 40.0} "span [dict get $values span_lsb]"
    expect {[dict get $values monotonic] == 1} "monotonic"
    expect {[dict get $values mean0] == 10.5} "mean0 [dict get $values mean0]"

    set codes {0 0}
    foreach level {10 20 15 40 50} { foreach sample {0 1 2 3 4 5 6 7} { lappend codes $level } }
    set folder [converter_run dclevels_fold {period 1e-8 tfirst 2e-8 tlevel 8e-8 settle 4 average 4 levels 5} $codes]
    expect {[dict get [post dclevels.tcl $folder] monotonic] == 0} "a fold is not monotonic"
}

check startup_counts_periods_to_settle {
    # Code k leaves the register at (k + 0.5) periods. en rises at 20 ns and again
    # 26 periods later. The first start settles with the code that leaves at 75 ns,
    # 5.5 periods after en (6); the second with the one at 385 ns, 10.5 after 280 ns (11).
    set first [concat {0 0 0 0 0} [lrepeat 15 50]]
    set second [concat {0 0 0 0 0 0 0 0 0 30} [lrepeat 10 70]]
    set codes [concat {0 0} $first [lrepeat 6 0] $second [lrepeat 6 0]]
    set valid [concat {0 0} [lrepeat 20 1] [lrepeat 6 0] [lrepeat 20 1] [lrepeat 6 0]]
    set folder [converter_run startup "period 1e-8 ten 2e-8 tcycle 2.6e-7 on 20 starts 2" $codes $valid]
    set values [post startup.tcl $folder]
    expect {[dict get $values periods0] == 6} "periods0 [dict get $values periods0]"
    expect {[dict get $values periods1] == 11} "periods1 [dict get $values periods1]"
    expect {[dict get $values periods] == 11} "worst [dict get $values periods]"
}

check startup_unsettled_counts_whole_window {
    set codes [concat {0 0} {0 0 0 0 0 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140}]
    set folder [converter_run startup_ramp "period 1e-8 ten 2e-8 tcycle 2e-7 on 20 starts 1" $codes]
    expect {[dict get [post startup.tcl $folder] periods] >= 20} "a ramp never settles"
}
