# fit

check fit_reads_sweep {
    set sweep [fit::read_sweep [file join $cases sweep_good.txt]]
    expect {[dict get $sweep mode] eq "fast"} "mode"
    expect {[llength [dict get $sweep points]] == 8} "points"
}

check fit_rejects_bad_sweeps {
    expect_error {fit::read_sweep [file join $cases sweep_truncated.txt]} "*truncated*"
    expect_error {fit::read_sweep [file join $cases sweep_garbled.txt]} "*cannot read*"
    expect_error {fit::read_sweep [file join $cases sweep_falling.txt]} "*not strictly increasing*"
    expect_error {fit::read_sweep [file join $cases no_such.txt]} "*no sweep file*"
}

check fit_line_known {
    lassign [fit::line {0 1 2 3} {1 3 5 7}] offset gain
    expect {[near $offset 1.0 1e-12] && [near $gain 2.0 1e-12]} "line $offset $gain"
    lassign [fit::line {3 2 1 0} {-5 -3 -1 1}] offset gain
    expect {[near $offset 1.0 1e-12] && [near $gain -2.0 1e-12]} "falling line $offset $gain"
}

check fit_horner_known {
    # fast raw 25 is raw' 100; mid 200, shift 7: u = -0.78125, u^4 = 0.3725 raw' (5.96 sixteenths)
    expect {[fit::horner {0 0 0 0 8} 200 7 25 0] == 1606} "c4 = 1: [fit::horner {0 0 0 0 8} 200 7 25 0]"
    expect {[fit::horner {0 0 0 0 -8} 200 7 25 0] == 1594} "c4 = -1: [fit::horner {0 0 0 0 -8} 200 7 25 0]"
    # slow raw 300 against mid 200: c1 = 2 and c0 = -1.5 give 300 + 2 (100 / 128) - 1.5 = 300.0625
    expect {[fit::horner {-12 16 0 0 0} 200 7 300 1] == 4801} "slow c1: [fit::horner {-12 16 0 0 0} 200 7 300 1]"
    expect {[fit::horner {0 0 0 0 0} 0 0 0 0] == 0} "zero"
}

check fit_fixed_point_follows_polynomial {
    # The fixed-point result stays within 0.35 raw' of raw' plus the real polynomial.
    set sweep [fit::read_sweep [file join $cases sweep_good.txt]]
    set result [fit::correction $sweep]
    foreach point [dict get $sweep points] {
        lassign $point vin raw
        # raw is a mean here, so the fixed-point input is its nearest integer
        set dout [fit::horner [dict get $result codes] [dict get $result mid] [dict get $result shift] [expr {int(round($raw))}] 0]
        set real [expr {4 * round($raw)}]
        set u [expr {(4 * round($raw) - [dict get $result mid]) / double(1 << [dict get $result shift])}]
        foreach power {0 1 2 3 4} value [dict get $result real] { set real [expr {$real + $value * $u ** $power}] }
        expect {abs($dout / 16.0 - $real) < 0.35} "fixed point [expr {$dout / 16.0}] against real $real at $vin"
    }
}

check fit_corrects_its_own_sweep {
    # Corrected sweep points lie within 0.5 raw' of the raw line (4 times the line in fast mode).
    set sweep [fit::read_sweep [file join $cases sweep_good.txt]]
    set result [fit::correction $sweep]
    foreach point [dict get $sweep points] {
        lassign $point vin raw
        set line [expr {4 * ([dict get $result offset] + [dict get $result gain] * $vin)}]
        set real [expr {4 * $raw}]
        set u [expr {(4 * $raw - [dict get $result mid]) / double(1 << [dict get $result shift])}]
        foreach power {0 1 2 3 4} value [dict get $result real] { set real [expr {$real + $value * $u ** $power}] }
        expect {abs($real - $line) < 0.5} "corrected $real against line $line at $vin"
    }
}
