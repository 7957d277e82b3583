# ENC integration tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts measure enc.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

# Run the command-line form and return {exit_code output}
proc run_enc {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    return [list $code $output]
}

customMatch near {apply {{expected actual} {
    expr {abs($actual - $expected) <= 1e-3 * abs($expected)}
}}}

# Known answers
test enc-1.1 {white noise over a known band} -match near -body {
    enc::integrate [case enc_white.txt] 1e-5
} -result 100.0

test enc-1.2 {power is integrated, not amplitude} -match near -body {
    enc::integrate [case enc_ramp.txt] 1e-5
} -result 70.7107

test enc-1.3 {divides by the signal at the strobe} -match near -body {
    enc::integrate [case enc_white.txt] [expr {0.7 * 35e-6}]
} -result [expr {1e-3 / (0.7 * 35e-6)}]

test enc-1.4 {extra term added in quadrature} -match near -body {
    enc::integrate [case enc_white.txt] 1e-5 1 75.0
} -result 125.0

test enc-1.5 {vector chosen by header name} -match near -body {
    enc::integrate [case enc_two_vectors.txt] 1e-5 onoise_total
} -result 200.0

test enc-1.6 {vector chosen by position} -match near -body {
    enc::integrate [case enc_two_vectors.txt] 1e-5 1
} -result 100.0

test enc-1.7 {command line prints the figure} -body {
    run_enc [case enc_white.txt] 1e-5 75
} -result {0 {enc_e = 125}}

# Swapped columns and signs
test enc-2.1 {swapped columns are an error} -body {
    enc::integrate [case enc_swapped.txt] 1e-5
} -returnCodes error -match glob -result {*frequency not increasing*}

test enc-2.2 {negative density is an error} -body {
    enc::integrate [case enc_negative.txt] 1e-5
} -returnCodes error -match glob -result {*negative noise density*}

test enc-2.3 {negative signal per electron is an error} -body {
    enc::integrate [case enc_white.txt] -1e-5
} -returnCodes error -match glob -result {*must be positive*}

test enc-2.4 {negative extra term is an error} -body {
    enc::integrate [case enc_white.txt] 1e-5 1 -75
} -returnCodes error -match glob -result {*non-negative*}

# Missing and garbled files
test enc-3.1 {missing file} -body {
    enc::integrate [case no_such_file.txt] 1e-5
} -returnCodes error -match glob -result {*no such file*}

test enc-3.2 {truncated line} -body {
    enc::integrate [case enc_truncated.txt] 1e-5
} -returnCodes error -match glob -result {*fields, expected 2*}

test enc-3.3 {non-numeric field} -body {
    enc::integrate [case enc_nonnumeric.txt] 1e-5
} -returnCodes error -match glob -result {*non-numeric field*}

test enc-3.4 {empty file} -body {
    enc::integrate [case enc_empty.txt] 1e-5
} -returnCodes error -match glob -result {*no data*}

test enc-3.5 {command line fails on a missing file} -body {
    lindex [run_enc [case no_such_file.txt] 1e-5] 0
} -result 1

test enc-3.6 {command line fails on a garbled file} -body {
    set codes {}
    foreach name {enc_truncated.txt enc_nonnumeric.txt enc_empty.txt} {
        lappend codes [lindex [run_enc [case $name] 1e-5] 0]
    }
    set codes
} -result {1 1 1}

test enc-3.7 {command line fails without its arguments} -body {
    lindex [run_enc [case enc_white.txt]] 0
} -result 1

cleanupTests
