# Closed-form answers for the test signals in tests/cases

namespace eval ::analytic {
    variable degree [expr {180.0 / acos(-1)}]
}

# Root of the command prefix f between low and high (signs must differ)
proc ::analytic::root {f low high} {
    set flow [{*}$f $low]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set fmiddle [{*}$f $middle]
        if {($fmiddle < 0) == ($flow < 0)} {
            set low $middle
            set flow $fmiddle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Every root of f on a log grid from fmin to fmax
proc ::analytic::roots {f fmin fmax} {
    set found {}
    set steps 4000
    set ratio [expr {pow(double($fmax) / $fmin, 1.0 / $steps)}]
    set x0 $fmin
    set y0 [{*}$f $x0]
    for {set i 1} {$i <= $steps} {incr i} {
        set x1 [expr {$x0 * $ratio}]
        set y1 [{*}$f $x1]
        if {($y0 < 0) != ($y1 < 0)} {
            lappend found [root $f $x0 $x1]
        }
        set x0 $x1
        set y0 $y1
    }
    return $found
}

# Loops as {magnitude phase_deg} at frequency f, phase continuous
proc ::analytic::poles {gain corners f} {
    variable degree
    set magnitude $gain
    set phase 0.0
    foreach corner $corners {
        set magnitude [expr {$magnitude / hypot(1.0, $f / $corner)}]
        set phase [expr {$phase - atan($f / $corner) * $degree}]
    }
    return [list $magnitude $phase]
}

# Real poles and zeros
proc ::analytic::rational {gain poles zeros f} {
    variable degree
    lassign [poles $gain $poles $f] magnitude phase
    foreach zero $zeros {
        set magnitude [expr {$magnitude * hypot(1.0, $f / $zero)}]
        set phase [expr {$phase + atan($f / $zero) * $degree}]
    }
    return [list $magnitude $phase]
}

# The command prefix loop followed by a pure delay
proc ::analytic::delayed {delay loop f} {
    lassign [{*}$loop $f] magnitude phase
    return [list $magnitude [expr {$phase - 360.0 * $f * $delay}]]
}

proc ::analytic::resonant {gain pole f0 q zero f} {
    variable degree
    lassign [poles $gain [list $pole] $f] magnitude phase
    set re [expr {1.0 - ($f / $f0) ** 2}]
    set im [expr {$f / ($f0 * $q)}]
    set magnitude [expr {$magnitude / hypot($re, $im) * hypot(1.0, $f / $zero)}]
    set phase [expr {$phase - atan2($im, $re) * $degree + atan($f / $zero) * $degree}]
    return [list $magnitude $phase]
}

proc ::analytic::Gain {loop f} {
    return [expr {log([lindex [{*}$loop $f] 0])}]
}

proc ::analytic::Phase {loop f} {
    return [expr {[lindex [{*}$loop $f] 1] + 180.0}]
}

# Phase margins at every 0 dB crossing of loop, in frequency order
proc ::analytic::margins {loop {fmin 10} {fmax 1e9}} {
    return [lmap f [roots [list Gain $loop] $fmin $fmax] {
        expr {180.0 + [lindex [{*}$loop $f] 1]}
    }]
}

# Gain margin in dB at the first -180 deg crossing of loop
proc ::analytic::gain_margin {loop {fmin 10} {fmax 1e9}} {
    set f [lindex [roots [list Phase $loop] $fmin $fmax] 0]
    return [expr {-20.0 * log10([lindex [{*}$loop $f] 0])}]
}

proc ::analytic::Sine {loop f} {
    variable degree
    return [expr {sin([lindex [{*}$loop $f] 1] / $degree)}]
}

# Gain margins in dB at every crossing of -180 deg (and -540 and so on), in
# frequency order: the roots of sin(phase) where cos(phase) is negative
proc ::analytic::gain_margins {loop {fmin 10} {fmax 1e9}} {
    variable degree
    set margins {}
    foreach f [roots [list Sine $loop] $fmin $fmax] {
        lassign [{*}$loop $f] magnitude phase
        if {cos($phase / $degree) < 0} {
            lappend margins [expr {-20.0 * log10($magnitude)}]
        }
    }
    return $margins
}

# Second-order step: overshoot fraction for damping zeta
proc ::analytic::overshoot {zeta} {
    return [expr {exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta ** 2))}]
}

# Response of an RC to a piecewise-constant target {time level ...}, starting at 0
proc ::analytic::rc {tau edges t} {
    set v 0.0
    set level 0.0
    set start 0.0
    foreach {time target} $edges {
        if {$time > $t} break
        set v [expr {$level + ($v - $level) * exp(-($time - $start) / $tau)}]
        set level $target
        set start $time
    }
    return [expr {$level + ($v - $level) * exp(-($t - $start) / $tau)}]
}

# Mean of the command prefix f over [t0, t1] by Simpson's rule
proc ::analytic::mean {f t0 t1 {intervals 2000}} {
    set h [expr {($t1 - $t0) / $intervals}]
    set sum [expr {[{*}$f $t0] + [{*}$f $t1]}]
    for {set i 1} {$i < $intervals} {incr i} {
        set weight [expr {$i % 2 ? 4 : 2}]
        set sum [expr {$sum + $weight * [{*}$f [expr {$t0 + $i * $h}]]}]
    }
    return [expr {$sum * $h / 3.0 / ($t1 - $t0)}]
}
