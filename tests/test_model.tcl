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
