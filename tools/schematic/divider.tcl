#!/usr/bin/env tclsh
# Types xschem/divider.sch: one string of matched rppd units with a dummy at
# each end, drawn as a column with wires, and the tap switch beside it

set units 20
set unit_w 1e-6
set unit_l 28.8e-6
set switch_w 2e-6
set switch_l 0.45e-6
# taps counted in units from the top of the string (VOUT)
set mid_tap 10
set upper_tap 8
set pitch 100
set body {}
set ports {}

proc wire {x0 y0 x1 y1} {
    lappend ::body "N $x0 $y0 $x1 $y1 {}"
}

# the netlist takes its port order from the order of the pins in the file
proc port {x y name} {
    dict set ::ports $name "C {iopin.sym} $x $y 0 0 {name=p_$name lab=$name}"
}

proc text {x y words} {
    lappend ::body "T {$words} $x $y 0 0 0.2 0.2 {}"
}

proc device {line} {
    lappend ::body $line
}

# string: unit k centred at y = k pitch, its top pin 30 above and its bottom 30 below
set bottom [expr {($units + 1) * $pitch}]
for {set k 1} {$k <= $units} {incr k} {
    set y [expr {$k * $pitch}]
    device "C {sg13g2_pr/rppd.sym} 0 $y 0 0 {name=R$k w=$unit_w l=$unit_l model=rppd body=VSS spiceprefix=X b=0 m=1}"
    if {$k < $units} {
        set next [expr {$y + $pitch - 30}]
        set middle [expr {$y + $pitch / 2}]
        if {$k == $mid_tap || $k == $upper_tap} {
            wire 0 [expr {$y + 30}] 0 $middle
            wire 0 $middle 0 $next
        } else {
            wire 0 [expr {$y + 30}] 0 $next
        }
    }
}
port 0 -40 VOUT
wire 0 -40 0 [expr {$pitch - 30}]
text 20 -60 "7.5 kOhm units, 150 kOhm in all: 8 uA at 1.2 V"

# dummies at both ends of the row, both pins on VSS
set left -150
set rail -200
foreach {name y} [list RDUMMY1 $pitch RDUMMY2 [expr {$units * $pitch}]] {
    device "C {sg13g2_pr/rppd.sym} $left $y 0 0 {name=$name w=$unit_w l=$unit_l model=rppd body=VSS spiceprefix=X b=0 m=1}"
    wire $left [expr {$y - 30}] $rail [expr {$y - 30}]
    wire $left [expr {$y + 30}] $rail [expr {$y + 30}]
}
set first_top [expr {$pitch - 30}]
set first_bottom [expr {$pitch + 30}]
set last_top [expr {$units * $pitch - 30}]
set last_bottom [expr {$units * $pitch + 30}]
wire $rail $first_top $rail $first_bottom
wire $rail $first_bottom $rail $last_top
wire $rail $last_top $rail $last_bottom
wire $rail $last_bottom $rail $bottom

# VSS rail along the bottom
set rail_x 450
wire 0 $last_bottom 0 $bottom
wire -300 $bottom $rail $bottom
wire $rail $bottom 0 $bottom
wire 0 $bottom $rail_x $bottom
port -300 $bottom VSS

# tap switch: nMOS from VIN-level VSEL and VSELB, no DC current. MN12 is
# mirrored top to bottom so that both sources meet at VFB between the two.
set switch_x 380
set pin_x [expr {$switch_x + 20}]
set gate_x [expr {$switch_x - 20}]
set port_x 260
set high_y [expr {$upper_tap * $pitch + $pitch / 2}]
set low_y [expr {$mid_tap * $pitch + $pitch / 2}]
set upper [expr {$high_y + 30}]
set lower [expr {$low_y - 30}]
set feedback_y [expr {($upper + $lower) / 2}]

device "C {sg13g2_pr/sg13_hv_nmos.sym} $switch_x $upper 0 0 {name=MN10 l=$switch_l w=$switch_w ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}"
device "C {sg13g2_pr/sg13_hv_nmos.sym} $switch_x $lower 2 1 {name=MN12 l=$switch_l w=$switch_w ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}"
wire 0 $high_y $pin_x $high_y
wire 0 $low_y $pin_x $low_y
wire $pin_x [expr {$upper + 30}] $pin_x $feedback_y
wire $pin_x $feedback_y $pin_x [expr {$lower - 30}]
wire $port_x $feedback_y $pin_x $feedback_y
port $port_x $feedback_y VFB
foreach {gate y} [list VSEL $upper VSELB $lower] {
    wire $port_x $y $gate_x $y
    port $port_x $y $gate
    wire $pin_x $y $rail_x $y
}
wire $rail_x $upper $rail_x $lower
wire $rail_x $lower $rail_x $bottom
text 480 [expr {$upper - 20}] "0.6 tap for 1.0 V (VSEL high)"
text 480 [expr {$lower - 20}] "mid tap for 1.2 V (VSEL low)"
text 480 [expr {$feedback_y - 10}] "W/L 4.4: at most 5.9 kOhm (slow_hot), beside the 36 kOhm tap; no DC current"

set out [open [file join [file dirname [info script]] .. .. xschem divider.sch] w]
puts $out "v {xschem version=3.4.8RC file_version=1.3}"
puts $out "G {}\nK {}\nV {}\nS {}\nE {}"
puts $out "T {divider: typed out by tools/schematic/divider.tcl, do not edit} -300 -160 0 0 0.4 0.4 {}"
foreach name {VOUT VFB VSS VSEL VSELB} {
    puts $out [dict get $ports $name]
}
puts $out [join $body \n]
close $out
