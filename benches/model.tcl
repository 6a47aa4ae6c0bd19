#!/usr/bin/env tclsh
# Model parameters from block benches, then the load step on transistors and on the model

source [file join [file dirname [info script]] command.tcl]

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

set fixture "
.include $header
.include $netlist
.include $root/spice/skaldo_analog.spice
.include $root/benches/fixture.spice"

# Transistor load step, as the load_step bench
write_file [file join $dir transistor_step.sp] "* skaldo model bench: transistor load step
$fixture
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL CMP skaldo_analog
cload VOUT 0 100p
iload VOUT 0 pwl(0 100u $t_up 100u [expr {$t_up + 1e-6}] 20m $t_down 20m [expr {$t_down + 1e-6}] 100u $t_end 100u)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2n $t_end 15u
write $dir/transistor_step.raw vout
.endc
.end"
set ::env(ROOT) $root
set step_run [start_spice transistor_step]

# Operating points, loop gain at 100 uA and 20 mA (broken at FB as in the
# stability bench) and the VIN sweep at 20 mA
set control {}
foreach load $loads {
    lappend control "alter iload dc = $load" "op" \
        "echo \"point $load \$&v(VOUT) \$&v(xdut.GATE) \$&i(vin)\""
}
foreach load {100u 20m} {
    lappend control "alter iload dc = $load" \
        "alter vinj ac = 1" "alter iinj ac = 0" "ac dec 40 10 1g" \
        "let tv = -v(VFBD)/v(VFBS)" "set voltage_plot = \$curplot" \
        "alter vinj ac = 0" "alter iinj ac = 1" "ac dec 40 10 1g" \
        "let ti = i(vinj)/i(vsense)" \
        "let loop = (\{\$voltage_plot\}.tv*ti - 1)/(\{\$voltage_plot\}.tv + ti + 2)" \
        "write loop_$load.raw loop"
}
lappend control "alter iinj ac = 0" "alter iload dc = 20m" \
    "dc vin $vdd 1.0 -5m" "let vin = v(vin)" "write vin_sweep.raw vin vout"
write_file [file join $dir blocks.sp] "* skaldo model bench: operating points, loop gain, VIN sweep
$fixture
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL CMP VFBD VFBS skaldo_analog_open
vinj BX VFBD dc 0 ac 0
vsense BX VFBS dc 0
iinj 0 BX dc 0 ac 0
cload VOUT 0 100p
iload VOUT 0 dc 100u
.options method=gear reltol=1e-4
.control
set num_threads=1
cd $dir
[join $control \n]
.endc
.end"
set log [run_spice blocks]

set vsg {}
set currents {}
set vout_at {}
set vin_current {}
foreach line [split $log \n] {
    if {[regexp {^point (\S+) (\S+) (\S+) (\S+)$} [string trim $line] -> load vout gate supply]} {
        meas::Numbers [list $vout $gate $supply] "operating point at $load"
        lappend vsg [expr {$vdd - $gate}]
        dict set gate_at $load $gate
        dict set vout_at $load $vout
        dict set supply_at $load [expr {-$supply}]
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
foreach load {100u 20m} ratio {10 100} {
    set plot [meas::raw::load [file join $dir loop_$load.raw] "AC*"]
    dict set loop $load [meas::pair_fit [meas::raw::scale $plot] [meas::raw::vector $plot loop] $ratio]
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
ccmp CMP 0 5f
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL CMP skaldo_analog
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

# Transistor step
finish_spice $step_run transistor_step
lassign [meas::Transient [file join $dir transistor_step.raw] vout] time vout
set transistor [meas::step_deviations $time $vout $t_up $t_down $t_end]

# Parameters, in the model's own names
set cm1 11.0e-12
set integrator [dict get $loop 100u k]
set parameters [dict create \
    crossing_Hz [dict get $loop 100u crossing] \
    integrator_Hz $integrator \
    zero_Hz [dict get $loop 100u fz] \
    pair_Hz [dict get $loop 100u f0] \
    pair_q [dict get $loop 100u q] \
    slew_V_per_us [expr {$slew * 1e-6}] \
    pass_vt_V [dict get $pass vt] \
    pass_slope_V [dict get $pass slope] \
    pass_is_A [dict get $pass is] \
    ron_ohm $ron \
    rout_ohm $rout \
    line_reg $line_reg \
    vin_nominal_V $vdd \
    cgate_vin_F [expr {$total_100u - $vout_100u}] \
    cgate_vout_F $vout_100u]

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
set time {}
set vout {}
foreach line [split [string trim [read_file [file join $model_dir model_step.txt]]] \n] {
    lassign $line t v
    lappend time [expr {$t - $model_shift}]
    lappend vout $v
}
set model [meas::step_deviations $time $vout $t_up $t_down $t_end]

# Figures
puts [format "note: pass device EKV fit within %.2f%% over %s" [dict get $pass error_pct] $loads]
puts [format "note: pair fit misfit %.3f at 100 uA, %.3f at 20 mA" \
    [dict get $loop 100u misfit] [dict get $loop 20m misfit]]
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
puts [format "crossing_20m_Hz = %.6g" [dict get $loop 20m crossing]]
puts [format "pair_20m_Hz = %.6g" [dict get $loop 20m f0]]
puts [format "pair_20m_q = %.6g" [dict get $loop 20m q]]
puts [format "dropout_mV = %.6g" [dict get $dropout dropout_mV]]
foreach name {undershoot_mV overshoot_mV} {
    puts [format "transistor_%s = %.6g" $name [dict get $transistor $name]]
    puts [format "model_%s = %.6g" $name [dict get $model $name]]
}
set errors [lmap name {undershoot_mV overshoot_mV} {
    expr {abs([dict get $model $name] - [dict get $transistor $name]) / [dict get $transistor $name] * 100.0}
}]
puts [format "step_error_pct = %.6g" [tcl::mathfunc::max {*}$errors]]
