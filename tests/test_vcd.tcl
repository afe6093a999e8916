# vcd

# Event data is written at test time, so no waveform file is kept in the tree.
proc vcd_case {name text} {
    global root
    set folder [file join $root build tests vcd]
    file mkdir $folder
    set path [file join $folder $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

set four_bits [vcd_case four_bits.vcd {$timescale 1 fs $end
$var wire 1 ! b0 $end
$var wire 1 " b1 $end
$var wire 1 # b2 $end
$var wire 1 $ b3 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#10000000
x!
#10001000
1!
#20000000
x"
#20001000
1"
#30000000
x$
#30001000
1$
#30002000
x!
#30003000
0!
#40000000
x#
}]
set garbled [vcd_case garbled.vcd {$timescale 1 fs $end
$var wire 1 ! b0 $end
$enddefinitions $end
#10
1!
#2x0
0!
}]

check vcd_reads_known_codes {
    set changes [vcd::read $four_bits]
    set codes [vcd::bus_at $changes {b0 b1 b2 b3} {5e-9 15e-9 25e-9 35e-9}]
    expect {$codes eq {0 1 3 10}} "codes $codes"
    # bit order: b3 alone is 8, b0 alone is 1
    expect {[vcd::bus_at $changes {b3 b2 b1 b0} {35e-9}] eq {5}} "reversed order"
}

check vcd_unknown_bit_fails {
    set changes [vcd::read $four_bits]
    expect_error {vcd::bus_at $changes {b0 b1 b2 b3} {45e-9}} "*b2 is 'x'*"
    expect_error {vcd::bus_at $changes {b0 b9} {5e-9}} "*no signal b9*"
}

check vcd_rejects_bad_files {
    expect_error {vcd::read [file join [file dirname $four_bits] no_such.vcd]} "*no file*"
    expect_error {vcd::read $garbled} "*cannot read*"
}

check vcd_mid_period_times {
    expect {[vcd::mid_period_times 1e-6 1e-8 2] eq [list [expr {1e-6 + 0.5e-8}] [expr {1e-6 + 1.5e-8}]]} "times"
}
