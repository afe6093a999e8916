# Logic testbench around the real-number core model, in Verilator

set root [file dirname [file dirname [file normalize [info script]]]]

# Each settled level must hold within this many LSB of its mean.
set recovery_lsb 2
set kinds {raw dout valid run latency gray_step gray_word skew_raw skew_window recovery}

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
file mkdir $folder

set parameters [file join $root tests cases model_parameters_tt.txt]
set sequence [file join $root tests cases logic_bench_sequence.txt]
set misses_file [file join $root tests known_misses.txt]

# inputs
set sources {}
foreach module {pkg counter raw horner_step correction logic} {
    lappend sources [file join $root rtl nave_tally_$module.sv]
}
lappend sources [file join $root rtl model nave_tally_core_model.sv] [file join $root benches logic_bench_tb.sv]
foreach path [list {*}$sources $parameters $sequence $misses_file] {
    if {![file exists $path]} { fail "missing $path" }
}

# sequence syntax
set number {-?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
set forms [list \
    {^case\s+\w+$} \
    {^correction(\s+-?\d+){7}$} \
    "^dc\\s+$number\\s+\\d+(\\s+\\d+)?\$" \
    "^tone(\\s+$number){3}\\s+\\d+\$" \
    "^creep\\s+$number\$" \
    "^(en|slow)\\s+\[01\]\\s+$number\$" \
    "^reset\\s+$number\\s+$number\$"]
set stream [open $sequence r]
set line_number 0
foreach line [split [read $stream] \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} continue
    set known 0
    foreach form $forms { if {[regexp $form $line]} { set known 1 } }
    if {!$known} { fail "cannot read line $line_number of $sequence: '$line'" }
}
close $stream

# build
set objects [file join $folder obj]
file delete -force $objects
set jobs [expr {[catch {exec nproc} count] ? 1 : $count}]
if {[catch {exec verilator --binary --timing --timescale 1ns/1fs -O2 -j $jobs -Wno-ZERODLY \
        --top-module logic_bench_tb -Mdir $objects -o logic_bench_tb {*}$sources \
        >& [file join $folder verilator.log]}]} {
    fail "Verilator failed, see [file join $folder verilator.log]"
}

# run
set log [file join $folder logic_bench.log]
file delete -force $log
if {[catch {exec [file join $objects logic_bench_tb] +parameters=$parameters +sequence=$sequence \
        +log=$log >& [file join $folder run.log]}]} {
    fail "the testbench failed, see [file join $folder run.log]"
}
if {![file exists $log]} { fail "the testbench wrote no log" }

# known misses
# Lines "logic_bench.CASE.KIND reason" list the checks of one kind in one case whose
# failures are printed apart.
set listed {}
set stream [open $misses_file r]
foreach line [split [read $stream] \n] {
    if {[regexp {^logic_bench\.(\w+)\.(\w+)\s+\S} $line -> name kind]} {
        if {$kind ni $kinds} { fail "unknown kind $kind in $misses_file" }
        lappend listed [list $name $kind]
    }
}
close $stream

# read the log
set cases {}
set segments [dict create]
set samples [dict create]
set latencies {}
set summary {}
foreach kind $kinds {
    set checks($kind) 0
    set failures($kind) 0
    set missed($kind) 0
}
array set case_failures {}
set stream [open $log r]
while {[gets $stream text] >= 0} {
    if {[regexp {^case (\S+)$} $text -> name]} {
        lappend cases $name
    } elseif {[regexp {^segment (\d+) (\S+) (-?\d+)$} $text -> segment name recover]} {
        dict set segments $segment [list $name $recover]
    } elseif {[regexp {^sample (\d+) (\d+) (\d+)$} $text -> segment position code]} {
        dict lappend samples $segment [list $position $code]
    } elseif {[regexp {^latency (\S+) ([0-9.]+) (\d+)$} $text -> name periods edges]} {
        lappend latencies [list $name $periods $edges]
    } elseif {[regexp {^detail (\S+) (\S+) ([0-9.]+) (.+)$} $text -> kind name time message]} {
        puts stderr "logic_bench: $kind in $name at $time ns: $message"
    } elseif {[regexp {^count (\S+) (\S+) (\d+) (\d+)$} $text -> kind name count failed]} {
        if {$kind ni $kinds} { fail "unknown kind $kind in $log" }
        incr checks($kind) $count
        if {[list $name $kind] in $listed} {
            incr missed($kind) $failed
        } else {
            incr failures($kind) $failed
        }
        set entry [list $name $kind]
        if {$failed > 0} { incr case_failures($entry) $failed }
    } elseif {[regexp {^beyond_width (\d+)$} $text -> beyond_width]} {
    } elseif {[regexp {^largest_advance (\d+)$} $text -> largest_advance]} {
    } elseif {[regexp {^in_flight (\d+)$} $text -> in_flight]} {
    } elseif {[regexp {^end (\d+)$} $text -> edges]} {
        set summary $edges
    } else {
        fail "cannot read '$text' in $log"
    }
}
close $stream
if {$summary eq {}} { fail "the testbench stopped before its end, see $log" }
foreach name {beyond_width largest_advance in_flight} {
    if {![info exists $name]} { fail "the testbench wrote no $name line" }
}

# recovery after steps
# From the stated sample on, every raw of the segment stays within recovery_lsb of
# the mean of the segment's second half.
dict for {segment entry} $segments {
    lassign $entry name recover
    if {$recover < 0} continue
    if {![dict exists $samples $segment]} { fail "segment $segment ($name) has no valid sample" }
    set points [dict get $samples $segment]
    set last [lindex [lsort -integer -index 0 $points] end 0]
    set total 0.0
    set count 0
    foreach point $points {
        lassign $point position code
        if {$position >= $last / 2} {
            set total [expr {$total + $code}]
            incr count
        }
    }
    if {$last / 2 < $recover || $count < 8} { fail "segment $segment ($name) is too short to judge its recovery" }
    set mean [expr {$total / $count}]
    foreach point $points {
        lassign $point position code
        if {$position < $recover} continue
        incr checks(recovery)
        if {abs($code - $mean) <= $recovery_lsb} continue
        if {[list $name recovery] in $listed} {
            incr missed(recovery)
        } else {
            incr failures(recovery)
        }
        set entry [list $name recovery]
        incr case_failures($entry)
        puts stderr "logic_bench: recovery in $name: sample $position of segment $segment reads $code, settled [format %.2f $mean]"
    }
}

# every kind must have run
set total_checks 0
set total_failures 0
set total_missed 0
foreach kind $kinds {
    if {$checks($kind) == 0} { fail "no $kind check ran" }
    incr total_checks $checks($kind)
    incr total_failures $failures($kind)
    incr total_missed $missed($kind)
}
if {[llength $latencies] == 0} { fail "raw_valid never rose after an enable" }
if {$in_flight == 0} { fail "no sample caught a count in flight, so the skew was never tried" }

foreach entry $listed {
    lassign $entry name kind
    if {$name ni $cases} {
        puts stderr "logic_bench: listed case $name is not in $sequence"
    } elseif {![info exists case_failures($entry)]} {
        puts stderr "logic_bench: listed $kind checks of $name pass"
    }
}
foreach entry [lsort [array names case_failures]] {
    lassign $entry name kind
    set state [expr {$entry in $listed ? "listed miss" : "failing"}]
    puts stderr "logic_bench: $name, $case_failures($entry) failed $kind checks ($state)"
}

set periods {}
foreach entry $latencies { lappend periods [lindex $entry 1] }
set periods [lsort -real $periods]

puts "failures = $total_failures"
puts "checks = $total_checks"
puts "known_misses = $total_missed"
foreach kind $kinds { puts "${kind}_failures = $failures($kind)" }
puts "sample_edges = $summary"
puts "beyond_width = $beyond_width"
puts "largest_counter_advance = $largest_advance"
puts "counts_sampled_in_flight = $in_flight"
puts "first_raw_periods_min = [format %.3f [lindex $periods 0]]"
puts "first_raw_periods_max = [format %.3f [lindex $periods end]]"
