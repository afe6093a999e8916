# model parameters and records

source [file join $root scripts model.tcl]

proc model_case {name lines} {
    global root
    set folder [file join $root build tests model]
    file mkdir $folder
    set path [file join $folder $name]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    return $path
}

# Taps rise at known phases of a 5000 ps period and fall half a period later. Clock k
# rises 400 + k ps after tap k+1 rises and falls 420 + 2k ps after it falls.
proc edge_lines {phases {skip {}}} {
    set lines {}
    set period 5000.0
    for {set tap 0} {$tap < 11} {incr tap} {
        if {$tap == $skip} continue
        set source [expr {($tap + 1) % 11}]
        set rise [lindex $phases $source]
        set fall [expr {fmod($rise + $period / 2, $period)}]
        for {set count 0} {$count < 3} {incr count} {
            set own [lindex $phases $tap]
            set own_fall [expr {fmod($own + $period / 2, $period)}]
            set clock_rise [expr {fmod($rise + 400 + $tap, $period)}]
            set clock_fall [expr {fmod($fall + 420 + 2 * $tap, $period)}]
            lappend lines [list edge $tap [expr {$count + 1}] \
                [expr {$own + $count * $period}] [expr {$own_fall + $count * $period}] \
                [expr {$clock_rise + $count * $period}] [expr {$clock_fall + $count * $period}]]
        }
    }
    return $lines
}

set model_phases {}
for {set tap 0} {$tap < 11} {incr tap} { lappend model_phases [expr {fmod($tap * 2500.0 * 10 / 11 + 3.0 * $tap, 5000.0)}] }
lset model_phases 0 0.0

check model_edges_known {
    lassign [model::edge_parameters [model_case edges_good.txt [edge_lines $model_phases]]] edges period
    expect {[near $period 5.0 1e-9]} "period $period"
    expect {[llength $edges] == 22} "[llength $edges] edges"
    for {set clock 0} {$clock < 11} {incr clock} {
        set source [expr {($clock + 1) % 11}]
        set rise_phase [expr {22.0 * [lindex $model_phases $source] / 5000.0}]
        set fall_phase [expr {fmod($rise_phase + 11.0, 22.0)}]
        lassign [lindex $edges [expr {2 * $clock}]] phase delay
        expect {[near $phase $rise_phase 1e-6] && [near $delay [expr {(400 + $clock) / 1000.0}] 1e-9]} "rise of clock $clock: $phase $delay"
        lassign [lindex $edges [expr {2 * $clock + 1}]] phase delay
        expect {[near $phase $fall_phase 1e-6] && [near $delay [expr {(420 + 2 * $clock) / 1000.0}] 1e-9]} "fall of clock $clock: $phase $delay"
    }
}

check model_edges_phase_across_zero {
    set shifted $model_phases
    lset shifted 1 4999.5
    lassign [model::edge_parameters [model_case edges_zero.txt [edge_lines $shifted]]] edges period
    lassign [lindex $edges 0] phase
    expect {[near $phase [expr {22.0 * 4999.5 / 5000.0}] 1e-6]} "phase $phase"
}

check model_edges_missing_tap {
    expect_error {model::edge_parameters [model_case edges_missing.txt [edge_lines $model_phases 4]]} "*lacks crossings*"
}

check model_edges_garbled {
    set lines [edge_lines $model_phases]
    lset lines 7 [list edge 2 2 1.0 x 3.0 4.0]
    expect_error {model::edge_parameters [model_case edges_garbled.txt $lines]} "*not a number*"
}

# A clock whose edges come from tap k, not k+1, lags tap k+1 by more than half a period.
check model_edges_wrong_tap {
    set lines {}
    foreach line [edge_lines $model_phases] {
        if {[lindex $line 1] == 3} {
            set own [lindex $model_phases 3]
            set count [expr {[lindex $line 2] - 1}]
            lset line 5 [expr {fmod($own + 400, 5000.0) + $count * 5000.0}]
            lset line 6 [expr {fmod($own + 2500 + 420, 5000.0) + $count * 5000.0}]
        }
        lappend lines $line
    }
    expect_error {model::edge_parameters [model_case edges_wrong.txt $lines]} "*outside half a period*"
}

proc level_lines {count {fall {}}} {
    set lines {}
    for {set level 0} {$level < $count} {incr level} {
        set mhz [expr {70.0 + 35.0 * $level}]
        if {$level == $fall} { set mhz 60.0 }
        lappend lines "level $level [expr {0.004 + 0.042 * $level}] [expr {1.0 + 0.0418 * $level}] $mhz"
    }
    return $lines
}

check model_levels_known {
    set levels [model::read_levels [model_case levels_good.txt [level_lines 9]]]
    expect {[llength $levels] == 9} "[llength $levels] levels"
    expect {[near [lindex $levels 8 2] 350.0 1e-9] && [near [lindex $levels 0 1] 1.0 1e-9]} "levels $levels"
}

check model_levels_short {
    expect_error {model::read_levels [model_case levels_short.txt [level_lines 8]]} "*not 9*"
}

check model_levels_falling {
    expect_error {model::read_levels [model_case levels_falling.txt [level_lines 9 5]]} "*do not rise*"
}

check model_agreement_worst {
    set transistor {10.0 20.0 30.0 40.0 50.0}
    expect {[near [model::agreement $transistor {10.0 20.4 30.0 40.8 50.0}] 2.0 1e-9]} "worst last"
    expect {[near [model::agreement $transistor {10.0 19.2 30.0 40.4 50.0}] 2.0 1e-9]} "worst first, below"
    expect {[near [model::agreement $transistor {10.0 20.0 30.0 40.0 50.4}] 1.0 1e-9]} "top"
}

check model_agreement_bad {
    expect_error {model::agreement {10.0 20.0} {10.0}} "*codes*"
    expect_error {model::agreement {50.0 40.0 30.0} {50.0 40.0 30.0}} "*do not rise*"
}

check model_latency_relative {
    set path [model_case latency.txt {"tt 0.30 0.25 0.28 0.31 0.26 0.27 0.29 0.30 0.25 0.26 0.27" "fast_hot 1 2 3 4 5 6 7 8 9 10 11"}]
    set latency [model::read_latency $path tt]
    expect {[near [lindex $latency 0] 0.05 1e-9] && [near [lindex $latency 1] 0.0 1e-9] && [near [lindex $latency 3] 0.06 1e-9]} "latency $latency"
    expect_error {model::read_latency $path slow_cold} "*no line*"
}

check model_record_valid {
    set path [model_case record.txt {"10 1 160 1 0.1" "11 1 176 1 0.1" "12 0 0 0 0.1"}]
    set records [model::read_record $path]
    expect {[model::column $records 0 2 raw] eq {10 11}} "raw"
    expect_error {model::column $records 1 2 raw} "*not valid*"
    expect_error {model::column $records 2 2 dout} "*holds 3*"
}

check model_slow_shift {
    set levels [model::read_levels [model_case levels_shift.txt [level_lines 9]]]
    set lines {}
    foreach mode {fast slow} offset {0.0 0.002} {
        for {set point 0} {$point <= 16} {incr point} {
            set vin [expr {0.004 + 0.021 * $point}]
            lappend lines "$mode $point $vin [expr {1.0 + $vin + $offset + ($mode eq "slow" ? 0.001 * $point : 0.0)}]"
        }
    }
    set shifts [model::slow_shift [model_case transfer.txt $lines] $levels]
    expect {[llength $shifts] == 9} "[llength $shifts] shifts"
    expect {[near [lindex $shifts 0] 0.002 1e-9] && [near [lindex $shifts 8] 0.018 1e-9]} "shifts $shifts"
    expect_error {model::slow_shift [model_case transfer_short.txt [lrange $lines 0 end-1]] $levels} "*slow sweep*no point at 0.34*"
}

check model_slow_shift_ignores_one_point {
    # One fast point a millivolt high, at level 4 (0.172 V), in either sweep: the shift
    # follows the other points, within 0.2 mV of the true 0.002 + 0.001 point.
    set levels [model::read_levels [model_case levels_glitch.txt [level_lines 9]]]
    foreach glitch {fast slow} sign {1.0 -1.0} {
        set lines {}
        foreach mode {fast slow} offset {0.0 0.002} {
            for {set point 0} {$point <= 16} {incr point} {
                set vin [expr {0.004 + 0.021 * $point}]
                set vring [expr {1.0 + $vin + $offset + ($mode eq "slow" ? 0.001 * $point : 0.0)}]
                if {$mode eq $glitch && $point == 8} { set vring [expr {$vring + $sign * 0.001}] }
                lappend lines "$mode $point $vin $vring"
            }
        }
        set shifts [model::slow_shift [model_case transfer_glitch.txt $lines] $levels]
        expect {[near [lindex $shifts 4] 0.010 2e-4]} "shift [lindex $shifts 4] at the glitch ($glitch)"
        expect {[near [lindex $shifts 0] 0.002 2e-4] && [near [lindex $shifts 8] 0.018 2e-4]} "shifts $shifts ($glitch)"
    }
}

# Two tones on bins 7 and 8 of a 1.28 us record, of unequal amplitude and phase, plus
# kappa (dv/dt)^2 computed in the time domain. The phasors come from a DFT of the
# samples, so the test also holds the product-to-sum step of the formula.
proc phasor_lines {kappa {quadrature 0}} {
    set pi [expr {acos(-1)}]
    set record 1.28e-6
    set count 1024
    set first [expr {7 / $record}]
    set second [expr {8 / $record}]
    set tones [list [list $first 0.050 0.3] [list $second 0.041 -1.1]]
    foreach name {f1 f2 difference} frequency [list $first $second [expr {$second - $first}]] {
        set sum($name) {0.0 0.0}
        set omega($name) [expr {2 * $pi * $frequency}]
    }
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $record / $count}]
        set value 0.0
        set slope 0.0
        foreach tone $tones {
            lassign $tone frequency amplitude phase
            set angle [expr {2 * $pi * $frequency * $time + $phase}]
            set value [expr {$value + $amplitude * cos($angle)}]
            set slope [expr {$slope - 2 * $pi * $frequency * $amplitude * sin($angle)}]
        }
        set value [expr {$value + $kappa * $slope * $slope}]
        if {$quadrature} {
            # as large again, a quarter cycle ahead of the derivative form
            lassign [lindex $tones 0] frequency1 amplitude1 phase1
            lassign [lindex $tones 1] frequency2 amplitude2 phase2
            set scale [expr {4 * $pi * $pi * $frequency1 * $frequency2 * $amplitude1 * $amplitude2}]
            set angle [expr {$omega(difference) * $time + $phase2 - $phase1}]
            set value [expr {$value - $kappa * $scale * sin($angle)}]
        }
        foreach name {f1 f2 difference} {
            lassign $sum($name) real imaginary
            set angle [expr {$omega($name) * $time}]
            set sum($name) [list [expr {$real + $value * cos($angle)}] [expr {$imaginary - $value * sin($angle)}]]
        }
    }
    set lines [list "# synthetic" "frequencies $first $second"]
    foreach name {f1 f2 difference} {
        lassign $sum($name) real imaginary
        lappend lines "$name [expr {2 * $real / $count}] [expr {2 * $imaginary / $count}]"
    }
    return $lines
}

check model_kappa_known {
    foreach kappa {-2.4e-16 3.0e-17} {
        set result [model::twotone_kappa [model_case phasors_known.txt [phasor_lines $kappa]]]
        expect {abs([dict get $result kappa] / $kappa - 1) < 1e-6} "kappa [dict get $result kappa] for $kappa"
        expect {abs([dict get $result imaginary_share]) < 1e-6} "imaginary share [dict get $result imaginary_share]"
    }

    # |P_d| = |kappa| w1 w2 |P1| |P2| against the mean tone of 45.5 mV
    set pi [expr {acos(-1)}]
    set product [expr {2.4e-16 * 4 * $pi * $pi * 7 * 8 / 1.28e-6 / 1.28e-6 * 0.050 * 0.041}]
    set result [model::twotone_kappa [model_case phasors_known.txt [phasor_lines -2.4e-16]]]
    expect {[near [dict get $result im2_dbc] [expr {20 * log10($product / 0.0455)}] 1e-6]} "im2 [dict get $result im2_dbc] dBc"
}

check model_kappa_form {
    set result [model::twotone_kappa [model_case phasors_quadrature.txt [phasor_lines -2.4e-16 1]]]
    expect {[near [dict get $result imaginary_share] [expr {-sqrt(0.5)}] 1e-6]} "imaginary share [dict get $result imaginary_share]"
    expect {abs([dict get $result kappa] / -2.4e-16 - 1) < 1e-6} "kappa [dict get $result kappa]"
}

check model_kappa_bad {
    expect_error {model::twotone_kappa [file join $cases model_phasors_garbled.txt]} "*not a number*"
    expect_error {model::twotone_kappa [file join $cases model_phasors_absent.txt]} "*no file*"
    set lines [phasor_lines -2.4e-16]
    expect_error {model::twotone_kappa [model_case phasors_short.txt [lrange $lines 0 end-1]]} "*no difference line*"
    expect_error {model::twotone_kappa [model_case phasors_twice.txt [linsert $lines 2 [lindex $lines 2]]]} "*twice*"
    expect_error {model::twotone_kappa [model_case phasors_zero.txt [lreplace $lines 3 3 "f2 0.0 0.0"]]} "*no tone at f2*"
    expect_error {model::twotone_kappa [model_case phasors_order.txt [lreplace $lines 1 1 "frequencies 6.25e6 5.46875e6"]]} "*0 < f1 < f2*"
}

check model_parameter_key {
    set path [model_case parameters_key.txt {"step_ns 0.02" "twotone_kappa_s2_per_v -2.4e-16 -3.1e-15"}]
    set values [model::parameter $path twotone_kappa_s2_per_v 2]
    expect {[lindex $values 0] == -2.4e-16 && [lindex $values 1] == -3.1e-15} "values $values"
    expect_error {model::parameter $path bandwidth_hz 2} "*has no bandwidth_hz*"
    expect_error {model::parameter [model_case parameters_one.txt {"twotone_kappa_s2_per_v -2.4e-16"}] twotone_kappa_s2_per_v 2} "*cannot read*"
    expect_error {model::parameter [model_case parameters_bad.txt {"twotone_kappa_s2_per_v -2.4e-16 slow"}] twotone_kappa_s2_per_v 2} "*not a number*"
}

check model_parameters_case {
    lassign [model::parameter [file join $cases model_parameters_tt.txt] twotone_kappa_s2_per_v 2] fast slow
    expect {$fast != 0} "kappa $fast $slow"
}
