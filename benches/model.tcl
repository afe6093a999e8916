# Real-number model at this corner and mismatch sample: block runs on transistors,
# the model's staircases, fits and tones, and the converter against the model

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {readback stats spectrum fit simulate model} { source [file join $root scripts $script.tcl] }
set folder [readback::folder]
foreach name {SIGNOFF_CORNER SIGNOFF_SEED} {
    if {![info exists env($name)]} { error "model: $name is not set; run this bench through signoff" }
}

# A run without mismatch has an empty seed.
set sample [expr {$env(SIGNOFF_SEED) eq "" ? 0 : $env(SIGNOFF_SEED)}]
if {![string is integer -strict $sample]} { error "model: SIGNOFF_SEED is '$sample'" }
set binary [file join $root build model nave_tally_model_bench]
if {![file executable $binary]} { error "model: $binary is not built (make model)" }

lassign [model::input_range $root] vin_low vin_high
set vin_mid [expr {($vin_low + $vin_high) / 2.0}]

# block runs
set place [simulate::run $folder model_ring edges.txt]
set levels [model::read_levels [file join $place levels.txt]]
lassign [model::edge_parameters [file join $place edges.txt]] edges ring_period_ns

set place [simulate::run $folder model_follower follower.txt]
set follower [simulate::values $place model_follower]
foreach name {fast_uvrms slow_uvrms fast_bandwidth_hz slow_bandwidth_hz} {
    if {![dict exists $follower $name]} { error "model: model_follower printed no $name" }
}

# Slow mode gets no kappa of its own and leaves the term out. Its block run would need
# 1.3 us of settling and a 2.56 us record for tones inside 1.5625 MHz, three times the
# CPU time of the fast run.
set twotone_place [simulate::run $folder model_twotone phasors.txt]
set kappa_fast [model::twotone_kappa [file join $twotone_place phasors.txt]]

# parameters
# The .noise totals become white densities over each band, 10 kHz up.
set density_fast [expr {[dict get $follower fast_uvrms] * 1e-6 / sqrt(6.25e6 - 1e4)}]
set density_slow [expr {[dict get $follower slow_uvrms] * 1e-6 / sqrt(1.5625e6 - 1e4)}]
set parameters [dict create \
    step_ns 0.02 \
    bandwidth_hz "[dict get $follower fast_bandwidth_hz] [dict get $follower slow_bandwidth_hz]" \
    noise_v_per_root_hz "$density_fast $density_slow" \
    seed [expr {1000003 + $sample}] \
    levels $levels \
    slow_shift [model::slow_shift [file join $place transfer.txt] $levels] \
    edges $edges \
    latency_ns [model::read_latency [file join $root flow tap_latency.txt] $env(SIGNOFF_CORNER)] \
    twotone_kappa_s2_per_v "[dict get $kappa_fast kappa] 0.0"]
set parameter_file [file join $folder model_parameters.txt]
model::write_parameters $parameter_file $parameters

proc run_model {name slow stimulus {correction {}}} {
    global folder binary parameter_file vin_mid
    return [model::run $binary $parameter_file $folder $name $slow $stimulus $vin_mid $correction]
}

# staircases and fits
# 33 levels over full scale, each settling 8 periods and averaged over 32.
set lead 24
set settle 8
set average 32
set steps 33
foreach mode {fast slow} slow {0 1} {
    set stimulus [list "dc $vin_low $lead"]
    for {set level 0} {$level < $steps} {incr level} {
        lappend stimulus "dc [expr {$vin_low + $level * ($vin_high - $vin_low) / ($steps - 1)}] [expr {$settle + $average}]"
    }
    set records [run_model staircase_$mode $slow $stimulus]
    set sweep [file join $folder sweep_$mode.txt]
    set stream [open $sweep w]
    puts $stream "# model staircase, corner $env(SIGNOFF_CORNER), seed $sample\nmode $mode\npoints $steps"
    for {set level 0} {$level < $steps} {incr level} {
        set first [expr {$lead + $level * ($settle + $average) + $settle}]
        set vin [expr {$vin_low + $level * ($vin_high - $vin_low) / ($steps - 1)}]
        puts $stream "[format %.6f $vin] [format %.4f [stats::mean [model::column $records $first $average raw]]]"
    }
    puts $stream end
    close $stream
    set fitted($mode) [fit::correction [fit::read_sweep $sweep]]
    fit::write_correction [file join $folder correction_$mode.txt] $fitted($mode)
}

# tones at -3 dBFS
# 2048 samples and 23 cycles, so every harmonic up to the fifth lands in the band.
set samples 2048
set cycles 23
set amplitude [expr {($vin_high - $vin_low) / 2.0 * pow(10, -3 / 20.0)}]
set latency 27
foreach mode {fast slow} slow {0 1} {
    set rate [expr {$slow ? 25e6 : 100e6}]
    set band [expr {$rate / 16.0}]
    set tone [expr {$cycles * $rate / $samples}]
    set stimulus [list "dc $vin_mid $lead" "tone $vin_mid $amplitude $tone [expr {$samples + 64}]"]
    set records [run_model tone_$mode $slow $stimulus [file join $folder correction_$mode.txt]]
    set first [expr {$lead + 32}]
    set raw [model::column $records $first $samples raw]
    set dout [model::column $records [expr {$first + $latency}] $samples dout]
    set before($mode) [spectrum::analyse $raw $rate $tone $band]
    set after($mode) [spectrum::analyse $dout $rate $tone $band]
    set tone_hz($mode) $tone
}

# two tones at -3 and -1 dBFS together, fast mode
# Bins 104 and 120 of 2048 samples are the converter's two-tone testbench tones.
set first_hz [expr {104 * 100e6 / $samples}]
set second_hz [expr {120 * 100e6 / $samples}]
foreach {name gain} {twotone 1.0 twotone_full 1.2589254} {
    set stimulus [list "dc $vin_mid $lead" "twotone $vin_mid [expr {$gain * $amplitude / 2.0}] $first_hz $second_hz [expr {$samples + 64}]"]
    set records [run_model ${name}_fast 0 $stimulus [file join $folder correction_fast.txt]]
    set first [expr {$lead + 32}]
    set dout [model::column $records [expr {$first + $latency}] $samples dout]
    set result($name) [spectrum::twotone $dout 100e6 $first_hz $second_hz 6.25e6]
}

# transistors against the model at five DC inputs
set place [simulate::run $folder model_dc]
set plan [readback::plan [file join $place plan.txt]]
set changes [vcd::read [file join $place codes.vcd]]
set period [dict get $plan period]
set transistor {}
for {set level 0} {$level < 5} {incr level} {
    set first [expr {[dict get $plan tfirst] + $level * [dict get $plan tlevel] + [dict get $plan settle] * $period}]
    set count [expr {int([dict get $plan average])}]
    readback::require_valid $changes $first $period $count
    lappend transistor [stats::mean [readback::codes $changes $readback::raw_bits $first $period $count]]
}
set stimulus [list "dc $vin_low $lead"]
for {set level 0} {$level < 5} {incr level} {
    lappend stimulus "dc [expr {$vin_low + $level * ($vin_high - $vin_low) / 4}] [expr {$settle + 4 * $average}]"
}
set records [run_model dc_fast 0 $stimulus]
set modelled {}
for {set level 0} {$level < 5} {incr level} {
    set first [expr {$lead + $level * ($settle + 4 * $average) + $settle}]
    lappend modelled [stats::mean [model::column $records $first [expr {4 * $average}] raw]]
}

# figures
puts "ring_period_mid_ns = [format %.4f $ring_period_ns]"
puts "bandwidth_fast_mhz = [format %.3f [expr {[dict get $follower fast_bandwidth_hz] / 1e6}]]"
puts "bandwidth_slow_mhz = [format %.3f [expr {[dict get $follower slow_bandwidth_hz] / 1e6}]]"
puts "noise_fast_nv_per_root_hz = [format %.3f [expr {$density_fast * 1e9}]]"
puts "noise_slow_nv_per_root_hz = [format %.3f [expr {$density_slow * 1e9}]]"
foreach mode {fast slow} {
    puts "gain_${mode}_lsb_per_v = [format %.4f [dict get $fitted($mode) gain]]"
    puts "offset_${mode}_lsb = [format %.4f [dict get $fitted($mode) offset]]"
    puts "tone_${mode}_mhz = [format %.6f [expr {$tone_hz($mode) / 1e6}]]"
    puts "amplitude_${mode}_lsb = [format %.4f [dict get $before($mode) amplitude]]"
    puts "sndr_${mode}_raw_db = [format %.3f [dict get $before($mode) sndr_db]]"
    puts "sfdr_${mode}_raw_db = [format %.3f [dict get $before($mode) sfdr_db]]"
    puts "sndr_${mode}_db = [format %.3f [dict get $after($mode) sndr_db]]"
    puts "sfdr_${mode}_db = [format %.3f [dict get $after($mode) sfdr_db]]"
}
puts "twotone_kappa_fast_s2_per_v = [format %.4e [dict get $kappa_fast kappa]]"
puts "twotone_kappa_fast_imaginary_share = [format %.4f [dict get $kappa_fast imaginary_share]]"
puts "twotone_block_im2_dbc = [format %.3f [dict get $kappa_fast im2_dbc]]"
foreach name {twotone twotone_full} {
    puts "sndr_${name}_db = [format %.3f [dict get $result($name) sndr_db]]"
    puts "sfdr_${name}_db = [format %.3f [dict get $result($name) sfdr_db]]"
    puts "im2_${name}_dbc = [format %.3f [dict get $result($name) im2_dbc]]"
    puts "im3_${name}_dbc = [format %.3f [dict get $result($name) im3_dbc]]"
}
for {set level 0} {$level < 5} {incr level} {
    puts "transistor_mean$level = [format %.4f [lindex $transistor $level]]"
    puts "model_mean$level = [format %.4f [lindex $modelled $level]]"
}
puts "dc_error_pct_fs = [format %.4f [model::agreement $transistor $modelled]]"
