# flow figures and clock insertion delays

source [file join $root flow flow.tcl]

check flow_reads_tap_periods {
    set periods [flow::tap_periods [file join $cases flow_tap_clock.txt]]
    expect {[dict get $periods tt] == 1.60 && [dict get $periods slow_cold] == 2.00} "periods $periods"
    expect {[dict get $periods fast_hot] == 1.30} "fast_hot [dict get $periods fast_hot]"
}

check flow_rejects_bad_tap_periods {
    expect_error {flow::tap_periods [file join $cases flow_tap_clock_garbled.txt]} "*cannot read*"
    expect_error {flow::tap_periods [file join $cases flow_tap_clock_short.txt]} "*no period for fast_hot*"
    expect_error {flow::tap_periods [file join $cases no_such.txt]} "*no tap-clock file*"
}

check flow_reads_figures {
    set values [flow::figures "Warning: unrelated\nsetup_slack = -0.1250\nhold_slack = 0.0400\n"]
    expect {[flow::figure $values setup_slack] == -0.125} "setup [dict get $values setup_slack]"
    expect {[flow::figure $values hold_slack] == 0.04} "hold [dict get $values hold_slack]"
    expect_error {flow::figure $values power_mw} "*power_mw is missing*"
    expect_error {flow::figures "setup_slack = INF"} "*cannot read*"
    expect_error {flow::figures "hold_slack = 1e30"} "*cannot read*"
    expect_error {flow::figures "power_mw = "} "*cannot read*"
}

check flow_worst_either_order {
    expect {[flow::worst {0.2 -0.1 0.05}] == -0.1} "worst [flow::worst {0.2 -0.1 0.05}]"
    expect {[flow::worst {0.05 -0.1 0.2}] == -0.1} "worst [flow::worst {0.05 -0.1 0.2}]"
    expect_error {flow::worst {}} "*no value*"
}

check flow_reads_route_violations {
    expect {[flow::route_drc [file join $cases flow_route_metrics.json]] == 3} "violations"
    expect_error {flow::route_drc [file join $cases flow_route_metrics_garbled.json]} "*no routing violation count*"
    expect_error {flow::route_drc [file join $cases no_such.json]} "*no detailed-route metrics*"
}

# Rising counters see the source's rise (0.3 ns) and the falling one its fall (0.5 ns), so
# the mean over 2 + 1 registers is 0.3667 ns, where swapped edges would give 0.4333 ns. The
# sample register sits behind near (0.2 to 0.4 ns), the other one behind far (0.9 ns).
check flow_clock_insertion_known {
    set output [exec sta -no_splash -exit [file join $root tests flow_insertion_bench.tcl] 2>@1]
    expect {[regexp {tap = (\S+) 3\n} $output -> tap] && [near $tap 0.366667 1e-5]} "tap: $output"
    expect {[regexp {sample = (\S+) 1\n} $output -> sample] && [near $sample 0.3 1e-9]} "sample: $output"
    expect {[regexp {refused = .*reaches no register} $output]} "idle clock: $output"
    expect {[regexp {refused = no register launches} $output]} "idle capture: $output"
}
