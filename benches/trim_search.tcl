# Offset trim search by DC operating points, shared by the trim and model benches.
# The caller sets header, netlist, root and vlogic as globals first.

# Decks: analog part with the trim and mode inputs on sources. The regulated
# points get their own deck with node hints, because from scratch some
# mismatch samples find no operating point with the loop closed; both decks
# hold the same devices in the same order, so they draw the same sample.
proc write_trim_deck {path hints} {
    global header netlist root
    set channel [open $path w]
    puts $channel "* skaldo trim search
.include $header
.include $netlist
.include $root/spice/skaldo_analog.spice
.include $root/benches/supplies.spice
vt4 T4 0 0
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
vcal CALL 0 0
vaz AZL 0 0
rpd PDL 0 1k
ccmp CMP 0 5f
cvinok VINOK 0 5f
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK VFB VFB GATE GATE skaldo_analog_open
rload VOUT 0 1.2k
$hints
.options method=gear reltol=1e-4 itl1=500
.end"
    close $channel
}

proc write_trim_decks {dir} {
    set search [file join $dir trim_search.sp]
    set regulated [file join $dir trim_regulated.sp]
    write_trim_deck $search ""
    write_trim_deck $regulated ".nodeset v(VOUT)=1.2 v(VREF)=0.6 v(xdut.FB)=0.6 v(xdut.V1)=0.88\
        v(GATE)={vdd-0.6} v(xdut.xcore.M)=0.67 v(xdut.xcore.X)=0.2 v(xdut.xcore.Y)=0.2"
    return [list $search $regulated]
}

# ngspice in pipe mode keeps one mismatch sample for a whole series of points
proc start_trim_spice {deck} {
    global spice
    set spice [open "|ngspice -p $deck 2>@1" r+]
    fconfigure $spice -buffering line
    ask {"set num_threads=1"}
}

proc stop_trim_spice {} {
    global spice
    puts $spice quit
    catch {close $spice}
}

proc ask {commands} {
    global spice
    set marker "@@skaldo@@"
    foreach command $commands {
        puts $spice $command
    }
    puts $spice "echo $marker"
    set lines {}
    while {[gets $spice line] >= 0} {
        if {[string match "*$marker" [string trim $line]] && ![string match "*echo*" $line]} {
            return $lines
        }
        lappend lines $line
    }
    error "ngspice ended during: $commands"
}

# Value printed by ngspice for one expression
proc printed_value {name expression lines} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)" [string trim $line] -> number]} {
            if {![string is double -strict $number]} {
                error "$name is not a number: $number"
            }
            return $number
        }
    }
    error "no value of $expression in: [join $lines \n]"
}

proc trim_inputs {code cal az} {
    global vlogic
    set commands {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend commands "alter vt$bit dc = [expr {(($code >> $bit) & 1) ? $vlogic : 0}]"
    }
    lappend commands "alter vcal dc = [expr {$cal ? $vlogic : 0}]"
    lappend commands "alter vaz dc = [expr {$az ? $vlogic : 0}]"
    return $commands
}

# reset first, so that each point starts from scratch and not from the last one
proc operating_point {code cal az expressions} {
    set commands [concat reset [trim_inputs $code $cal $az]]
    lappend commands "op"
    set index 0
    foreach expression $expressions {
        lappend commands "let probe$index = $expression" "print probe$index"
        incr index
    }
    set lines [ask $commands]
    foreach line $lines {
        if {[regexp -nocase {^\s*error|aborted|simulation\(s\) failed|not converge} $line]} {
            error "operating point at code $code failed: $line"
        }
    }
    set values {}
    for {set index 0} {$index < [llength $expressions]} {incr index} {
        lappend values [printed_value probe$index [lindex $expressions $index] $lines]
    }
    return $values
}

proc regulated {code} {
    lindex [operating_point $code 0 0 {v(VOUT)}] 0
}

# SAR search: V1 tied to VR1 through the reset switch, so the sign of V1 - VR1
# is the sign of the current that would move V1 after the switch opens
proc trim_search {deck} {
    start_trim_spice $deck
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        lassign [operating_point $trial 1 1 {v(xdut.V1)-v(xdut.xsense.VR1)}] residual
        if {$residual > 0} {
            set code $trial
        }
    }
    stop_trim_spice
    return $code
}
