# In-band SNDR and SFDR of coherent one-tone and two-tone records

package require math::fourier

namespace eval spectrum {}

# Power of each bin from 0 to n/2 of a coherently sampled record, no window.
# The record length must be a power of two, because the FFT is radix 2.
proc spectrum::bins {codes} {
    set count [llength $codes]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "spectrum: the record has $count samples, not a power of two of at least 16"
    }
    set sum 0.0
    foreach code $codes {
        if {![string is double -strict $code]} { error "spectrum: '$code' is not a number" }
        set sum [expr {$sum + $code}]
    }
    set mean [expr {$sum / $count}]
    set centred {}
    foreach code $codes { lappend centred [expr {$code - $mean}] }
    set power {}
    set index 0
    foreach pair [::math::fourier::dft $centred] {
        if {$index > $count / 2} break
        lassign $pair real imaginary
        lappend power [expr {$real * $real + $imaginary * $imaginary}]
        incr index
    }
    return $power
}

# Bin of a tone that completes a whole number of cycles in the record, so that it
# leaks into no other bin
proc spectrum::tone_bin {tone sample_rate count} {
    if {![string is double -strict $tone]} { error "spectrum: the tone frequency '$tone' is not a number" }
    set bin [expr {$tone * $count / double($sample_rate)}]
    if {abs($bin - round($bin)) > 1e-6} {
        error "spectrum: the tone $tone Hz is not on a bin of a $count-sample record at $sample_rate Hz"
    }
    return [expr {int(round($bin))}]
}

proc spectrum::band_bin {band sample_rate count} {
    return [expr {int(floor($band * $count / double($sample_rate)))}]
}

# SNDR and SFDR in dB over bins 1 to the band edge
proc spectrum::analyse {codes sample_rate tone band} {
    set count [llength $codes]
    set power [bins $codes]
    set signal_bin [tone_bin $tone $sample_rate $count]
    set band_bin [band_bin $band $sample_rate $count]
    if {$signal_bin < 1 || $signal_bin > $band_bin} {
        error "spectrum: the tone at bin $signal_bin lies outside the band of bins 1 to $band_bin"
    }
    set signal [lindex $power $signal_bin]
    set noise 0.0
    set spur 0.0
    for {set bin 1} {$bin <= $band_bin} {incr bin} {
        if {$bin == $signal_bin} continue
        set value [lindex $power $bin]
        set noise [expr {$noise + $value}]
        if {$value > $spur} { set spur $value }
    }
    if {$signal <= 0.0} { error "spectrum: no signal at bin $signal_bin" }
    set floor [expr {1e-30 * $signal}]
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / max($noise, $floor))}] \
        sfdr_db [expr {10.0 * log10($signal / max($spur, $floor))}] \
        signal_bin $signal_bin band_bin $band_bin \
        amplitude [expr {2.0 * sqrt($signal) / $count}]]
}

# Where a product at a signed bin lands in 0 to count/2 after folding
proc spectrum::folded {bin count} {
    set bin [expr {abs($bin) % $count}]
    return [expr {$bin > $count / 2 ? $count - $bin : $bin}]
}

# Two-tone SNDR, SFDR and intermodulation over bins 1 to the band edge. The signal is
# both tones' power. SFDR, IM2 (at f2 - f1) and IM3 (the larger of 2 f1 - f2 and
# 2 f2 - f1 in the band) are taken against the mean power of one tone, so IM2 and IM3
# come out negative in dBc. The tones may be given in either order.
proc spectrum::twotone {codes sample_rate first second band} {
    set count [llength $codes]
    set power [bins $codes]
    set band_bin [band_bin $band $sample_rate $count]
    lassign [lsort -integer [list [tone_bin $first $sample_rate $count] [tone_bin $second $sample_rate $count]]] low high
    if {$low == $high} { error "spectrum: both tones are at bin $low" }
    foreach bin [list $low $high] {
        if {$bin < 1 || $bin > $band_bin} {
            error "spectrum: the tone at bin $bin lies outside the band of bins 1 to $band_bin"
        }
    }

    # product bins
    set im2_bin [folded [expr {$high - $low}] $count]
    set im3_bins {}
    foreach bin [list [folded [expr {2 * $low - $high}] $count] [folded [expr {2 * $high - $low}] $count]] {
        if {$bin >= 1 && $bin <= $band_bin} { lappend im3_bins $bin }
    }
    if {$im3_bins eq {}} { error "spectrum: no third-order product of bins $low and $high lies in the band" }
    foreach bin [list $im2_bin {*}$im3_bins] {
        if {$bin == $low || $bin == $high} { error "spectrum: a product of bins $low and $high falls on a tone at bin $bin" }
    }

    # sums
    set signal [expr {[lindex $power $low] + [lindex $power $high]}]
    if {[lindex $power $low] <= 0.0 || [lindex $power $high] <= 0.0} { error "spectrum: no signal at bin $low or $high" }
    set noise 0.0
    set spur 0.0
    for {set bin 1} {$bin <= $band_bin} {incr bin} {
        if {$bin == $low || $bin == $high} continue
        set value [lindex $power $bin]
        set noise [expr {$noise + $value}]
        if {$value > $spur} { set spur $value }
    }
    set im3_bin [lindex $im3_bins 0]
    foreach bin $im3_bins {
        if {[lindex $power $bin] > [lindex $power $im3_bin]} { set im3_bin $bin }
    }

    set carrier [expr {$signal / 2.0}]
    set floor [expr {1e-30 * $signal}]
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / max($noise, $floor))}] \
        sfdr_db [expr {10.0 * log10($carrier / max($spur, $floor))}] \
        im2_dbc [expr {10.0 * log10(max([lindex $power $im2_bin], $floor) / $carrier)}] \
        im3_dbc [expr {10.0 * log10(max([lindex $power $im3_bin], $floor) / $carrier)}] \
        tone_bins [list $low $high] im2_bin $im2_bin im3_bin $im3_bin band_bin $band_bin \
        amplitudes [list [expr {2.0 * sqrt([lindex $power $low]) / $count}] [expr {2.0 * sqrt([lindex $power $high]) / $count}]]]
}
