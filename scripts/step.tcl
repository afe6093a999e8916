# Settling of raw, vring overshoot and the bias lines after full-range steps on vin

source [file join [file dirname [info script]] readback.tcl]
source [file join [file dirname [info script]] stats.tcl]
source [file join [file dirname [info script]] rawfile.tcl]

namespace eval step {
    variable tolerance 2.0
    variable vectors {vring v(xadc.xcore.vring) on v(xadc.xcore.on) ibias v(ibias) vb v(xadc.xcore.vb)}
}

proc step::plan_value {plan name} {
    if {![dict exists $plan $name]} { error "step: the plan has no $name" }
    return [dict get $plan $name]
}

# Raw codes of count periods from first, an invalid one never counted as settled
proc step::codes {changes first period count} {
    set codes {}
    foreach code [readback::codes $changes $readback::raw_bits $first $period $count] \
            flag [readback::codes $changes raw_valid $first $period $count] {
        lappend codes [expr {$flag ? $code : -1000}]
    }
    return $codes
}

# Settling of raw after a step at time, from the first code that leaves the
# level before the step until every later code stays near the final one
proc step::settling {changes time period count} {
    variable tolerance
    set ahead [expr {$time - 4 * $period}]
    readback::require_valid $changes $ahead $period 4
    set reference [readback::codes $changes $readback::raw_bits $ahead $period 4]
    set before [stats::mean $reference]
    set codes [codes $changes $time $period $count]
    set final [stats::mean [lrange $codes end-3 end]]

    # A code has moved once it lies past every code of the level before, in the
    # step's direction. That level can still be settling when the last step was slow.
    set direction [expr {$final > $before ? 1 : -1}]
    set edge [expr {$direction > 0 ? [tcl::mathfunc::max {*}$reference] : [tcl::mathfunc::min {*}$reference]}]
    if {$direction * ($final - $edge) <= 2 * $tolerance} {
        error "step: raw ends at [format %.2f $final], within [expr {2 * $tolerance}] LSB of the codes {$reference} before the step at [format %.4g $time] s"
    }
    set moved [lsearch -exact [lmap code $codes {expr {$direction * ($code - $edge) > $tolerance}}] 1]
    set settled [stats::settling_index $codes $final $tolerance]

    # A step that has not settled with 4 periods to spare counts as the whole window.
    if {$settled < 0 || $settled > $count - 4} {
        set done 0
        set periods $count
    } else {
        set done 1
        set periods [expr {$settled - $moved + 1}]
    }

    # The code read in a period's middle left the register half a period earlier.
    set first_read [expr {$period * ceil($time / $period - 1e-6)}]
    set latency [expr {round(($first_read + ($moved - 0.5) * $period - $time) / $period)}]
    return [dict create before $before final $final periods $periods settled $done latency $latency]
}

# Value of a waveform at a moment, linear between points
proc step::at {time values moment} {
    set index [lsearch -bisect -real $time $moment]
    if {$index < 0 || $moment > [lindex $time end]} { error "step: the waveform has no point at [format %.4g $moment] s" }
    if {$index == [llength $time] - 1} { return [lindex $values end] }
    set early [lindex $time $index]
    set late [lindex $time [expr {$index + 1}]]
    if {$late == $early} { return [lindex $values $index] }
    set share [expr {($moment - $early) / ($late - $early)}]
    return [expr {[lindex $values $index] + $share * ([lindex $values [expr {$index + 1}]] - [lindex $values $index])}]
}

# Times and values from one moment to another, both ends interpolated
proc step::window {time values from to} {
    set times [list $from]
    set points [list [at $time $values $from]]
    set index [expr {[lsearch -bisect -real $time $from] + 1}]
    while {$index < [llength $time] && [lindex $time $index] < $to} {
        lappend times [lindex $time $index]
        lappend points [lindex $values $index]
        incr index
    }
    lappend times $to
    lappend points [at $time $values $to]
    return [list $times $points]
}

proc step::low {time values from to} {
    return [tcl::mathfunc::min {*}[lindex [window $time $values $from $to] 1]]
}

proc step::high {time values from to} {
    return [tcl::mathfunc::max {*}[lindex [window $time $values $from $to] 1]]
}

# Time average by the trapezoid rule
proc step::average {time values from to} {
    lassign [window $time $values $from $to] times points
    set area 0.0
    foreach early [lrange $times 0 end-1] late [lrange $times 1 end] \
            first [lrange $points 0 end-1] second [lrange $points 1 end] {
        set area [expr {$area + ($late - $early) * ($first + $second) / 2}]
    }
    return [expr {$area / ($to - $from)}]
}

# vring past its final value in the step's direction (+1 up, -1 down), in V.
# The final value is the mean of the window's last 4 periods, whose own
# excursion is the ripple that the overshoot cannot fall below.
proc step::overshoot {time vring from to period direction before} {
    set tail [expr {$to - 4 * $period}]
    set final [average $time $vring $tail $to]
    if {$direction * ($final - $before) <= 0} {
        error "step: vring goes from [format %.4f $before] to [format %.4f $final] V, against the step at [format %.4g $from] s"
    }
    if {$direction > 0} {
        set beyond [expr {[high $time $vring $from $to] - $final}]
        set ripple [expr {[high $time $vring $tail $to] - $final}]
    } else {
        set beyond [expr {$final - [low $time $vring $from $to]}]
        set ripple [expr {$final - [low $time $vring $tail $to]}]
    }
    return [dict create final $final overshoot [expr {max(0.0, $beyond)}] ripple $ripple]
}

# plan
set folder [readback::folder]
set plan [readback::plan]
foreach name {period level tdown tup tend vdd vin_low vin_over} { set $name [step::plan_value $plan $name] }
set count [expr {int($level)}]
if {$vin_over <= $vin_low} { error "step: the plan steps from $vin_over V to $vin_low V, which is not down" }
puts "t_down_ns = [format %.3f [expr {$tdown * 1e9}]]"
puts "t_up_ns = [format %.3f [expr {$tup * 1e9}]]"

# raw codes
set changes [vcd::read [file join $folder codes.vcd]]
set down [step::settling $changes $tdown $period $count]
set up [step::settling $changes $tup $period $count]
puts "code_start = [format %.3f [dict get $down before]]"
puts "final_down = [format %.3f [dict get $down final]]"
puts "final_up = [format %.3f [dict get $up final]]"
foreach side {down up} {
    puts "latency_$side = [dict get [set $side] latency]"
    puts "periods_$side = [dict get [set $side] periods]"
    puts "settled_$side = [dict get [set $side] settled]"
}
puts "periods = [expr {max([dict get $down periods], [dict get $up periods])}]"

# waveforms
set raw [rawfile::read [file join $folder step.raw]]
set time [rawfile::column $raw time]
foreach {key name} $step::vectors { set wave($key) [rawfile::column $raw $name] }
if {[lindex $time 0] > 0 || [lindex $time end] < $tend - 1e-12} {
    error "step: step.raw runs from [lindex $time 0] to [lindex $time end] s, not 0 to $tend s"
}
set tend [expr {min($tend, [lindex $time end])}]

# vring
set start [step::average $time $wave(vring) [expr {$tdown - 4 * $period}] $tdown]
set vring_down [step::overshoot $time $wave(vring) $tdown $tup $period -1 $start]
set vring_up [step::overshoot $time $wave(vring) $tup $tend $period 1 [dict get $vring_down final]]
puts "vring_start_v = [format %.4f $start]"
foreach side {down up} {
    set result [set vring_$side]
    puts "vring_${side}_v = [format %.4f [dict get $result final]]"
    puts "overshoot_${side}_mv = [format %.2f [expr {1000 * [dict get $result overshoot]}]]"
    puts "ripple_${side}_mv = [format %.2f [expr {1000 * [dict get $result ripple]}]]"
}
puts "overshoot_mv = [format %.2f [expr {1000 * max([dict get $vring_down overshoot], [dict get $vring_up overshoot])}]]"

# bias lines
foreach line {ibias vb} {
    set swing [expr {[step::high $time $wave($line) $tdown $tend] - [step::low $time $wave($line) $tdown $tend]}]
    puts "${line}_op_v = [format %.4f [lindex $wave($line) 0]]"
    puts "${line}_swing_mv = [format %.2f [expr {1000 * $swing}]]"
}

# on, from the operating point to the end
set lowest [step::low $time $wave(on) 0.0 $tend]
puts "on_low_v = [format %.4f $lowest]"
puts "on_min = [expr {$lowest >= $vdd / 2 ? 1 : 0}]"
