# Statistics of a record of codes

namespace eval stats {}

proc stats::check {values} {
    if {[llength $values] == 0} { error "stats: empty record" }
    foreach value $values {
        if {![string is double -strict $value]} { error "stats: '$value' is not a number" }
    }
}

proc stats::mean {values} {
    check $values
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# Largest distance of a value from the record's mean
proc stats::largest_deviation {values} {
    set mean [mean $values]
    set worst 0.0
    foreach value $values {
        set distance [expr {abs($value - $mean)}]
        if {$distance > $worst} { set worst $distance }
    }
    return $worst
}

# 1 when every value is above the one before it
proc stats::strictly_increasing {values} {
    check $values
    set previous {}
    foreach value $values {
        if {$previous ne {} && $value <= $previous} { return 0 }
        set previous $value
    }
    return 1
}

# Index of the first sample from which every later sample stays within
# tolerance of the final value, -1 when the last sample is outside it
proc stats::settling_index {values final tolerance} {
    check $values
    set index -1
    for {set position [expr {[llength $values] - 1}]} {$position >= 0} {incr position -1} {
        if {abs([lindex $values $position] - $final) > $tolerance} break
        set index $position
    }
    return $index
}
