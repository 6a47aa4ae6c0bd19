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
