# noise bench sums

# Run folder with a held and a loaded plot. The second copy of a case swaps the two
# follower copies, so the same devices count in the other estimate.
proc noise_run {name held loaded} {
    global root cases
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    foreach estimate {held loaded} source [list $held $loaded] {
        if {$source eq {}} { continue }
        lassign $source case swap
        set stream [open [file join $cases $case] r]
        set text [read $stream]
        close $stream
        if {$swap} { set text [string map {xheld xloaded xloaded xheld} $text] }
        set stream [open [file join $folder noise_$estimate.raw] w]
        puts -nonewline $stream $text
        close $stream
    }
    return $folder
}

# In noise_contributions.txt the held copy has 84 uV from the bias (80, 20 and 16 uV from a
# device and two resistors named rtrim and rtrim_b) and 13 uV from the follower (5 and
# 12 uV, the second from a device xmspare that the bench never named). The loaded copy
# has 21 and 20 uV. Ring, bench resistors, a block xfvfcopy and the output noise carry
# larger values that must stay out.
check noise_sums_known {
    set values [post noise.tcl [noise_run noise_known {noise_contributions.txt 0} {noise_contributions.txt 0}]]
    expect {[near [dict get $values held_bias_uvrms] 84 1e-3]} "held bias [dict get $values held_bias_uvrms]"
    expect {[near [dict get $values held_fvf_uvrms] 13 1e-3]} "held follower [dict get $values held_fvf_uvrms]"
    expect {[near [dict get $values held_uvrms] 85 1e-3]} "held [dict get $values held_uvrms]"
    expect {[dict get $values held_devices] == 6} "held devices [dict get $values held_devices]"
    expect {[near [dict get $values loaded_uvrms] 29 1e-3]} "loaded [dict get $values loaded_uvrms]"
    expect {[dict get $values loaded_devices] == 2} "loaded devices [dict get $values loaded_devices]"
    expect {[near [dict get $values vn_uvrms] 85 1e-3]} "worst [dict get $values vn_uvrms], held larger"
}

check noise_worst_in_both_orders {
    set values [post noise.tcl [noise_run noise_swapped {noise_contributions.txt 1} {noise_contributions.txt 1}]]
    expect {[near [dict get $values held_uvrms] 29 1e-3]} "held [dict get $values held_uvrms]"
    expect {[near [dict get $values loaded_uvrms] 85 1e-3]} "loaded [dict get $values loaded_uvrms]"
    expect {[near [dict get $values vn_uvrms] 85 1e-3]} "worst [dict get $values vn_uvrms], loaded larger"
}

check noise_bad_input_fails {
    set folder [noise_run noise_missing {noise_contributions.txt 0} {}]
    expect_error {post noise.tcl $folder} "*no file*noise_loaded.raw*"
    catch {post noise.tcl $folder} message
    expect {![string match "*_uvrms =*" $message]} "a figure was printed before the failure"

    set folder [noise_run noise_garbled {noise_contributions.txt 0} {noise_garbled.txt 0}]
    expect_error {post noise.tcl $folder} "*line 63*not a finite number*"

    # a plot without the bias block
    set folder [noise_run noise_no_bias {noise_contributions.txt 0} {noise_contributions.txt 0}]
    set stream [open [file join $folder noise_loaded.raw] r]
    set text [string map {xbias xbase} [read $stream]]
    close $stream
    set stream [open [file join $folder noise_loaded.raw] w]
    puts -nonewline $stream $text
    close $stream
    expect_error {post noise.tcl $folder} "*no device of xloaded.xbias*"
}
