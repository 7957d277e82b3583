#!/usr/bin/env tclsh
# ENC estimate from the noise bench's spectra and signals

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] enc.tcl]

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
set celsius [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : 27.0}]
set kt [expr {1.380649e-23 * ($celsius + 273.15)}]

# Read one line of positive numbers, as many as expected, each inside its bounds
proc numbers {path count what low high} {
    if {![file exists $path]} {
        error "noise: no such file: $path"
    }
    set handle [open $path r]
    set fields [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $fields] != $count} {
        error "noise: expected $count numbers in $path, got '$fields'"
    }
    foreach field $fields {
        if {![string is double -strict $field] || $field <= $low || $field >= $high} {
            error "noise: $what must lie between $low and $high, got '$field' in $path"
        }
    }
    return $fields
}

# Estimate one range
# The sampled capacitances are those the deck measured at this corner: both preamp inputs, then
# both latch inputs, so each differential pair carries kT/C of each side.
proc range_enc {folder range kt} {
    lassign [numbers [file join $folder noise_signal_$range] 3 "the signal per electron" 0 1] \
        csa_per_e input_per_e latch_per_e
    lassign [numbers [file join $folder noise_caps_$range] 4 "a sampled capacitance" 1e-15 1e-12] \
        input_a input_b latch_p latch_n
    set spectrum_e [::enc::integrate [file join $folder noise_latch_$range] $latch_per_e]
    set stored_e [::enc::integrate [file join $folder noise_csa_$range] $csa_per_e]
    set input_ktc_e [expr {sqrt($kt / $input_a + $kt / $input_b) / $input_per_e}]
    set caz_ktc_e [expr {sqrt($kt / $latch_p + $kt / $latch_n) / $latch_per_e}]
    set total_e [::enc::quadrature $spectrum_e $stored_e $input_ktc_e $caz_ktc_e]
    puts [format "range %d: sampled capacitances %.1f and %.1f fF at the preamp inputs, %.1f and %.1f fF at the latch inputs" \
        $range [expr {$input_a * 1e15}] [expr {$input_b * 1e15}] [expr {$latch_p * 1e15}] [expr {$latch_n * 1e15}]]
    puts [format "range %d: .noise %.1f e-, CSA noise stored on CAC %.1f e-, input kT/C %.1f e-, Caz kT/C %.1f e-, total %.1f e-" \
        $range $spectrum_e $stored_e $input_ktc_e $caz_ktc_e $total_e]
    puts [format "range %d: signal per electron at the strobe %.4g uV at the CSA output, %.4g uV at the preamp input, %.4g uV at the latch input" \
        $range [expr {$csa_per_e * 1e6}] [expr {$input_per_e * 1e6}] [expr {$latch_per_e * 1e6}]]
    return [list $spectrum_e $total_e]
}

puts "noise: corner $corner, $celsius C"
if {[catch {
    lassign [range_enc $folder 0 $kt] slow_raw slow_total
    lassign [range_enc $folder 1 $kt] fast_raw fast_total
} message]} {
    puts stderr $message
    exit 1
}
puts "noise: estimate from .noise plus the sampled terms, not a periodic noise analysis"
puts [format "enc_e = %.4g" $slow_total]
puts [format "enc_raw_e = %.4g" $slow_raw]
puts [format "enc_fast_e = %.4g" $fast_total]
