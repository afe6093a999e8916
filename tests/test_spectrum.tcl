# spectrum

check spectrum_known_sndr {
    # A -40 dBc second tone at bin 6 leaves SNDR and SFDR at exactly 40 dB.
    set result [spectrum::analyse [tone 256 3 20.0 {6 0.2}] 100e6 1.171875e6 6.25e6]
    expect {[near [dict get $result sndr_db] 40.0 0.01]} "sndr [dict get $result sndr_db]"
    expect {[near [dict get $result sfdr_db] 40.0 0.01]} "sfdr [dict get $result sfdr_db]"
    expect {[near [dict get $result amplitude] 20.0 0.01]} "amplitude [dict get $result amplitude]"
    expect {[dict get $result band_bin] == 16} "band bin [dict get $result band_bin]"
}

check spectrum_sums_noise_and_picks_largest_spur {
    # Spurs of 0.2 and 0.1 sum to 0.05 in power, and SFDR follows the larger, in either order.
    foreach spurs {{6 0.2 9 0.1} {6 0.1 9 0.2}} {
        set result [spectrum::analyse [tone 256 3 20.0 $spurs] 100e6 1.171875e6 6.25e6]
        expect {[near [dict get $result sndr_db] [expr {10 * log10(200.0 / 0.025)}] 0.01]} "sndr [dict get $result sndr_db] for $spurs"
        expect {[near [dict get $result sfdr_db] 40.0 0.01]} "sfdr [dict get $result sfdr_db] for $spurs"
    }
}

check spectrum_ignores_out_of_band {
    set result [spectrum::analyse [tone 256 3 20.0 {60 5.0 6 0.02}] 100e6 1.171875e6 6.25e6]
    expect {[near [dict get $result sndr_db] 60.0 0.01]} "sndr [dict get $result sndr_db]"
}

check spectrum_rejects_bad_records {
    expect_error {spectrum::analyse [tone 200 3 20.0] 100e6 1.5e6 6.25e6} "*power of two*"
    expect_error {spectrum::analyse [tone 256 3 20.0] 100e6 1.2e6 6.25e6} "*not on a bin*"
    expect_error {spectrum::analyse [tone 256 3 20.0] 100e6 9.765625e6 6.25e6} "*outside the band*"
    expect_error {spectrum::analyse [lreplace [tone 256 3 20.0] 5 5 abc] 100e6 1.171875e6 6.25e6} "*not a number*"
}
