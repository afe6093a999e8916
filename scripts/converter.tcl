# Staircase fit and tone records of the whole converter on transistors
# The caller sources readback, stats, fit and simulate first.

namespace eval converter {}

# The tone_sweep staircase in either mode, read back into sweep.txt, and the correction
# fitted from it
proc converter::fitted_correction {folder {slow 0}} {
    set place [simulate::run $folder tone_sweep plan.txt ".param slow=$slow"]
    set plan [readback::plan [file join $place plan.txt]]
    set changes [vcd::read [file join $place codes.vcd]]
    set period [dict get $plan period]
    set levels [expr {int([dict get $plan levels])}]
    set sweep [file join $folder sweep.txt]
    set stream [open $sweep w]
    puts $stream "# DC staircase of the tone bench\nmode [expr {$slow ? "slow" : "fast"}]\npoints $levels"
    for {set level 0} {$level < $levels} {incr level} {
        set first [expr {[dict get $plan tfirst] + $level * [dict get $plan tlevel] + [dict get $plan settle] * $period}]
        set count [expr {int([dict get $plan average])}]
        readback::require_valid $changes $first $period $count
        set vin [expr {[dict get $plan vin_low] + $level * ([dict get $plan vin_high] - [dict get $plan vin_low]) / ($levels - 1)}]
        puts $stream "[format %.6f $vin] [format %.4f [stats::mean [readback::codes $changes $readback::raw_bits $first $period $count]]]"
    }
    puts $stream end
    close $stream
    return [fit::correction [fit::read_sweep $sweep]]
}

# One run of a record deck (benches/NAME.spice) through a correction. Returns the
# deck's plan with the raw and corrected records and the sample rate added.
proc converter::record {folder name correction {prefix {}}} {
    file mkdir [file join $folder $name]
    fit::write_correction [file join $folder $name correction.txt] $correction
    fit::write_correction_hex [file join $folder $name correction.hex] $correction
    set place [simulate::run $folder $name plan.txt $prefix]
    set plan [readback::plan [file join $place plan.txt]]
    set changes [vcd::read [file join $place codes.vcd]]
    set period [dict get $plan period]
    set count [expr {int([dict get $plan samples])}]
    set first [dict get $plan tfirst]
    set later [expr {$first + [dict get $plan latency] * $period}]
    readback::require_valid $changes $first $period $count
    if {[lsearch -exact [readback::codes $changes dout_valid $later $period $count] 0] >= 0} {
        error "$name: dout_valid is low in the record window"
    }
    dict set plan raw [readback::codes $changes $readback::raw_bits $first $period $count]
    dict set plan dout [readback::codes $changes $readback::dout_bits $later $period $count]
    dict set plan rate [expr {1.0 / $period}]
    return $plan
}

# Mode from signoff's --at slow=0|1, fast without it
# signoff's header sets slow as well, and a later .param silently wins in ngspice, so
# every deck of a run must be given this value.
proc converter::slow {} {
    global env
    if {![info exists env(SIGNOFF_SLOW)]} { return 0 }
    set value $env(SIGNOFF_SLOW)
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        error "converter: slow '$value' is neither 0 nor 1"
    }
    return [expr {int($value)}]
}

# Level in dBFS from signoff's --at dbfs=L, or the default given
# The lower bound only keeps out -Inf and NaN, which Tcl reads as doubles.
proc converter::level {default} {
    global env
    if {![info exists env(SIGNOFF_DBFS)]} { return $default }
    set value $env(SIGNOFF_DBFS)
    if {![string is double -strict $value] || !($value <= 0 && $value > -200)} {
        error "converter: dbfs '$value' is not a level at or below full scale"
    }
    return $value
}

# Bin and level of the single tone, from signoff's --at cycles=N and --at dbfs=L.
# Without them the tone takes 3 cycles at half of full scale, which the tone_tt row
# calls -6 dBFS. The default amplitude is kept at exactly 0.5 rather than
# 10^(-6/20), so the row's deck is the one it has always been.
proc converter::tone_settings {} {
    global env
    set cycles 3
    set fraction 0.5
    if {[info exists env(SIGNOFF_CYCLES)]} {
        set value $env(SIGNOFF_CYCLES)
        if {![string is double -strict $value] || $value != round($value) || $value < 1} {
            error "tone: cycles '$value' is not a whole number of cycles"
        }
        set cycles [expr {int(round($value))}]
    }
    set dbfs [level {}]
    if {$dbfs ne {}} { set fraction [expr {10.0 ** ($dbfs / 20.0)}] }
    return [list $cycles $fraction]
}
