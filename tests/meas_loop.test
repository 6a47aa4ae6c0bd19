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

# three 0 dB crossings with the first one the worst, so that neither the
# last crossing nor the largest margin will do
set lead {analytic::rational 1000 {1e3 30e3 7e6 7e6 7e6 700e6} {700e3 700e3 700e3 700e3}}
set margins [analytic::margins $lead]
same loop.lead.analytic_crossings {llength $margins} 3
same loop.lead.crossings {llength [dict get [loop_result lead.raw] crossings]} 3
near loop.lead.pm {dict get [loop_result lead.raw] pm_deg} [tcl::mathfunc::min {*}$margins] 0.5
same loop.lead.first_is_worst {expr {[lindex $margins 0] < [lindex $margins 2] - 20}} 1
foreach k {0 1 2} {
    near loop.lead.crossing$k {
        dict get [lindex [dict get [loop_result lead.raw] crossings] $k] pm_deg
    } [lindex $margins $k] 0.5
}

# two -180 deg crossings (the second at -540 deg) of a delayed loop: the
# first is the worse, and with two leads at 40 MHz the second is
foreach {name loop worst} {
    delay.raw      {analytic::delayed 10e-9 {analytic::poles 4000 1e3}} 0
    delay_lead.raw {analytic::delayed 10e-9 {analytic::rational 4000 {1e3 400e6 400e6} {40e6 40e6}}} 1
} {
    set margins [analytic::gain_margins $loop 10 200e6]
    same loop.gm.$name.analytic_crossings {llength $margins} 2
    same loop.gm.$name.analytic_worst {lsearch $margins [tcl::mathfunc::min {*}$margins]} $worst
    same loop.gm.$name.analytic_apart {expr {abs([lindex $margins 0] - [lindex $margins 1]) > 4}} 1
    same loop.gm.$name.crossings [list llength [dict get [loop_result $name] phase_crossings]] 2
    near loop.gm.$name [list dict get [loop_result $name] gm_db] [tcl::mathfunc::min {*}$margins] 0.1
    foreach k {0 1} {
        near loop.gm.$name.crossing$k [list dict get [lindex [dict get [loop_result $name] phase_crossings] $k] gm_db] \
            [lindex $margins $k] 0.1
    }
    near loop.gm.$name.pm [list dict get [loop_result $name] pm_deg] [analytic::margins $loop 10 200e6] 0.5
}

# loops that cannot be judged
fails loop.inverted {loop_result inverted.raw} "*negative*"
fails loop.below_0dB {loop_result lowgain.raw} "*below 0 dB*"
fails loop.short_sweep {loop_result short_sweep.raw} "*still above 0 dB*"
fails loop.real_vector {meas::loop_gain {1 2 3} {1 2 3}} "*not complex*"
