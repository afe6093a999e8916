# Records too long for CI, on the model: fine-ramp INL, 8192-point spectra and SNDR
# against oversampling ratio, from the parameters and fits of one model run
#
#   tclsh scripts/records.tcl RUN OUT
#
# RUN is a model testbench run folder (model_parameters.txt, correction_fast.txt,
# correction_slow.txt); OUT receives the records and a summary.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {stats spectrum model} { source [file join $root scripts $script.tcl] }

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/records.tcl RUN OUT"
    exit 2
}
lassign $argv run out
set parameters [file join $run model_parameters.txt]
foreach path [list $parameters [file join $run correction_fast.txt] [file join $run correction_slow.txt]] {
    if {![file exists $path]} { error "records: no $path; run the model testbench first" }
}
lassign [model::parameter $parameters twotone_kappa_s2_per_v 2] kappa_fast kappa_slow
set binary [file join $root build model nave_tally_model_bench]
if {![file executable $binary]} { error "records: $binary is not built (make model)" }
file mkdir $out
lassign [model::input_range $root] vin_low vin_high
set vin_mid [expr {($vin_low + $vin_high) / 2.0}]
set summary [list "twotone_kappa_fast_s2_per_v = $kappa_fast" "twotone_kappa_slow_s2_per_v = $kappa_slow"]

# Least-squares line through (x, y) pairs
proc line {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set gain [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    return [list [expr {($sy - $gain * $sx) / $count}] $gain]
}

# fine-ramp INL
# 257 levels over full scale, each settling 8 periods and averaged over 64 (fast) or
# 32 (slow). dout is brought back to raw units (16 fraction steps, and 4 raw in fast
# mode). Both curves are measured against the raw line, whose gain and offset are
# the untrimmed ones.
set lead 24
set settle 8
set steps 257
set latency 27
foreach mode {fast slow} slow {0 1} average {64 32} scale {4 1} {
    set stimulus [list "dc $vin_low $lead"]
    set vins {}
    for {set level 0} {$level < $steps} {incr level} {
        set vin [expr {$vin_low + $level * ($vin_high - $vin_low) / ($steps - 1)}]
        lappend vins $vin
        lappend stimulus "dc $vin [expr {$settle + $average}]"
    }
    # The correction's latency runs past the last level.
    lappend stimulus "dc $vin_high 32"
    set records [model::run $binary $parameters $out ramp_$mode $slow $stimulus $vin_mid [file join $run correction_$mode.txt]]
    set raws {}
    set corrected {}
    for {set level 0} {$level < $steps} {incr level} {
        set first [expr {$lead + $level * ($settle + $average) + $settle}]
        lappend raws [stats::mean [model::column $records $first $average raw]]
        lappend corrected [expr {[stats::mean [model::column $records [expr {$first + $latency}] $average dout]] / 16.0 / $scale}]
    }
    lassign [line $vins $raws] offset gain
    set span [expr {$gain * ($vin_high - $vin_low)}]
    set worst_before 0.0
    set worst_after 0.0
    set stream [open [file join $out inl_$mode.txt] w]
    puts $stream "# vin (V), mean raw, INL before correction (LSB), corrected mean in raw units, INL after (LSB)"
    foreach vin $vins raw $raws fixed $corrected {
        set ideal [expr {$offset + $gain * $vin}]
        set before [expr {$raw - $ideal}]
        set after [expr {$fixed - $ideal}]
        set worst_before [expr {max($worst_before, abs($before))}]
        set worst_after [expr {max($worst_after, abs($after))}]
        puts $stream [format "%.6f %.4f %.4f %.4f %.4f" $vin $raw $before $fixed $after]
    }
    close $stream
    lappend summary "inl_${mode}_before_lsb = [format %.3f $worst_before]"
    lappend summary "inl_${mode}_after_lsb = [format %.3f $worst_after]"
    lappend summary "inl_${mode}_before_pct_fs = [format %.3f [expr {100.0 * $worst_before / $span}]]"
    lappend summary "inl_${mode}_after_pct_fs = [format %.3f [expr {100.0 * $worst_after / $span}]]"
    lappend summary "span_${mode}_lsb = [format %.3f $span]"
}

# 8192-point spectra and SNDR against oversampling ratio
# 93 cycles put the tone at 1.135 MHz in fast mode; every OSR whose band still holds
# the tone is listed.
set samples 8192
set cycles 93
set amplitude [expr {($vin_high - $vin_low) / 2.0 * pow(10, -3 / 20.0)}]
foreach mode {fast slow} slow {0 1} {
    set rate [expr {$slow ? 25e6 : 100e6}]
    set tone [expr {$cycles * $rate / $samples}]
    set stimulus [list "dc $vin_mid $lead" "tone $vin_mid $amplitude $tone [expr {$samples + 64}]"]
    set records [model::run $binary $parameters $out tone_$mode $slow $stimulus $vin_mid [file join $run correction_$mode.txt]]
    set first [expr {$lead + 32}]
    set raw [model::column $records $first $samples raw]
    set dout [model::column $records [expr {$first + $latency}] $samples dout]
    foreach name {before after} codes [list $raw $dout] {
        set power($name) [spectrum::bins $codes]
        set result [spectrum::analyse $codes $rate $tone [expr {$rate / 16.0}]]
        lappend summary "spectrum_${mode}_sndr_${name}_db = [format %.2f [dict get $result sndr_db]]"
        lappend summary "spectrum_${mode}_sfdr_${name}_db = [format %.2f [dict get $result sfdr_db]]"
    }
    set stream [open [file join $out spectrum_$mode.txt] w]
    puts $stream "# frequency (MHz), power before and after correction (dB below the tone)"
    set carrier_before [lindex $power(before) $cycles]
    set carrier_after [lindex $power(after) $cycles]
    for {set bin 1} {$bin <= $samples / 2} {incr bin} {
        puts $stream [format "%.6f %.2f %.2f" [expr {$bin * $rate / $samples / 1e6}] \
            [expr {10 * log10(max([lindex $power(before) $bin], 1e-30) / $carrier_before)}] \
            [expr {10 * log10(max([lindex $power(after) $bin], 1e-30) / $carrier_after)}]]
    }
    close $stream
    set stream [open [file join $out osr_$mode.txt] w]
    puts $stream "# OSR, band (MHz), SNDR before and after correction (dB)"
    foreach osr {4 8 16 32} {
        set band [expr {$rate / 2.0 / $osr}]
        set before [spectrum::analyse $raw $rate $tone $band]
        set after [spectrum::analyse $dout $rate $tone $band]
        puts $stream [format "%d %.4f %.2f %.2f" $osr [expr {$band / 1e6}] [dict get $before sndr_db] [dict get $after sndr_db]]
        lappend summary "osr${osr}_${mode}_sndr_db = [format %.2f [dict get $after sndr_db]]"
    }
    close $stream
}

set stream [open [file join $out summary.txt] w]
puts $stream "# scripts/records.tcl on the model run [file normalize $run]"
puts $stream [join $summary \n]
close $stream
puts [join $summary \n]
