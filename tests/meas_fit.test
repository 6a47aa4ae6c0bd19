# Fits of the model bench against synthetic curves with known parameters

# EKV curve: vt 0.55 V, slope 0.08 V, is 0.5 mA, 100 uA to 20 mA
set ekv_vsg {}
set ekv_current {}
foreach current {100e-6 200e-6 500e-6 1e-3 2e-3 5e-3 10e-3 20e-3} {
    # invert I = is ln^2(1 + exp(x))
    set x [expr {log(exp(sqrt($current / 0.5e-3)) - 1.0)}]
    lappend ekv_vsg [expr {0.55 + 0.08 * $x}]
    lappend ekv_current $current
}
near fit.ekv.vt {dict get [once meas::ekv_fit $ekv_vsg $ekv_current] vt} 0.55 0.002
near fit.ekv.slope {dict get [once meas::ekv_fit $ekv_vsg $ekv_current] slope} 0.08 0.001
near fit.ekv.is_mA {expr {1e3 * [dict get [once meas::ekv_fit $ekv_vsg $ekv_current] is]}} 0.5 0.01
near fit.ekv.error_pct {dict get [once meas::ekv_fit $ekv_vsg $ekv_current] error_pct} 0 0.2
# gm at 1 mA by a finite difference of the known curve
set gm_expected [expr {(
    0.5e-3 * log(1 + exp((0.55 + 0.08 * log(exp(sqrt(2.0)) - 1.0) + 1e-4 - 0.55) / 0.08)) ** 2 -
    0.5e-3 * log(1 + exp((0.55 + 0.08 * log(exp(sqrt(2.0)) - 1.0) - 1e-4 - 0.55) / 0.08)) ** 2) / 2e-4}]
near fit.ekv.gm_1m {meas::ekv_gm [dict create vt 0.55 slope 0.08 is 0.5e-3] 1e-3} $gm_expected [expr {1e-3 * $gm_expected}]

fails fit.ekv.three_points {meas::ekv_fit {0.5 0.6 0.7} {1e-4 1e-3 1e-2}} "*at least 4*"
fails fit.ekv.garbled {meas::ekv_fit {0.5 0.6 abc 0.8} {1e-4 1e-3 1e-2 2e-2}} "*not a number*"
fails fit.ekv.falling {meas::ekv_fit {0.5 0.6 0.7 0.8} {2e-2 1e-2 1e-3 1e-4}} "*does not rise*"
fails fit.ekv.negative {meas::ekv_fit {0.5 0.6 0.7 0.8} {-1e-4 1e-3 1e-2 2e-2}} "*not positive*"
fails fit.ekv.narrow {meas::ekv_fit {0.5 0.6 0.7 0.8} {1e-3 2e-3 3e-3 4e-3}} "*decade*"

# Loop gain: dominant pole at 10 Hz, K = 200 kHz, zero 400 kHz, pair 1.5 MHz with q 0.8
proc pair_loop {k fz f0 q} {
    set freqs {}
    set loop {}
    for {set i 0} {$i <= 280} {incr i} {
        set f [expr {10.0 * 10 ** ($i / 40.0)}]
        # K / (10 + j f) x (1 + j f / fz) / (1 - (f/f0)^2 + j f / (f0 q))
        set x [expr {$f / $f0}]
        lassign [list [expr {1.0 - $x * $x}] [expr {$x / $q}]] dre dim
        # K (1 + j f/fz) / (10 + j f)
        set are [expr {$k * (10.0 + $f * $f / $fz) / (100.0 + $f * $f)}]
        set aim [expr {$k * (10.0 * $f / $fz - $f) / (100.0 + $f * $f)}]
        set d [expr {$dre * $dre + $dim * $dim}]
        lappend freqs $f
        lappend loop [list [expr {($are * $dre + $aim * $dim) / $d}] [expr {($aim * $dre - $are * $dim) / $d}]]
    }
    return [list $freqs $loop]
}
lassign [pair_loop 200e3 400e3 1.5e6 0.8] pair_freqs pair_values
near fit.pair.k {expr {[dict get [once meas::pair_fit $pair_freqs $pair_values] k] / 200e3}} 1 0.01
near fit.pair.f0 {expr {[dict get [once meas::pair_fit $pair_freqs $pair_values] f0] / 1.5e6}} 1 0.02
near fit.pair.q {dict get [once meas::pair_fit $pair_freqs $pair_values] q} 0.8 0.02
near fit.pair.fz {expr {[dict get [once meas::pair_fit $pair_freqs $pair_values] fz] / 400e3}} 1 0.02
# a right-half-plane zero gives the opposite phase and must not fit as a left one
lassign [pair_loop 200e3 -400e3 1.5e6 0.8] rhp_freqs rhp_values
same fit.pair.rhp_zero_misfit {expr {[dict get [once meas::pair_fit $rhp_freqs $rhp_values] misfit] > 0.1}} 1

# the same loop turned by 90 deg has no integrator
fails fit.pair.no_integrator {meas::pair_fit $pair_freqs [lmap pair $pair_values {list [expr {-[lindex $pair 1]}] [lindex $pair 0]}]} "*no integrator*"
fails fit.pair.real_vector {meas::pair_fit {1 2 3} {1 2 3}} "*not complex*"
fails fit.pair.garbled {meas::pair_fit {1 2 x} {{1 0} {1 0} {1 0}}} "*not a number*"

# First pole: gain 3 with a pole at 5 MHz and a second one at 200 MHz
proc pole_transfer {gain poles} {
    set freqs {}
    set values {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 40.0)}]
        set value [list $gain 0.0]
        foreach pole $poles {
            lassign $value re im
            set x [expr {$f / $pole}]
            # times 1 / (1 + j x)
            set value [list [expr {($re + $im * $x) / (1 + $x * $x)}] [expr {($im - $re * $x) / (1 + $x * $x)}]]
        }
        lappend freqs $f
        lappend values $value
    }
    return [list $freqs $values]
}
lassign [pole_transfer 3.0 {5e6 200e6}] pole_freqs pole_values
near fit.pole.first {expr {[meas::pole_fit $pole_freqs $pole_values] / 5e6}} 1 0.01
lassign [pole_transfer -0.5 {1e6}] pole_freqs pole_values
near fit.pole.inverting {expr {[meas::pole_fit $pole_freqs $pole_values] / 1e6}} 1 0.01
lassign [pole_transfer 3.0 {20e3}] pole_freqs pole_values
fails fit.pole.not_flat {meas::pole_fit $pole_freqs $pole_values} "*not flat*"
lassign [pole_transfer 3.0 {1e12}] pole_freqs pole_values
fails fit.pole.never {meas::pole_fit $pole_freqs $pole_values} "*never falls*"
fails fit.pole.garbled {meas::pole_fit {1 2 3} {{1 0} {1 x} {1 0}}} "*not a number*"

# Straight line and slew
near fit.line.slope {dict get [meas::line_fit {1 2 3 4} {3.1 5.1 7.1 9.1}] slope} 2 1e-9
near fit.line.intercept {dict get [meas::line_fit {1 2 3 4} {3.1 5.1 7.1 9.1}] intercept} 1.1 1e-9
fails fit.line.flat {meas::line_fit {2 2 2} {1 2 3}} "*does not vary*"
fails fit.line.garbled {meas::line_fit {1 2 3} {1 two 3}} "*not a number*"

# 0.5 V/us ramp from 1 us
set ramp_time {0 1e-6 3.4e-6 5e-6}
set ramp_value {0 0 1.2 1.2}
near fit.slew {meas::slew_rate $ramp_time $ramp_value 0 0.3 0.9} 0.5e6 1
fails fit.slew.never {meas::slew_rate $ramp_time $ramp_value 0 0.3 1.5} "*never crosses*"

# Load step: 1.2 V, down by 150 mV after the step up and up by 100 mV after
# the step down, then a later dip of 120 mV against the usual direction
set step_time {0 18e-6 20e-6 20.1e-6 21e-6 40e-6 41e-6 41.5e-6 42e-6 60e-6}
set step_value {1.2 1.2 1.2 1.05 1.2 1.2 1.3 1.08 1.2 1.2}
near fit.step.undershoot {dict get [meas::step_deviations $step_time $step_value 20e-6 40e-6 60e-6] undershoot_mV} 150 1e-6
near fit.step.overshoot {dict get [meas::step_deviations $step_time $step_value 20e-6 40e-6 60e-6] overshoot_mV} 120 1e-6
fails fit.step.short {meas::step_deviations $step_time $step_value 20e-6 40e-6 70e-6} "*outside the record*"
