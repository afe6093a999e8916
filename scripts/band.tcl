# Table of the band runs of make band, one row a run, from the figures each run printed
#
#   tclsh scripts/band.tcl BENCH OUT TABLE CORNER...
#
# BENCH is tone or twotone and OUT the --out folder of its signoff sim.

set columns {
    tone {tone_mhz level_dbfs rate_msps sndr_db sfdr_db sndr_raw_db sfdr_raw_db}
    twotone {first_mhz second_mhz level_dbfs rate_msps sndr_db sfdr_db im2_dbc im3_dbc sndr_raw_db sfdr_raw_db im2_raw_dbc im3_raw_dbc}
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

# order
# Corners keep the order of the command line, then level, rate and frequency.
# lsort is a merge sort, so each pass keeps the order of the one before.
set level [lsearch -exact $names level_dbfs]
set rate [lsearch -exact $names rate_msps]
set sndr [lsearch -exact $names sndr_db]
set ordered {}
foreach row $rows { lappend ordered [list [lsearch -exact $corners [lindex $row end-1]] {*}$row] }
set ordered [lsort -real -index 1 $ordered]
set ordered [lsort -real -index [expr {$rate + 1}] $ordered]
set ordered [lsort -real -index [expr {$level + 1}] $ordered]
set ordered [lsort -integer -index 0 $ordered]
set rows {}
foreach row $ordered { lappend rows [lrange $row 1 end] }

# worst SNDR of each level and rate
# A tie keeps the row that comes first in the table.
set worst {}
foreach row $rows {
    set key [list [lindex $row $level] [lindex $row $rate]]
    if {![dict exists $worst $key] || [lindex $row $sndr] < [lindex [dict get $worst $key] $sndr]} {
        dict set worst $key $row
    }
}
set summary {}
dict for {key row} $worst {
    lassign $key at speed
    lappend summary "worst sndr_db at $at dBFS and $speed MS/s: [lindex $row $sndr] ([lindex $row end-1], [file tail [lindex $row end]])"
}

# table
set stream [open $table w]
puts $stream "# $bench runs in $out"
puts $stream "# [join [list {*}$names corner run] { }]"
foreach row $rows { puts $stream [join $row { }] }
foreach line $summary { puts $stream "# $line" }
foreach failure $failures { puts $stream "# failed: $failure" }
close $stream

puts "band: [llength $rows] $bench runs in $table"
foreach line $summary { puts "band: $line" }
if {$failures ne {}} {
    foreach failure $failures { puts stderr "band: $failure" }
    exit 1
}
