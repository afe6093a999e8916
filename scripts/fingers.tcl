# Parallel fingers of an extracted netlist merged into one instance each

namespace eval fingers {}

# Lines of a netlist with continuation lines joined
proc fingers::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Instance parameters as a dict with lower-case keys. A quoted value may hold spaces.
proc fingers::parameters {text} {
    set result [dict create]
    foreach {all key value} [regexp -all -inline {(\w+)=('[^']*'|[^\s']+)} $text] {
        dict set result [string tolower $key] [string trim $value ']
    }
    set rest [string trim [regsub -all {(\w+)=('[^']*'|[^\s']+)} $text ""]]
    if {$rest ne ""} { error "fingers: '$rest' is not a parameter" }
    return $result
}

# A kit MOSFET instance as a dict, or an empty string for any other line
proc fingers::transistor {line} {
    if {![regexp -nocase {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet} $line]} { return "" }
    regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name d g s b model rest
    set device [dict create name $name d $d g $g s $s b $b model $model]
    return [dict merge $device [parameters $rest]]
}

# Number or fail
proc fingers::number {device key} {
    if {![dict exists $device $key]} { error "fingers: [dict get $device name] has no $key" }
    set value [dict get $device $key]
    if {![string is double -strict $value]} { error "fingers: $key of [dict get $device name] is '$value'" }
    return $value
}

# Group key: source and drain in a fixed order, so that a flipped finger joins its group
proc fingers::key {device count} {
    lassign [lsort [list [dict get $device d] [dict get $device s]]] first second
    return [list $first [dict get $device g] $second [dict get $device b] [string tolower [dict get $device model]] \
        [format %g [number $device w]] [format %g [number $device l]] $count]
}

# Schematic devices as group key -> {name drain source}, from an xschem netlist
# whose W is the total of nf fingers, times m
proc fingers::schematic {text} {
    set result [dict create]
    set repeated {}
    foreach line [lines $text] {
        set device [transistor $line]
        if {$device eq ""} continue
        set nf [expr {[dict exists $device nf] ? int([number $device nf]) : 1}]
        set m [expr {[dict exists $device m] ? int([number $device m]) : 1}]
        dict set device w [expr {[number $device w] / $nf}]
        set key [key $device [expr {$nf * $m}]]
        if {[dict exists $result $key]} { lappend repeated $key }
        dict set result $key [list [dict get $device name] [dict get $device d] [dict get $device s]]
    }
    foreach key $repeated { dict unset result $key }
    return $result
}

# The netlist with each group of parallel fingers as one instance with m. Junction
# areas and perimeters are averaged, so their totals are kept. A group that
# matches exactly one schematic device takes its name and its drain side.
proc fingers::merge {text {names {}}} {
    set lines [lines $text]
    if {[llength [lsearch -all -regexp $lines {^\.subckt\s}]] != 1 || [llength [lsearch -all -regexp $lines {^\.ends}]] != 1} {
        error "fingers: not one subcircuit"
    }
    set groups [dict create]
    set order {}
    foreach line $lines {
        set device [transistor $line]
        if {$device eq ""} {
            lappend order [list line $line]
            continue
        }
        set key [lrange [key $device 0] 0 end-1]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [dict get $device name] d [lindex $key 0] s [lindex $key 2] \
                count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend order [list group $key]
        }
        set flipped [expr {[dict get $device d] ne [lindex $key 0]}]
        foreach {drain source} {ad as pd ps} {
            set near [number $device [expr {$flipped ? $source : $drain}]]
            set far [number $device [expr {$flipped ? $drain : $source}]]
            dict set groups $key $drain [expr {[dict get $groups $key $drain] + $near}]
            dict set groups $key $source [expr {[dict get $groups $key $source] + $far}]
        }
        dict set groups $key count [expr {[dict get $groups $key count] + 1}]
    }
    set result {}
    foreach item $order {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign $value first gate second body model w l
        set group [dict get $groups $value]
        set count [dict get $group count]
        set name [dict get $group name]
        set flipped 0
        set match [list {*}$value $count]
        if {[dict exists $names $match]} {
            lassign [dict get $names $match] name drain
            set flipped [expr {$drain ne $first}]
        }
        set sides [list [expr {[dict get $group ad] / $count}] [expr {[dict get $group as] / $count}] \
            [expr {[dict get $group pd] / $count}] [expr {[dict get $group ps] / $count}]]
        if {$flipped} {
            lassign $sides as ad ps pd
            lassign [list $second $first] first second
        } else {
            lassign $sides ad as pd ps
        }
        lappend result [format "%s %s %s %s %s %s ad=%.6g as=%.6g pd=%.6g ps=%.6g w=%s l=%s m=%d" \
            $name $first $gate $second $body $model $ad $as $pd $ps $w $l $count]
    }
    return [join $result \n]
}

proc fingers::read_file {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/fingers.tcl EXTRACTED SCHEMATIC OUT"
        exit 2
    }
    lassign $argv extracted schematic out
    set merged [fingers::merge [fingers::read_file $extracted] [fingers::schematic [fingers::read_file $schematic]]]
    set stream [open $out w]
    puts $stream $merged
    close $stream
}
