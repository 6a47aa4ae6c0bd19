# Worst cases, in both orders

foreach {name values largest smallest} {
    rising       {2.5 4 7.25}        7.25 2.5
    falling      {7.25 4 2.5}        7.25 2.5
    middle       {4 7.25 2.5}        7.25 2.5
    negative     {-3 -11.5 -0.5}     -0.5 -11.5
    negative_rev {-0.5 -11.5 -3}     -0.5 -11.5
    one          {42}                42   42
} {
    near worst.largest.$name [list meas::largest $values] $largest 0
    near worst.smallest.$name [list meas::smallest $values] $smallest 0
}
same worst.index_first {dict get [meas::worst smallest {1 5 9}] index} 0
same worst.index_last {dict get [meas::worst smallest {9 5 1}] index} 2
fails worst.empty {meas::largest {}} "*at least 1*"
fails worst.not_a_number {meas::smallest {1 two 3}} "*not a number*"

# stability over loads: the worst margin and the lightest damping at the
# first load from 100 uA (stab_light) or at the last (stab_heavy)
set worst_loop [analytic::margins {analytic::poles 1000 {1e3 0.5e6}}]
set mid_loop [analytic::margins {analytic::poles 1000 {1e3 1e6}}]
set best_loop [analytic::margins {analytic::poles 1000 {1e3 3e6}}]
set light [analytic::overshoot 0.17]
set damped [analytic::overshoot 0.5]
near worst.decay.light [list set light] 0.58 0.005
near worst.decay.damped [list set damped] 0.16 0.005

foreach {folder margins decays} [list \
    stab_light [concat [list $worst_loop] [lrepeat 7 $best_loop]] [concat [list $light] [lrepeat 7 $damped]] \
    stab_heavy [concat [lrepeat 7 $best_loop] [list $worst_loop]] [concat [lrepeat 7 $damped] [list $light]]] {
    foreach k {0 1 2 3 4 5 6 7} {
        near worst.$folder.pm$k {lindex [dict get [post stability $folder] pm_deg] $k} [lindex $margins $k] 0.5
        near worst.$folder.decay$k {lindex [dict get [post stability $folder] decay_ratio] $k} [lindex $decays $k] 0.005
    }
    foreach k {0 7} {
        set pole [expr {[lindex $margins $k] == $worst_loop ? 0.5e6 : 3e6}]
        near worst.$folder.gm$k {lindex [dict get [post stability $folder] gm_dB] $k} \
            [expr {-20 * log10([lindex [analytic::poles 1000 [list 1e3 $pole] 1e9] 0])}] 0.05
    }
    near worst.$folder.smallest {meas::smallest [dict get [post stability $folder] pm_deg]} $worst_loop 0.5
    near worst.$folder.largest_decay {meas::largest [dict get [post stability $folder] decay_ratio]} $light 0.005
    near worst.$folder.pm_50u {dict get [post stability $folder] pm_50u_deg} $mid_loop 0.5
    near worst.$folder.decay_50u {dict get [post stability $folder] decay_50u} $light 0.005
    same worst.$folder.rows {
        lmap name {pm_50u_deg ugf_50u_kHz gm_50u_dB decay_50u pm_deg ugf_kHz gm_dB decay_ratio} {
            llength [dict get [post stability $folder] $name]
        }
    } {1 1 1 1 8 8 8 8}
}

# a load whose small step keeps ringing gets a margin of 0
same worst.ringing.pm {
    lmap value [dict get [post stability stab_ringing] pm_deg] {format %.1f $value}
} [concat [list [format %.1f $worst_loop]] [lrepeat 6 [format %.1f $best_loop]] 0.0]
same worst.ringing.note {
    llength [lsearch -all [dict get [post stability stab_ringing] notes] "*does not decay*"]
} 1
near worst.ringing.decay {lindex [dict get [post stability stab_ringing] decay_ratio] end} 1 0.02

# every load must have both files, and no other load may have one
fails worst.missing_step {post stability stab_missing} "*stepdecay_100.raw does not exist*"
fails worst.missing_loop {post stability stab_short} "*stab_20000.raw does not exist*"
fails worst.extra_loop {post stability stab_extra} "*unexpected stability file stab_300.raw*"
fails worst.extra_step {post stability stab_extra_step} "*unexpected stability file stepdecay_300.raw*"
fails worst.missing_times {post stability stab_notimes} "*stability.times does not exist*"

# two breaks: at each load pm_deg and gm_dB are the smaller of FB and GATE.
# The smaller PM is at FB at 100 uA and at GATE at 1 and 20 mA, the smaller
# GM the other way round; d4's GM is at its phase crossing, the others' at
# the end of the sweep.
proc break_margins {loop} {
    set gm [lindex [analytic::gain_margins $loop] 0]
    if {$gm eq ""} {
        set gm [expr {-20 * log10([lindex [{*}$loop 1e9] 0])}]
    }
    return [list [meas::smallest [analytic::margins $loop]] $gm]
}
set test_loops [dict create \
    d1 [break_margins {analytic::poles 1000 {1e3 0.5e6}}] \
    d2 [break_margins {analytic::poles 1000 {1e3 1e6}}] \
    d3 [break_margins {analytic::poles 1000 {1e3 3e6}}] \
    d4 [break_margins {analytic::poles 1000 {1e3 1e6 10e6}}]]
near breaks.d4_gm {lindex [dict get $test_loops d4] 1} 20.84 0.01
foreach {k fb gate pm_from gm_from} {
    0 d1 d4 fb   gate
    1 d3 d3 fb   fb
    3 d3 d2 gate fb
    7 d4 d1 gate fb
} {
    lassign [dict get $test_loops $fb] pm_fb gm_fb
    lassign [dict get $test_loops $gate] pm_gate gm_gate
    near breaks.pm_fb$k [list lindex [dict get [post stability stab_breaks] pm_fb_deg] $k] $pm_fb 0.5
    near breaks.pm_gate$k [list lindex [dict get [post stability stab_breaks] pm_gate_deg] $k] $pm_gate 0.5
    near breaks.pm$k [list lindex [dict get [post stability stab_breaks] pm_deg] $k] [set pm_$pm_from] 0.5
    near breaks.gm$k [list lindex [dict get [post stability stab_breaks] gm_dB] $k] [set gm_$gm_from] 0.05
}
near breaks.pm_50u {dict get [post stability stab_breaks] pm_50u_deg} [lindex [dict get $test_loops d3] 0] 0.5
same breaks.notes {
    lmap name {FB GATE} {llength [lsearch -all [dict get [post stability stab_breaks] notes] "*break at $name:*"]}
} {9 9}
fails breaks.missing_gate {post stability stab_nogate} "*stabgate_1000.raw does not exist*"
fails breaks.garbled_gate {post stability stab_garbled} "*stabgate_1000.raw*truncated*"

# light step: the ratio at each of the two loads in order, the larger one
# first or last, and a step that does not decay printed as 1
foreach {folder decays} [list light_first [list $light $damped] light_last [list $damped $light]] {
    foreach k {0 1} {
        near light.$folder.decay$k {lindex [dict get [post light_step $folder] decay_ratio] $k} [lindex $decays $k] 0.005
    }
    near light.$folder.largest {meas::largest [dict get [post light_step $folder] decay_ratio]} $light 0.005
}
same light.tank.ratio {lindex [dict get [post light_step light_tank] decay_ratio] 1} 1
same light.tank.note {
    llength [lsearch -all [dict get [post light_step light_tank] notes] "note: 200 uA: *does not decay*"]
} 1
fails light.missing {post light_step light_missing} "*stepdecay_200.raw does not exist*"
fails light.extra {post light_step light_extra} "*unexpected stability file stepdecay_500.raw*"
fails light.missing_times {post light_step light_notimes} "*light_step.times does not exist*"
