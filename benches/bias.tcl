#!/usr/bin/env tclsh
# Bias points of stage 1, the buffer and stage 2: device headroom, V1's window and gm2

source [file join [file dirname [info script]] command.tcl]

set root [pwd]
set dir [require_env SIGNOFF_DIR]
set vlogic [require_env SIGNOFF_VLOGIC]
set header [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]

# The core is taken from its schematic here, because extraction renumbers
# the devices and only named devices give Vdsat. Extraction adds capacitance
# alone, so the drawn core has the same operating point.

# devices of the three stages, read from their netlists. The class-AB
# comparators of stage 2 rest at a rail by design (drain or gate on PULL or
# PUSH), and the filter's reset switch (gate on CAL) is off with no voltage
# across it, so they are left out.
set devices {}
foreach cell {stage1 buffer stage2} {
    set channel [open [file join $root build netlist $cell.spice]]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s.*\s(sg13_hv_[np]mos)\s} $line -> name drain gate model]} {
            if {[string toupper $drain] in {PULL PUSH} || [string toupper $gate] in {PULL PUSH CAL}} continue
            lappend devices [list [string tolower $name] \
                "@n.xdut.xcore.x$cell.x[string tolower $name].n$model"]
        }
    }
    close $channel
}
if {[llength $devices] < 10} {
    error "only [llength $devices] devices found in the netlists of stage1, buffer and stage2"
}

# one operating point for each load and trim code
set points {{100u 0} {100u 31} {20m 0} {20m 31}}
set control {}
set index 0
foreach point $points {
    lassign $point load code
    lappend control "alter iload dc = $load"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend control "alter vt$bit dc = [expr {(($code >> $bit) & 1) ? $vlogic : 0}]"
    }
    lappend control "op"
    foreach device $devices {
        lassign $device name probe
        lappend control "let margin$index = abs($probe\[vds\]) - abs($probe\[vdss\])" \
            "echo margin $index $name $load $code \$&margin$index"
        incr index
    }
}

# V1 between the cascode floor and MPR's edge, and gm2, at 100 uA and mid code
lappend control "alter iload dc = 100u" "alter vt4 dc = $vlogic" \
    "alter vt3 dc = 0" "alter vt2 dc = 0" "alter vt1 dc = 0" "alter vt0 dc = 0" "op"
lappend control \
    "let v1_floor_margin_mV = 1000*(v(xdut.V1) - @n.xdut.xcore.xbuffer.xmn3.nsg13_hv_nmos\[vdss\] - @n.xdut.xcore.xstage1.xmn5.nsg13_hv_nmos\[vdss\])" \
    "let v1_edge_margin_mV = 1000*(v(xdut.xcore.xstage1.TAIL) - v(xdut.V1) - abs(@n.xdut.xcore.xstage1.xmpr.nsg13_hv_pmos\[vdss\]))" \
    "let gm2_uA_per_V = 1e6 * @n.xdut.xcore.xstage2.xm05.nsg13_hv_nmos\[gm\] * @n.xdut.xcore.xstage2.xm06.nsg13_hv_pmos\[gm\] / @n.xdut.xcore.xstage2.xm07.nsg13_hv_pmos\[gm\]" \
    "print v1_floor_margin_mV v1_edge_margin_mV gm2_uA_per_V"

set deck [file join $dir bias.sp]
set channel [open $deck w]
puts $channel "* skaldo bias points
.include $header
.include $netlist
.include $root/spice/core.spice
.include $root/spice/skaldo_analog.spice
.include $root/benches/supplies.spice
vt4 T4 0 0
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
rcal CALL 0 1k
raz AZL 0 1k
rpd PDL 0 1k
ccmp CMP 0 5f
cvinok VINOK 0 5f
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK VFB VFB GATE GATE skaldo_analog_open
iload VOUT 0 dc 100u
cload VOUT 0 100p
.options method=gear reltol=1e-4
.control
set num_threads=1
[join $control \n]
.endc
.end"
close $channel

# ngspice's notes go to stderr and can split a line of stdout, so the two
# streams are kept apart and both are searched for errors
set log [file join $dir bias.log]
set notes [file join $dir bias.err]
if {[catch {exec sh -c "cd '$dir' && exec ngspice -b bias.sp > bias.log 2> bias.err"} message]} {
    error "ngspice failed: $message"
}
set channel [open $log]
set lines [split [read $channel] \n]
close $channel
set channel [open $notes]
set errors [split [read $channel] \n]
close $channel
foreach line [concat $lines $errors] {
    if {[regexp -nocase {^\s*error|simulation\(s\) aborted|not converge} $line]} {
        error "bias.sp: $line"
    }
}

# smallest Vds - Vdsat over every device and point
set worst {}
set count 0
foreach line $lines {
    if {[regexp {^margin (\d+) (\S+) (\S+) (\d+) (\S+)$} [string trim $line] -> index name load code value]} {
        if {![string is double -strict $value]} {
            error "margin of $name at $load, code $code is not a number: $value"
        }
        incr count
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $name $load $code]
        }
    }
}
if {$count != [llength $points] * [llength $devices]} {
    error "$count margins read, [expr {[llength $points] * [llength $devices]}] expected"
}
lassign $worst value name load code
puts "smallest headroom: [string toupper $name] at $load, code $code"
puts [format "headroom_mV = %.1f" [expr {1000 * $value}]]

foreach figure {v1_floor_margin_mV v1_edge_margin_mV gm2_uA_per_V} {
    set found 0
    foreach line $lines {
        if {[regexp -nocase "^$figure = (\\S+)" [string trim $line] -> number]} {
            if {![string is double -strict $number]} {
                error "$figure is not a number: $number"
            }
            puts [format "%s = %.1f" $figure $number]
            set found 1
        }
    }
    if {!$found} {
        error "no $figure in bias.log"
    }
}
