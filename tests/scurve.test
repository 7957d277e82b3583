# S-curve fit tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts measure scurve.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc fit_case {name} {
    return [scurve::fit [scurve::read [case $name]]]
}

# Run the command line and return {exit_code stdout stderr}
proc run_scurve {args} {
    set errors [makeFile {} scurve_stderr.txt]
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output]
    set handle [open $errors r]
    set stderr [string trim [read $handle]]
    close $handle
    if {$code} {
        set output ""
    }
    return [list $code $output $stderr]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Error function against reference values
test scurve-1.1 {erf and erfc near the origin} -body {
    list [near [scurve::erf 0.5] 0.5204998778130465 1e-15] [near [scurve::erfc 1.0] 0.15729920705028513 1e-15] \
        [near [scurve::erf -0.3] -0.3286267594591274 1e-15]
} -result {1 1 1}

test scurve-1.2 {erfc in the tails, relative} -body {
    list [near [expr {[scurve::erfc 3.0] / 2.209049699858544e-05}] 1.0 1e-13] \
        [near [expr {[scurve::erfc 5.0] / 1.5374597944280349e-12}] 1.0 1e-13] \
        [near [expr {[scurve::erfc 10.0] / 2.088487583762545e-45}] 1.0 1e-13] \
        [near [scurve::erfc -2.0] 1.9953222650189528 1e-15]
} -result {1 1 1 1}

test scurve-1.3 {logarithm of the normal distribution far out} -body {
    list [near [scurve::log_normal -10.0] -53.23128515051246 1e-10] \
        [near [scurve::log_normal -40.0] -804.6084420137537 1e-9] \
        [near [scurve::log_normal 0.0] [expr {log(0.5)}] 1e-15]
} -result {1 1 1}

# Known answers
test scurve-2.1 {exact probabilities fit back to threshold 1500 e- and noise 150 e-} -body {
    set result [fit_case scurve_exact.txt]
    list [near [dict get $result threshold] 1500.0 1.0] [near [dict get $result noise] 150.0 1.0]
} -result {1 1}

test scurve-2.2 {errors of the exact table match its Fisher information} -body {
    set result [fit_case scurve_exact.txt]
    list [near [dict get $result threshold_error] 0.20688 0.002] [near [dict get $result noise_error] 0.20191 0.002]
} -result {1 1}

test scurve-2.3 {a quarter of the trials doubles the errors} -body {
    set full [fit_case scurve_exact.txt]
    set quarter [fit_case scurve_exact_quarter.txt]
    list [near [expr {[dict get $quarter threshold_error] / [dict get $full threshold_error]}] 2.0 0.01] \
        [near [expr {[dict get $quarter noise_error] / [dict get $full noise_error]}] 2.0 0.01] \
        [near [dict get $quarter noise] 150.0 1.0]
} -result {1 1 1}

test scurve-2.4 {binomial draws fit within three errors of the truth} -body {
    set result [fit_case scurve_sampled.txt]
    list [near [dict get $result threshold] 1496.65 0.1] [near [dict get $result noise] 151.15 0.1] \
        [expr {abs([dict get $result threshold] - 1500) < 3 * [dict get $result threshold_error]}] \
        [expr {abs([dict get $result noise] - 150) < 3 * [dict get $result noise_error]}]
} -result {1 1 1 1}

test scurve-2.5 {overlapping ends give their known answer} -body {
    set result [fit_case scurve_overlap.txt]
    list [near [dict get $result threshold] 1500.0 1e-3] [near [dict get $result noise] 58.719 0.01]
} -result {1 1}

# Orders of the lines
test scurve-3.1 {ascending and descending lines give one answer} -body {
    set first [fit_case scurve_exact.txt]
    set second [fit_case scurve_exact_descending.txt]
    list [near [dict get $first threshold] [dict get $second threshold] 1e-6] \
        [near [dict get $first noise] [dict get $second noise] 1e-6] \
        [near [dict get $first noise_error] [dict get $second noise_error] 1e-9]
} -result {1 1 1}

test scurve-3.2 {unequal highest misses and lowest hits in both orders fit alike} -body {
    set first [fit_case scurve_overlap.txt]
    set second [fit_case scurve_overlap_reversed.txt]
    list [near [dict get $first threshold] [dict get $second threshold] 1e-6] \
        [near [dict get $first noise] [dict get $second noise] 1e-6]
} -result {1 1}

test scurve-3.3 {a separated table fails in both orders} -body {
    set messages {}
    foreach name {scurve_separated.txt scurve_separated_reversed.txt} {
        catch {fit_case $name} message
        lappend messages [string match "*not constrained*" $message]
    }
    set messages
} -result {1 1}

# Data that cannot constrain the fit
test scurve-4.1 {no hits at all} -body {
    fit_case scurve_all_zero.txt
} -returnCodes error -match glob -result {*no hits at any charge*}

test scurve-4.2 {hits in every trial} -body {
    fit_case scurve_all_full.txt
} -returnCodes error -match glob -result {*hits in every trial*}

test scurve-4.3 {no point strictly between 0 and 1} -body {
    fit_case scurve_no_between.txt
} -returnCodes error -match glob -result {*strictly between*}

test scurve-4.4 {a falling hit fraction} -body {
    fit_case scurve_falling.txt
} -returnCodes error -match glob -result {*falls as the charge rises*}

# Missing and garbled tables
test scurve-5.1 {missing file} -body {
    scurve::read [case no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test scurve-5.2 {empty table} -body {
    scurve::read [case scurve_empty.txt]
} -returnCodes error -match glob -result {*no data*}

test scurve-5.3 {non-numeric count} -body {
    scurve::read [case scurve_nonnumeric.txt]
} -returnCodes error -match glob -result {*not a whole count*}

test scurve-5.4 {non-numeric charge} -body {
    scurve::read [case scurve_nan.txt]
} -returnCodes error -match glob -result {*non-numeric charge*}

test scurve-5.5 {truncated and overlong lines} -body {
    set messages {}
    foreach name {scurve_truncated.txt scurve_extra.txt} {
        catch {scurve::read [case $name]} message
        lappend messages [string match "*fields, expected*" $message]
    }
    set messages
} -result {1 1}

test scurve-5.6 {more hits than trials} -body {
    scurve::read [case scurve_over.txt]
} -returnCodes error -match glob -result {*130 hits of 100 trials*}

test scurve-5.7 {negative charge and negative hits} -body {
    set messages {}
    foreach name {scurve_negative.txt scurve_negative_hits.txt} {
        catch {scurve::read [case $name]} message
        lappend messages [string match "*negative value*" $message]
    }
    set messages
} -result {1 1}

test scurve-5.8 {fractional count} -body {
    scurve::read [case scurve_fraction.txt]
} -returnCodes error -match glob -result {*not a whole count*}

# Command line
test scurve-6.1 {command line prints the figures} -body {
    lassign [run_scurve [case scurve_exact.txt]] code output
    set figures {}
    foreach name {threshold_e threshold_error_e noise_e noise_error_e} {
        regexp -line "^$name = (\\S+)\$" $output -> value
        lappend figures [format %.1f $value]
    }
    list $code $figures
} -result {0 {1500.0 0.2 150.0 0.2}}

test scurve-6.2 {command line fails with a message on every bad table} -body {
    set outcomes {}
    foreach name {no_such_file.txt scurve_empty.txt scurve_nonnumeric.txt scurve_nan.txt scurve_truncated.txt
                  scurve_over.txt scurve_negative.txt scurve_fraction.txt scurve_all_zero.txt scurve_all_full.txt
                  scurve_no_between.txt scurve_separated.txt scurve_falling.txt} {
        lassign [run_scurve [case $name]] code output stderr
        lappend outcomes [expr {$code == 1 && [string match "scurve: *" $stderr] && $output eq ""}]
    }
    set outcomes
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test scurve-6.3 {command line fails without its argument} -body {
    lindex [run_scurve] 0
} -result 1

cleanupTests
