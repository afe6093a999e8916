# band tables

# A signoff --out folder with one run folder for each {folder case} pair, where case
# is a log in tests/cases or {} for a run that left no log
proc band_out {name runs bench} {
    global root cases
    set out [file join $root build tests band $name]
    file delete -force $out
    foreach {folder case} $runs {
        set place [file join $out spec $bench $folder]
        file mkdir $place
        if {$case ne {}} { file copy [file join $cases $case] [file join $place command.log] }
    }
    return $out
}

# Status and table lines of scripts/band.tcl
proc band_table {bench out args} {
    global root
    set table [file join $out table.txt]
    set status [catch {exec tclsh [file join $root scripts band.tcl] $bench $out $table {*}$args} output]
    set lines {}
    if {[file exists $table]} {
        set stream [open $table r]
        set lines [split [string trim [read $stream]] \n]
        close $stream
    }
    return [list $status $lines]
}

check band_tone_table {
    # The higher tone's run comes first by name and last in the table.
    set out [band_out tone {tt_cycles_15.0_dbfs_-1.0 band_tone_high.log tt_cycles_3.0_dbfs_-1.0 band_tone_low.log} tone]
    lassign [band_table tone $out tt] status lines
    expect {$status == 0} "status $status"
    set rows [lsearch -all -inline -not -glob $lines #*]
    expect {[llength $rows] == 2} "rows $rows"
    lassign [lindex $rows 0] frequency level sndr sfdr sndr_raw sfdr_raw corner run
    expect {$frequency == 1.171875 && $sndr == 51.330 && $sfdr == 61.502 && $sndr_raw == 31.204} "first row [lindex $rows 0]"
    expect {$corner eq "tt" && [file tail $run] eq "tt_cycles_3.0_dbfs_-1.0"} "first row [lindex $rows 0]"
    lassign [lindex $rows 1] frequency level sndr sfdr
    expect {$frequency == 5.859375 && $sndr == 40.644 && $sfdr == 44.018} "second row [lindex $rows 1]"
}

check band_twotone_corners {
    set out [band_out twotone {fast_hot band_twotone.log slow_cold band_twotone.log} twotone]
    lassign [band_table twotone $out slow_cold fast_hot] status lines
    expect {$status == 0} "status $status"
    set rows [lsearch -all -inline -not -glob $lines #*]
    expect {[lindex $rows 0 end-1] eq "fast_hot" && [lindex $rows 1 end-1] eq "slow_cold"} "rows $rows"
    expect {[lindex $rows 0 4] == -36.455 && [lindex $rows 0 5] == -52.208} "products [lindex $rows 0]"
}

check band_rejects_missing_and_garbled {
    set out [band_out garbled {tt_cycles_3.0_dbfs_-1.0 band_tone_low.log tt_cycles_15.0_dbfs_-1.0 band_tone_garbled.log} tone]
    lassign [band_table tone $out tt] status lines
    expect {$status != 0} "garbled run passed"
    expect {[llength [lsearch -all -glob $lines {# failed: tt_cycles_15.0*sndr_db, sfdr_db*}]] == 1} "table $lines"

    set out [band_out missing {tt_cycles_3.0_dbfs_-1.0 {}} tone]
    lassign [band_table tone $out tt] status lines
    expect {$status != 0 && [lsearch -glob $lines {*no command.log*}] >= 0} "status $status, table $lines"

    set out [band_out corner {slow_cold band_twotone.log} twotone]
    lassign [band_table twotone $out slow_cold fast_hot] status lines
    expect {$status != 0 && [lsearch -glob $lines {*no run of twotone at fast_hot*}] >= 0} "status $status, table $lines"

    set out [band_out empty {} tone]
    lassign [band_table tone $out tt] status lines
    expect {$status != 0} "empty folder passed"
}
