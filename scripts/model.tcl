# Parameters of the real-number model from block runs, and its records

package require math::linearalgebra

namespace eval model {
    variable edges 22
    variable taps 11
    variable points 9
}

proc model::lines {path} {
    if {![file exists $path]} { error "model: no file $path" }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        lappend lines $line
    }
    return $lines
}

proc model::numbers {line count path} {
    if {[llength $line] != $count} { error "model: cannot read '$line' in $path" }
    foreach word $line {
        if {![string is double -strict $word]} { error "model: '$word' in '$line' of $path is not a number" }
    }
}

# Tuning levels: "level N VIN VRING MHZ", nine of them, every column rising
proc model::read_levels {path} {
    variable points
    set levels {}
    foreach line [lines $path] {
        if {[lindex $line 0] ne "level"} { error "model: cannot read '$line' in $path" }
        numbers [lrange $line 1 end] 4 $path
        lappend levels [lrange $line 2 4]
    }
    if {[llength $levels] != $points} { error "model: $path holds [llength $levels] levels, not $points" }
    foreach lower [lrange $levels 0 end-1] higher [lrange $levels 1 end] {
        foreach column {0 1 2} {
            if {[lindex $higher $column] <= [lindex $lower $column]} {
                error "model: the levels in $path do not rise at '$higher'"
            }
        }
    }
    return $levels
}

# Edge phases and delays from "edge TAP COUNT TAP_RISE TAP_FALL CLOCK_RISE CLOCK_FALL"
# lines (ps from one rise of tap 0). Tap clock k is taken from the shifter latch that
# tap k+1 pulls down, so its rise follows a rise of tap k+1 and its fall a fall of
# it. Returns 22 pairs (phase in edges, delay in ns), rise of clock k at 2k, fall at
# 2k+1, and the ring period in ns.
proc model::edge_parameters {path} {
    variable edges
    variable taps
    foreach line [lines $path] {
        if {[lindex $line 0] ne "edge"} { error "model: cannot read '$line' in $path" }
        numbers [lrange $line 1 end] 6 $path
        lassign [lrange $line 1 end] tap count tap_rise tap_fall clock_rise clock_fall
        foreach name {tap_rise tap_fall clock_rise clock_fall} {
            lappend crossings($tap,$name) [set $name]
        }
    }
    for {set tap 0} {$tap < $taps} {incr tap} {
        foreach name {tap_rise tap_fall clock_rise clock_fall} {
            if {![info exists crossings($tap,$name)] || [llength $crossings($tap,$name)] < 3} {
                error "model: $path lacks crossings $name of tap $tap"
            }
            set times $crossings($tap,$name)
            if {$times ne [lsort -real $times] || [llength [lsort -unique -real $times]] != [llength $times]} {
                error "model: crossings $name of tap $tap in $path are out of order"
            }
        }
    }

    # period
    set first [lindex $crossings(0,tap_rise) 0]
    set last [lindex $crossings(0,tap_rise) end]
    set period [expr {($last - $first) / ([llength $crossings(0,tap_rise)] - 1)}]
    if {$period <= 0} { error "model: no ring period in $path" }

    set result {}
    for {set clock 0} {$clock < $taps} {incr clock} {
        set source [expr {($clock + 1) % $taps}]
        foreach direction {rise fall} {
            set phases {}
            set delays {}
            set lap 0
            foreach time $crossings($source,tap_$direction) {
                set unwrapped [expr {$time - $lap * $period}]
                lappend phases [expr {$unwrapped - $period * floor($unwrapped / $period)}]
                incr lap
                foreach later $crossings($clock,clock_$direction) {
                    if {$later > $time} {
                        lappend delays [expr {$later - $time}]
                        break
                    }
                }
            }
            if {[llength $delays] < 2} { error "model: clock $clock $direction has too few edges after its tap in $path" }
            set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
            if {$delay <= 0 || $delay >= $period / 2} {
                error "model: clock $clock $direction delay [format %.1f $delay] ps is outside half a period in $path"
            }
            set phase [circular_mean $phases $period]
            lappend result [list [expr {$edges * $phase / $period}] [expr {$delay / 1000.0}]]
        }
    }
    return [list $result [expr {$period / 1000.0}]]
}

# Mean of times on a circle of one period, so that a spread across 0 averages right
proc model::circular_mean {times period} {
    set reference [lindex $times 0]
    set sum 0.0
    foreach time $times {
        set offset [expr {$time - $reference}]
        set offset [expr {$offset - $period * round($offset / $period)}]
        set sum [expr {$sum + $offset}]
    }
    set mean [expr {$reference + $sum / [llength $times]}]
    return [expr {$mean - $period * floor($mean / $period)}]
}

# Slow mode's vring less fast mode's at each level's vin, from "MODE N VIN VRING" lines
# of the follower's DC sweeps in both modes, which must hold every level's vin
proc model::slow_shift {path levels} {
    foreach line [lines $path] {
        if {[lindex $line 0] ni {fast slow}} { error "model: cannot read '$line' in $path" }
        numbers [lrange $line 1 end] 3 $path
        lappend sweep([lindex $line 0]) [lrange $line 2 3]
    }
    foreach mode {fast slow} {
        if {![info exists sweep($mode)]} { set sweep($mode) {} }
    }

    # slow less fast at every input both sweeps share
    set inputs {}
    set differences {}
    foreach point $sweep(slow) {
        lassign $point vin slow
        foreach other $sweep(fast) {
            if {abs([lindex $other 0] - $vin) < 1e-6} {
                lappend inputs $vin
                lappend differences [expr {$slow - [lindex $other 1]}]
            }
        }
    }
    foreach level $levels {
        set vin [lindex $level 0]
        foreach mode {fast slow} {
            if {[lsearch -exact -real [lmap point $sweep($mode) {expr {round([lindex $point 0] / 1e-6)}}] [expr {round($vin / 1e-6)}]] < 0} {
                error "model: the $mode sweep in $path has no point at $vin V"
            }
        }
    }

    # A least-squares parabola through the differences, read at the levels. A DC sweep
    # can land one point a millivolt off its neighbours, and a kink of that size in the
    # slow transfer costs slow mode several dB of SFDR after correction.
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach vin $inputs difference $differences {
        for {set k 0} {$k < 5} {incr k} { lset sums $k [expr {[lindex $sums $k] + $vin ** $k}] }
        for {set k 0} {$k < 3} {incr k} { lset moments $k [expr {[lindex $moments $k] + $difference * $vin ** $k}] }
    }
    if {[llength $inputs] < 3} { error "model: the sweeps in $path share [llength $inputs] inputs, too few for the slow shift" }
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        lappend matrix [lrange $sums $row [expr {$row + 2}]]
    }
    set coefficients [::math::linearalgebra::solveGauss $matrix $moments]
    set shifts {}
    foreach level $levels {
        set vin [lindex $level 0]
        lassign $coefficients c0 c1 c2
        lappend shifts [expr {$c0 + $c1 * $vin + $c2 * $vin * $vin}]
    }
    return $shifts
}

# Tap-clock latencies of one corner, less the earliest: "CORNER L0 .. L10" lines
proc model::read_latency {path corner} {
    variable taps
    set found {}
    foreach line [lines $path] {
        if {[lindex $line 0] ne $corner} continue
        numbers [lrange $line 1 end] $taps $path
        set found [lrange $line 1 end]
    }
    if {$found eq {}} { error "model: $path has no line for corner $corner" }
    set earliest [tcl::mathfunc::min {*}$found]
    set relative {}
    foreach value $found { lappend relative [expr {$value - $earliest}] }
    return $relative
}

# Phasors of vring from the two-tone block run: "frequencies F1 F2", then "f1 RE IM",
# "f2 RE IM" and "difference RE IM" in volts, for x = Re(P e^(j w t))
proc model::read_phasors {path} {
    set phasors [dict create]
    foreach line [lines $path] {
        set key [lindex $line 0]
        if {$key ni {frequencies f1 f2 difference}} { error "model: cannot read '$line' in $path" }
        if {[dict exists $phasors $key]} { error "model: $key appears twice in $path" }
        numbers [lrange $line 1 end] 2 $path
        dict set phasors $key [lrange $line 1 end]
    }
    foreach key {frequencies f1 f2 difference} {
        if {![dict exists $phasors $key]} { error "model: $path has no $key line" }
    }
    lassign [dict get $phasors frequencies] first second
    if {$first <= 0 || $second <= $first} { error "model: the tones in $path are not 0 < f1 < f2" }
    # The block run drives tens of millivolts, so a tone under 1 mV means it went missing.
    foreach key {f1 f2} {
        lassign [dict get $phasors $key] real imaginary
        if {hypot($real, $imaginary) < 1e-3} { error "model: $path holds no tone at $key" }
    }
    return $phasors
}

# Coefficient kappa of vring = g + kappa (dg/dt)^2 from the two-tone phasors. With
# derivative phasors D = j w P, the f2 - f1 part of kappa (dv/dt)^2 is
# kappa conj(D1) D2 = kappa w1 w2 conj(P1) P2. Returns kappa (s^2/V), the quotient's
# imaginary share (near 0 when the product has this form) and IM2 in dBc.
proc model::twotone_kappa {path} {
    set phasors [read_phasors $path]
    lassign [dict get $phasors frequencies] first second
    lassign [dict get $phasors f1] real1 imaginary1
    lassign [dict get $phasors f2] real2 imaginary2
    lassign [dict get $phasors difference] real_d imaginary_d
    set pi [expr {acos(-1)}]
    set scale [expr {4.0 * $pi * $pi * $first * $second}]

    # conj(P1) P2
    set product_re [expr {$real1 * $real2 + $imaginary1 * $imaginary2}]
    set product_im [expr {$real1 * $imaginary2 - $imaginary1 * $real2}]
    set size [expr {$scale * ($product_re * $product_re + $product_im * $product_im)}]

    # P_d / (w1 w2 conj(P1) P2)
    set quotient_re [expr {($real_d * $product_re + $imaginary_d * $product_im) / $size}]
    set quotient_im [expr {($imaginary_d * $product_re - $real_d * $product_im) / $size}]
    set magnitude [expr {hypot($quotient_re, $quotient_im)}]
    set tone [expr {(hypot($real1, $imaginary1) + hypot($real2, $imaginary2)) / 2.0}]
    set product [expr {max(hypot($real_d, $imaginary_d), 1e-30 * $tone)}]
    return [dict create \
        kappa $quotient_re \
        imaginary_share [expr {$magnitude > 0.0 ? $quotient_im / $magnitude : 0.0}] \
        im2_dbc [expr {20.0 * log10($product / $tone)}]]
}

proc model::write_parameters {path parameters} {
    set stream [open $path w]
    puts $stream "step_ns [dict get $parameters step_ns]"
    puts $stream "bandwidth_hz [dict get $parameters bandwidth_hz]"
    puts $stream "noise_v_per_root_hz [dict get $parameters noise_v_per_root_hz]"
    puts $stream "seed [dict get $parameters seed]"
    puts $stream "transfer"
    foreach level [dict get $parameters levels] shift [dict get $parameters slow_shift] {
        puts $stream "[lindex $level 0] [lindex $level 1] [expr {[lindex $level 1] + $shift}]"
    }
    puts $stream "tuning"
    foreach level [dict get $parameters levels] { puts $stream "[lindex $level 1] [expr {[lindex $level 2] * 1e6}]" }
    puts $stream "edges"
    set index 0
    foreach edge [dict get $parameters edges] {
        puts $stream "$index [format %.6f [lindex $edge 0]] [format %.6f [lindex $edge 1]]"
        incr index
    }
    puts $stream "latency_ns [dict get $parameters latency_ns]"
    puts $stream "twotone_kappa_s2_per_v [dict get $parameters twotone_kappa_s2_per_v]"
    close $stream
}

# The count values on the one line of a parameter file that starts with key
proc model::parameter {path key count} {
    set found {}
    foreach line [lines $path] {
        if {[lindex $line 0] ne $key} continue
        if {$found ne {}} { error "model: $key appears twice in $path" }
        set found [lrange $line 1 end]
        numbers $found $count $path
    }
    if {$found eq {}} { error "model: $path has no $key" }
    return $found
}

# The model testbench's record: "RAW RAW_VALID DOUT DOUT_VALID VIN" once a period
proc model::read_record {path} {
    set records {}
    foreach line [lines $path] {
        numbers $line 5 $path
        lappend records $line
    }
    if {[llength $records] == 0} { error "model: $path is empty" }
    return $records
}

# count values of one column from line first on; its valid flag must be set throughout
proc model::column {records first count name} {
    switch -- $name {
        raw { set value 0; set valid 1 }
        dout { set value 2; set valid 3 }
        default { error "model: no column $name" }
    }
    if {$first < 0 || $first + $count > [llength $records]} {
        error "model: the record holds [llength $records] periods, not $first + $count"
    }
    set values {}
    foreach record [lrange $records $first [expr {$first + $count - 1}]] {
        if {[lindex $record $valid] != 1} { error "model: $name is not valid at period [expr {$first + [llength $values]}]" }
        lappend values [lindex $record $value]
    }
    return $values
}

# Largest distance between the model's and the transistors' mean codes, in percent of
# the transistors' full-scale code (top mean less bottom mean)
proc model::agreement {transistor modelled} {
    if {[llength $transistor] < 2 || [llength $transistor] != [llength $modelled]} {
        error "model: [llength $transistor] transistor and [llength $modelled] model codes"
    }
    set full_scale [expr {[lindex $transistor end] - [lindex $transistor 0]}]
    if {$full_scale <= 0} { error "model: the transistor codes do not rise over full scale" }
    set worst 0.0
    foreach measured $transistor estimate $modelled {
        set worst [expr {max($worst, abs($estimate - $measured))}]
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# One run of the model testbench: stimulus lines in, record out, in folder
# A tail of 16 periods keeps the last segment's samples clear of the end.
proc model::run {binary parameters folder name slow stimulus tail {correction {}}} {
    set path [file join $folder $name.stimulus]
    set stream [open $path w]
    puts $stream [join $stimulus \n]
    puts $stream "dc $tail 16"
    close $stream
    set arguments [list +parameters=$parameters +slow=$slow +stimulus=$path +out=[file join $folder $name.record]]
    if {$correction ne {}} { lappend arguments +correction=$correction }
    if {[catch {exec $binary {*}$arguments >& [file join $folder $name.log]} message]} {
        error "model: the model run $name failed: $message"
    }
    return [read_record [file join $folder $name.record]]
}

# Input range from benches/inputs.spice, as the transistor testbenches have it
proc model::input_range {root} {
    set stream [open [file join $root benches inputs.spice] r]
    set text [read $stream]
    close $stream
    if {![regexp {vin_low=([0-9.]+)\s+vin_high=([0-9.]+)} $text -> low high]} {
        error "model: no input range in benches/inputs.spice"
    }
    return [list $low $high]
}
