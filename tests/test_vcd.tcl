# vcd

check vcd_reads_known_codes {
    set changes [vcd::read [file join $cases four_bits.vcd]]
    set codes [vcd::bus_at $changes {b0 b1 b2 b3} {5e-9 15e-9 25e-9 35e-9}]
    expect {$codes eq {0 1 3 10}} "codes $codes"
    # bit order: b3 alone is 8, b0 alone is 1
    expect {[vcd::bus_at $changes {b3 b2 b1 b0} {35e-9}] eq {5}} "reversed order"
}

check vcd_unknown_bit_fails {
    set changes [vcd::read [file join $cases four_bits.vcd]]
    expect_error {vcd::bus_at $changes {b0 b1 b2 b3} {45e-9}} "*b2 is 'x'*"
    expect_error {vcd::bus_at $changes {b0 b9} {5e-9}} "*no signal b9*"
}

check vcd_rejects_bad_files {
    expect_error {vcd::read [file join $cases no_such.vcd]} "*no file*"
    expect_error {vcd::read [file join $cases garbled.vcd]} "*cannot read*"
}

check vcd_mid_period_times {
    expect {[vcd::mid_period_times 1e-6 1e-8 2] eq [list [expr {1e-6 + 0.5e-8}] [expr {1e-6 + 1.5e-8}]]} "times"
}
