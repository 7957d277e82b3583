# Model parameters from the waveforms of the block runs

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. measure edges.tcl]

namespace eval ::extract {}

# Check that a waveform is two equal lists of at least two numbers
proc ::extract::check {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "extract: a waveform needs two equal lists of at least two points"
    }
    foreach number [concat $times $values] {
        if {![string is double -strict $number]} {
            error "extract: not a number: $number"
        }
    }
}

# Resample a waveform on a fixed step between two times
proc ::extract::resample {times values from to step} {
    set result {}
    set count [expr {int(($to - $from) / $step)}]
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$from + $n * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$time <= $t0 || $t1 == $t0} {
            lappend result $v0
        } elseif {$time >= $t1} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# First crossing of a level in one direction after a time, or an error
proc ::extract::first_crossing {times values level direction from} {
    foreach time [::edges::times_of [::edges::after_time [::edges::crossings $times $values $level] $from] $direction] {
        return $time
    }
    error "extract: no $direction crossing of $level after $from s"
}

# CSA pulse: gain, rise time constant, discharge slope and knee
# The discharge of Cf follows dq/dt = -S tanh(q/K). S and K come from the falling slope at two
# levels, the gain from the peak plus what was discharged before it, and the rise time constant
# of a first-order CSA from the time of the peak.
proc ::extract::csa {times values arrival charge} {
    check $times $values
    if {$charge <= 0} {
        error "extract: the charge must be positive"
    }
    set baseline [::edges::value_at $times $values [expr {$arrival - 2e-9}]]
    set peak -1e9
    set peak_time 0.0
    foreach t $times v $values {
        if {$t > $arrival && $t < $arrival + 200e-9 && $v > $peak} {
            set peak $v
            set peak_time $t
        }
    }
    set height [expr {$peak - $baseline}]
    if {$height < 1e-3} {
        error "extract: the CSA pulse is only [format %.3g $height] V high"
    }

    # Falling slope at 80% of the height and at a low level
    set high [expr {0.8 * $height}]
    set low [expr {min(0.05, 0.2 * $height)}]
    set slopes {}
    foreach level [list $high $low] {
        set time [first_crossing $times $values [expr {$baseline + $level}] fall $peak_time]
        set before [::edges::value_at $times $values [expr {$time - 1e-9}]]
        set after [::edges::value_at $times $values [expr {$time + 1e-9}]]
        lappend slopes [expr {($before - $after) / 2e-9}]
    }
    lassign $slopes slope_high slope_low
    if {$slope_high <= 0 || $slope_low <= 0} {
        error "extract: the CSA pulse does not fall after its peak"
    }

    # Solve tanh(low/K) / tanh(high/K) = slope_low / slope_high for K by bisection
    set ratio [expr {$slope_low / $slope_high}]
    if {$ratio >= 1.0} {
        set knee [expr {$low / 10.0}]
    } else {
        set small 1e-4
        set large 10.0
        for {set n 0} {$n < 60} {incr n} {
            set knee [expr {sqrt($small * $large)}]
            if {tanh($low / $knee) / tanh($high / $knee) > $ratio} {
                set small $knee
            } else {
                set large $knee
            }
        }
    }
    set slope [expr {$slope_high / tanh($high / $knee)}]

    # Add back what was discharged before the peak
    set rise_time [expr {$peak_time - $arrival}]
    set top_slope [expr {$slope * tanh($height / $knee)}]
    set step [expr {$height + $top_slope * $rise_time}]

    # Solve t_peak = tau ln(1 + step/(S tau)) for tau by bisection
    set small 1e-12
    set large 1e-6
    for {set n 0} {$n < 80} {incr n} {
        set tau [expr {sqrt($small * $large)}]
        if {$tau * log(1.0 + $step / ($top_slope * $tau)) > $rise_time} {
            set large $tau
        } else {
            set small $tau
        }
    }
    # Refine all four against the pulse, from the charge to its return to the baseline
    set stop [expr {$arrival + 200e-9}]
    if {![catch {first_crossing $times $values $baseline fall $peak_time} back]} {
        set stop $back
    }
    set sample 0.25e-9
    set measured {}
    foreach value [resample $times $values $arrival $stop $sample] {
        lappend measured [expr {$value - $baseline}]
    }
    set cost [list ::extract::csa_error $measured $sample]
    lassign [simplex $cost [list [expr {log($step)}] [expr {log($tau)}] [expr {log($slope)}] [expr {log($knee)}]] 0.1 400] \
        best error
    lassign [lmap value $best {expr {exp($value)}}] step tau slope knee
    return [dict create baseline $baseline gain_uv_per_e [expr {$step / $charge * 1e6}] \
                rise_ns [expr {$tau * 1e9}] peaking_ns [expr {$rise_time * 1e9}] \
                slope_mv_per_ns [expr {$slope * 1e-6}] knee_mv [expr {$knee * 1e3}] \
                fit_error_mv [expr {$error * 1e3}]]
}

# Error of the model's CSA against a pulse sampled from the charge on, for logarithms of
# step, rise time constant, discharge slope and knee. The integration step matches the model's.
proc ::extract::csa_error {measured sample point} {
    lassign [lmap value $point {expr {exp($value)}}] step tau slope knee
    set dt 0.02e-9
    set substeps [expr {max(1, int(round($sample / $dt)))}]
    set dt [expr {$sample / $substeps}]
    set stored $step
    set output 0.0
    set sum 0.0
    foreach value $measured {
        set sum [expr {$sum + ($output - $value) * ($output - $value)}]
        for {set n 0} {$n < $substeps} {incr n} {
            set stored [expr {$stored - $dt * $slope * tanh($stored / $knee)}]
            set output [expr {$output + ($stored - $output) * $dt / $tau}]
        }
    }
    return [expr {sqrt($sum / [llength $measured])}]
}

# Nelder-Mead minimum of a command prefix over a point, a fixed number of evaluations
proc ::extract::simplex {cost start size evaluations} {
    set dimension [llength $start]
    set points [list $start]
    for {set i 0} {$i < $dimension} {incr i} {
        lappend points [lreplace $start $i $i [expr {[lindex $start $i] + $size}]]
    }
    set values [lmap point $points {{*}$cost $point}]
    set used [llength $points]
    while {$used < $evaluations} {
        # Order the corners, best first
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $points end]
        set center [lrepeat $dimension 0.0]
        foreach point [lrange $points 0 end-1] {
            set center [lmap c $center p $point {expr {$c + $p / $dimension}}]
        }

        # Reflect, expand, contract or shrink
        set reflected [lmap c $center w $worst {expr {2.0 * $c - $w}}]
        set reflected_value [{*}$cost $reflected]
        incr used
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $center w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_value [{*}$cost $expanded]
            incr used
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $center w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [{*}$cost $contracted]
            incr used
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $dimension} {incr i} {
                    set shrunk [lmap b $best p [lindex $points $i] {expr {0.5 * ($b + $p)}}]
                    lset points $i $shrunk
                    lset values $i [{*}$cost $shrunk]
                    incr used
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $points $best] [lindex $values $best]]
}

# Error of the model's preamplifier against the latch input: a first-order lag towards
# swing tanh(gain (x - baseline) + linear rest) / swing), where the rest level is linear
proc ::extract::preamp_error {csa latch baseline rest step point} {
    lassign [lmap value $point {expr {exp($value)}}] gain tau swing
    if {abs($rest) >= 0.999 * $swing} {
        return 1e9
    }
    set offset [expr {$swing * 0.5 * log((1.0 + $rest / $swing) / (1.0 - $rest / $swing))}]
    set y $rest
    set sum 0.0
    set weight [expr {$step / $tau}]
    foreach x $csa z $latch {
        set y [expr {$y + ($swing * tanh(($gain * ($x - $baseline) + $offset) / $swing) - $y) * $weight}]
        set sum [expr {$sum + ($y - $z) * ($y - $z)}]
    }
    return [expr {sqrt($sum / [llength $csa])}]
}

# Preamplifier gain, time constant and saturating swing, fitted to the latch input
proc ::extract::preamp {times csa_values latch_times latch_values from to baseline rest} {
    check $times $csa_values
    check $latch_times $latch_values
    set step 0.25e-9
    set csa [resample $times $csa_values $from $to $step]
    set latch [resample $latch_times $latch_values $from $to $step]
    set largest [tcl::mathfunc::max {*}[lmap value $latch {expr {abs($value)}}]]
    set start [list [expr {log(6.0)}] [expr {log(15e-9)}] [expr {log(1.5 * $largest)}]]
    lassign [simplex [list ::extract::preamp_error $csa $latch $baseline $rest $step] $start 0.2 300] best error
    lassign [lmap value $best {expr {exp($value)}}] gain tau swing
    return [dict create gain $gain tau_ns [expr {$tau * 1e9}] swing_mv [expr {$swing * 1e3}] \
                fit_error_mv [expr {$error * 1e3}]]
}

# Loop timing and the decision time of the latch inside the drawn core, from the oscillator run
# Each loop strobe rises, the latch decides (DEC rises), and the strobe falls a fixed delay
# later. The decision time is fitted as t0 + tau ln(1 mV / v) over the loop strobes above balance.
proc ::extract::oscillator {strobe_times strobe_values clock_times clock_values latch_times latch_values decision_times decision_values level} {
    check $strobe_times $strobe_values
    check $decision_times $decision_values
    set strobe_edges [::edges::crossings $strobe_times $strobe_values $level]
    set rises [::edges::times_of $strobe_edges rise]
    set falls [::edges::times_of $strobe_edges fall]
    set decisions [::edges::times_of [::edges::crossings $decision_times $decision_values $level] rise]
    if {[llength $rises] < 6} {
        error "extract: the loop ran for only [llength $rises] strobes"
    }
    set clock_rises [::edges::times_of [::edges::crossings $clock_times $clock_values $level] rise]

    # Find the CLK40 edge that fired the start pulse
    set start [lindex $rises 0]
    set edge ""
    foreach time $clock_rises {
        if {$time < $start} {
            set edge $time
        }
    }
    if {$edge eq ""} {
        error "extract: no CLK40 edge before the first strobe"
    }

    # Pair every strobe rise with its decision and its fall
    set highs {}
    set decided {}
    foreach rise $rises {
        set fall [first_after $falls $rise]
        set decision [first_after $decisions $rise]
        if {$fall eq "" || $decision eq "" || $decision > $fall} {
            break
        }
        lappend highs $fall
        lappend decided $decision
    }
    if {[llength $highs] < 6} {
        error "extract: only [llength $highs] strobes decided before they fell"
    }
    set start_width [expr {[lindex $highs 0] - $start}]

    # Time the loop strobes, at full input over the first four after the start pulse
    set loop_count [expr {[llength $highs] - 1}]
    set fall_delays {}
    set lows {}
    set inputs {}
    set times {}
    for {set n 1} {$n <= $loop_count} {incr n} {
        set rise [lindex $rises $n]
        lappend fall_delays [expr {[lindex $highs $n] - [lindex $decided $n]}]
        lappend lows [expr {$rise - [lindex $highs [expr {$n - 1}]]}]
        lappend inputs [::edges::value_at $latch_times $latch_values [expr {$rise - 0.1e-9}]]
        lappend times [expr {[lindex $decided $n] - $rise}]
    }
    set full_fall [mean [lrange $fall_delays 0 3]]
    set full_low [mean [lrange $lows 1 4]]
    set full_high [expr {[mean [lrange $times 0 3]] + $full_fall}]

    # Fit min + tau ln(1 + knee / v) over the loop strobes that decided above, the knee on a grid
    set above {}
    set ys {}
    foreach input $inputs time $times {
        if {$input > 0.005} {
            lappend above $input
            lappend ys $time
        }
    }
    if {[llength $above] < 3} {
        error "extract: only [llength $above] loop decisions above balance to fit the decision time"
    }
    set best {1e9 0 0 0}
    for {set n 0} {$n <= 90} {incr n} {
        set knee [expr {1e-3 * pow(10.0, $n / 30.0)}]
        set xs [lmap input $above {expr {log(1.0 + $knee / $input)}}]
        lassign [line $xs $ys] t0 tau

        # Hold the shortest decision at zero or more, so that it stays a time
        if {$t0 < 0} {
            set t0 0.0
            set sxy 0.0
            set sxx 0.0
            foreach x $xs y $ys {
                set sxy [expr {$sxy + $x * $y}]
                set sxx [expr {$sxx + $x * $x}]
            }
            set tau [expr {$sxy / $sxx}]
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + ($t0 + $tau * $x - $y) ** 2}]
        }
        if {$sum < [lindex $best 0]} {
            set best [list $sum $t0 $tau $knee]
        }
    }
    lassign $best - t0 tau knee
    if {$tau <= 0} {
        error "extract: the loop decision time does not grow as the input falls"
    }
    return [dict create strobe_delay_ns [expr {($start - $edge) * 1e9}] start_width_ns [expr {$start_width * 1e9}] \
                osc_mhz [expr {1e-6 / ($full_high + $full_low)}] loop_decide_min_ns [expr {$t0 * 1e9}] \
                loop_decide_tau_ns [expr {$tau * 1e9}] loop_decide_knee_mv [expr {$knee * 1e3}] loop_fall_ns [expr {$full_fall * 1e9}] \
                loop_low_ns [expr {[median [lrange $lows 1 end]] * 1e9}] full_decide_ns [expr {[mean [lrange $times 0 3]] * 1e9}]]
}

# First time of a sorted list after a time, or an empty string
proc ::extract::first_after {times from} {
    foreach time $times {
        if {$time > $from} {
            return $time
        }
    }
    return ""
}

proc ::extract::mean {values} {
    if {[llength $values] == 0} {
        error "extract: a mean of nothing"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

# Median of a list; the loop's low time sags right after the start pulse and at the end
proc ::extract::median {values} {
    if {[llength $values] == 0} {
        error "extract: a median of nothing"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle] + [lindex $sorted [expr {$middle - 1}]]) / 2.0}]
}

# Latch decision law t0 + tau ln(1 mV / v) from decision times at known inputs in volts
proc ::extract::decision_law {inputs times} {
    if {[llength $inputs] < 2 || [llength $inputs] != [llength $times]} {
        error "extract: the decision law needs at least two inputs with one time each"
    }
    set xs {}
    foreach input $inputs time $times {
        if {![string is double -strict $input] || ![string is double -strict $time]
            || [string match -nocase *nan* "$input $time"]} {
            error "extract: not a number in the decision times"
        }
        if {$input <= 0 || $time <= 0} {
            error "extract: a decision input and time must be positive"
        }
        lappend xs [expr {log(1e-3 / $input)}]
    }
    lassign [line $xs $times] t0 tau
    if {$tau <= 0} {
        error "extract: the decision time does not grow as the input falls"
    }
    return [dict create t0 $t0 tau $tau]
}

# Least-squares line through points, as {intercept slope}
proc ::extract::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "extract: a line needs at least two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "extract: not a number in the points"
        }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "extract: the points share one x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list [expr {($sy - $slope * $sx) / $count}] $slope]
}

# Integral nonlinearity in counts: the largest distance from the least-squares line of count on charge
proc ::extract::inl {charges counts} {
    if {[llength $charges] < 3} {
        error "extract: INL needs at least three points"
    }
    lassign [line $charges $counts] intercept slope
    set worst 0.0
    foreach charge $charges count $counts {
        set distance [expr {abs($count - $intercept - $slope * $charge)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# Distance of a time from the nearest of a list of edges
proc ::extract::edge_distance {time edges} {
    if {[llength $edges] == 0} {
        error "extract: no edges"
    }
    set nearest 1e9
    foreach edge $edges {
        set nearest [expr {min($nearest, abs($time - $edge))}]
    }
    return $nearest
}

# INL of a charge sweep, refused when any hit of the sweep was lost
proc ::extract::sweep_inl {charges counts lost} {
    if {[llength $lost] != [llength $charges]} {
        error "extract: one lost flag is needed for every charge"
    }
    set missing {}
    foreach charge $charges flag $lost {
        if {$flag} {
            lappend missing $charge
        }
    }
    if {[llength $missing] > 0} {
        error "no INL figure, because the hit was lost at [join $missing {, }] ke-"
    }
    return [inl $charges $counts]
}
