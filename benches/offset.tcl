#!/usr/bin/env tclsh
# Whole regulator from enable with about +5 mV and -5 mV of input offset,
# made by resizing MPR in a copy of the stage1 netlist. The core is taken from
# its schematic, because the extracted core holds no device by name.

source [file join [file dirname [info script]] command.tcl]

set root [pwd]
set dir [require_env SIGNOFF_DIR]
set header [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set pdk [require_env PDK_ROOT]

# ngspice lowers the case of a d_cosim path, so the model is linked into the run folder
set vvp [file join $root build rtl skaldo_cal.vvp]
if {![file isfile $vvp]} {
    error "$vvp is missing: run make first"
}
file delete -force [file join $dir skaldo_cal.vvp]
file link -symbolic [file join $dir skaldo_cal.vvp] $vvp

set stage1_path [file join $root build netlist stage1.spice]
set channel [open $stage1_path r]
set stage1 [read $channel]
close $channel
set pair {XMPR V1 REF TAIL TAIL sg13_hv_pmos w=20u}
if {[string first $pair $stage1] < 0} {
    error "MPR is not sized as expected in $stage1_path"
}
set channel [open [file join $root spice core.spice] r]
set core [read $channel]
close $channel

# cosim view with the model path made local
set channel [open [file join $root spice skaldo_cal.spice] r]
set view [read $channel]
close $channel
set view [string map [list {$ROOT/build/rtl/skaldo_cal.vvp} skaldo_cal.vvp] $view]

# VOUT is averaged from 28 to 30 us, about 10 us after the loop is released,
# because start-up through Cm1 is still settling at 20 us
proc run_case {name width} {
    global dir header netlist stage1 core pair view root pdk
    set copy [file join $dir stage1_$name.spice]
    set channel [open $copy w]
    puts $channel [string map [list $pair [string map [list w=20u w=$width] $pair]] $stage1]
    close $channel
    set core_copy [file join $dir core_$name.spice]
    set channel [open $core_copy w]
    puts $channel [string map [list ../build/netlist/stage1.spice $copy \
        ../build/netlist/ $root/build/netlist/] $core]
    close $channel

    set deck [file join $dir enable_$name.sp]
    set channel [open $deck w]
    puts $channel "* skaldo enable, MPR at $width
.include $header
.include $netlist
.include $core_copy
.include $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $root/spice/skaldo.spice
.include $root/spice/skaldo_analog.spice
.include $root/benches/supplies.spice
$view
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ven ENSRC 0 pwl(0 0 2u 0 2.005u {vlogic})
ren ENSRC EN 200
xdut VIN 0 VOUT VREF IBIAS VDDL SLEEP VSEL CLK EN DONE skaldo
cdone DONE 0 5f
cload VOUT 0 100p
rload VOUT 0 1.2k
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 30u
meas tran vout_mean avg v(VOUT) from=28u to=30u
let half = v(VDDL)\[0\] / 2
let code = 0
let weight = 1
foreach node t0 t1 t2 t3 t4
  meas tran level find v(xdut.\$node) at=29u
  let code = code + (level gt half) * weight
  let weight = 2 * weight
end
echo \"result \$&vout_mean \$&code\"
.endc
.end"
    close $channel

    # ngspice runs in the run folder, where the model link is
    set log [file join $dir enable_$name.log]
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck'" > $log 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*Error|Unable to open|mismatched XSPICE} $text line]} {
        error "ngspice error in $name: $line"
    }
    if {![regexp -line {^result (\S+) (\S+)$} $text -> vout code]} {
        error "no result in $log"
    }
    if {![string is double -strict $vout] || ![string is double -strict $code]} {
        error "unreadable result in $log: $vout $code"
    }
    return [list $vout [expr {round($code)}]]
}

# about 5 mV each way: gm/Id of MPR near 11 /V and ln(W ratio) / (gm/Id).
# The enable bench gives the code without the added offset.
lassign [run_case plus 21.1u] vout_plus code_plus
lassign [run_case minus 18.95u] vout_minus code_minus

puts "code_plus = $code_plus"
puts "code_minus = $code_minus"
puts [format "offset_plus_vout_error_mV = %.4f" [expr {abs($vout_plus - 1.2) * 1000}]]
puts [format "offset_minus_vout_error_mV = %.4f" [expr {abs($vout_minus - 1.2) * 1000}]]
