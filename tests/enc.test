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

# Noise bench post: signals, spectra, capacitances and the residue step in one folder
set post [file join $root scripts measure noise_post.tcl]

# Fill a folder from case files, then apply changes given as range, kind and file
# An empty file name leaves that file out.
proc post_folder {{changes {}}} {
    set folder [makeDirectory noise_post_run]
    set names [dict create]
    foreach range {0 1} signal {enc_signal.txt enc_signal_fast.txt} {
        dict set names $range [dict create signal $signal caps enc_caps.txt latch enc_white.txt \
                                   stored enc_stored.txt csa enc_ramp.txt residue enc_residue.txt]
    }
    foreach {range kind name} $changes {
        dict set names $range $kind $name
    }
    dict for {range kinds} $names {
        dict for {kind name} $kinds {
            set target [file join $folder noise_${kind}_$range]
            file delete $target
            if {$name ne ""} {
                file copy [case $name] $target
            }
        }
    }
    return $folder
}

# Run the post in a folder and return its exit code, its figures and its output
proc run_post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set code [catch {exec [info nameofexecutable] $::post 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP)
    set figures [dict create]
    foreach name {enc_e enc_raw_e enc_fast_e residue_fraction} {
        if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc figure {changes name} {
    return [dict get [lindex [run_post [post_folder $changes]] 1] $name]
}

proc exit_codes {range kind names} {
    set codes {}
    foreach name $names {
        lappend codes [lindex [run_post [post_folder [list $range $kind $name]]] 0]
    }
    return $codes
}

# Known answers at 27 C, slow range: .noise 100 e- counted twice, Caz kT/C 40.71 e- from 50 fF,
# stored CSA noise 70.71 e-, input kT/C 81.43 e-, r 0.25, so a residue of 26.96 e-
test enc-4.1 {post adds the spectrum twice, the Caz kT/C and the residue} -match near -body {
    figure {} enc_e
} -result 149.615

test enc-4.2 {post keeps the raw figure to .noise alone} -match near -body {
    figure {} enc_raw_e
} -result 100.0

test enc-4.3 {post estimates the fast range from its own files} -match near -body {
    figure {} enc_fast_e
} -result 74.8073

test enc-4.3a {post prints the slow range's r for the S-curve} -match near -body {
    figure {} residue_fraction
} -result 0.25

test enc-4.3b {post prints r twice as large when the step leaves twice as much} -match near -body {
    figure {0 residue enc_residue_double.txt} residue_fraction
} -result 0.5

test enc-4.4 {post catches a Caz capacitance off by a factor of 2} -match near -body {
    figure {0 caps enc_caps_half.txt} enc_e
} -result 155.055

test enc-4.5 {unequal capacitances give one answer in both orders} -body {
    set first [figure {0 caps enc_caps_unequal.txt} enc_e]
    set second [figure {0 caps enc_caps_unequal_swapped.txt} enc_e]
    list [expr {abs($first - 149.268) < 0.1}] [expr {abs($first - $second) < 1e-3}]
} -result {1 1}

test enc-4.6 {post catches r off by a factor of 2} -match near -body {
    figure {0 residue enc_residue_double.txt} enc_e
} -result 156.733

test enc-4.7 {post catches stored CSA noise off by a factor of 2} -match near -body {
    figure {0 stored enc_stored_csa_half.txt} enc_e
} -result 152.715

test enc-4.8 {post catches input kT/C off by a factor of 2} -match near -body {
    figure {0 stored enc_stored_inputs_quarter.txt} enc_e
} -result 153.713

test enc-4.9 {post reads the CSA spectrum for the stored term} -match near -body {
    figure {0 csa enc_white.txt} enc_e
} -result 150.655

test enc-4.10 {post names the strobe, the terms, r and the estimate} -body {
    set output [lindex [run_post [post_folder]] 2]
    list [string match "*at the strobe of 625.7 ns*" $output] \
        [string match "*CSA noise stored on CAC 70.7 e-, input kT/C 81.4 e-, r 0.2500 *residue 27.0 e-*" $output] \
        [string match "*not a periodic noise analysis*" $output]
} -result {1 1 1}

# Missing and garbled inputs
test enc-5.1 {post fails on a missing file of either range} -body {
    set codes {}
    foreach {range kind} {0 signal 0 caps 0 latch 0 stored 0 csa 0 residue 1 caps 1 stored 1 csa 1 residue} {
        lappend codes [lindex [run_post [post_folder [list $range $kind ""]]] 0]
    }
    set codes
} -result {1 1 1 1 1 1 1 1 1 1}

test enc-5.2 {post fails on a garbled or outdated signal} -body {
    exit_codes 0 signal {enc_signal_old.txt enc_signal_zero.txt enc_signal_no_strobe.txt enc_empty.txt}
} -result {1 1 1 1}

test enc-5.3 {post fails on garbled or outdated capacitances} -body {
    exit_codes 0 caps {enc_caps_short.txt enc_caps_old.txt enc_caps_nonnumeric.txt enc_caps_negative.txt}
} -result {1 1 1 1}

test enc-5.4 {post fails on a garbled spectrum} -body {
    exit_codes 0 latch {enc_truncated.txt enc_nonnumeric.txt enc_negative.txt}
} -result {1 1 1}

test enc-5.5 {post fails on a garbled CSA spectrum} -body {
    exit_codes 1 csa {enc_truncated.txt enc_nonnumeric.txt enc_negative.txt enc_empty.txt}
} -result {1 1 1 1}

test enc-5.6 {post fails on garbled stored-term inputs} -body {
    exit_codes 0 stored {enc_stored_short.txt enc_stored_nonnumeric.txt enc_stored_zero.txt enc_stored_swapped.txt}
} -result {1 1 1 1}

test enc-5.7 {post fails on a garbled or implausible residue step} -body {
    exit_codes 1 residue {enc_residue_short.txt enc_residue_nonnumeric.txt enc_residue_zero.txt \
                              enc_residue_opposite.txt enc_residue_whole.txt enc_empty.txt}
} -result {1 1 1 1 1 1}

test enc-5.8 {post prints no figure when it fails} -body {
    set sizes {}
    foreach changes {{0 signal enc_signal_old.txt} {1 residue enc_residue_opposite.txt}} {
        lappend sizes [dict size [lindex [run_post [post_folder $changes]] 1]]
    }
    set sizes
} -result {0 0}

cleanupTests
