#!/usr/bin/env tclsh
# S-curve fit
# Usage: tclsh scripts/measure/scurve.tcl TABLE

package require Tcl 8.6

namespace eval ::scurve {
    namespace export erf erfc log_normal read fit
}

# Return log erfc(x) for x >= 2.5
# The continued fraction converges quickly this far out, and the logarithm keeps the far tails
# from underflowing in the likelihood.
proc ::scurve::log_erfc_tail {x} {
    set tiny 1e-300
    set f $tiny
    set c $f
    set d 0.0
    for {set k 0} {$k < 1000} {incr k} {
        set a [expr {$k == 0 ? 1.0 : $k / 2.0}]
        set d [expr {$x + $a * $d}]
        if {$d == 0.0} {
            set d $tiny
        }
        set c [expr {$x + $a / $c}]
        if {$c == 0.0} {
            set c $tiny
        }
        set d [expr {1.0 / $d}]
        set delta [expr {$c * $d}]
        set f [expr {$f * $delta}]
        if {abs($delta - 1.0) < 1e-16} {
            return [expr {-$x * $x - 0.5 * log(acos(-1.0)) + log($f)}]
        }
    }
    error "scurve: the continued fraction of erfc($x) did not converge"
}

# Sum the series of positive terms of erf(x) for 0 <= x < 2.5
proc ::scurve::erf_series {x} {
    set term $x
    set sum $x
    set ratio [expr {2.0 * $x * $x}]
    for {set n 1} {$n < 500} {incr n} {
        set term [expr {$term * $ratio / (2 * $n + 1)}]
        set sum [expr {$sum + $term}]
        if {$term < 1e-17 * $sum} {
            break
        }
    }
    return [expr {2.0 / sqrt(acos(-1.0)) * exp(-$x * $x) * $sum}]
}

proc ::scurve::erf {x} {
    if {$x < 0} {
        return [expr {-[erf [expr {-$x}]]}]
    }
    if {$x < 2.5} {
        return [erf_series $x]
    }
    return [expr {1.0 - exp([log_erfc_tail $x])}]
}

proc ::scurve::erfc {x} {
    if {$x >= 2.5} {
        return [expr {exp([log_erfc_tail $x])}]
    }
    return [expr {1.0 - [erf $x]}]
}

# Return the logarithm of the normal distribution function
proc ::scurve::log_normal {z} {
    set x [expr {-$z / sqrt(2.0)}]
    if {$x >= 2.5} {
        return [expr {log(0.5) + [log_erfc_tail $x]}]
    }
    return [expr {log(0.5 * [erfc $x])}]
}

# Read a table of charge_e hits trials into a list of points
proc ::scurve::read {path} {
    if {![file exists $path]} {
        error "scurve: no such file: $path"
    }
    if {[catch {open $path r} handle]} {
        error "scurve: cannot read $path: $handle"
    }
    set lines [split [::read $handle] "\n"]
    close $handle

    set number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 3} {
            error "scurve: $path line $number has [llength $fields] fields, expected charge_e hits trials"
        }
        lassign $fields charge hits trials
        if {![regexp $number_pattern $charge]} {
            error "scurve: non-numeric charge '$charge' at $path line $number"
        }
        foreach count [list $hits $trials] {
            if {![regexp {^[+-]?[0-9]+$} $count]} {
                error "scurve: '$count' is not a whole count at $path line $number"
            }
        }
        set charge [expr {double($charge)}]
        set hits [scan $hits %d]
        set trials [scan $trials %d]
        if {$charge < 0 || $hits < 0 || $trials < 0} {
            error "scurve: negative value at $path line $number"
        }
        if {$trials == 0} {
            error "scurve: no trials at $path line $number"
        }
        if {$hits > $trials} {
            error "scurve: $hits hits of $trials trials at $path line $number"
        }
        lappend points [list $charge $hits $trials]
    }
    if {[llength $points] == 0} {
        error "scurve: no data in $path"
    }
    return $points
}

# Refuse points that leave the width free
# The likelihood has a finite maximum only when some miss lies above some hit in charge, and a
# point strictly between 0 and 1 is asked for as well.
proc ::scurve::check {points} {
    set between 0
    set highest_miss ""
    set lowest_hit ""
    foreach point $points {
        lassign $point charge hits trials
        if {$hits > 0 && $hits < $trials} {
            incr between
        }
        if {$hits < $trials && ($highest_miss eq "" || $charge > $highest_miss)} {
            set highest_miss $charge
        }
        if {$hits > 0 && ($lowest_hit eq "" || $charge < $lowest_hit)} {
            set lowest_hit $charge
        }
    }
    if {$lowest_hit eq ""} {
        error "scurve: no hits at any charge, so the data cannot constrain the fit"
    }
    if {$highest_miss eq ""} {
        error "scurve: hits in every trial, so the data cannot constrain the fit"
    }
    if {$between == 0} {
        error "scurve: no point lies strictly between 0 and 1, so the data cannot constrain the fit"
    }
    if {$highest_miss <= $lowest_hit} {
        error [format "scurve: every miss lies at or below %g e- and every hit at or above it, so the noise is not constrained" $lowest_hit]
    }
}

# Return the log-likelihood, its gradient and its curvature in a and b, where eta = a + b * u
proc ::scurve::likelihood {scaled a b} {
    set log_l 0.0
    lassign {0.0 0.0} grad_a grad_b
    lassign {0.0 0.0 0.0} h_aa h_ab h_bb
    set log_root [expr {0.5 * log(2.0 * acos(-1.0))}]
    foreach point $scaled {
        lassign $point u hits trials
        set misses [expr {$trials - $hits}]
        set eta [expr {$a + $b * $u}]
        set log_p [log_normal $eta]
        set log_q [log_normal [expr {-$eta}]]
        set log_density [expr {-0.5 * $eta * $eta - $log_root}]
        set ratio_p [expr {exp($log_density - $log_p)}]
        set ratio_q [expr {exp($log_density - $log_q)}]
        set log_l [expr {$log_l + $hits * $log_p + $misses * $log_q}]
        set slope [expr {$hits * $ratio_p - $misses * $ratio_q}]
        set curve [expr {-($hits * $ratio_p * ($eta + $ratio_p) + $misses * $ratio_q * ($ratio_q - $eta))}]
        set grad_a [expr {$grad_a + $slope}]
        set grad_b [expr {$grad_b + $slope * $u}]
        set h_aa [expr {$h_aa + $curve}]
        set h_ab [expr {$h_ab + $curve * $u}]
        set h_bb [expr {$h_bb + $curve * $u * $u}]
    }
    return [list $log_l $grad_a $grad_b $h_aa $h_ab $h_bb]
}

# Fit threshold and noise to the points
# Maximum likelihood on the binomial counts, since least squares would need weights from the
# fit itself and treats points near 0 and 1 badly. The errors come from the curvature of the
# log-likelihood at its maximum.
proc ::scurve::fit {points} {
    check $points

    # Scale the charges to about -1 to 1
    set charges [lmap point $points {lindex $point 0}]
    set low [tcl::mathfunc::min {*}$charges]
    set high [tcl::mathfunc::max {*}$charges]
    set center [expr {0.5 * ($low + $high)}]
    set scale [expr {0.5 * ($high - $low)}]
    set scaled [lmap point $points {
        lassign $point charge hits trials
        list [expr {($charge - $center) / $scale}] $hits $trials
    }]

    # Take Newton steps, halved while they lower the likelihood
    # The probit likelihood is concave in a and b, so this converges from any start.
    set a 0.0
    set b 2.0
    lassign [likelihood $scaled $a $b] log_l grad_a grad_b h_aa h_ab h_bb
    set converged 0
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set determinant [expr {$h_aa * $h_bb - $h_ab * $h_ab}]
        if {$determinant <= 0} {
            error "scurve: the likelihood is not curved at the fit, so the data cannot constrain it"
        }
        set step_a [expr {-($h_bb * $grad_a - $h_ab * $grad_b) / $determinant}]
        set step_b [expr {-($h_aa * $grad_b - $h_ab * $grad_a) / $determinant}]
        set fraction 1.0
        while 1 {
            set next_a [expr {$a + $fraction * $step_a}]
            set next_b [expr {$b + $fraction * $step_b}]
            set next [likelihood $scaled $next_a $next_b]
            if {[lindex $next 0] >= $log_l - 1e-12 * abs($log_l)} {
                break
            }
            set fraction [expr {$fraction / 2.0}]
            if {$fraction < 1e-12} {
                error "scurve: the fit found no higher likelihood"
            }
        }
        set a $next_a
        set b $next_b
        lassign $next log_l grad_a grad_b h_aa h_ab h_bb
        if {abs($fraction * $step_a) < 1e-11 && abs($fraction * $step_b) < 1e-11 * max(1.0, abs($b))} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "scurve: the fit did not converge"
    }
    if {$b <= 0} {
        error "scurve: the hit fraction falls as the charge rises"
    }

    # Invert the curvature for the errors of threshold and noise
    set determinant [expr {$h_aa * $h_bb - $h_ab * $h_ab}]
    if {$determinant <= 0} {
        error "scurve: the likelihood is not curved at the fit, so the data cannot constrain it"
    }
    set v_aa [expr {-$h_bb / $determinant}]
    set v_bb [expr {-$h_aa / $determinant}]
    set v_ab [expr {$h_ab / $determinant}]
    set threshold [expr {$center - $scale * $a / $b}]
    set noise [expr {$scale / $b}]
    set d_a [expr {-$scale / $b}]
    set d_b [expr {$scale * $a / ($b * $b)}]
    set threshold_error [expr {sqrt($d_a * $d_a * $v_aa + 2 * $d_a * $d_b * $v_ab + $d_b * $d_b * $v_bb)}]
    set noise_error [expr {$scale / ($b * $b) * sqrt($v_bb)}]

    # Add up the deviance from the saturated model, a check of the binomial errors
    set deviance 0.0
    set total 0
    foreach point $points {
        lassign $point charge hits trials
        set misses [expr {$trials - $hits}]
        set eta [expr {($charge - $threshold) / $noise}]
        if {$hits > 0} {
            set deviance [expr {$deviance + 2.0 * $hits * (log(double($hits) / $trials) - [log_normal $eta])}]
        }
        if {$misses > 0} {
            set deviance [expr {$deviance + 2.0 * $misses * (log(double($misses) / $trials) - [log_normal [expr {-$eta}]])}]
        }
        incr total $trials
    }
    return [dict create threshold $threshold threshold_error $threshold_error noise $noise \
                noise_error $noise_error deviance [expr {max(0.0, $deviance)}] \
                points [llength $points] trials $total]
}

# Command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scurve.tcl TABLE"
        exit 2
    }
    if {[catch {::scurve::fit [::scurve::read [lindex $::argv 0]]} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "scurve: %d points, %d trials, deviance %.2f on %d degrees of freedom" \
              [dict get $result points] [dict get $result trials] [dict get $result deviance] \
              [expr {[dict get $result points] - 2}]]
    puts [format "threshold_e = %.6g" [dict get $result threshold]]
    puts [format "threshold_error_e = %.4g" [dict get $result threshold_error]]
    puts [format "noise_e = %.6g" [dict get $result noise]]
    puts [format "noise_error_e = %.4g" [dict get $result noise_error]]
}
