# Degree-4 correction fitted from a DC sweep, and its fixed-point evaluation

package require math::linearalgebra

namespace eval fit {
    variable degree 4
    variable coefficient_bits 12
    variable coefficient_fraction 3
    variable accumulator_bits 24
}

# A sweep file holds a mode line, a points line, one "vin raw" line per
# point and an end line. Anything else, or a count that disagrees, is an error.
proc fit::read_sweep {path} {
    if {![file exists $path]} { error "fit: no sweep file $path" }
    set stream [open $path r]
    set lines [split [read $stream] \n]
    close $stream

    set mode {}
    set declared {}
    set points {}
    set ended 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {$ended} { error "fit: $path has lines after its end line" }
        if {[regexp {^mode\s+(fast|slow)$} $line -> mode]} continue
        if {[regexp {^points\s+(\d+)$} $line -> declared]} continue
        if {$line eq "end"} { set ended 1; continue }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "fit: cannot read '$line' in $path"
        }
        lappend points $line
    }
    if {$mode eq {}} { error "fit: $path has no mode line" }
    if {$declared eq {}} { error "fit: $path has no points line" }
    if {!$ended} { error "fit: $path stops before its end line, so it is truncated" }
    if {[llength $points] != $declared} {
        error "fit: $path declares $declared points and holds [llength $points]"
    }
    variable degree
    if {$declared < $degree + 3} { error "fit: $declared points are too few for a degree-$degree fit" }

    set points [lsort -real -index 0 $points]
    set previous {}
    foreach point $points {
        lassign $point vin raw
        if {$previous ne {} && ($vin <= [lindex $previous 0] || $raw <= [lindex $previous 1])} {
            error "fit: the sweep in $path is not strictly increasing at vin = $vin"
        }
        set previous $point
    }
    return [dict create mode $mode points $points]
}

# Least-squares straight line y = offset + gain x
proc fit::line {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant == 0} { error "fit: every point has the same input" }
    set gain [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set offset [expr {($sy - $gain * $sx) / $count}]
    return [list $offset $gain]
}

# Least-squares polynomial, coefficients from the constant term up
proc fit::polynomial {xs ys degree} {
    set matrix {}
    foreach x $xs {
        set row {}
        for {set power 0} {$power <= $degree} {incr power} { lappend row [expr {$x ** $power}] }
        lappend matrix $row
    }
    return [::math::linearalgebra::leastSquaresSVD $matrix $ys]
}

# Correction for one sweep: the raw line's gain and offset (untrimmed), and
# the quantized polynomial that, added to raw' = raw (slow) or 4 raw (fast),
# maps it onto the line. Only the bow is left to the coefficients, so they
# stay far from their 12-bit limit.
proc fit::correction {sweep} {
    variable degree
    variable coefficient_bits
    variable coefficient_fraction
    set scale [expr {[dict get $sweep mode] eq "fast" ? 4 : 1}]
    set vins {}
    set raws {}
    foreach point [dict get $sweep points] {
        lappend vins [lindex $point 0]
        lappend raws [lindex $point 1]
    }
    lassign [line $vins $raws] offset gain

    set scaled {}
    foreach raw $raws { lappend scaled [expr {$scale * $raw}] }
    set low [tcl::mathfunc::min {*}$scaled]
    set high [tcl::mathfunc::max {*}$scaled]
    set mid [expr {int(round(($low + $high) / 2.0))}]
    set reach [expr {max($high - $mid, $mid - $low, 1.0)}]
    set shift [expr {int(ceil(log($reach) / log(2)))}]
    if {$shift > 15 || $mid < 0 || $mid > 4095} { error "fit: mid $mid or shift $shift does not fit its pin" }

    set us {}
    set targets {}
    foreach vin $vins raw $scaled {
        lappend us [expr {($raw - $mid) / double(1 << $shift)}]
        lappend targets [expr {$scale * ($offset + $gain * $vin) - $raw}]
    }
    set real [polynomial $us $targets $degree]

    set limit [expr {1 << ($coefficient_bits - 1)}]
    set codes {}
    foreach value $real {
        set code [expr {int(round($value * (1 << $coefficient_fraction)))}]
        if {$code < -$limit || $code >= $limit} {
            error "fit: coefficient [format %.4g $value] is outside the $coefficient_bits-bit range"
        }
        lappend codes $code
    }
    return [dict create gain $gain offset $offset mid $mid shift $shift real $real codes $codes scale $scale]
}

# The correction's fixed-point arithmetic, bit for bit: dout = raw' plus the
# polynomial, in raw' units with 4 fraction bits. Shifts of negative numbers
# floor, as in the RTL.
proc fit::horner {codes mid shift raw slow} {
    variable accumulator_bits
    variable coefficient_fraction
    set top [expr {(1 << ($accumulator_bits - 1)) - 1}]
    set bottom [expr {-(1 << ($accumulator_bits - 1))}]
    set align [expr {8 - $coefficient_fraction}]
    set rawp [expr {$slow ? $raw : $raw << 2}]
    set difference [expr {$rawp - $mid}]
    set accumulator [expr {[lindex $codes 4] << $align}]
    foreach index {3 2 1 0} {
        set accumulator [expr {(($accumulator * $difference) >> $shift) + ([lindex $codes $index] << $align)}]
        set accumulator [expr {min(max($accumulator, $bottom), $top)}]
    }
    set dout [expr {$rawp * 16 + (($accumulator + 8) >> 4)}]
    return [expr {min(max($dout, 0), 65535)}]
}

proc fit::write_correction {path result} {
    set stream [open $path w]
    puts $stream [join [list {*}[dict get $result codes] [dict get $result mid] [dict get $result shift]] " "]
    close $stream
}

# The same settings for the d_cosim logic: one 16-bit two's complement hex word a line
proc fit::write_correction_hex {path result} {
    set stream [open $path w]
    foreach value [list {*}[dict get $result codes] [dict get $result mid] [dict get $result shift]] {
        puts $stream [format %04x [expr {$value & 0xffff}]]
    }
    close $stream
}

# tclsh scripts/fit.tcl SWEEP CORRECTION
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/fit.tcl SWEEP CORRECTION"
        exit 2
    }
    if {[catch {
        set result [fit::correction [fit::read_sweep [lindex $argv 0]]]
        fit::write_correction [lindex $argv 1] $result
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "gain_lsb_per_v = [format %.6g [dict get $result gain]]"
    puts "offset_lsb = [format %.6g [dict get $result offset]]"
    puts "mid = [dict get $result mid]"
    puts "shift = [dict get $result shift]"
    foreach index {0 1 2 3 4} code [dict get $result codes] value [dict get $result real] {
        puts "c$index = $code"
        puts "c${index}_real = [format %.6g $value]"
    }
}
