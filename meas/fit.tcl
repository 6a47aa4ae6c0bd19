# Fits for the model bench: pass device curve, complex pair, straight lines

# Nelder-Mead minimum of the command prefix cost over a parameter list.
# Bounded by a count of iterations, and restarted once from the best point.
proc ::meas::Simplex {cost start scales {iterations 400}} {
    set n [llength $start]
    foreach restart {0 1} {
        set points [list $start]
        for {set i 0} {$i < $n} {incr i} {
            set point $start
            lset point $i [expr {[lindex $start $i] + [lindex $scales $i]}]
            lappend points $point
        }
        set values [lmap point $points {{*}$cost $point}]
        for {set iteration 0} {$iteration < $iterations} {incr iteration} {
            set order [lsort -real -indices $values]
            set points [lmap i $order {lindex $points $i}]
            set values [lmap i $order {lindex $values $i}]

            # centre of all but the worst
            set centre {}
            for {set j 0} {$j < $n} {incr j} {
                set sum 0.0
                foreach point [lrange $points 0 end-1] {
                    set sum [expr {$sum + [lindex $point $j]}]
                }
                lappend centre [expr {$sum / $n}]
            }
            set worst [lindex $points end]
            set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
            set f_reflected [{*}$cost $reflected]
            if {$f_reflected < [lindex $values 0]} {
                set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
                set f_expanded [{*}$cost $expanded]
                if {$f_expanded < $f_reflected} {
                    lset points end $expanded
                    lset values end $f_expanded
                } else {
                    lset points end $reflected
                    lset values end $f_reflected
                }
            } elseif {$f_reflected < [lindex $values end-1]} {
                lset points end $reflected
                lset values end $f_reflected
            } else {
                set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
                set f_contracted [{*}$cost $contracted]
                if {$f_contracted < [lindex $values end]} {
                    lset points end $contracted
                    lset values end $f_contracted
                } else {
                    # shrink towards the best
                    set best [lindex $points 0]
                    for {set i 1} {$i <= $n} {incr i} {
                        set point [lmap b $best p [lindex $points $i] {expr {0.5 * ($b + $p)}}]
                        lset points $i $point
                        lset values $i [{*}$cost $point]
                    }
                }
            }
        }
        set best [lindex $points [lindex [lsort -real -indices $values] 0]]
        set start $best
        set scales [lmap s $scales {expr {0.1 * $s}}]
    }
    return [list $best [{*}$cost $best]]
}

# Least-squares line through (x, y): dict slope and intercept
proc ::meas::line_fit {xs ys} {
    Numbers $xs "x" 2
    Numbers $ys "y" 2
    Check {[llength $xs] == [llength $ys]} "x and y differ in length"
    set n [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    Check {$sxx > 0} "x does not vary, so there is no slope"
    set slope [expr {$sxy / $sxx}]
    return [dict create slope $slope intercept [expr {$mean_y - $slope * $mean_x}]]
}

# Pass device

proc ::meas::Ekv {vt slope is vsg} {
    set x [expr {($vsg - $vt) / $slope}]
    if {$x > 40} {
        return [expr {$is * $x * $x}]
    }
    return [expr {$is * log(1.0 + exp($x)) ** 2}]
}

proc ::meas::EkvCost {vsg currents point} {
    lassign $point vt slope log_is
    if {$slope <= 0.005 || $slope > 1.0} {
        return 1e9
    }
    set is [expr {exp($log_is)}]
    set sum 0.0
    foreach v $vsg current $currents {
        set sum [expr {$sum + (log([Ekv $vt $slope $is $v]) - log($current)) ** 2}]
    }
    return $sum
}

# EKV curve I = is ln^2(1 + exp((vsg - vt) / slope)) through points of a
# device in saturation, fitted in log current. Needs four points or more
# over at least a decade of current, all positive. Returns vt, slope, is and
# the largest relative error of the fit, error_pct.
proc ::meas::ekv_fit {vsg currents} {
    Numbers $vsg "Vsg" 4
    Numbers $currents "current" 4
    Check {[llength $vsg] == [llength $currents]} "Vsg and current differ in length"
    foreach current $currents {
        Check {$current > 0} "current $current is not positive"
    }
    set low [tcl::mathfunc::min {*}$currents]
    set high [tcl::mathfunc::max {*}$currents]
    Check {$high >= 10 * $low} "currents span less than a decade"
    set pairs [lsort -real -index 0 [lmap v $vsg i $currents {list $v $i}]]
    set previous {}
    foreach pair $pairs {
        if {$previous ne ""} {
            Check {[lindex $pair 1] > $previous} "current does not rise with Vsg"
        }
        set previous [lindex $pair 1]
    }

    set start [list [expr {[tcl::mathfunc::min {*}$vsg] + 0.1}] 0.08 [expr {log($high / 4.0)}]]
    lassign [Simplex [list ::meas::EkvCost $vsg $currents] $start {0.1 0.02 1.0}] best
    lassign $best vt slope log_is
    set is [expr {exp($log_is)}]
    set worst 0.0
    foreach v $vsg current $currents {
        set worst [expr {max($worst, abs([Ekv $vt $slope $is $v] / $current - 1.0))}]
    }
    return [dict create vt $vt slope $slope is $is error_pct [expr {100.0 * $worst}]]
}

# Small-signal gm of the fitted curve at a current
proc ::meas::ekv_gm {fit current} {
    set root [expr {sqrt($current / [dict get $fit is])}]
    return [expr {2.0 * [dict get $fit is] * $root * (1.0 - exp(-$root)) / [dict get $fit slope]}]
}

# First pole of a transfer ({re im} pairs over ascending frequencies): the
# frequency, interpolated in log f, where the magnitude first falls 3 dB
# below its value at the lowest frequency. The transfer must be flat there
# (within 0.1 dB over the first decade).
proc ::meas::pole_fit {freqs transfer} {
    Sweep $freqs $transfer "transfer"
    Numbers [concat {*}$transfer] "transfer"
    lassign [bode $transfer "transfer"] gains
    set start [lindex $gains 0]
    set f0 [lindex $freqs 0]
    foreach f $freqs gain $gains {
        if {$f > 10 * $f0} break
        Check {abs($gain - $start) < 0.1} "transfer is not flat over the first decade of the sweep"
    }
    set level [expr {$start - 20.0 * log10(sqrt(2.0))}]
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {[lindex $gains $i] < $level} {
            set x0 [expr {log10([lindex $freqs $i-1])}]
            set x1 [expr {log10([lindex $freqs $i])}]
            return [expr {10 ** [Lerp [lindex $gains $i-1] $x0 [lindex $gains $i] $x1 $level]}]
        }
    }
    error "transfer never falls 3 dB below its low-frequency value"
}

# Complex pair

proc ::meas::PairCost {freqs shape point} {
    lassign $point log_f0 log_q log_fz
    set f0 [expr {exp($log_f0)}]
    set q [expr {exp($log_q)}]
    set fz [expr {exp($log_fz)}]
    set sum 0.0
    foreach f $freqs pair $shape {
        lassign $pair re im
        set x [expr {$f / $f0}]
        set dre [expr {1.0 - $x * $x}]
        set dim [expr {$x / $q}]
        set nim [expr {$f / $fz}]
        # model (1 + j f/fz) / (1 - x^2 + j x/q)
        set denominator [expr {$dre * $dre + $dim * $dim}]
        set mre [expr {($dre + $nim * $dim) / $denominator}]
        set mim [expr {($nim * $dre - $dim) / $denominator}]
        set sum [expr {$sum + (log(hypot($re, $im)) - log(hypot($mre, $mim))) ** 2 \
            + (atan2($im * $mre - $re * $mim, $re * $mre + $im * $mim)) ** 2}]
    }
    return $sum
}

# Crossing and complex pair of a loop gain T(f) ({re im} pairs) with one
# dominant pole below the crossing. The integrator K / (j f), K taken where
# the phase is nearest -90 deg below the crossing, is divided out, and what
# is left up to fmax_ratio x the crossing is fitted with
# (1 + j f / fz) / (1 - (f/f0)^2 + j f / (f0 q)): a left-half-plane zero and
# the pair. Returns crossing, f0, q, fz and the rms misfit in nepers
# (log magnitude and phase in radians).
proc ::meas::pair_fit {freqs loop {fmax_ratio 40.0}} {
    set result [loop_gain $freqs $loop]
    set crossing [dict get $result ugf]
    set degree [expr {180.0 / acos(-1)}]

    # integrator constant
    set best_i -1
    set best_error 1e9
    for {set i 0} {$i < [llength $freqs]} {incr i} {
        set f [lindex $freqs $i]
        if {$f >= 0.3 * $crossing} break
        lassign [lindex $loop $i] re im
        set error [expr {abs(atan2($im, $re) * $degree + 90.0)}]
        if {$error < $best_error} {
            set best_error $error
            set best_i $i
        }
    }
    Check {$best_i >= 0 && $best_error < 10} \
        "no integrator (-90 deg) below the crossing: the loop has no single dominant pole"
    set k [expr {[Magnitude [lindex $loop $best_i]] * [lindex $freqs $best_i]}]

    # the rest, from a tenth of the crossing
    set band {}
    set shape {}
    foreach f $freqs pair $loop {
        if {$f < 0.1 * $crossing || $f > $fmax_ratio * $crossing} continue
        lassign $pair re im
        # T x j f / K
        lappend band $f
        lappend shape [list [expr {-$im * $f / $k}] [expr {$re * $f / $k}]]
    }
    Check {[llength $band] >= 8} "too few points between [format %.3g [expr {0.1 * $crossing}]] and\
        [format %.3g [expr {$fmax_ratio * $crossing}]] Hz to fit the pair"

    set start [list [expr {log(5.0 * $crossing)}] 0.0 [expr {log(2.0 * $crossing)}]]
    lassign [Simplex [list ::meas::PairCost $band $shape] $start {1.0 0.5 1.0}] best cost
    lassign $best log_f0 log_q log_fz
    return [dict create crossing $crossing k $k f0 [expr {exp($log_f0)}] q [expr {exp($log_q)}] \
        fz [expr {exp($log_fz)}] misfit [expr {sqrt($cost / [llength $band])}]]
}
