# Real ngspice raw files in ASCII (set filetype=ascii, then write)

namespace eval rawfile {}

# Dictionary of plot, names and columns (name to list of values).
# Any line that does not fit the format is an error, so a cut or garbled file never
# reaches a figure.
proc rawfile::read {path} {
    if {![file exists $path]} { error "rawfile: no file $path" }
    set stream [open $path r]
    set lines [split [::read $stream] \n]
    close $stream

    # header
    set header [dict create]
    set number 0
    set stage header
    set names {}
    set values {}
    set point -1
    foreach line $lines {
        incr number
        switch $stage {
            header {
                if {$line eq "Variables:"} {
                    foreach key {Plotname Flags {No. Variables} {No. Points}} {
                        if {![dict exists $header $key]} { error "rawfile: $path has no '$key' line" }
                    }
                    if {[dict get $header Flags] ne "real"} { error "rawfile: $path holds [dict get $header Flags] data, not real" }
                    set count [dict get $header {No. Variables}]
                    set points [dict get $header {No. Points}]
                    if {![string is integer -strict $count] || $count < 1 || ![string is integer -strict $points] || $points < 1} {
                        error "rawfile: $path declares $count variables and $points points"
                    }
                    set stage variables
                } elseif {[regexp {^(Title|Date|Command|Plotname|Flags|No\. Variables|No\. Points|Option): ?(.*)$} $line -> key value]} {
                    dict set header $key [string trim $value]
                } else {
                    error "rawfile: $path line $number: cannot read '$line'"
                }
            }
            variables {
                if {$line eq "Values:"} {
                    if {[llength $names] != $count} { error "rawfile: $path lists [llength $names] of $count variables" }
                    set stage values
                } elseif {[regexp {^\t(\d+)\t(\S+)\t(\S+)$} $line -> index name type] && $index == [llength $names]} {
                    lappend names $name
                } else {
                    error "rawfile: $path line $number: cannot read '$line'"
                }
            }
            values {
                if {[string trim $line] eq ""} {
                    if {$point >= 0 && [llength $row] != $count} { error "rawfile: $path line $number: point $point is cut short" }
                    continue
                }
                if {[regexp {^\s*(\d+)\t(\S+)$} $line -> index value]} {
                    if {$point >= 0 && [llength $row] != $count} { error "rawfile: $path line $number: point $point is cut short" }
                    incr point
                    if {$index != $point || $point >= $points} { error "rawfile: $path line $number: unexpected point $index" }
                    set row {}
                } elseif {[regexp {^\t(\S+)$} $line -> value] && $point >= 0 && [llength $row] < $count} {
                } else {
                    error "rawfile: $path line $number: cannot read '$line'"
                }
                if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                    error "rawfile: $path line $number: '$value' is not a finite number"
                }
                lappend row $value
                lappend values $value
            }
        }
    }
    if {$stage ne "values"} { error "rawfile: $path ends before its values" }
    if {$point + 1 != $points || [llength $row] != $count} {
        error "rawfile: $path is cut short ([expr {$point + 1}] of $points points)"
    }

    # columns
    set columns [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $names $index]
        if {[dict exists $columns $name]} { error "rawfile: $path names $name twice" }
        set column {}
        for {set position $index} {$position < [llength $values]} {incr position $count} {
            lappend column [lindex $values $position]
        }
        dict set columns $name $column
    }
    return [dict create plot [dict get $header Plotname] names $names columns $columns]
}

# One column, which must be there
proc rawfile::column {raw name} {
    if {![dict exists $raw columns $name]} { error "rawfile: the plot '[dict get $raw plot]' has no vector $name" }
    return [dict get $raw columns $name]
}
