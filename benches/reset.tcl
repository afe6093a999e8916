# Reset test of nave_tally_logic in Icarus: outputs with an x or z bit

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build reset]}]
file mkdir $folder

# build and run
set sources {}
foreach module {pkg counter raw horner_step correction logic} {
    lappend sources [file join $root rtl nave_tally_$module.sv]
}
lappend sources [file join $root benches reset_tb.sv]
foreach path $sources {
    if {![file exists $path]} { fail "missing $path" }
}
set program [file join $folder reset_tb.vvp]
file delete -force $program
if {[catch {exec iverilog -g2012 -s reset_tb -o $program {*}$sources >& [file join $folder iverilog.log]}]} {
    fail "Icarus failed to compile, see [file join $folder iverilog.log]"
}
set log [file join $folder vvp.log]
if {[catch {exec vvp -n $program >& $log}]} { fail "vvp failed, see $log" }

# read the log
set stream [open $log r]
set reported 0
set summary {}
while {[gets $stream text] >= 0} {
    if {[regexp {^unknown (\S+) (\S+) (\S+)$} $text -> name time label]} {
        incr reported
        if {$reported <= 20} { puts stderr "reset: $name unknown at $time ps ($label)" }
    } elseif {[regexp {^done (\d+) (\d+) (\d+)$} $text -> checks unknown valid]} {
        set summary [list $checks $unknown $valid]
    } else {
        fail "cannot read '$text' in $log"
    }
}
close $stream
if {$summary eq {}} { fail "the testbench stopped before its end, see $log" }
lassign $summary checks unknown valid
if {$unknown != $reported} { fail "the testbench counts $unknown unknown outputs and lists $reported" }
if {$checks == 0} { fail "no check ran" }
if {$valid == 0} { fail "dout_valid was never high at a check, so the converter never ran" }

puts "unknown_outputs = $unknown"
puts "checks = $checks"
puts "checks_with_dout_valid = $valid"
