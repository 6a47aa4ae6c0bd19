#!/usr/bin/env tclsh
# Ablation table from the stability runs under build/ablation/runs
# usage: tclsh tools/ablation/table.tcl RUNS_DIR VARIANT... -- CORNER...
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root meas]
package require skaldo_meas

# First and next opposite extremum of VOUT after the small load step.
# Extrema smaller than 1% of the largest, or 20 uV, are ripple and skipped.
proc decay_ratio {times vout {t_step 20e-6} {t_end 60e-6}} {
    set final [::meas::mean $times $vout 50e-6 $t_end]
    set t {}
    set d {}
    foreach time $times value $vout {
        if {$time > $t_step} {
            lappend t $time
            lappend d [expr {$value - $final}]
        }
    }
    set extrema {}
    for {set i 1} {$i < [llength $d] - 1} {incr i} {
        set previous [lindex $d [expr {$i - 1}]]
        set here [lindex $d $i]
        set next [lindex $d [expr {$i + 1}]]
        if {($here - $previous) * ($next - $here) < 0} {
            lappend extrema $here
        }
    }
    if {[llength $extrema] == 0} {
        return 0.0
    }
    set largest [tcl::mathfunc::max {*}[lmap e $extrema {expr {abs($e)}}]]
    set floor [expr {max(0.01 * $largest, 20e-6)}]
    set kept [lmap e $extrema {if {abs($e) > $floor} {set e} else continue}]
    if {[llength $kept] == 0} {
        return 0.0
    }
    set first [lindex $kept 0]
    foreach e [lrange $kept 1 end] {
        if {$e * $first < 0} {
            return [expr {abs($e) / abs($first)}]
        }
    }
    return 0.0
}

proc row {dir} {
    set pm_light {}
    set pms {}
    set gms {}
    set decays {}
    foreach path [glob -directory $dir stab_*.raw] {
        regexp {stab_([0-9]+)\.raw$} $path -> load
        set plot [::meas::raw::load $path "AC*"]
        set loop [::meas::loop_gain [::meas::raw::scale $plot] [::meas::raw::vector $plot loop]]
        set step [::meas::raw::load [file join $dir stepdecay_$load.raw] "Transient*"]
        lappend decays [decay_ratio [::meas::raw::scale $step] [::meas::raw::vector $step vout]]
        if {$load == 50} {
            set pm_light [dict get $loop pm_deg]
        } else {
            lappend pms [dict get $loop pm_deg]
            lappend gms [dict get $loop gm_db]
        }
    }
    return [list [tcl::mathfunc::min {*}$pms] $pm_light \
        [tcl::mathfunc::min {*}$gms] [tcl::mathfunc::max {*}$decays]]
}

set split [lsearch -exact $argv --]
set runs [lindex $argv 0]
set variants [lrange $argv 1 [expr {$split - 1}]]
set corners [lrange $argv [expr {$split + 1}] end]

puts [format "%-10s %-10s %10s %10s %10s %10s" variant corner pm_deg pm_50u_deg gm_dB decay]
foreach variant $variants {
    foreach corner $corners {
        set dir [file join $runs ${variant}_$corner spec stability $corner]
        if {[catch {row $dir} figures]} {
            puts [format "%-10s %-10s %s" $variant $corner "no result: $figures"]
            continue
        }
        lassign $figures pm pm_light gm decay
        puts [format "%-10s %-10s %10.1f %10.1f %10.1f %10.3f" $variant $corner $pm $pm_light $gm $decay]
    }
}
