# Testbench figures from the post scripts, against the decks in tests/cases

# DAC: the same currents as the B sources of dac.sp
proc dac_expected {formula} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        lappend currents [expr $formula]
    }
    set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / 31.0}]
    set worst 0.0
    set monotonic 1
    for {set k 1} {$k < 32} {incr k} {
        set step [expr {([lindex $currents $k] - [lindex $currents $k-1]) / $lsb}]
        set worst [expr {max($worst, abs($step - 1))}]
        if {$step <= 0} {
            set monotonic 0
        }
    }
    return [list $worst $monotonic]
}

foreach {folder formula dnl monotonic} {
    dac_nonmonotonic {25e-9 * $code - ($code >= 16 ? 60e-9 : 0)} 2.5175 0
    dac_wide         {25e-9 * $code + ($code >= 8 ? 10e-9 : 0)}  0.3822 1
    dac_falling      {-25e-9 * $code + ($code >= 21 ? 8e-9 : 0)} 0.3129 1
} {
    lassign [dac_expected $formula] exact_dnl exact_monotonic
    near dac.$folder.formula [list expr $exact_dnl] $dnl 1e-4
    near dac.$folder.dnl [list dict get [post dac $folder] dnl_lsb] $exact_dnl 1e-3
    same dac.$folder.monotonic [list dict get [post dac $folder] monotonic] $exact_monotonic
}
fails dac.short_sweep {post dac dac_short} "*16 codes, expected 32*"
fails dac.flat {meas::dac_linearity {1 2 1}} "*same at both ends*"

# dropout: VOUT = 1.2 + 0.01 (VIN - 1.8) - 2 (1.6 - VIN)^2 below 1.6 V
proc knee {vin} {
    set drop [expr {$vin < 1.6 ? 2.0 * (1.6 - $vin) ** 2 : 0.0}]
    return [expr {1.2 + 0.01 * ($vin - 1.8) - $drop}]
}
set threshold [expr {0.98 * [knee 2.0]}]
set vin_at [analytic::root [list apply {{threshold vin} {expr {[knee $vin] - $threshold}}} $threshold] 1.2 1.6]
set dropout_mV [expr {1e3 * ($vin_at - $threshold)}]
foreach folder {dropout_falling dropout_rising} {
    near dropout.$folder [list dict get [post dropout $folder] dropout_mV] $dropout_mV 0.5
}
fails dropout.never {post dropout dropout_none} "*never falls*"
near dropout.given_level {dict get [meas::dropout {2 1.5 1} {1.2 1.2 0.9} 1.22] vin} \
    [expr {1.5 - (1.5 - 1.0) * (1.2 - 0.98 * 1.22) / (1.2 - 0.9)}] 1e-12

# supply rejection: 0.2 x R2 / (R2 + R1 || C1) at 1 kHz
set wrc [expr {1e3 / 500.0}]
set z1_re [expr {39e3 / (1 + $wrc ** 2)}]
set z1_im [expr {-39e3 * $wrc / (1 + $wrc ** 2)}]
set rejection [expr {-20 * log10(0.2 * 1e3 / hypot(1e3 + $z1_re, $z1_im))}]
near psrr.lead [list dict get [post psrr psrr_lead] psrr_1k_dB] $rejection 0.05
fails psrr.outside_sweep {post psrr psrr_high} "*outside the sweep*"
fails psrr.missing_vector {post psrr psrr_novin} "*no vector 'vin'*"

# enable: the RC target of enable.sp, edges taken at their midpoints
set target {6.0005e-6 1.195 30.0005e-6 1.5 31.0005e-6 1.195 65.0005e-6 1.18 105.0005e-6 1.206}
set vout [list analytic::rc 4e-6 $target]
set final [analytic::mean $vout 63e-6 65e-6]
near enable.done_us {lindex [dict get [post enable enable_ok] done_us] 0} 14.005 1e-3
near enable.settle_error_pct {lindex [dict get [post enable enable_ok] settle_error_pct] 0} \
    [expr {abs([{*}$vout 25e-6] - $final) / $final * 100}] 1e-3
foreach k {0 1 2} t {65e-6 105e-6 145e-6} {
    near enable.vout_error_pct$k [list lindex [dict get [post enable enable_ok] vout_error_pct] $k] \
        [expr {abs([analytic::mean $vout [expr {$t - 2e-6}] $t] - 1.2) / 1.2 * 100}] 1e-3
}
near enable.vout_error_1m_mV {dict get [post enable enable_ok] vout_error_1m_mV} \
    [expr {abs($final - 1.2) * 1e3}] 1e-3
near enable.vout_error_1m_mV_given {dict get [post enable enable_ok] vout_error_1m_mV} 5.0 0.05
near enable.ground_uA {dict get [post enable enable_ok] ground_uA} 45 0.01
near enable.peak_V {dict get [post enable enable_ok] peak_V} [{*}$vout 31.0005e-6] 1e-4
fails enable.done_never_rises {post enable enable_nodone} "*never crosses*"
fails enable.current_sign {post enable enable_reversed} "*not positive*"

# load step: each side of the level before each step, and the larger side
foreach {folder up_below up_above down_below down_above undershoot overshoot} {
    load_step_ok    140  40  50 100 140 100
    load_step_late   80 150 130  70 150 130
    load_step_early  60 110 120  40 110 120
} {
    foreach name {up_below up_above down_below down_above} {
        near load_step.$folder.$name [list dict get [post load_step $folder] load_${name}_mV] [set $name] 0.05
    }
    near load_step.$folder.undershoot_mV [list dict get [post load_step $folder] undershoot_mV] $undershoot 0.05
    near load_step.$folder.overshoot_mV [list dict get [post load_step $folder] overshoot_mV] $overshoot 0.05
}
fails load_step.times {post load_step load_step_short} "*2 times, expected 3*"

# the post scripts need their run folder
fails post.no_folder {
    unset -nocomplain ::env(SIGNOFF_DIR)
    exec tclsh [file join $root meas post_dac.tcl] 2>@1
} "*SIGNOFF_DIR is not set*"
fails post.missing_raw {post psrr scratch} "*psrr.raw does not exist*"

# second output voltage: the ramps of vsel.sp, settled into 2% of each new level
set down_level 1.003
set up_level 1.195
set down_settle [expr {0.4 + 2.6 * (0.98 * $down_level - 0.96) / ($down_level - 0.96)}]
set up_settle [expr {0.3 + 3.7 * (1.25 - 1.02 * $up_level) / (1.25 - $up_level)}]
foreach {name expected} [list \
    vout_1v0_error_mV 3.0 \
    vout_1v2_error_mV 5.0 \
    settle_down_us $down_settle \
    settle_up_us $up_settle \
    excursion_down_pct [expr {100 * ($down_level - 0.96) / $down_level}] \
    excursion_up_pct [expr {100 * (1.25 - $up_level) / $up_level}]] {
    near vsel.ok.$name [list dict get [post vsel vsel_ok] $name] $expected 1e-3
}
foreach {name expected} {settle_down_us 3.6 settle_up_us 0.88 excursion_down_pct 0 excursion_up_pct 0} {
    near vsel.smooth.$name [list dict get [post vsel vsel_smooth] $name] $expected 1e-3
}
fails vsel.ringing {post vsel vsel_ring} "*does not settle within 2% of 1.1950 V*22 us*"
fails vsel.done_never_rises {post vsel vsel_nodone} "*never switches*"
fails vsel.missing_raw {post vsel vsel_noraw} "*vsel.raw does not exist*"
