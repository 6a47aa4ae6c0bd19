# Loop-gain analysis against closed-form loops

proc loop_result {name} {
    return [once LoopResult $name]
}

proc LoopResult {name} {
    set plot [meas::raw::load [file join $::build $name]]
    return [meas::loop_gain [meas::raw::scale $plot] [meas::raw::vector $plot loop]]
}

# two poles (1 kHz, 1 MHz, 60 dB) in binary and ascii form
set twopole {analytic::poles 1000 {1e3 1e6}}
set twopole_ugf [lindex [analytic::roots [list analytic::Gain $twopole] 10 1e9] 0]
foreach name {twopole_bin.raw twopole_ascii.raw} {
    near loop.pm.$name {dict get [loop_result $name] pm_deg} [analytic::margins $twopole] 0.5
    near loop.ugf.$name {dict get [loop_result $name] ugf} $twopole_ugf [expr {0.01 * $twopole_ugf}]
    near loop.dc.$name {dict get [loop_result $name] dc_gain_db} 60 0.01
    same loop.gm_at_end.$name {dict get [loop_result $name] gm_at_end} 1
}

# third pole at 3 MHz: gain margin
set threepole {analytic::poles 1000 {1e3 1e6 3e6}}
near loop.pm.threepole {dict get [loop_result threepole.raw] pm_deg} [analytic::margins $threepole] 0.5
near loop.gm.threepole {dict get [loop_result threepole.raw] gm_db} [analytic::gain_margin $threepole] 0.1
same loop.gm_found.threepole {dict get [loop_result threepole.raw] gm_at_end} 0

# resonant peak back above 0 dB: three crossings, the last one the worst
set resonant {analytic::resonant 100 1e4 4e6 4 2e6}
set margins [analytic::margins $resonant]
same loop.resonant.analytic_crossings {llength $margins} 3
same loop.resonant.crossings {llength [dict get [loop_result resonant.raw] crossings]} 3
near loop.resonant.pm {dict get [loop_result resonant.raw] pm_deg} [tcl::mathfunc::min {*}$margins] 0.5
foreach k {0 1 2} {
    near loop.resonant.crossing$k {
        dict get [lindex [dict get [loop_result resonant.raw] crossings] $k] pm_deg
    } [lindex $margins $k] 0.5
}
same loop.resonant.directions {
    lmap c [dict get [loop_result resonant.raw] crossings] {dict get $c direction}
} {down up down}
near loop.resonant.gm {dict get [loop_result resonant.raw] gm_db} [analytic::gain_margin $resonant] 0.2

# loops that cannot be judged
fails loop.inverted {loop_result inverted.raw} "*negative*"
fails loop.below_0dB {loop_result lowgain.raw} "*below 0 dB*"
fails loop.short_sweep {loop_result short_sweep.raw} "*still above 0 dB*"
fails loop.real_vector {meas::loop_gain {1 2 3} {1 2 3}} "*not complex*"
