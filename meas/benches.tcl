# Figures of each skaldo testbench from the raw files its deck wrote

namespace eval ::meas::bench {}

# The run folder that signoff hands to a post script
proc ::meas::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set dir $::env(SIGNOFF_DIR)
    if {![file isdirectory $dir]} {
        error "SIGNOFF_DIR $dir is not a directory"
    }
    return $dir
}

# Reads a one-line file of count ascending times in seconds
proc ::meas::read_times {path count} {
    if {![file isfile $path]} {
        error "times file $path does not exist"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set times [regexp -all -inline {\S+} $text]
    Check {[llength $times] == $count} "$path holds [llength $times] times, expected $count"
    Numbers $times $path $count
    Ascending $times "times in $path"
    return $times
}

# Prints figures as "name = value" and notes as "note: text"
proc ::meas::print {records} {
    foreach record $records {
        lassign $record kind name value
        if {$kind eq "figure"} {
            puts [format "%s = %.6g" $name $value]
        } else {
            puts "note: $name"
        }
    }
}

# Runs body and exits non-zero with the message when it fails
proc ::meas::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}

proc ::meas::Figure {name value} {
    Check {[string is double -strict $value]} "figure $name is not a number: '$value'"
    return [list figure $name $value]
}

proc ::meas::Note {text} {
    return [list note $text]
}

proc ::meas::Transient {path names} {
    set plot [::meas::raw::load $path "Transient*"]
    set result [list [::meas::raw::scale $plot]]
    foreach name $names {
        lappend result [::meas::raw::vector $plot $name]
    }
    return $result
}


# Loads in uA of the stability bench and of the light-step bench; a file
# for any other load is an error
namespace eval ::meas::bench {
    variable stability_loads {50 100 200 500 1000 2000 5000 10000 20000}
    variable light_loads {100 200}
}

# Checks that dir holds PREFIX_LOAD.raw for every prefix and load, and no
# file of those prefixes for any other load
proc ::meas::bench::ExpectFiles {dir prefixes loads} {
    foreach prefix $prefixes {
        set expected [lmap load $loads {format %s_%d.raw $prefix $load}]
        set found [lmap path [glob -nocomplain -directory $dir ${prefix}_*.raw] {file tail $path}]
        foreach name [lsort $found] {
            ::meas::Check {$name in $expected} "unexpected stability file $name in $dir"
        }
        foreach name $expected {
            ::meas::Check {$name in $found} "[file join $dir $name] does not exist"
        }
    }
}

proc ::meas::bench::Margins {path} {
    set plot [::meas::raw::load $path "AC*"]
    if {[catch {::meas::loop_gain [::meas::raw::scale $plot] [::meas::raw::vector $plot loop]} loop]} {
        error "$path: $loop"
    }
    return $loop
}

proc ::meas::bench::MarginNote {load name loop} {
    set text [format "%d uA, break at %s: %d unity-gain crossing(s), %d phase crossing(s),\
        DC gain %.1f dB, PM %.1f deg, GM %.1f dB, UGF %.1f kHz" \
        $load $name [llength [dict get $loop crossings]] [llength [dict get $loop phase_crossings]] \
        [dict get $loop dc_gain_db] [dict get $loop pm_deg] [dict get $loop gm_db] \
        [expr {[dict get $loop ugf] / 1e3}]]
    if {[dict get $loop gm_at_end]} {
        append text ", phase above -180 deg over the whole sweep, so the gain margin is taken at its end"
    }
    return [::meas::Note $text]
}

# stab_LOAD.raw and stabgate_LOAD.raw (AC, vector loop, the loop broken at FB
# and at GATE), stepdecay_LOAD.raw (transient, vout, a 10% load step) for
# each load, and stability.times (t_step t_end). pm_deg and gm_dB are the
# smaller of the two breaks, each over every crossing. A load whose small
# step does not decay gets a margin of 0 so that its row fails.
proc ::meas::bench::stability {dir} {
    variable stability_loads
    ExpectFiles $dir {stab stabgate stepdecay} $stability_loads
    lassign [::meas::read_times [file join $dir stability.times] 2] t_step t_end

    set records {}
    foreach load $stability_loads {
        set fb [Margins [file join $dir stab_$load.raw]]
        set gate [Margins [file join $dir stabgate_$load.raw]]
        set pm [expr {min([dict get $fb pm_deg], [dict get $gate pm_deg])}]
        set gm [expr {min([dict get $fb gm_db], [dict get $gate gm_db])}]
        lappend records [MarginNote $load FB $fb] [MarginNote $load GATE $gate]

        set step [StepDecay $dir $load $t_step $t_end]
        lappend records {*}[dict get $step notes]
        if {![dict get $step decays]} {
            lappend records [::meas::Note [format "%d uA: the small load step does not decay\
                (envelope ratio %.2f), so the margin of %.1f deg is printed as 0" \
                $load [dict get $step envelope_ratio] $pm]]
            set pm 0.0
        }

        set suffix [expr {$load == 50 ? "_50u" : ""}]
        lappend records \
            [::meas::Figure pm${suffix}_deg $pm] \
            [::meas::Figure pm_fb${suffix}_deg [dict get $fb pm_deg]] \
            [::meas::Figure pm_gate${suffix}_deg [dict get $gate pm_deg]] \
            [::meas::Figure ugf${suffix}_kHz [expr {[dict get $fb ugf] / 1e3}]] \
            [::meas::Figure gm${suffix}_dB $gm] \
            [::meas::Figure [expr {$load == 50 ? "decay_50u" : "decay_ratio"}] [dict get $step ratio]]
    }
    return $records
}

# stepdecay_LOAD.raw (transient, vout, a 10% load step at t_step): the decay
# ratio of the step, whether its envelope decays, and a note of its peaks
proc ::meas::bench::StepDecay {dir load t_step t_end} {
    # only the envelope is used, so a record that starts at the step will do
    set path [file join $dir stepdecay_$load.raw]
    lassign [::meas::Transient $path vout] time vout
    set before [::meas::value_at $time $vout $t_step]
    set step [::meas::step_response $time $vout $t_step $t_end $before]
    if {[catch {::meas::decay_ratio $time $vout $t_step $t_end} decay]} {
        error "$path: $decay"
    }
    set notes {}
    if {[dict exists $decay second]} {
        lappend notes [::meas::Note [format "%d uA: step peaks %.3g and %.3g mV" $load \
            [expr {1e3 * [dict get $decay first]}] [expr {1e3 * [dict get $decay second]}]]]
    }
    return [dict create ratio [dict get $decay ratio] decays [dict get $step decays] \
        envelope_ratio [dict get $step envelope_ratio] notes $notes]
}

# stepdecay_LOAD.raw at the two lightest loads of the step_decay row, and
# light_step.times (t_step t_end). A step that does not decay is printed
# with a ratio of 1 so that its row fails.
proc ::meas::bench::light_step {dir} {
    variable light_loads
    ExpectFiles $dir {stepdecay} $light_loads
    lassign [::meas::read_times [file join $dir light_step.times] 2] t_step t_end

    set records {}
    foreach load $light_loads {
        set step [StepDecay $dir $load $t_step $t_end]
        lappend records {*}[dict get $step notes]
        set ratio [dict get $step ratio]
        if {![dict get $step decays]} {
            lappend records [::meas::Note [format "%d uA: the small load step does not decay\
                (envelope ratio %.2f), so its ratio of %.3f is printed as 1" \
                $load [dict get $step envelope_ratio] $ratio]]
            set ratio 1.0
        }
        lappend records [::meas::Figure decay_ratio $ratio]
    }
    return $records
}

# load_step.raw (time, vout) and load_step.times (t_up t_down t_end). Each
# window's excursions below and above the level before its step, and the
# larger of the two as undershoot_mV (rising load) and overshoot_mV
# (falling load), so an excursion against the usual direction counts as well.
proc ::meas::bench::load_step {dir} {
    lassign [::meas::read_times [file join $dir load_step.times] 3] t_up t_down t_end
    lassign [::meas::Transient [file join $dir load_step.raw] vout] time vout

    set records {}
    dict for {name value} [::meas::step_deviations $time $vout $t_up $t_down $t_end] {
        lappend records [::meas::Figure $name $value]
    }
    return $records
}

# dac.raw: one DC plot with code (0 to 31) and idiff
proc ::meas::bench::dac {dir} {
    set path [file join $dir dac.raw]
    set plots [::meas::raw::read $path]
    ::meas::Check {[llength $plots] == 1} "$path holds [llength $plots] plots, expected one"
    set plot [lindex $plots 0]
    set codes [::meas::raw::vector $plot code]
    set currents [::meas::raw::vector $plot idiff]

    ::meas::Check {[llength $codes] == 32} "$path holds [llength $codes] codes, expected 32"
    set ordered [lsort -real -index 0 [lmap code $codes current $currents {list $code $current}]]
    for {set k 0} {$k < 32} {incr k} {
        set code [lindex $ordered $k 0]
        ::meas::Check {abs($code - $k) < 0.01} "$path: code $k is missing (found $code)"
    }
    set result [::meas::dac_linearity [lmap pair $ordered {lindex $pair 1}]]
    return [list \
        [::meas::Note [format "largest DNL at the step to code %d" [dict get $result dnl_step]]] \
        [::meas::Figure lsb_nA [expr {abs([dict get $result lsb]) * 1e9}]] \
        [::meas::Figure dnl_lsb [dict get $result dnl_max]] \
        [::meas::Figure monotonic [dict get $result monotonic]]]
}

# dropout.raw: DC sweep with vin (or the sweep vector) and vout
proc ::meas::bench::dropout {dir} {
    set path [file join $dir dropout.raw]
    set plot [::meas::raw::load $path "DC*"]
    if {[catch {::meas::raw::vector $plot vin} vin]} {
        set vin [::meas::raw::scale $plot]
    }
    set vout [::meas::raw::vector $plot vout]
    if {[catch {::meas::dropout $vin $vout} result]} {
        error "$path: $result"
    }
    return [list \
        [::meas::Note [format "VOUT falls 2%% below %.4f V at VIN = %.4f V" \
            [dict get $result level] [dict get $result vin]]] \
        [::meas::Figure dropout_mV [dict get $result dropout_mV]]]
}

# psrr.raw: AC with vin and vout
proc ::meas::bench::psrr {dir} {
    set path [file join $dir psrr.raw]
    set plot [::meas::raw::load $path "AC*"]
    set vin [::meas::raw::vector $plot vin]
    set vout [::meas::raw::vector $plot vout]
    if {[catch {::meas::rejection_db [::meas::raw::scale $plot] $vin $vout 1e3} rejection]} {
        error "$path: $rejection"
    }
    return [list [::meas::Figure psrr_1k_dB $rejection]]
}

# enable.raw (time, vout, done, vin_current) and enable.times
# (t_en t_load20m t_load100u t_end). The load is 1 mA before t_load20m.
proc ::meas::bench::enable {dir {target 1.2} {load 100e-6}} {
    lassign [::meas::read_times [file join $dir enable.times] 4] t_en t_20m t_100u t_end
    lassign [::meas::Transient [file join $dir enable.raw] {vout done vin_current}] \
        time vout done current

    set done_at [::meas::half_swing_time $time $done $t_en]
    set final [::meas::mean $time $vout [expr {$t_20m - 2e-6}] $t_20m]
    ::meas::Check {$final > 0} "VOUT is not positive before the 20 mA load"
    set early [::meas::value_at $time $vout [expr {$t_en + 20e-6}]]

    set records [list \
        [::meas::Figure done_us [expr {($done_at - $t_en) * 1e6}]] \
        [::meas::Figure settle_error_pct [expr {abs($early - $final) / $final * 100}]]]
    foreach t [list $t_20m $t_100u $t_end] {
        set level [::meas::mean $time $vout [expr {$t - 2e-6}] $t]
        lappend records [::meas::Figure vout_error_pct [expr {abs($level - $target) / $target * 100}]]
    }

    lappend records [::meas::Figure vout_error_1m_mV [expr {abs($final - $target) * 1e3}]]

    set supply [::meas::mean $time $current [expr {$t_end - 2e-6}] $t_end]
    ::meas::Check {$supply > 0} "vin_current is not positive: it must be the current out of VIN"
    # start-up peak, before the first load step
    set peak [dict get [::meas::extremes $time $vout $t_en $t_20m] max]
    lappend records \
        [::meas::Figure ground_uA [expr {($supply - $load) * 1e6}]] \
        [::meas::Figure peak_V $peak]
    return $records
}

# sleep.raw (time, vout, vin_current, sleep, pd, cal, pb) and sleep.times
# (t_sleep t_wake t_en_low t_end): SLEEP rises at t_sleep and falls at t_wake,
# EN falls at t_en_low. The final level of VOUT and of PB is their mean over
# the 2 us before t_en_low, and each settling time is measured into 2% of it
# for good. The wake-up splits into the synchroniser (SLEEP to PD), the hold
# (PD to CAL) and the release (CAL to VOUT settled, slew and settling), while
# the bias start (PD to PB settled) runs inside the hold.
proc ::meas::bench::sleep {dir} {
    lassign [::meas::read_times [file join $dir sleep.times] 4] t_sleep t_wake t_en_low t_end
    lassign [::meas::Transient [file join $dir sleep.raw] {vout vin_current sleep pd cal pb}] \
        time vout current sleep pd cal pb

    set sleep_current [::meas::mean $time $current [expr {$t_wake - 2e-6}] $t_wake]
    set shutdown_current [::meas::mean $time $current [expr {$t_end - 2e-6}] $t_end]
    set running [::meas::mean $time $current [expr {$t_sleep - 2e-6}] $t_sleep]
    ::meas::Check {$running > 0} "vin_current is not positive before sleep: it must be the current out of VIN"

    set sleep_fall [::meas::half_swing_time $time $sleep $t_wake 0.1 fall]
    set pd_fall [::meas::half_swing_time $time $pd $sleep_fall 0.1 fall]
    set cal_fall [::meas::half_swing_time $time $cal $pd_fall 0.1 fall]

    set final [::meas::mean $time $vout [expr {$t_en_low - 2e-6}] $t_en_low]
    ::meas::Check {$final > 0} "VOUT is not positive before EN falls"
    set band [expr {0.02 * $final}]
    set pb_final [::meas::mean $time $pb [expr {$t_en_low - 2e-6}] $t_en_low]
    if {[catch {::meas::settling_time $time $vout $sleep_fall $t_en_low $final $band} wake]} {
        error "VOUT never settles after the wake-up: $wake"
    }
    set release [::meas::settling_time $time $vout $cal_fall $t_en_low $final $band]
    # The release splits into the slew, until VOUT first reaches 90% of its
    # level, and the settling from there into the band
    set slew [expr {[::meas::crossing $time $vout [expr {0.9 * $final}] $cal_fall rise] - $cal_fall}]
    # The release kicks PB as well, so the bias start is judged up to CAL
    # falling; a PB still outside 2% then is timed for good up to EN falling.
    set pb_band [expr {0.02 * $pb_final}]
    set records {}
    if {abs([::meas::value_at $time $pb $cal_fall] - $pb_final) <= $pb_band} {
        set bias [::meas::settling_time $time $pb $pd_fall $cal_fall $pb_final $pb_band]
    } else {
        set bias [::meas::settling_time $time $pb $pd_fall $t_en_low $pb_final $pb_band]
        lappend records [::meas::Note "PB is not within 2% of its final level when CAL falls"]
    }
    set peak [dict get [::meas::extremes $time $vout $sleep_fall $t_en_low] max]

    return [list {*}$records \
        [::meas::Note [format "final VOUT %.4f V and PB %.4f V, means over the 2 us before EN falls" $final $pb_final]] \
        [::meas::Figure sleep_current_uA [expr {$sleep_current * 1e6}]] \
        [::meas::Figure shutdown_current_uA [expr {$shutdown_current * 1e6}]] \
        [::meas::Figure wake_us [expr {$wake * 1e6}]] \
        [::meas::Figure wake_peak_V $peak] \
        [::meas::Figure wake_sync_us [expr {($pd_fall - $sleep_fall) * 1e6}]] \
        [::meas::Figure wake_bias_us [expr {$bias * 1e6}]] \
        [::meas::Figure wake_hold_us [expr {($cal_fall - $pd_fall) * 1e6}]] \
        [::meas::Figure wake_release_us [expr {$release * 1e6}]] \
        [::meas::Figure wake_slew_us [expr {$slew * 1e6}]] \
        [::meas::Figure wake_settle_us [expr {($release - $slew) * 1e6}]]]
}

# vsel.raw (time, vout, done) and vsel.times (t_high t_low t_end): VSEL
# rises at t_high (1.2 to 1.0 V) and falls at t_low (back to 1.2 V). Each
# window's new level is VOUT's mean over its last microsecond, and VOUT must
# have settled within 2% of that level before it.
proc ::meas::bench::vsel {dir} {
    lassign [::meas::read_times [file join $dir vsel.times] 3] t_high t_low t_end
    lassign [::meas::Transient [file join $dir vsel.raw] {vout done}] time vout done

    set done_at [::meas::half_swing_time $time $done [lindex $time 0]]
    ::meas::Check {$done_at < $t_high} [format "DONE rises at %.3g us, after VSEL at %.3g us" \
        [expr {$done_at * 1e6}] [expr {$t_high * 1e6}]]

    set records {}
    set average 1e-6
    foreach edge {down up} t0 [list $t_high $t_low] t1 [list $t_low $t_end] target {1.0 1.2} {
        set level [::meas::mean $time $vout [expr {$t1 - $average}] $t1]
        set band [expr {0.02 * $level}]
        if {[catch {::meas::settling_time $time $vout $t0 $t1 $level $band} settle]
            || $settle > $t1 - $t0 - $average} {
            error [format "VOUT does not settle within 2%% of %.4f V after the VSEL edge at %.3g us" \
                $level [expr {$t0 * 1e6}]]
        }
        set range [::meas::extremes $time $vout $t0 $t1]
        if {$edge eq "down"} {
            set beyond [expr {$level - [dict get $range min]}]
        } else {
            set beyond [expr {[dict get $range max] - $level}]
        }
        set name [expr {$edge eq "down" ? "vout_1v0_error_mV" : "vout_1v2_error_mV"}]
        lappend records \
            [::meas::Figure $name [expr {abs($level - $target) * 1e3}]] \
            [::meas::Figure settle_${edge}_us [expr {$settle * 1e6}]] \
            [::meas::Figure excursion_${edge}_pct [expr {max(0.0, 100.0 * $beyond / $level)}]]
    }
    return $records
}
