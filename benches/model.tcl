#!/usr/bin/env tclsh
# Model parameters from block benches, then the load step on transistors and on the model

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] trim_search.tcl]

set root [pwd]
lappend auto_path [file join $root meas]
package require skaldo_meas

set dir [require_env SIGNOFF_DIR]
set vdd [require_env SIGNOFF_VDD]
set vlogic [require_env SIGNOFF_VLOGIC]
set header [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]

# Load ladder for the pass device curve; the divider's 8 uA is added to
# each load to give the pass current
set loads {100u 200u 500u 1m 2m 5m 10m 20m}

# Timing of the load step, the same on transistors and model
set t_up 20e-6
set t_down 40e-6
set t_end 60e-6
set model_shift 20e-6

# Wake-up: power-down ends at 1 us and CAL falls two periods later, as the
# FSM releases the loop; 1.2 kOhm, because VOUT is clamped at the start
set t_wake 1e-6
set t_release 3e-6
set wake_window 20e-6
set wake_record [expr {$t_wake + $wake_window + 0.5e-6}]

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([0-9.eE+-]+)([fpnum]?)$} $text -> number prefix]} {
        return [expr {$number * ($prefix eq "" ? 1.0 : [dict get $scale $prefix])}]
    }
    error "not a number: $text"
}

# ngspice in the background; the deck's log is checked when it ends
proc start_spice {name} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    return [open "|ngspice -b $deck >& $log" w]
}

proc finish_spice {channel name} {
    global dir
    set log [file join $dir $name.log]
    if {[catch {close $channel} message]} {
        error "ngspice $name failed: $message (see $log)"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|simulation\(s\) failed|timestep too small|not converge} $line]} {
            error "ngspice $name: $line (see $log)"
        }
    }
    return $text
}

proc run_spice {name} {
    finish_spice [start_spice $name] $name
}

# Gmin and source stepping fail on the extracted rhigh chain, and ngspice's
# fallback, a pseudo-transient of 10 us, leaves M08's filter (about 12 us)
# far from rest, so every operating point runs that transient for 200 us
set settle "optran 1 1 1 100n 200u 0"

set fixture "
.include $header
.include $netlist
.include $root/spice/skaldo_analog.spice
.include $root/benches/fixture.spice"

# Transistor load step, as the load_step bench
write_file [file join $dir transistor_step.sp] "* skaldo model bench: transistor load step
$fixture
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK skaldo_analog
cload VOUT 0 100p
iload VOUT 0 pwl(0 100u $t_up 100u [expr {$t_up + 1e-6}] 20m $t_down 20m [expr {$t_down + 1e-6}] 100u $t_end 100u)
.options method=gear reltol=1e-4
.control
set num_threads=1
$settle
tran 5n $t_end 15u
write $dir/transistor_step.raw vout v(xdut.gate) v(xdut.xopen.v1) v(xdut.xopen.xcore.m)
.endc
.end"
set ::env(ROOT) $root
set step_run [start_spice transistor_step]

# The transistor step runs beside the block benches, and is stopped when
# anything else fails so that no ngspice is left behind
try {
    # Operating points, loop gain at 100 uA and 20 mA (broken at FB as in the
    # stability bench) and the VIN sweep at 20 mA
    set control {}
    foreach load $loads {
        lappend control "alter iload dc = $load" "op" "let vout_uV = (v(VOUT) - 1.2) * 1e6" \
            "let vin_uA = -i(vin) * 1e6" "echo \"point $load \$&vout_uV \$&v(GATE) \$&vin_uA\""
    }
    # M08's gate node is flattened into the extracted core's own name
    set channel [open $netlist r]
    set cells [read $channel]
    close $channel
    set filtered [expr {[regexp -nocase {\mxstage2_mf\M} $cells] ? "xstage2_mf" : "xstage2.mf"}]
    foreach load {100u 20m} {
        lappend control "alter iload dc = $load" \
            "alter vinj ac = 1" "alter iinj ac = 0" "ac dec 40 10 1g" \
            "let tv = -v(VFBD)/v(VFBS)" "set voltage_plot = \$curplot" \
            "let filter = v(xdut.xcore.$filtered)/v(xdut.xcore.M)" "write filter_$load.raw filter" \
            "alter vinj ac = 0" "alter iinj ac = 1" "ac dec 40 10 1g" \
            "let ti = i(vinj)/i(vsense)" \
            "let loop = (\{\$voltage_plot\}.tv*ti - 1)/(\{\$voltage_plot\}.tv + ti + 2)" \
            "write loop_$load.raw loop"
    }
    lappend control "alter iinj ac = 0" "alter iload dc = 20m" \
        "dc vin $vdd 1.0 -5m" "let vin = v(vin)" "write vin_sweep.raw vin vout"
    write_file [file join $dir blocks.sp] "* skaldo model bench: operating points, loop gain, VIN sweep
$fixture
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK VFBD VFBS GATE GATE skaldo_analog_open
vinj BX VFBD dc 0 ac 0
vsense BX VFBS dc 0
iinj 0 BX dc 0 ac 0
cload VOUT 0 100p
iload VOUT 0 dc 100u
.options method=gear reltol=1e-4
.control
set num_threads=1
$settle
cd $dir
[join $control \n]
.endc
.end"
    set log [run_spice blocks]

    set vsg {}
    set currents {}
    set vout_at {}
    foreach line [split $log \n] {
        if {[regexp {^point (\S+) (\S+) (\S+) (\S+)$} [string trim $line] -> load vout_uV gate vin_uA]} {
            meas::Numbers [list $vout_uV $gate $vin_uA] "operating point at $load"
            # VOUT is printed as its difference from 1.2 V, because echo keeps six digits
            set vout [expr {1.2 + 1e-6 * $vout_uV}]
            lappend vsg [expr {$vdd - $gate}]
            dict set gate_at $load $gate
            dict set vout_at $load $vout
            dict set vin_current_at $load [expr {1e-6 * $vin_uA}]
        }
    }
    meas::Check {[dict size $vout_at] == [llength $loads]} \
        "[dict size $vout_at] of [llength $loads] operating points found in blocks.log"
    foreach load $loads {
        lappend currents [expr {[si $load] + [dict get $vout_at $load] / 150e3}]
    }

    # Pass device and regulation
    set pass [meas::ekv_fit $vsg $currents]
    set regulation [meas::line_fit [lmap load {100u 1m 20m} {si $load}] \
        [lmap load {100u 1m 20m} {dict get $vout_at $load}]]
    set rout [expr {-[dict get $regulation slope]}]

    set plot [meas::raw::load [file join $dir vin_sweep.raw] "DC*"]
    set vin [meas::raw::vector $plot vin]
    set vout [meas::raw::vector $plot vout]
    set dropout [meas::dropout $vin $vout]
    set ron [expr {([dict get $dropout vin] - [dict get $dropout vout]) / 20e-3}]
    set above [lmap v $vin o $vout {expr {$v >= [dict get $dropout vin] + 0.1 ? [list $v $o] : [continue]}}]
    if {[llength $above] >= 3} {
        set line [meas::line_fit [lmap p $above {lindex $p 0}] [lmap p $above {lindex $p 1}]]
        set line_reg [dict get $line slope]
    } else {
        # VIN too close to dropout for a slope
        set line_reg 0.0
    }

    # Loop: integrator, zero and pair
    set plot [meas::raw::load [file join $dir loop_100u.raw] "AC*"]
    dict set loop 100u [meas::pair_fit [meas::raw::scale $plot] [meas::raw::vector $plot loop] 10]
    set plot [meas::raw::load [file join $dir filter_100u.raw] "AC*"]
    set filter_pole [meas::pole_fit [meas::raw::scale $plot] [meas::raw::vector $plot filter]]
    set plot [meas::raw::load [file join $dir loop_20m.raw] "AC*"]
    dict set loop 20m [meas::loop_gain [meas::raw::scale $plot] [meas::raw::vector $plot loop]]

    # Device currents and gm of stage 1 and stage 2 at 100 uA. The core is taken
    # from its schematic here, as in the bias bench, because extraction renumbers
    # the devices; it adds capacitance alone, so the operating point is the same.
    if {![regexp {(?w)^\.subckt core .*?^\.ends[^\n]*\n} $cells core_text]} {
        error "no subcircuit core in $netlist"
    }
    write_file [file join $dir cells_core_schematic.spice] \
        "[string map [list $core_text {}] $cells]\n.include $root/spice/core.spice"
    set devices {
        tail_A       xstage1.xmp0.nsg13_hv_pmos ids
        pair_gm_S    xstage1.xmpf.nsg13_hv_pmos gm
        mirror_A     xstage1.xmn4.nsg13_hv_nmos ids
        mirror_gm_S  xstage1.xmn4.nsg13_hv_nmos gm
        pulldown_A   xstage2.xm08.nsg13_hv_nmos ids
        pulldown_gm_S xstage2.xm08.nsg13_hv_nmos gm
        stage2_A     xstage2.xm05.nsg13_hv_nmos ids
        stage2_gm_S  xstage2.xm05.nsg13_hv_nmos gm
        pullup_A     xstage2.xm06.nsg13_hv_pmos ids
        pullup_vdsat_V xstage2.xm06.nsg13_hv_pmos vdss
        pulldown_gds_S xstage2.xm08.nsg13_hv_nmos gds
        pulldown_vdsat_V xstage2.xm08.nsg13_hv_nmos vdss
        pullref_A    xstage2.xm10.nsg13_hv_nmos ids
        cascode_gm_S xbuffer.xmn6.nsg13_hv_nmos gm
        mirror_gate_F xstage1.xmn4.nsg13_hv_nmos cgg
        copy_gate_F  xstage1.xmn5.nsg13_hv_nmos cgg
        pulldown_gate_F xstage2.xm08.nsg13_hv_nmos cgg
        pullup_gate_F xstage2.xm06.nsg13_hv_pmos cgg
        pull_on_V    xstage2.xm14.nsg13_hv_nmos vth
        push_on_V    xstage2.xm17.nsg13_hv_pmos vth
        pull_V       xdut.xcore.xstage2.pull node
        push_V       xdut.xcore.xstage2.push node
        vin_V        VIN node
        pb_V         IBIAS node
        v1_V         xdut.v1 node
        m_V          xdut.xcore.m node
        x_V          xdut.xcore.x node
        y_V          xdut.xcore.y node
    }
    set control {}
    foreach {name device quantity} $devices {
        if {$quantity eq "node"} {
            set expression "v($device)"
        } else {
            set expression "@n.xdut.xcore.$device\[$quantity\]"
        }
        lappend control "let $name = $expression" "echo \"device $name \$&$name\""
    }
    write_file [file join $dir devices.sp] "* skaldo model bench: stage 1 and stage 2 devices at 100 uA
.include $header
.include $dir/cells_core_schematic.spice
.include $root/spice/skaldo_analog.spice
.include $root/benches/fixture.spice
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK VFB VFB GATE GATE skaldo_analog_open
cload VOUT 0 100p
iload VOUT 0 dc 100u
.options method=gear reltol=1e-4
.control
set num_threads=1
$settle
op
[join $control \n]
.endc
.end"
    set log [run_spice devices]
    foreach {name device quantity} $devices {
        if {![regexp -line "^device $name (\\S+)\$" $log -> value]} {
            error "no $name in devices.log"
        }
        meas::Numbers [list $value] $name
        dict set device_at $name [expr {abs($value)}]
    }

    # Gate capacitances of the pass device at the gate voltages of 100 uA and 20 mA
    write_file [file join $dir gate.sp] "* skaldo model bench: pass device gate capacitance
.include $header
.include $netlist
xpass VIN GATE VOUT pass
vin VIN 0 {vdd}
vgate GATE 0 dc [dict get $gate_at 100u] ac 1
vout VOUT 0 dc [dict get $vout_at 100u] ac 0
.control
set num_threads=1
foreach gate [dict get $gate_at 100u] [dict get $gate_at 20m]
  alter vgate dc = \$gate
  ac lin 1 1meg 1meg
  let total = -imag(i(vgate))/(2*pi*1e6)
  let to_vout = imag(i(vout))/(2*pi*1e6)
  echo \"gate \$&total \$&to_vout\"
end
.endc
.end"
    set log [run_spice gate]
    set gate_caps [regexp -all -inline -line {^gate (\S+) (\S+)$} $log]
    meas::Check {[llength $gate_caps] == 6} "gate capacitances missing from gate.log"
    lassign $gate_caps - total_100u vout_100u - total_20m vout_20m
    meas::Numbers [list $total_100u $vout_100u $total_20m $vout_20m] "gate capacitance"

    # Cm1, Ccf and Rcf from AC on the stage 1 and buffer cells, every port held
    # at its level at 100 uA and VOUT driven; stage 1 holds only Cm1 across
    # V1 and VOUT, and the current into Y is the Ccf branch's
    write_file [file join $dir compensation.sp] "* skaldo model bench: Cm1 and the Ccf branch
.include $header
.include $root/build/netlist/stage1.spice
.include $root/build/netlist/buffer.spice
xstage1 VIN 0 PB REF FB V1 M X Y VOUT stage1
xbuffer VIN 0 PB NB V1 M X Y VOUT buffer
vin VIN 0 $vdd
vpb PB 0 [dict get $device_at pb_V]
vref REF 0 0.6
vfb FB 0 0.6
vv1 V1 0 [dict get $device_at v1_V]
vm M 0 [dict get $device_at m_V]
vx X 0 [dict get $device_at x_V]
vy Y 0 [dict get $device_at y_V]
vout VOUT 0 dc 1.2 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let cm1 = abs(imag(i(vv1)))/(2*pi*1e6)
let branch = 1/i(vy)
let rcf = abs(real(branch))
let ccf = 1/abs(2*pi*1e6*imag(branch))
echo \"compensation \$&cm1 \$&ccf \$&rcf\"
.endc
.end"
    set log [run_spice compensation]
    if {![regexp -line {^compensation (\S+) (\S+) (\S+)$} $log -> cm1_cell ccf rcf]} {
        error "no compensation figures in compensation.log"
    }
    meas::Numbers [list $cm1_cell $ccf $rcf] "compensation"

    # Start-up slew after CAL falls, at 100 uA
    write_file [file join $dir startup.sp] "* skaldo model bench: output slew after calibration
.include $header
.include $netlist
.include $root/spice/skaldo_analog.spice
.include $root/benches/supplies.spice
rt4 VDDL T4 1k
rt3 T3 0 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
vcal CALL 0 pwl(0 $vlogic 1u $vlogic 1.01u 0)
raz AZL 0 1k
rpd PDL 0 1k
ccmp CMP 0 5f
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK skaldo_analog
cload VOUT 0 100p
iload VOUT 0 dc 100u
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 6u
write $dir/startup.raw vout
.endc
.end"
    run_spice startup
    lassign [meas::Transient [file join $dir startup.raw] vout] time vout
    set slew [meas::slew_rate $time $vout 1e-6 0.3 0.9]

    # Trim: the transistors' code from the trim bench's search, and the offset
    # and step that the model takes, from VOUT at 1 mA (1.2 kOhm) around mid-scale
    lassign [write_trim_decks $dir] search_deck regulated_deck
    set transistor_code [trim_search $search_deck]
    start_trim_spice $regulated_deck
    foreach code {15 16 17} {
        dict set trim_vout $code [regulated $code]
    }
    set lines [ask [concat reset [trim_inputs 16 0 0] [list "alter vvsel dc = $vlogic" op \
        "let probe0 = v(VOUT)" "print probe0"]]]
    set vout_1v0 [printed_value probe0 "v(VOUT) with VSEL high" $lines]
    stop_trim_spice

    # V1's rails, from operating points in calibration with the search's
    # deck, at the two ends of the code range
    start_trim_spice $search_deck
    set rails [lmap code {0 31} {lindex [operating_point $code 1 0 {v(xdut.V1)}] 0}]
    stop_trim_spice

    # Wake-up from power-down with the stored code, AZ high for the first
    # period as the FSM drives it. PB is read where the bias gate hands it to
    # the blocks.
    set code_inputs {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend code_inputs [expr {(($transistor_code >> $bit) & 1) ? "rt$bit VDDL T$bit 1k" : "rt$bit T$bit 0 1k"}]
    }
    write_file [file join $dir wake.sp] "* skaldo model bench: wake-up from power-down
.include $header
.include $netlist
.include $root/spice/skaldo_analog.spice
.include $root/benches/supplies.spice
[join $code_inputs \n]
vpd PDL 0 pwl(0 $vlogic [format %g $t_wake] $vlogic [format %g [expr {$t_wake + 10e-9}]] 0)
vcal CALL 0 pwl(0 $vlogic [format %g $t_release] $vlogic [format %g [expr {$t_release + 10e-9}]] 0)
vaz AZL 0 pwl(0 0 [format %g $t_wake] 0 [format %g [expr {$t_wake + 10e-9}]] $vlogic [format %g [expr {$t_wake + 1e-6}]] $vlogic [format %g [expr {$t_wake + 1.01e-6}]] 0)
ccmp CMP 0 5f
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK skaldo_analog
cload VOUT 0 100p
rload VOUT 0 1.2k
.options method=gear reltol=1e-4
.control
set num_threads=1
$settle
tran 2n [format %g $wake_record]
let pb = v(xdut.xopen.pb)
let vin_current = -i(vin)
write $dir/wake.raw vout pb vin_current
.endc
.end"
    run_spice wake
    lassign [meas::Transient [file join $dir wake.raw] {vout pb vin_current}] time vout pb vin_current
    set wake_end [expr {$t_wake + $wake_window}]
    set wake_final [meas::mean $time $vout [expr {$wake_end - 2e-6}] $wake_end]
    set transistor_wake [meas::settling_time $time $vout $t_wake $wake_end $wake_final [expr {0.02 * $wake_final}]]

    # The bias is up once PB first comes within 5 mV of its final level; the
    # release kicks it again later, which is the loop's doing
    set pb_final [meas::mean $time $pb [expr {$wake_end - 2e-6}] $wake_end]
    set pb_start [meas::value_at $time $pb $t_wake]
    if {abs($pb_start - $pb_final) <= 5e-3} {
        set bias_start 0.0
    } else {
        set edge [expr {$pb_start > $pb_final ? $pb_final + 5e-3 : $pb_final - 5e-3}]
        set bias_start [expr {[meas::crossing $time $pb $edge $t_wake either] - $t_wake}]
    }
    set sleep_current [meas::mean $time $vin_current [expr {0.5 * $t_wake}] $t_wake]
    meas::Check {$transistor_wake > 0} "the transistors' VOUT never left its final band"

    # Transistor step
    finish_spice $step_run transistor_step
    lassign [meas::Transient [file join $dir transistor_step.raw] vout] time vout
    set transistor [meas::step_deviations $time $vout $t_up $t_down $t_end]

    # Parameters, in the model's own names
    set parameters [dict create integrator_Hz [dict get $loop 100u k]]
    foreach name {tail_A pair_gm_S mirror_A mirror_gm_S pulldown_A pulldown_gm_S pulldown_gds_S
            pulldown_vdsat_V stage2_A stage2_gm_S pullup_vdsat_V} {
        dict set parameters $name [dict get $device_at $name]
    }
    set pi [expr {acos(-1)}]
    dict set parameters mirror_pole_Hz [expr {[dict get $device_at mirror_gm_S] \
        / (2 * $pi * ([dict get $device_at mirror_gate_F] + [dict get $device_at copy_gate_F]))}]
    dict set parameters filter_pole_Hz $filter_pole
    dict set parameters ccf_F $ccf
    dict set parameters rcf_ohm $rcf
    dict set parameters cascode_gm_S [dict get $device_at cascode_gm_S]

    # Class-AB nodes. The gate capacitance on PULL and PUSH is that of M08 and
    # M06, which are on, scaled by gate width: (M11 + M14) / M08 = 42 / 32 and
    # (M18 + M17) / M06 = 22 / 30 in the schematic.
    dict set parameters pullref_A [dict get $device_at pullref_A]
    dict set parameters pull_rest_V [dict get $device_at pull_V]
    dict set parameters pull_on_V [dict get $device_at pull_on_V]
    dict set parameters pull_F [expr {[dict get $device_at pulldown_gate_F] * 42.0 / 32.0}]
    dict set parameters push_rest_V [expr {[dict get $device_at vin_V] - [dict get $device_at push_V]}]
    dict set parameters push_on_V [dict get $device_at push_on_V]
    dict set parameters push_F [expr {[dict get $device_at pullup_gate_F] * 22.0 / 30.0}]
    dict set parameters pullup_ratio [expr {[dict get $device_at pullup_A] / [dict get $device_at stage2_A]}]
    dict set parameters pass_vt_V [dict get $pass vt]
    dict set parameters pass_slope_V [dict get $pass slope]
    dict set parameters pass_is_A [dict get $pass is]
    dict set parameters ron_ohm $ron
    dict set parameters rout_ohm $rout
    dict set parameters line_reg $line_reg
    dict set parameters vin_nominal_V $vdd
    dict set parameters cgate_vin_F [expr {$total_100u - $vout_100u}]
    dict set parameters cgate_vout_F $vout_100u
    dict set parameters cgate_vin_20m_F [expr {$total_20m - $vout_20m}]
    dict set parameters cgate_vout_20m_F $vout_20m
    dict set parameters vsg_100u_V [expr {$vdd - [dict get $gate_at 100u]}]
    dict set parameters vsg_20m_V [expr {$vdd - [dict get $gate_at 20m]}]
    dict set parameters bias_start_s $bias_start
    dict set parameters sleep_A $sleep_current
    dict set parameters quiescent_A [expr {[dict get $vin_current_at 100u] - [lindex $currents 0]}]
    dict set parameters vout_1v0_offset_V [expr {$vout_1v0 - [dict get $trim_vout 16] / 1.2}]
    dict set parameters v1_floor_V [tcl::mathfunc::min {*}$rails]
    dict set parameters v1_ceiling_V [tcl::mathfunc::max {*}$rails]
    set vout_mid [dict get $trim_vout 16]
    dict set parameters offset_v [expr {($vout_mid + $rout * $vout_mid / 1.2e3) / 2 - 0.6}]
    dict set parameters trim_step_v [expr {([dict get $trim_vout 17] - [dict get $trim_vout 15]) / 4}]

    # Design values: the domain's 100 pF with the VOUT wiring, the divider, and
    # estimates of the V1 and GATE capacitance to ground beyond the devices above
    dict set parameters cout_F 100.5e-12
    dict set parameters rdiv_ohm 150e3
    dict set parameters cv1_F 0.3e-12
    dict set parameters cgate_F 0.4e-12

    # Checks of the model against figures that it does not take: the pair
    # and the start-up slew
    set pi [expr {acos(-1)}]
    set cm1 [expr {0.5 * [dict get $parameters pair_gm_S] / (2 * $pi * [dict get $parameters integrator_Hz]) \
        + [dict get $parameters ccf_F]}]
    set checks [dict create \
        crossing_Hz [dict get $loop 100u crossing] \
        zero_Hz [dict get $loop 100u fz] \
        pair_Hz [dict get $loop 100u f0] \
        pair_q [dict get $loop 100u q] \
        crossing_20m_Hz [dict get $loop 20m ugf] \
        cm1_pF [expr {$cm1 * 1e12}] \
        cm1_cell_pF [expr {$cm1_cell * 1e12}] \
        slew_V_per_us [expr {$slew * 1e-6}] \
        dropout_mV [dict get $dropout dropout_mV]]

    # Small-signal loop gain of the model at a load, broken at FB as on the
    # transistors: the node equations of skaldo_model linearised, solved for VOUT
    # with a unit error at stage 1's input
    proc model_loop {parameters cm1 load} {
        dict with parameters {}
        set pi [expr {acos(-1)}]
        set gm2 [expr {$pullup_ratio * $stage2_gm_S}]
        set gm_forward [expr {$pulldown_gm_S * $pair_gm_S / (2 * $mirror_gm_S)}]
        set current [expr {$load + 1.2 / $rdiv_ohm}]
        set gmp [meas::ekv_gm [dict create vt $pass_vt_V slope $pass_slope_V is $pass_is_A] $current]

        # gate capacitances at the load's Vsg, as in the model
        set vsg [expr {$pass_vt_V + $pass_slope_V * log(exp(sqrt($current / $pass_is_A)) - 1)}]
        set x [expr {min(1.0, max(0.0, ($vsg - $vsg_100u_V) / ($vsg_20m_V - $vsg_100u_V)))}]
        set to_vin [expr {$cgate_vin_F + $x * ($cgate_vin_20m_F - $cgate_vin_F)}]
        set to_vout [expr {$cgate_vout_F + $x * ($cgate_vout_20m_F - $cgate_vout_F)}]
        set branch_ohm [expr {$rcf_ohm + 1.0 / $cascode_gm_S}]

        # stage 2's output conductance: M08's gds and M06 leaving saturation
        set pullup [expr {$pullup_ratio * $stage2_A / tanh(2 * $vsg_100u_V / $pullup_vdsat_V)}]
        set g_out [expr {$pulldown_gds_S + $pullup * 2 / $pullup_vdsat_V / cosh(2 * $vsg / $pullup_vdsat_V) ** 2}]
        set freqs {}
        set loop {}
        for {set i 0} {$i <= 320} {incr i} {
            set f [expr {10.0 * 10 ** ($i / 40.0)}]
            set w [expr {2 * $pi * $f}]
            # rows: V1, GATE, VOUT; columns: v1, vg, vo; right side: the error's currents
            # the Ccf branch's admittance, reaching V1 through node M and
            # M08 through M and its filter
            set mirror [list 1 [expr {$f / $mirror_pole_Hz}]]
            set lag [Cmul $mirror [list 1 [expr {$f / $filter_pole_Hz}]]]
            set branch [Cdiv {1 0} [list $branch_ohm [expr {-1.0 / ($w * $ccf_F)}]]]
            lassign [Cdiv $branch $mirror] v1_re v1_im
            lassign [Cdiv [Cmul [list [expr {$pulldown_gm_S / $mirror_gm_S}] 0] $branch] $lag] gate_re gate_im
            lassign $branch out_re out_im
            set a [list \
                [list [list 0 [expr {$w * ($cv1_F + $cm1)}]] {0 0} [list $v1_re [expr {$v1_im - $w * $cm1}]]] \
                [list [list [expr {-$gm2}] 0] [list $g_out [expr {$w * ($cgate_F + $to_vin + $to_vout)}]] \
                    [list $gate_re [expr {$gate_im - $w * $to_vout}]]] \
                [list [list 0 [expr {-$w * $cm1}]] [list $gmp [expr {-$w * $to_vout}]] \
                    [list [expr {1 / $rdiv_ohm + $out_re}] [expr {$w * ($cout_F + $cm1 + $to_vout) + $out_im}]]]]
            lassign [Cdiv {1 0} $mirror] pair_re pair_im
            set b [list [list [expr {0.5 * $pair_gm_S * (1 + $pair_re)}] [expr {0.5 * $pair_gm_S * $pair_im}]] \
                [Cdiv [list $gm_forward 0] $lag] {0 0}]
            set solved $a
            for {set row 0} {$row < 3} {incr row} {
                lset solved $row 2 [lindex $b $row]
            }
            lassign [Cdiv [Det3 $solved] [Det3 $a]] re im
            lappend freqs $f
            lappend loop [list [expr {-0.5 * $re}] [expr {-0.5 * $im}]]
        }
        return [list $freqs $loop]
    }

    proc Cmul {a b} {
        lassign $a ar ai
        lassign $b br bi
        return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
    }

    proc Cdiv {a b} {
        lassign $a ar ai
        lassign $b br bi
        set d [expr {$br * $br + $bi * $bi}]
        return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
    }

    proc Det3 {m} {
        lassign $m r0 r1 r2
        lassign $r0 a b c
        lassign $r1 d e f
        lassign $r2 g h i
        set terms [list [Cmul $a [Csub [Cmul $e $i] [Cmul $f $h]]] \
            [Cmul $b [Csub [Cmul $d $i] [Cmul $f $g]]] \
            [Cmul $c [Csub [Cmul $d $h] [Cmul $e $g]]]]
        lassign $terms t0 t1 t2
        return [list [expr {[lindex $t0 0] - [lindex $t1 0] + [lindex $t2 0]}] \
            [expr {[lindex $t0 1] - [lindex $t1 1] + [lindex $t2 1]}]]
    }

    proc Csub {a b} {
        return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
    }

    # At 20 mA the pair lies beyond the band that one pair and one zero describe,
    # so only the crossing is compared there
    lassign [model_loop $parameters $cm1 100e-6] freqs values
    set fit [meas::pair_fit $freqs $values 10]
    dict set checks model_crossing_Hz [dict get $fit crossing]
    dict set checks model_pair_Hz [dict get $fit f0]
    dict set checks model_pair_q [dict get $fit q]
    lassign [model_loop $parameters $cm1 20e-3] freqs values
    dict set checks model_crossing_20m_Hz [dict get [meas::loop_gain $freqs $values] ugf]

    # Model step
    set model_dir [file join $dir model]
    file mkdir $model_dir
    set vvp [file join $model_dir model_step.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp -s model_step \
            [file join $root benches model_step.sv] [file join $root rtl skaldo_model.sv] \
            [file join $root rtl skaldo_cal.sv] [file join $root build rtl kit_cells.v] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set plusargs [list +vin=$vdd +out=[file join $model_dir model_step.txt]]
    dict for {name value} $parameters {
        lappend plusargs +$name=$value
    }
    if {[catch {exec vvp -n $vvp {*}$plusargs 2>@1} message]} {
        error "vvp failed: $message"
    }
    write_file [file join $model_dir vvp.log] $message
    if {![regexp -line {^code (\d+)$} $message -> model_code]} {
        error "the model stored no code (see [file join $model_dir vvp.log])"
    }
    set time {}
    set vout {}
    foreach line [split [string trim [read_file [file join $model_dir model_step.txt]]] \n] {
        lassign $line t v
        lappend time $t
        lappend vout $v
    }
    dict set checks model_slew_V_per_us [expr {[meas::slew_rate $time $vout 1e-6 0.3 0.9] * 1e-6}]

    # The model's wake-up counts from its own pd falling
    if {![regexp -line {^wake (\S+)$} $message -> model_pd_fall]} {
        error "the model did not wake (see [file join $model_dir vvp.log])"
    }
    set model_wake_end [expr {$model_pd_fall + $wake_window}]
    set model_final [meas::mean $time $vout [expr {$model_wake_end - 2e-6}] $model_wake_end]
    set model_wake [meas::settling_time $time $vout $model_pd_fall $model_wake_end $model_final \
        [expr {0.02 * $model_final}]]

    set time [lmap t $time {expr {$t - $model_shift}}]
    set model [meas::step_deviations $time $vout $t_up $t_down $t_end]

    # Figures
    puts [format "note: pass device EKV fit within %.2f%% over %s" [dict get $pass error_pct] $loads]
    puts [format "note: pair fit misfit %.3f at 100 uA" [dict get $loop 100u misfit]]
    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
    dict for {name value} $checks {
        puts [format "%s = %.6g" $name $value]
    }
    foreach name {undershoot_mV overshoot_mV} {
        puts [format "transistor_%s = %.6g" $name [dict get $transistor $name]]
        puts [format "model_%s = %.6g" $name [dict get $model $name]]
    }
    puts [format "transistor_wake_us = %.6g" [expr {$transistor_wake * 1e6}]]
    puts [format "model_wake_us = %.6g" [expr {$model_wake * 1e6}]]
    puts [format "wake_error_pct = %.6g" [expr {abs($model_wake - $transistor_wake) / $transistor_wake * 100.0}]]
    puts "transistor_code = $transistor_code"
    puts "model_code = $model_code"
    puts "code_difference = [expr {abs($model_code - $transistor_code)}]"
    set errors [lmap name {undershoot_mV overshoot_mV} {
        meas::Check {[dict get $transistor $name] > 0} "the transistors' $name is zero"
        expr {abs([dict get $model $name] - [dict get $transistor $name]) / [dict get $transistor $name] * 100.0}
    }]
    puts [format "step_error_pct = %.6g" [tcl::mathfunc::max {*}$errors]]
} on error {message} {
    catch {exec kill {*}[pid $step_run]}
    catch stop_trim_spice
    error $message
}
