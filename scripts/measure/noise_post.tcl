#!/usr/bin/env tclsh
# ENC estimate from the noise bench's spectra and signals

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] enc.tcl]

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
set celsius [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : 27.0}]
set kt [expr {1.380649e-23 * ($celsius + 273.15)}]

# Sampled capacitances: each preamp input node carries CAC, a Cth and its parasitics, and each
# latch input its Caz. Both sides of each pair are sampled, so the difference carries 2 kT/C.
set input_farads 55e-15
set caz_farads 46e-15

# Read one line of three signals per electron
proc signals {path} {
    if {![file exists $path]} {
        error "noise: no such file: $path"
    }
    set handle [open $path r]
    set fields [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $fields] != 3} {
        error "noise: expected three numbers in $path, got '$fields'"
    }
    foreach field $fields {
        if {![string is double -strict $field] || $field <= 0} {
            error "noise: the signal per electron must be a positive number, got '$field' in $path"
        }
    }
    return $fields
}

# Estimate one range
proc range_enc {folder range kt input_farads caz_farads} {
    lassign [signals [file join $folder noise_signal_$range]] csa_per_e input_per_e latch_per_e
    set spectrum_e [::enc::integrate [file join $folder noise_latch_$range] $latch_per_e]
    set stored_e [::enc::integrate [file join $folder noise_csa_$range] $csa_per_e]
    set input_ktc_e [expr {sqrt(2.0 * $kt / $input_farads) / $input_per_e}]
    set caz_ktc_e [expr {sqrt(2.0 * $kt / $caz_farads) / $latch_per_e}]
    set total_e [::enc::quadrature $spectrum_e $stored_e $input_ktc_e $caz_ktc_e]
    puts [format "range %d: .noise %.1f e-, CSA noise stored on CAC %.1f e-, input kT/C %.1f e-, Caz kT/C %.1f e-, total %.1f e-" \
        $range $spectrum_e $stored_e $input_ktc_e $caz_ktc_e $total_e]
    puts [format "range %d: signal per electron at the strobe %.4g uV at the CSA output, %.4g uV at the preamp input, %.4g uV at the latch input" \
        $range [expr {$csa_per_e * 1e6}] [expr {$input_per_e * 1e6}] [expr {$latch_per_e * 1e6}]]
    return [list $spectrum_e $total_e]
}

if {[catch {
    lassign [range_enc $folder 0 $kt $input_farads $caz_farads] slow_raw slow_total
    lassign [range_enc $folder 1 $kt $input_farads $caz_farads] fast_raw fast_total
} message]} {
    puts stderr $message
    exit 1
}
puts "noise: estimate from .noise plus the sampled terms, not a periodic noise analysis"
puts [format "enc_e = %.4g" $slow_total]
puts [format "enc_raw_e = %.4g" $slow_raw]
puts [format "enc_fast_e = %.4g" $fast_total]
