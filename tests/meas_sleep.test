# Sleep: currents, the wake-up terms and the settling of PB and VOUT

set settle_ratio [expr {log(50.0)}]
foreach {name expected tolerance} [list \
    sleep_current_uA 0.6 1e-3 \
    shutdown_current_uA 0.4 1e-3 \
    wake_sync_us 1.5 2e-3 \
    wake_hold_us 2.0 2e-3 \
    wake_bias_us [expr {0.2 * $settle_ratio}] 2e-3 \
    wake_release_us $settle_ratio 5e-3 \
    wake_slew_us [expr {log(10.0)}] 5e-3 \
    wake_settle_us [expr {log(5.0)}] 5e-3 \
    wake_us [expr {3.5 + $settle_ratio}] 5e-3 \
    wake_peak_V [expr {1.19 * (1 - exp(-11.495)) + 0.015}] 1e-4] {
    near sleep.$name [list dict get [post sleep sleep_ok] $name] $expected $tolerance
}
same sleep.terms_add_up {
    set figures [post sleep sleep_ok]
    format %.3f [expr {[dict get $figures wake_sync_us] + [dict get $figures wake_hold_us]
        + [dict get $figures wake_release_us] - [dict get $figures wake_us]}]
} 0.000
same sleep.release_splits {
    set figures [post sleep sleep_ok]
    format %.3f [expr {abs([dict get $figures wake_slew_us] + [dict get $figures wake_settle_us]
        - [dict get $figures wake_release_us])}]
} 0.000
near sleep.pb_late {dict get [post sleep sleep_pblate] wake_bias_us} 3.0 2e-3
same sleep.pb_late_note {
    llength [lsearch -all [dict get [post sleep sleep_pblate] notes] "*not within 2%*when CAL falls*"]
} 1
fails sleep.never_settles {post sleep sleep_never} "*never settles*"
fails sleep.current_sign {post sleep sleep_reversed} "*not positive*"
fails sleep.missing_raw {post sleep sleep_noraw} "*sleep.raw does not exist*"
fails sleep.missing_times {post sleep scratch} "*sleep.times does not exist*"
fails sleep.half_swing_direction {meas::half_swing_time {0 1 2} {1 0 1} 0 0.1 either} "*rise or fall*"
