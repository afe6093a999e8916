# Table of the band runs of make band, one row a run, from the figures each run printed
#
#   tclsh scripts/band.tcl BENCH OUT TABLE CORNER...
#
# BENCH is tone or twotone and OUT the --out folder of its signoff sim.

set columns {
    tone {tone_mhz level_dbfs sndr_db sfdr_db sndr_raw_db sfdr_raw_db}
    twotone {first_mhz second_mhz sndr_db sfdr_db im2_dbc im3_dbc sndr_raw_db sfdr_raw_db im2_raw_dbc im3_raw_dbc}
}
if {[llength $argv] < 4 || ![dict exists $columns [lindex $argv 0]]} {
    puts stderr "usage: tclsh scripts/band.tcl tone|twotone OUT TABLE CORNER..."
    exit 2
}
set corners [lassign $argv bench out table]
set names [dict get $columns $bench]

# Figures printed as "name = number" in a run's log
proc figures {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

# Tcl reads nan and inf as doubles, and neither is a figure.
proc finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}]
}

# runs
# A run folder is named after its corner, followed by the --at settings if any.
set rows {}
set failures {}
set seen {}
set runs [lsort [glob -nocomplain -type d [file join $out spec $bench *]]]
if {$runs eq {}} { lappend failures "no run of $bench under [file join $out spec $bench]" }
foreach run $runs {
    set folder [file tail $run]
    set corner {}
    foreach candidate $corners {
        if {($folder eq $candidate || [string match ${candidate}_* $folder]) && [string length $candidate] > [string length $corner]} {
            set corner $candidate
        }
    }
    if {$corner eq {}} {
        lappend failures "$folder is at none of the corners [join $corners {, }]"
        continue
    }
    dict set seen $corner 1
    set log [file join $run command.log]
    if {![file exists $log]} {
        lappend failures "$folder has no command.log"
        continue
    }
    set values [figures $log]
    set wrong {}
    foreach name $names {
        if {![dict exists $values $name] || ![finite [dict get $values $name]]} { lappend wrong $name }
    }
    if {$wrong ne {}} {
        lappend failures "$folder printed no number for [join $wrong {, }]"
        continue
    }
    set row {}
    foreach name $names { lappend row [dict get $values $name] }
    lappend rows [list {*}$row $corner $run]
}
foreach corner $corners {
    if {![dict exists $seen $corner]} { lappend failures "no run of $bench at $corner" }
}

# table
# lsort is a merge sort, so rows keep their frequency order within a corner.
set rows [lsort -real -index 0 $rows]
set rows [lsort -index end-1 $rows]
set stream [open $table w]
puts $stream "# $bench runs in $out"
puts $stream "# [join [list {*}$names corner run] { }]"
foreach row $rows { puts $stream [join $row { }] }
foreach failure $failures { puts $stream "# failed: $failure" }
close $stream

puts "band: [llength $rows] $bench runs in $table"
if {$failures ne {}} {
    foreach failure $failures { puts stderr "band: $failure" }
    exit 1
}
