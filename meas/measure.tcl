# Measurements on ngspice results for the skaldo testbenches

package require Tcl 8.6

namespace eval ::meas {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::meas::here rawfile.tcl]
source [file join $::meas::here benches.tcl]
source [file join $::meas::here fit.tcl]

proc ::meas::Check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc ::meas::Numbers {values what {least 1}} {
    Check {[llength $values] >= $least} "$what: need at least $least values, got [llength $values]"
    foreach value $values {
        Check {[string is double -strict $value]} "$what: '$value' is not a number"
    }
}

# Linear interpolation of y at x between two points
proc ::meas::Lerp {x0 y0 x1 y1 x} {
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Last index i with xs(i) <= x, by bisection; xs must be ascending
proc ::meas::Locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $xs $high] <= $x} {
        return $high
    }
    return $low
}

proc ::meas::Ascending {xs what} {
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        Check {$x > $previous} "$what is not strictly ascending near $x"
        set previous $x
    }
}

# Waveforms

# The raw reader has checked every value, so only the ends are checked here.
proc ::meas::Waveform {times values} {
    Check {[llength $times] >= 2} "a waveform needs two points at least"
    Numbers [list [lindex $times 0] [lindex $times end]] "time"
    Check {[llength $times] == [llength $values]} \
        "time has [llength $times] points but the signal has [llength $values]"
    Check {[lindex $times 0] < [lindex $times end]} "time does not advance"
}

# t clamped into the record; ngspice can end a run a rounding error short
proc ::meas::InRange {times t what} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    Check {$t >= $first - $slack && $t <= $last + $slack} \
        "$what at [format %.6g $t] s lies outside the record ([format %.6g $first] to [format %.6g $last] s)"
    return [expr {min(max($t, $first), $last)}]
}

proc ::meas::value_at {times values t} {
    Waveform $times $values
    set t [InRange $times $t "value"]
    set i [Locate $times $t]
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set j [expr {$i + 1}]
    return [Lerp [lindex $times $i] [lindex $values $i] [lindex $times $j] [lindex $values $j] $t]
}

# The points inside [t0, t1], with both ends interpolated
proc ::meas::Window {times values t0 t1} {
    Waveform $times $values
    Check {$t1 > $t0} "window ends ([format %.6g $t1] s) before it starts ([format %.6g $t0] s)"
    set t0 [InRange $times $t0 "window start"]
    set t1 [InRange $times $t1 "window end"]
    set xs [list $t0]
    set ys [list [value_at $times $values $t0]]
    set i [expr {[Locate $times $t0] + 1}]
    set n [llength $times]
    while {$i < $n && [lindex $times $i] < $t1} {
        if {[lindex $times $i] > $t0} {
            lappend xs [lindex $times $i]
            lappend ys [lindex $values $i]
        }
        incr i
    }
    lappend xs $t1
    lappend ys [value_at $times $values $t1]
    return [list $xs $ys]
}

# Time average over [t0, t1] (trapezoidal, since the time step varies)
proc ::meas::mean {times values t0 t1} {
    lassign [Window $times $values $t0 $t1] xs ys
    set area 0.0
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Dict of min, tmin, max and tmax over [t0, t1]
proc ::meas::extremes {times values t0 t1} {
    lassign [Window $times $values $t0 $t1] xs ys
    set low [lindex $ys 0]
    set high $low
    set tlow [lindex $xs 0]
    set thigh $tlow
    foreach x $xs y $ys {
        if {$y < $low} {
            set low $y
            set tlow $x
        }
        if {$y > $high} {
            set high $y
            set thigh $x
        }
    }
    return [dict create min $low tmin $tlow max $high tmax $thigh]
}

# First time at or after t0 where the signal crosses level (rise, fall or either)
proc ::meas::crossing {times values level t0 {direction rise}} {
    Check {$direction in {rise fall either}} "crossing direction must be rise, fall or either"
    lassign [Window $times $values $t0 [lindex $times end]] xs ys
    set previous [lindex $ys 0]
    set tprevious [lindex $xs 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set rising [expr {$previous < $level && $y >= $level}]
        set falling [expr {$previous > $level && $y <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            return [Lerp $previous $tprevious $y $x $level]
        }
        set previous $y
        set tprevious $x
    }
    error "signal never crosses [format %.6g $level] ($direction) after [format %.6g $t0] s"
}

# First crossing of half the signal's whole swing at or after t0, rising or
# falling. The signal must start on the other side of half swing at t0 and
# must swing by min_swing at least.
proc ::meas::half_swing_time {times values t0 {min_swing 0.1} {direction rise}} {
    Check {$direction in {rise fall}} "half_swing_time: direction must be rise or fall"
    Waveform $times $values
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    Check {$high - $low >= $min_swing} \
        "signal never switches (swing [format %.3g [expr {$high - $low}]], need $min_swing)"
    set half [expr {0.5 * ($low + $high)}]
    set start [value_at $times $values $t0]
    if {$direction eq "rise"} {
        Check {$start < $half} "signal is already above half its swing at [format %.6g $t0] s"
    } else {
        Check {$start > $half} "signal is already below half its swing at [format %.6g $t0] s"
    }
    return [crossing $times $values $half $t0 $direction]
}

# Loop gain

proc ::meas::Magnitude {pair} {
    lassign $pair re im
    return [expr {hypot($re, $im)}]
}

# Checks a frequency sweep and its points: at least three ascending,
# positive frequencies and one point for each
proc ::meas::Sweep {freqs points what} {
    Numbers $freqs "frequency" 3
    Check {[llength $freqs] == [llength $points]} \
        "[llength $freqs] frequencies but [llength $points] $what points"
    Ascending $freqs "frequency"
    Check {[lindex $freqs 0] > 0} "frequency must be positive"
}

# Gain in dB and phase in degrees of complex points {re im}, the phase
# unwrapped from the first point so that it runs on past -180 deg
proc ::meas::bode {points {what "loop gain"}} {
    set gains {}
    set phases {}
    set previous {}
    set not_complex "$what is not complex"
    set zero "$what is zero at some frequency"
    foreach pair $points {
        Check {[llength $pair] == 2} $not_complex
        lassign $pair re im
        set magnitude [Magnitude $pair]
        Check {$magnitude > 0} $zero
        lappend gains [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return [list $gains $phases]
}

# Analyses the loop gain T(f) given as {re im} pairs over ascending
# frequencies. T is the return ratio, -v(return)/v(injected), so a loop with
# negative feedback has T > 0 at DC and the closed loop is A / (1 + T). The
# phase margin is 180 + arg T at every 0 dB crossing, and the smallest one is
# reported. The gain margin is -|T| in dB at every crossing of -180 deg (and
# -540 and so on), smallest first. When the phase never reaches -180 deg in
# the sweep, gm_db is the margin at the last frequency and gm_at_end is 1.
# ugf is the last 0 dB crossing.
proc ::meas::loop_gain {freqs loop} {
    Sweep $freqs $loop "loop-gain"

    lassign [bode $loop] gains phases

    lassign [lindex $loop 0] re0
    Check {$re0 > 0} "loop gain is negative at [format %.4g [lindex $freqs 0]] Hz:\
        expected T = -v(return)/v(injected), positive at DC"
    Check {[lindex $gains 0] > 0} \
        "loop gain is below 0 dB at the lowest frequency, so there is no unity-gain crossing"
    Check {[lindex $gains end] < 0} \
        "loop gain is still above 0 dB at [format %.4g [lindex $freqs end]] Hz"

    set crossings {}
    set phase_crossings {}
    set n [llength $freqs]
    for {set i 0} {$i < $n - 1} {incr i} {
        set j [expr {$i + 1}]
        set x0 [expr {log10([lindex $freqs $i])}]
        set x1 [expr {log10([lindex $freqs $j])}]
        set g0 [lindex $gains $i]
        set g1 [lindex $gains $j]
        set p0 [lindex $phases $i]
        set p1 [lindex $phases $j]

        # 0 dB crossings
        if {($g0 >= 0) != ($g1 >= 0)} {
            set x [Lerp $g0 $x0 $g1 $x1 0.0]
            set phase [Lerp $x0 $p0 $x1 $p1 $x]
            lappend crossings [dict create freq [expr {10 ** $x}] \
                pm_deg [expr {180.0 + $phase}] \
                direction [expr {$g1 < $g0 ? "down" : "up"}]]
        }

        # -180 - 360k crossings
        set top [expr {max($p0, $p1)}]
        set bottom [expr {min($p0, $p1)}]
        set k [expr {int(ceil((-180.0 - $top) / 360.0))}]
        for {set level [expr {-180.0 - 360.0 * $k}]} {$level >= $bottom} {set level [expr {$level - 360.0}]} {
            if {$level > $top || $p0 == $p1} continue
            set x [Lerp $p0 $x0 $p1 $x1 $level]
            set gain [Lerp $x0 $g0 $x1 $g1 $x]
            lappend phase_crossings [dict create freq [expr {10 ** $x}] gm_db [expr {-$gain}]]
        }
    }

    set pm [tcl::mathfunc::min {*}[lmap c $crossings {dict get $c pm_deg}]]
    set ugf [dict get [lindex $crossings end] freq]
    if {[llength $phase_crossings] > 0} {
        set gm [tcl::mathfunc::min {*}[lmap c $phase_crossings {dict get $c gm_db}]]
        set at_end 0
    } else {
        set gm [expr {-[lindex $gains end]}]
        set at_end 1
    }
    return [dict create dc_gain_db [lindex $gains 0] ugf $ugf pm_deg $pm \
        gm_db $gm gm_at_end $at_end crossings $crossings phase_crossings $phase_crossings]
}

# Steps

# Response over the window [t0, t1] to a step at t0 from level_before.
# Undershoot and overshoot are taken against level_before and are never
# negative; overshoot_pct is the excursion beyond the final value, in percent
# of the step. The ringing decays when the peak-to-peak swing in the last
# quarter of the window is below decay_limit times that in the first quarter.
# Options: -final (default: mean over the last tenth), -decay_limit (0.5) and
# -band, which adds the settling time into final +- band.
proc ::meas::step_response {times values t0 t1 level_before args} {
    set options [dict merge {-final {} -decay_limit 0.5 -band {}} $args]
    Check {[dict size $options] == 3} "step_response: unknown option in '$args'"
    Check {[string is double -strict $level_before]} "step_response: level before the step is not a number"

    set final [dict get $options -final]
    if {$final eq ""} {
        set final [mean $times $values [expr {$t1 - 0.1 * ($t1 - $t0)}] $t1]
    }
    set all [extremes $times $values $t0 $t1]
    set result [dict create final $final level_before $level_before \
        undershoot_mV [expr {max(0.0, 1e3 * ($level_before - [dict get $all min]))}] \
        overshoot_mV [expr {max(0.0, 1e3 * ([dict get $all max] - $level_before))}]]

    set step [expr {$final - $level_before}]
    if {$step != 0} {
        if {$step > 0} {
            set beyond [expr {[dict get $all max] - $final}]
        } else {
            set beyond [expr {$final - [dict get $all min]}]
        }
        dict set result overshoot_pct [expr {max(0.0, 100.0 * $beyond / abs($step))}]
    }

    # half-cycle peaks of the deviation from final
    lassign [Window $times $values $t0 $t1] xs ys
    set peaks {}
    set peak 0.0
    foreach y $ys {
        set deviation [expr {$y - $final}]
        if {$deviation * $peak < 0} {
            lappend peaks $peak
            set peak $deviation
        } elseif {abs($deviation) > abs($peak)} {
            set peak $deviation
        }
    }
    lappend peaks $peak
    dict set result peaks $peaks
    if {[llength $peaks] >= 2 && [lindex $peaks 0] != 0} {
        dict set result peak_ratio [expr {abs([lindex $peaks 1] / double([lindex $peaks 0]))}]
    }

    # envelope: first and last quarter of the window
    set quarter [expr {0.25 * ($t1 - $t0)}]
    set head [extremes $times $values $t0 [expr {$t0 + $quarter}]]
    set tail [extremes $times $values [expr {$t1 - $quarter}] $t1]
    set swing_head [expr {[dict get $head max] - [dict get $head min]}]
    set swing_tail [expr {[dict get $tail max] - [dict get $tail min]}]
    Check {$swing_head > 0} "signal does not move in the first quarter of the window"
    set ratio [expr {$swing_tail / $swing_head}]
    dict set result envelope_ratio $ratio
    dict set result decays [expr {$ratio < [dict get $options -decay_limit]}]

    if {[dict get $options -band] ne ""} {
        dict set result settle_s [settling_time $times $values $t0 $t1 $final [dict get $options -band]]
    }
    return $result
}

# Load step up at t_up and down at t_down, record to t_end. In each window
# VOUT is taken against the level before its step (the mean over the 2 us
# before it): load_up_below_mV and load_up_above_mV are its largest
# excursions below and above that level after the rising load edge,
# load_down_below_mV and load_down_above_mV after the falling one, each 0
# when VOUT never crosses to that side. undershoot_mV and overshoot_mV are
# the larger side of the rising and of the falling edge's window.
proc ::meas::step_deviations {times values t_up t_down t_end} {
    set result {}
    foreach edge {up down} t0 [list $t_up $t_down] t1 [list $t_down $t_end] {
        set before [mean $times $values [expr {$t0 - 2e-6}] $t0]
        set range [extremes $times $values $t0 $t1]
        dict set result load_${edge}_below_mV [expr {max(0.0, 1e3 * ($before - [dict get $range min]))}]
        dict set result load_${edge}_above_mV [expr {max(0.0, 1e3 * ([dict get $range max] - $before))}]
    }
    dict set result undershoot_mV [expr {max([dict get $result load_up_below_mV], [dict get $result load_up_above_mV])}]
    dict set result overshoot_mV [expr {max([dict get $result load_down_below_mV], [dict get $result load_down_above_mV])}]
    return $result
}

# Rising slew rate in V/s: (high - low) over the time between the first
# rising crossings of low and of high after t0
proc ::meas::slew_rate {times values t0 low high} {
    Check {$high > $low} "slew levels must rise"
    set t_low [crossing $times $values $low $t0 rise]
    set t_high [crossing $times $values $high $t_low rise]
    Check {$t_high > $t_low} "the signal jumps from [format %.3g $low] to [format %.3g $high] V in no time"
    return [expr {($high - $low) / ($t_high - $t_low)}]
}

# Ratio of the second to the first peak of the ringing after a step at t0.
# The deviation d = value - final, with final the mean over the last settle
# seconds up to t1, is searched for local extrema inside (t0, t1) whose |d|
# exceeds floor_fraction of the largest |d| and at least floor_V. The first
# is p1 and the next of the opposite sign p2, and ratio = |p2| / |p1|, or 0
# when there is no p2. For a second-order pair of damping zeta the ratio is
# exp(-pi zeta / sqrt(1 - zeta^2)).
proc ::meas::decay_ratio {times values t0 t1 args} {
    set options [dict merge {-settle 10e-6 -floor_fraction 0.01 -floor_V 20e-6} $args]
    Check {[dict size $options] == 3} "decay_ratio: unknown option in '$args'"
    set settle [dict get $options -settle]
    Check {$settle > 0 && $settle < $t1 - $t0} "decay_ratio: settling time must lie inside the window"

    set final [mean $times $values [expr {$t1 - $settle}] $t1]
    lassign [Window $times $values $t0 $t1] xs ys
    set deviations [lmap y $ys {expr {$y - $final}}]
    set largest [tcl::mathfunc::max {*}[lmap d $deviations {expr {abs($d)}}]]
    set floor [expr {max([dict get $options -floor_fraction] * $largest, [dict get $options -floor_V])}]

    # interior extrema; a flat run counts once, at its end
    set extrema {}
    set slope 0
    set n [llength $deviations]
    for {set i 1} {$i < $n} {incr i} {
        set step [expr {[lindex $deviations $i] - [lindex $deviations $i-1]}]
        if {$step == 0} continue
        set direction [expr {$step > 0 ? 1 : -1}]
        if {$slope != 0 && $direction != $slope} {
            set d [lindex $deviations $i-1]
            if {abs($d) > $floor} {
                lappend extrema [list [lindex $xs $i-1] $d]
            }
        }
        set slope $direction
    }

    set result [dict create final $final floor $floor ratio 0.0]
    if {[llength $extrema] == 0} {
        return $result
    }
    lassign [lindex $extrema 0] t_first first
    dict set result t_first $t_first
    dict set result first $first
    foreach extremum [lrange $extrema 1 end] {
        lassign $extremum t d
        if {$d * $first < 0} {
            dict set result t_second $t
            dict set result second $d
            dict set result ratio [expr {abs($d / $first)}]
            break
        }
    }
    return $result
}

# Time from t0 until the signal stays within final +- band up to t1
proc ::meas::settling_time {times values t0 t1 final band} {
    Check {$band > 0} "settling band must be positive"
    lassign [Window $times $values $t0 $t1] xs ys
    Check {abs([lindex $ys end] - $final) <= $band} \
        "signal is not within [format %.3g $band] of [format %.6g $final] at the end of the window"
    for {set i [expr {[llength $xs] - 2}]} {$i >= 0} {incr i -1} {
        set y [lindex $ys $i]
        if {abs($y - $final) > $band} {
            set j [expr {$i + 1}]
            set edge [expr {$y > $final ? $final + $band : $final - $band}]
            set t [Lerp $y [lindex $xs $i] [lindex $ys $j] [lindex $xs $j] $edge]
            return [expr {$t - $t0}]
        }
    }
    return 0.0
}

# Worst case

# Dict of value and index of the largest or smallest of values
proc ::meas::worst {mode values} {
    Check {$mode in {largest smallest}} "worst: mode must be largest or smallest"
    Numbers $values "worst case"
    set index 0
    set best [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        if {($mode eq "largest" && $value > $best) || ($mode eq "smallest" && $value < $best)} {
            set best $value
            set index $i
        }
    }
    return [dict create value $best index $index]
}

proc ::meas::largest {values} {
    return [dict get [worst largest $values] value]
}

proc ::meas::smallest {values} {
    return [dict get [worst smallest $values] value]
}

# DAC

# From the output in code order: lsb (average step, signed), dnl (one per
# step, in LSB), dnl_max (largest |DNL|), dnl_step (the code where it ends)
# and monotonic (1 when every step has the sign of lsb)
proc ::meas::dac_linearity {outputs} {
    Numbers $outputs "DAC output" 3
    set steps [expr {[llength $outputs] - 1}]
    set lsb [expr {([lindex $outputs end] - [lindex $outputs 0]) / double($steps)}]
    Check {$lsb != 0} "DAC output is the same at both ends of the code range"

    set dnl {}
    set monotonic 1
    set worst 0.0
    set worst_step 1
    for {set k 1} {$k <= $steps} {incr k} {
        set delta [expr {[lindex $outputs $k] - [lindex $outputs $k-1]}]
        set value [expr {$delta / $lsb - 1.0}]
        lappend dnl $value
        if {$delta / $lsb <= 0} {
            set monotonic 0
        }
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set worst_step $k
        }
    }
    return [dict create lsb $lsb dnl $dnl dnl_max $worst dnl_step $worst_step monotonic $monotonic]
}

# Dropout

# From a VIN sweep (either order): the VIN where VOUT first falls below
# 0.98 x level coming down from the highest VIN, interpolated, and
# dropout_mV = VIN - VOUT there. level defaults to VOUT at the highest VIN.
proc ::meas::dropout {vin vout {level {}} {fraction 0.98}} {
    Numbers $vin "VIN" 2
    Numbers $vout "VOUT" 2
    Check {[llength $vin] == [llength $vout]} "VIN and VOUT differ in length"
    set pairs [lsort -real -decreasing -index 0 [lmap a $vin b $vout {list $a $b}]]
    if {$level eq ""} {
        set level [lindex $pairs 0 1]
    }
    set threshold [expr {$fraction * $level}]
    Check {[lindex $pairs 0 1] >= $threshold} \
        "VOUT is already below [format %.4f $threshold] V at the highest VIN"

    lassign [lindex $pairs 0] vin_previous vout_previous
    foreach pair [lrange $pairs 1 end] {
        lassign $pair vin_here vout_here
        if {$vout_here < $threshold} {
            set vin_at [Lerp $vout_previous $vin_previous $vout_here $vin_here $threshold]
            return [dict create level $level vin $vin_at vout $threshold \
                dropout_mV [expr {1e3 * ($vin_at - $threshold)}]]
        }
        set vin_previous $vin_here
        set vout_previous $vout_here
    }
    error "VOUT never falls below [format %.4f $threshold] V down to VIN = [format %.4f $vin_previous] V"
}

# Supply rejection

# 20 log10 |vin / vout| at f0, interpolated in log frequency
proc ::meas::rejection_db {freqs vin vout f0} {
    Numbers $freqs "frequency" 2
    Check {[llength $freqs] == [llength $vin] && [llength $freqs] == [llength $vout]} \
        "frequency, vin and vout differ in length"
    Ascending $freqs "frequency"
    Check {$f0 >= [lindex $freqs 0] && $f0 <= [lindex $freqs end]} \
        "[format %.4g $f0] Hz lies outside the sweep"
    set ratios [lmap a $vin b $vout {
        set bottom [Magnitude $b]
        Check {$bottom > 0} "vout is zero in the AC run"
        expr {20.0 * log10([Magnitude $a] / $bottom)}
    }]
    set logs [lmap f $freqs {expr {log10($f)}}]
    return [value_at $logs $ratios [expr {log10($f0)}]]
}

package provide skaldo_meas 1.0
