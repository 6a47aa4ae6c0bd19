#!/usr/bin/env tclsh
# Columns for gnuplot from the benches' raw files: data.tcl RUNS OUT
# RUNS holds signoff's spec folder (BENCH/CORNER/...); one .dat a curve goes to OUT.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root meas]
package require skaldo_meas

lassign $argv runs out
file mkdir $out

proc write_columns {path header columns} {
    set channel [open $path w]
    puts $channel "# $header"
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel [join [lmap column $columns {lindex $column $i}] " "]
    }
    close $channel
}

# Loop gain and phase at both breaks, phase unwrapped from the lowest frequency (meas::bode)
foreach {prefix name} {stab loop stabgate loop_gate} {
    foreach load {100 20000} {
        set plot [meas::raw::load [file join $runs stability tt ${prefix}_$load.raw]]
        set frequency [meas::raw::scale $plot]
        lassign [meas::bode [meas::raw::vector $plot loop]] gain phase
        write_columns [file join $out ${name}_$load.dat] "frequency_Hz gain_dB phase_deg" \
            [list $frequency $gain $phase]
    }
}

# Load step
set plot [meas::raw::load [file join $runs load_step tt load_step.raw]]
set time [lmap t [meas::raw::scale $plot] {expr {$t * 1e6}}]
write_columns [file join $out load_step.dat] "time_us vout_V" [list $time [meas::raw::vector $plot vout]]

# Dropout
set plot [meas::raw::load [file join $runs dropout tt dropout.raw]]
write_columns [file join $out dropout.dat] "vin_V vout_V" [list [meas::raw::vector $plot vin] [meas::raw::vector $plot vout]]

# DAC transfer
set plot [meas::raw::load [file join $runs dac tt dac.raw]]
set current [lmap i [meas::raw::vector $plot idiff] {expr {$i * 1e9}}]
write_columns [file join $out dac.dat] "code idiff_nA" [list [meas::raw::vector $plot code] $current]

# Calibration and start-up from enable
set plot [meas::raw::load [file join $runs enable tt enable.raw]]
set time [lmap t [meas::raw::scale $plot] {expr {$t * 1e6}}]
write_columns [file join $out enable.dat] "time_us vout_V done_V" \
    [list $time [meas::raw::vector $plot vout] [meas::raw::vector $plot done]]
