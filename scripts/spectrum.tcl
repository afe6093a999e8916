# In-band SNDR and SFDR of a coherent tone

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

# SNDR and SFDR in dB over bins 1 to the band edge. The tone must complete
# a whole number of cycles in the record, so it leaks into no other bin.
proc spectrum::analyse {codes sample_rate tone band} {
    set count [llength $codes]
    set power [bins $codes]
    set signal_bin [expr {$tone * $count / double($sample_rate)}]
    if {abs($signal_bin - round($signal_bin)) > 1e-6} {
        error "spectrum: the tone $tone Hz is not on a bin of a $count-sample record at $sample_rate Hz"
    }
    set signal_bin [expr {int(round($signal_bin))}]
    set band_bin [expr {int(floor($band * $count / double($sample_rate)))}]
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
