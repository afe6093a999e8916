# Follower phase margin from the loop bench's injection vectors

source [file join [file dirname [info script]] rawfile.tcl]

namespace eval loop {
    variable harmonics {1 2 3 4 6 8 12}
    variable pi [expr {acos(-1)}]

    # Forced and sensed voltage, then forced and sensed current, of each input
    variable sides {
        bottom {v(fvb) v(svb) i(vfib) i(vsib)}
        top {v(fvt) v(svt) i(vfit) i(vsit)}
    }
}

proc loop::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} { error "loop: a tone is missing from a sensed vector" }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc loop::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Loop gain at each tone of one input, as {frequency magnitude phase_deg} triples.
# Middlebrook's double injection gives T = (Tv Ti - 1) / (Tv + Ti + 2), with
# Tv = -v(force)/v(sense) and Ti = -i(force)/i(sense).
proc loop::tones {raw side} {
    variable harmonics
    variable pi
    variable sides
    set time [rawfile::column $raw time]
    set signals {}
    foreach name [dict get $sides $side] { lappend signals [rawfile::column $raw $name] }

    # The analysis window sits inside the stored run, because the first and last points
    # of a run with a start time can carry a current spike of several mA.
    set inside {}
    foreach moment $time {
        lappend inside [expr {$moment >= 600e-9 && $moment < 1000e-9}]
    }
    if {[llength [lsearch -all $inside 1]] < 1000} { error "loop: fewer than 1000 points between 600 and 1000 ns" }

    set scale 0.0
    foreach value [rawfile::column $raw v(scale)] { set scale [expr {$scale + $value}] }
    set base [expr {2.5e6 * $scale / [llength $time]}]

    set result {}
    foreach harmonic $harmonics {
        set omega [expr {2 * $pi * $base * $harmonic}]
        set phasors {}
        foreach signal $signals {
            set real 0.0
            set imaginary 0.0
            foreach moment $time value $signal flag $inside {
                if {!$flag} { continue }
                set real [expr {$real + $value * cos($omega * $moment)}]
                set imaginary [expr {$imaginary - $value * sin($omega * $moment)}]
            }
            lappend phasors [list $real $imaginary]
        }
        lassign $phasors forced sensed forced_current sensed_current
        lassign [divide $forced $sensed] real imaginary
        set voltage_gain [list [expr {-$real}] [expr {-$imaginary}]]
        lassign [divide $forced_current $sensed_current] real imaginary
        set current_gain [list [expr {-$real}] [expr {-$imaginary}]]
        lassign [multiply $voltage_gain $current_gain] real imaginary
        set numerator [list [expr {$real - 1}] $imaginary]
        set denominator [list [expr {[lindex $voltage_gain 0] + [lindex $current_gain 0] + 2}] \
            [expr {[lindex $voltage_gain 1] + [lindex $current_gain 1]}]]
        lassign [divide $numerator $denominator] real imaginary

        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {180 * atan2($imaginary, $real) / $pi}]
        if {$phase > 0} { set phase [expr {$phase - 360}] }
        lappend result [expr {$base * $harmonic}] $magnitude $phase
    }
    return $result
}

# Unity crossing between the first pair of tones that straddles it: magnitude is
# interpolated on log axes, phase linearly in the same fraction.
proc loop::crossing {tones side} {
    foreach {frequency magnitude phase} [lrange $tones 0 end-3] {next_frequency next_magnitude next_phase} [lrange $tones 3 end] {
        if {$magnitude >= 1 && $next_magnitude < 1} {
            set fraction [expr {log($magnitude) / (log($magnitude) - log($next_magnitude))}]
            set crossover [expr {$frequency * ($next_frequency / $frequency) ** $fraction}]
            set margin [expr {180 + $phase + $fraction * ($next_phase - $phase)}]
            return [list $crossover $margin]
        }
    }
    error "loop: no unity crossing among the tones at the $side input"
}

# Both inputs are worked out before anything is printed, so a bad run leaves no figure.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set raw [rawfile::read [file join $folder loop.raw]]
set results [dict create]
foreach side {bottom top} {
    set tones [loop::tones $raw $side]
    dict set results $side [list $tones {*}[loop::crossing $tones $side]]
}

dict for {side result} $results {
    foreach {frequency magnitude phase} [lindex $result 0] {
        puts [format "%s tone at %g MHz: |T| %g, phase %g deg" $side [expr {$frequency / 1e6}] $magnitude $phase]
    }
}
set worst {}
dict for {side result} $results {
    lassign $result tones crossover margin
    puts "fc_${side}_mhz = [format %.6g [expr {$crossover / 1e6}]]"
    puts "pm_${side}_deg = [format %.6g $margin]"
    if {$worst eq {} || $margin < $worst} { set worst $margin }
}
puts "pm_deg = [format %.6g $worst]"
