# step post script

set step_plan "period 1e-8 ten 2e-8 level 16 tdown 1.85e-7 tup 3.45e-7 tend 5.05e-7 vdd 1.8 vin_low 0.05 vin_over 0.3545"

# Raw codes with the steps at code 18 and code 34, each code k leaving the
# register at (k + 0.5) periods. The top level dithers 80 and 81, the bottom 20 and 21.
proc step_codes {down up} {
    set codes [lrepeat 5 0]
    for {set index 5} {$index < 18} {incr index} { lappend codes [expr {80 + $index % 2}] }
    set codes [concat $codes $down]
    for {set index [llength $codes]} {$index < 34} {incr index} { lappend codes [expr {20 + $index % 2}] }
    set codes [concat $codes $up]
    for {set index [llength $codes]} {$index < 51} {incr index} { lappend codes [expr {80 + $index % 2}] }
    return $codes
}

proc step_run {name codes raw {plan {}} {valid {}}} {
    global cases step_plan
    if {$plan eq {}} { set plan $step_plan }
    if {$valid eq {}} { set valid [concat [lrepeat 5 0] [lrepeat [expr {[llength $codes] - 5}] 1]] }
    set folder [converter_run $name $plan $codes $valid]
    if {$raw ne {}} { file copy -force [file join $cases $raw] [file join $folder step.raw] }
    return $folder
}

# Down: codes leave 80 at 2 periods after the step and settle at the 6th (5 periods).
# Up: codes leave 20 at 1 period, pass 85 and settle at the 3rd (3 periods).
# step_down_worse.txt: vring falls from 1.35 to 1.03 V and settles at 1.05 V (20 mV) with
# a 1 mV triangle in its last 4 periods, then rises to 1.362 V and settles at 1.35 V
# (12 mV). ibias spans 0.62 to 0.92 V after the first step, vb 1.0 to 1.2 V, and on
# dips to 1.0 V before the steps.
check step_known_down_worse {
    set codes [step_codes {80 81 60 40 30 25 21} {20 50 85}]
    set values [post step.tcl [step_run step_down_worse $codes step_down_worse.txt]]
    foreach {name expected} {
        periods_down 5 periods_up 3 periods 5 latency_down 2 latency_up 1 settled_down 1 settled_up 1
        code_start 80.500 final_down 20.500 final_up 80.500
        overshoot_down_mv 20.00 overshoot_up_mv 12.00 overshoot_mv 20.00 ripple_down_mv 1.00 ripple_up_mv 0.00
        vring_start_v 1.3500 vring_down_v 1.0500 vring_up_v 1.3500
        ibias_op_v 0.7500 ibias_swing_mv 300.00 vb_swing_mv 200.00 on_low_v 1.0000 on_min 1
        t_down_ns 185.000 t_up_ns 345.000
    } {
        expect {[dict exists $values $name] && [dict get $values $name] == $expected} "$name [expr {[dict exists $values $name] ? [dict get $values $name] : {missing}}], not $expected"
    }
}

# The same steps the other way round: the down step settles in 3 periods after an
# undershoot to 15, the up step in 5. vring overshoots 12 mV down and 20 mV up, ibias
# spans 0.70 to 0.85 V after the first step (1.2 V before it), and on dips to 0.85 V.
check step_known_up_worse {
    set codes [step_codes {80 50 15} {20 21 40 60 70 76 79}]
    set values [post step.tcl [step_run step_up_worse $codes step_up_worse.txt]]
    foreach {name expected} {
        periods_down 3 periods_up 5 periods 5 latency_down 1 latency_up 2
        overshoot_down_mv 12.00 overshoot_up_mv 20.00 overshoot_mv 20.00
        ibias_swing_mv 150.00 vb_swing_mv 0.00 on_low_v 0.8500 on_min 0
    } {
        expect {[dict get $values $name] == $expected} "$name [dict get $values $name], not $expected"
    }
}

check step_unsettled_counts_whole_window {
    # raw still falls 2 LSB a period at the end of the bottom level (40 to 34), and the
    # up step's first code (40) has not left that level, though it lies 3 LSB above its mean.
    set down {80 81}
    for {set code 60} {$code >= 34} {incr code -2} { lappend down $code }
    set values [post step.tcl [step_run step_ramp [step_codes $down {40 50 85}] step_down_worse.txt]]
    expect {[dict get $values periods_down] == 16 && [dict get $values settled_down] == 0} "ramp: [dict get $values periods_down] periods, settled [dict get $values settled_down]"
    expect {[dict get $values periods] == 16} "worst [dict get $values periods]"
    expect {[dict get $values periods_up] == 3 && [dict get $values latency_up] == 1} "up step: [dict get $values periods_up] periods from [dict get $values latency_up]"
}

check step_missing_or_garbled_input_fails {
    set codes [step_codes {80 81 60 40 30 25 21} {20 50 85}]
    expect_error {post step.tcl [step_run step_no_raw $codes {}]} "*no file*step.raw*"
    expect_error {post step.tcl [step_run step_cut $codes step_cut.txt]} "*cut short*"
    set plan [string map {" tup 3.45e-7" ""} $step_plan]
    expect_error {post step.tcl [step_run step_no_tup $codes step_down_worse.txt $plan]} "*the plan has no tup*"
    set folder [step_run step_no_codes $codes step_down_worse.txt]
    file delete [file join $folder codes.vcd]
    expect_error {post step.tcl $folder} "*vcd: no file*"
    expect_error {post step.tcl [step_run step_flat [lrepeat 51 80] step_down_worse.txt]} "*raw ends at 80.00, within 4.0 LSB*"
    set valid [concat [lrepeat 5 0] [lrepeat 10 1] 0 [lrepeat 35 1]]
    expect_error {post step.tcl [step_run step_invalid $codes step_down_worse.txt {} $valid]} "*raw_valid is low*"
}
