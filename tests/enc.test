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

# Noise bench post: signals, spectra and sampled capacitances in one folder
set post [file join $root scripts measure noise_post.tcl]

proc post_folder {caps} {
    set folder [makeDirectory noise_post_run]
    foreach range {0 1} {
        file copy -force [case enc_white.txt] [file join $folder noise_latch_$range]
        file copy -force [case enc_white.txt] [file join $folder noise_csa_$range]
        set handle [open [file join $folder noise_signal_$range] w]
        puts $handle "1e-05 1e-05 1e-05"
        close $handle
        if {$caps ne ""} {
            set handle [open [file join $folder noise_caps_$range] w]
            puts $handle $caps
            close $handle
        } else {
            file delete [file join $folder noise_caps_$range]
        }
    }
    return $folder
}

# Run the post in a folder and return {exit_code enc_e}
proc run_post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set code [catch {exec [info nameofexecutable] $::post 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP)
    set enc ""
    regexp {enc_e = (\S+)} $output -> enc
    return [list $code $enc]
}

test enc-4.1 {post adds kT/C of the measured capacitances} -body {
    lassign [run_post [post_folder "50e-15 50e-15 50e-15 50e-15"]] code enc
    list $code [expr {abs($enc - 152.69) < 0.1}]
} -result {0 1}

test enc-4.2 {post catches a capacitance off by a factor of 2} -body {
    lassign [run_post [post_folder "25e-15 25e-15 25e-15 25e-15"]] code enc
    list $code [expr {abs($enc - 163.19) < 0.1}]
} -result {0 1}

test enc-4.3 {unequal capacitances give one answer in both orders} -body {
    lassign [run_post [post_folder "40e-15 80e-15 60e-15 30e-15"]] code_first first
    lassign [run_post [post_folder "80e-15 40e-15 30e-15 60e-15"]] code_second second
    list $code_first $code_second [expr {abs($first - $second) < 1e-3}]
} -result {0 0 1}

test enc-4.4 {post fails without the capacitances} -body {
    lindex [run_post [post_folder ""]] 0
} -result 1

test enc-4.5 {post fails on garbled capacitances} -body {
    set codes {}
    foreach caps {"50e-15 50e-15 50e-15" "50e-15 x 50e-15 50e-15" "50e-15 -50e-15 50e-15 50e-15"} {
        lappend codes [lindex [run_post [post_folder $caps]] 0]
    }
    set codes
} -result {1 1 1}

cleanupTests
