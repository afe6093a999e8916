# Horner correction RTL in Verilator against fit::horner, code by code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]

set latency 27
set codes_per_mode 2048
set cases [file join $root tests cases]

# Sweeps that the fit must refuse, with the reason
set refused {
    sweep_falling.txt   "raw falls between two points"
    sweep_garbled.txt   "a raw value is not a number"
    sweep_truncated.txt "the end line and three points are missing"
}

proc fail {message} {
    puts stderr "correction: $message"
    exit 1
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build correction]}]
file mkdir $folder

# fitted sets
# Every DC sweep in tests/cases gives one set, the corner sweeps of the
# model's benches and the hand-written ones alike.
set sweeps [lsort [glob -nocomplain -directory $cases corner_sweep_*.txt sweep_*.txt]]
set sets {}
foreach path $sweeps {
    set name [file tail $path]
    if {[catch {fit::read_sweep $path} sweep]} {
        if {![dict exists $refused $name]} { fail "the fit refuses $name: $sweep" }
        continue
    }
    if {[dict exists $refused $name]} { fail "$name should be refused ([dict get $refused $name]) and is read" }
    if {[catch {fit::correction $sweep} result]} { fail "no correction from $name: $result" }
    lappend sets [list $name [dict get $result codes] [dict get $result mid] [dict get $result shift]]
}
set fitted [llength $sets]
if {$fitted == 0} { fail "no sweep in $cases gives a correction" }

# sets at the limits
# Every coefficient alone at each end of its 12-bit range, then all five at
# one end and with alternating signs, each at both ends of mid and shift.
set patterns {}
for {set index 0} {$index < 5} {incr index} {
    foreach value {-2048 2047} {
        set codes {0 0 0 0 0}
        lset codes $index $value
        lappend patterns $codes
    }
}
lappend patterns {-2048 -2048 -2048 -2048 -2048} {2047 2047 2047 2047 2047}
lappend patterns {2047 -2048 2047 -2048 2047} {-2048 2047 -2048 2047 -2048}
foreach codes $patterns {
    foreach mid {0 4095} {
        foreach shift {0 15} {
            lappend sets [list limits $codes $mid $shift]
        }
    }
}

# settings file
# One line per set and mode: slow c0 c1 c2 c3 c4 mid shift.
set lines {}
set stream [open [file join $folder settings.txt] w]
foreach set $sets {
    lassign $set name codes mid shift
    foreach slow {0 1} {
        puts $stream [join [list $slow {*}$codes $mid $shift] " "]
        lappend lines [list $codes $mid $shift $slow]
    }
}
close $stream

# build and run
set sources {}
foreach module {horner_step correction} { lappend sources [file join $root rtl nave_tally_$module.sv] }
lappend sources [file join $root benches correction_tb.sv]
foreach path $sources {
    if {![file exists $path]} { fail "missing $path" }
}
set objects [file join $folder obj]
file delete -force $objects
set jobs [expr {[catch {exec nproc} count] ? 1 : $count}]
if {[catch {exec verilator --binary -j $jobs --timescale 1ns/1ps --top-module correction_tb -Mdir $objects \
        -o correction_tb {*}$sources >& [file join $folder verilator.log]}]} {
    fail "Verilator failed, see [file join $folder verilator.log]"
}
set log [file join $folder correction.log]
if {[catch {exec [file join $objects correction_tb] +settings=[file join $folder settings.txt] \
        +log=$log >& [file join $folder run.log]}]} {
    fail "the testbench failed, see [file join $folder run.log]"
}

# read the log
if {![file exists $log]} { fail "the testbench wrote no log" }
set stream [open $log r]
set inputs {}
set outputs {}
set finished 0
while {[gets $stream text] >= 0} {
    switch -regexp -matchvar fields -- $text {
        {^i (\d+) (\d+) (\d+)$} { lappend inputs [lrange $fields 1 end] }
        {^o (\d+) (\d+)$} { lappend outputs [lrange $fields 1 end] }
        {^end \d+ (\d+)$} { set finished [lindex $fields 1] }
        default { fail "cannot read '$text' in $log" }
    }
}
close $stream
if {$finished != [llength $lines]} { fail "the testbench ran $finished of [llength $lines] settings lines" }

# every code once in every line
array set driven {}
foreach input $inputs {
    lassign $input edge line code
    incr driven($line)
    if {$code != $driven($line) - 1} { fail "line $line drives code $code out of turn" }
}
for {set line 0} {$line < [llength $lines]} {incr line} {
    if {![info exists driven($line)] || $driven($line) != $codes_per_mode} {
        fail "settings line $line was not driven with all $codes_per_mode codes"
    }
}

# Whether any Horner step leaves the 24-bit range, for coverage only. A
# saturated accumulator always ends in a clamped dout (|acc| / 16 > 65535 + 16 r),
# so comparing outputs with a wider accumulator cannot show it.
proc saturates {codes mid shift raw slow} {
    set limit [expr {1 << ($fit::accumulator_bits - 1)}]
    set difference [expr {($slow ? $raw : 4 * $raw) - $mid}]
    set accumulator [expr {[lindex $codes 4] * 32}]
    foreach index {3 2 1 0} {
        set accumulator [expr {(($accumulator * $difference) >> $shift) + [lindex $codes $index] * 32}]
        if {$accumulator >= $limit || $accumulator < -$limit} { return 1 }
    }
    return 0
}

# compare
# Outputs pair with inputs in order. An output with the wrong value or the
# wrong latency counts once, as does a missing or an extra output.
set mismatches 0
set wrong_value 0
set wrong_latency 0
set checked 0
set clamped_low 0
set clamped_high 0
set saturated 0
foreach input $inputs output [lrange $outputs 0 [llength $inputs]-1] {
    if {$output eq {}} break
    lassign $input edge line code
    lassign $output out_edge dout
    lassign [lindex $lines $line] codes mid shift slow
    set expected [fit::horner $codes $mid $shift $code $slow]
    incr checked
    if {$expected == 0} { incr clamped_low }
    if {$expected == 65535} { incr clamped_high }
    if {[saturates $codes $mid $shift $code $slow]} { incr saturated }
    set bad 0
    if {$dout != $expected} {
        incr wrong_value
        set bad 1
        if {$wrong_value <= 10} {
            puts stderr "correction: line $line code $code gives $dout, fit::horner $expected"
        }
    }
    if {$out_edge - $edge != $latency} {
        incr wrong_latency
        set bad 1
        if {$wrong_latency <= 10} {
            puts stderr "correction: line $line code $code leaves after [expr {$out_edge - $edge}] periods"
        }
    }
    incr mismatches $bad
}
set missing [expr {max([llength $inputs] - [llength $outputs], 0)}]
set extra [expr {max([llength $outputs] - [llength $inputs], 0)}]
incr mismatches [expr {$missing + $extra}]
if {$checked == 0} { fail "no code was checked" }

# the limit sets must reach every clamp
if {$clamped_low == 0 || $clamped_high == 0 || $saturated == 0} {
    fail "expected outputs at 0: $clamped_low, at 65535: $clamped_high, with a saturated accumulator: $saturated, so a clamp went untested"
}

puts "mismatches = $mismatches"
puts "sets = [llength $sets]"
puts "fitted_sets = $fitted"
puts "codes = $checked"
puts "wrong_values = $wrong_value"
puts "wrong_latencies = $wrong_latency"
puts "missing_outputs = $missing"
puts "extra_outputs = $extra"
puts "clamped_low = $clamped_low"
puts "clamped_high = $clamped_high"
puts "saturated = $saturated"
