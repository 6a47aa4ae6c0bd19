#!/usr/bin/env tclsh
# Ablation table from the stability runs under build/ablation/runs
# usage: tclsh tools/ablation/table.tcl ABLATION_DIR VSEL VARIANT... -- CORNER...
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root meas]
package require skaldo_meas

# Nominal cap_cmim of every capacitor in the variant's stage and pass
# netlists, area only (1.5 fF/um2)
proc compensation_pF {netlists} {
    set total 0.0
    foreach cell {stage1 buffer stage2 pass} {
        set channel [open [file join $netlists $cell.spice]]
        foreach line [split [read $channel] \n] {
            if {[regexp -nocase {^x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)} $line -> width length]} {
                set total [expr {$total + $width * $length * 1e12 * 1.5e-3}]
            }
        }
        close $channel
    }
    return $total
}

# Smallest PM and GM and largest decay ratio over 100 uA to 20 mA, and the
# 50 uA figures, as the stability bench defines them
proc row {dir} {
    set figures {}
    foreach record [::meas::bench::stability $dir] {
        lassign $record kind name value
        if {$kind eq "figure"} {
            dict lappend figures $name $value
        }
    }
    return [list \
        [tcl::mathfunc::min {*}[dict get $figures pm_deg]] \
        [tcl::mathfunc::min {*}[dict get $figures gm_dB]] \
        [tcl::mathfunc::max {*}[dict get $figures decay_ratio]] \
        [dict get $figures pm_50u_deg] [dict get $figures gm_50u_dB] [dict get $figures decay_50u]]
}

set split [lsearch -exact $argv --]
set base [lindex $argv 0]
set setting [lindex $argv 1]
set variants [lrange $argv 2 [expr {$split - 1}]]
set corners [lrange $argv [expr {$split + 1}] end]

puts "vsel = $setting"
puts [format "%-11s %-9s %6s %7s %6s %6s %7s %7s %6s" variant corner C_pF pm_deg gm_dB decay pm_50u gm_50u dec_50u]
foreach variant $variants {
    set capacitance [compensation_pF [file join $base $variant build netlist]]
    foreach corner $corners {
        # signoff names the run folder after the corner and the parameter
        set dir [lindex [glob -nocomplain -type d \
            [file join $base runs ${variant}_${corner}_vsel$setting spec stability ${corner}_vsel_*]] 0]
        if {[catch {row $dir} figures]} {
            puts [format "%-11s %-9s %6.2f %s" $variant $corner $capacitance "no result: $figures"]
            continue
        }
        puts [format "%-11s %-9s %6.2f %7.1f %6.1f %6.3f %7.1f %7.1f %6.3f" \
            $variant $corner $capacitance {*}$figures]
    }
}
