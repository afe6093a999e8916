# Bias and follower noise from the noise bench's integrated plots

source [file join [file dirname [info script]] rawfile.tcl]

namespace eval noise {}

# Integrated input-referred contributions of one noise2 plot, by source name
proc noise::contributions {path} {
    set raw [rawfile::read $path]
    if {[dict get $raw plot] ne "Integrated Noise"} { error "noise: $path holds '[dict get $raw plot]', not integrated noise" }
    set contributions [dict create]
    foreach name [dict get $raw names] {
        set values [rawfile::column $raw $name]
        if {[llength $values] != 1} { error "noise: $path holds [llength $values] points, not one" }
        regexp {^v\((.*)\)$} $name -> name
        if {[regexp {^inoise_total[._](.+)$} $name -> source]} { dict set contributions $source [lindex $values 0] }
    }
    if {[dict size $contributions] == 0} { error "noise: $path has no input-referred contribution" }
    return $contributions
}

# Noise power of every device under copy.block, for each block
# ngspice lists each device's total and then its sources (m1.id, r1_thermal), whose
# squares add up to the total's. We sum the sources, the names that nothing extends,
# because a device named r1_a beside r1 would pass for a source of r1.
proc noise::estimate {contributions copy blocks} {
    set extended [dict create]
    dict for {name value} $contributions {
        foreach index [regexp -all -inline -indices {[._]} $name] {
            set prefix [string range $name 0 [expr {[lindex $index 0] - 1}]]
            if {[dict exists $contributions $prefix]} { dict set extended $prefix 1 }
        }
    }

    set result [dict create]
    set devices [dict create]
    foreach block $blocks {
        set power 0.0
        set count 0
        dict for {name value} $contributions {
            if {[dict exists $extended $name]} { continue }
            set path $name
            regexp {^[a-z]\.(.+)$} $name -> path
            if {[string first "$copy.$block." $path] != 0} { continue }
            set power [expr {$power + $value * $value}]
            incr count

            # device of this source, the longest name that it extends
            set device $name
            foreach index [lreverse [regexp -all -inline -indices {[._]} $name]] {
                set prefix [string range $name 0 [expr {[lindex $index 0] - 1}]]
                if {[dict exists $extended $prefix]} {
                    set device $prefix
                    break
                }
            }
            regexp {^[a-z]\.(.+)$} $device -> device
            set device [string range $device [string length "$copy."] end]
            set earlier [expr {[dict exists $devices $device] ? [dict get $devices $device] : 0.0}]
            dict set devices $device [expr {$earlier + $value * $value}]
        }
        if {$count == 0} { error "noise: no device of $copy.$block" }
        dict set result $block $power
    }
    dict set result devices $devices
    return $result
}

# Both estimates are read before anything is printed, so a bad file leaves no figure.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set estimates [dict create]
foreach {estimate copy} {held xheld loaded xloaded} {
    set sums [noise::estimate [noise::contributions [file join $folder noise_$estimate.raw]] $copy {xbias xfvf}]
    dict set sums total [expr {[dict get $sums xbias] + [dict get $sums xfvf]}]
    if {!([dict get $sums total] > 0)} { error "noise: the $estimate estimate sums to zero" }
    dict set estimates $estimate $sums
}

set worst 0.0
dict for {estimate sums} $estimates {
    set total [dict get $sums total]
    puts "${estimate}_bias_uvrms = [format %.6g [expr {1e6 * sqrt([dict get $sums xbias])}]]"
    puts "${estimate}_fvf_uvrms = [format %.6g [expr {1e6 * sqrt([dict get $sums xfvf])}]]"
    puts "${estimate}_uvrms = [format %.6g [expr {1e6 * sqrt($total)}]]"
    puts "${estimate}_devices = [dict size [dict get $sums devices]]"

    # largest devices
    set ranked [lsort -real -decreasing -stride 2 -index 1 [dict get $sums devices]]
    foreach {device power} [lrange $ranked 0 15] {
        puts [format "%s device %s: %.4g uVrms, %.1f %% of the power" $estimate $device [expr {1e6 * sqrt($power)}] [expr {100 * $power / $total}]]
    }
    if {$total > $worst} { set worst $total }
}
puts "vn_uvrms = [format %.6g [expr {1e6 * sqrt($worst)}]]"
