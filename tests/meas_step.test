# Step response against a second-order system, an undamped tank and an RC

proc step_result {name before args} {
    return [once StepResult $name $before {*}$args]
}

proc StepResult {name before args} {
    set plot [meas::raw::load [file join $::build $name]]
    return [meas::step_response [meas::raw::scale $plot] [meas::raw::vector $plot vout] \
        10e-6 50e-6 $before {*}$args]
}

# damping 0.3, 100 mV steps at 10 us
set overshoot [analytic::overshoot 0.3]
near step.up.overshoot_pct {dict get [step_result step_up.raw 1.0] overshoot_pct} [expr {100 * $overshoot}] 0.1
near step.up.overshoot_mV {dict get [step_result step_up.raw 1.0] overshoot_mV} [expr {100 * (1 + $overshoot)}] 0.1
near step.up.undershoot_mV {dict get [step_result step_up.raw 1.0] undershoot_mV} 0 1e-6
near step.up.final {dict get [step_result step_up.raw 1.0] final} 1.1 1e-6
near step.up.peak_ratio {dict get [step_result step_up.raw 1.0] peak_ratio} $overshoot 0.002
same step.up.decays {dict get [step_result step_up.raw 1.0] decays} 1

near step.down.overshoot_pct {dict get [step_result step_down.raw 1.2] overshoot_pct} [expr {100 * $overshoot}] 0.1
near step.down.undershoot_mV {dict get [step_result step_down.raw 1.2] undershoot_mV} [expr {100 * (1 + $overshoot)}] 0.1
near step.down.overshoot_mV {dict get [step_result step_down.raw 1.2] overshoot_mV} 0 1e-6
same step.down.decays {dict get [step_result step_down.raw 1.2] decays} 1

# an undamped tank keeps ringing
same step.sustained.decays {dict get [step_result sustained.raw 1.0] decays} 0
near step.sustained.envelope {dict get [step_result sustained.raw 1.0] envelope_ratio} 1 0.05
fails step.sustained.settling {step_result sustained.raw 1.0 -band 0.002} "*not within*"

# first order, 1 us: 2 mV of a 100 mV step is reached after ln(50) tau
near step.rc.settle_us {
    expr {[dict get [step_result first_order.raw 1.0 -band 0.002] settle_s] * 1e6}
} [expr {log(50)}] 0.01
near step.rc.overshoot_pct {dict get [step_result first_order.raw 1.0] overshoot_pct} 0 1e-6

# windows and options that cannot be measured
fails step.unknown_option {step_result step_up.raw 1.0 -final 1.1 -band 1 -decay_limit 0.5 -extra 1} "*unknown option*"
fails step.window_late {
    set plot [meas::raw::load [file join $::build step_up.raw]]
    meas::step_response [meas::raw::scale $plot] [meas::raw::vector $plot vout] 10e-6 80e-6 1.0
} "*outside the record*"
fails step.window_reversed {meas::mean {0 1 2} {0 1 2} 1.5 0.5} "*before it starts*"
near step.mean_uneven_steps {meas::mean {0 1 1.1 3} {0 1 1.1 3} 0 3} 1.5 1e-12

# Peak decay after a step of damping zeta: exp(-pi zeta / sqrt(1 - zeta^2)),
# the first peak half a ringing period after the step, against the step's sign

proc decay_of {name args} {
    return [once DecayOf $name {*}$args]
}

proc DecayOf {name args} {
    set plot [meas::raw::load [file join $::build $name]]
    return [meas::decay_ratio [meas::raw::scale $plot] [meas::raw::vector $plot vout] 10e-6 50e-6 {*}$args]
}

foreach {name zeta sign} {
    step_up.raw     0.3   1
    step_down.raw   0.3  -1
    light_down.raw  0.17 -1
    damped_up.raw   0.5   1
} {
    set half_period [expr {0.5e-6 / sqrt(1 - $zeta ** 2)}]
    set first [expr {$sign * 0.1 * [analytic::overshoot $zeta]}]
    near decay.$name.ratio [list dict get [decay_of $name] ratio] [analytic::overshoot $zeta] 0.003
    near decay.$name.first [list dict get [decay_of $name] first] $first 2e-4
    near decay.$name.second [list dict get [decay_of $name] second] \
        [expr {-$first * [analytic::overshoot $zeta]}] 2e-4
    near decay.$name.t_first_us [list expr {([dict get [decay_of $name] t_first] - 10e-6) * 1e6}] \
        [expr {$half_period * 1e6}] 0.01
}
near decay.sustained {dict get [decay_of sustained.raw] ratio} 1 0.02
near decay.first_order {dict get [decay_of first_order.raw] ratio} 0 0
same decay.first_order.no_peak {dict exists [decay_of first_order.raw] first} 0

# Peaks below the floor: 10 mV of ringing at damping 0.3 starts 1 us after
# the step, and a 15 uV or a 60 uV blip of the other sign comes before it.
# The first is below 20 uV, the second below 1% of the largest deviation.
proc ringing {blip t} {
    set value [expr {$blip * exp(-((($t - 10.3e-6) / 50e-9) ** 2))}]
    if {$t > 11e-6} {
        set omega [expr {2 * acos(-1) * 1e6}]
        set zeta 0.3
        set decay [expr {exp(-$zeta * $omega * ($t - 11e-6))}]
        set value [expr {$value + 0.01 * $decay * sin($omega * sqrt(1 - $zeta ** 2) * ($t - 11e-6))}]
    }
    return $value
}
proc sampled {blip} {
    set times {}
    set values {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 1e-8}]
        lappend times $t
        lappend values [ringing $blip $t]
    }
    return [list $times $values]
}
foreach blip {-15e-6 -60e-6} {
    near decay.below_floor$blip {
        dict get [meas::decay_ratio {*}[sampled $blip] 10e-6 60e-6] ratio
    } [analytic::overshoot 0.3] 0.003
}
near decay.no_floor {
    dict get [meas::decay_ratio {*}[sampled -60e-6] 10e-6 60e-6 -floor_fraction 0 -floor_V 0] first
} -60e-6 1e-6

# A dip with two minima: p2 is the next peak of the other sign (+4 mV), not
# the -6 mV maximum between the two minima
set times {0 10e-6 11e-6 12e-6 13e-6 14e-6 15e-6 16e-6 30e-6 40e-6 50e-6}
set values {0 0 -10e-3 -6e-3 -8e-3 4e-3 -1e-3 0 0 0 0}
near decay.double_dip {dict get [meas::decay_ratio $times $values 10e-6 50e-6] ratio} 0.4 1e-12

fails decay.unknown_option {decay_of step_up.raw -settle 10e-6 -band 1} "*unknown option*"
fails decay.settle_too_long {decay_of step_up.raw -settle 50e-6} "*inside the window*"
