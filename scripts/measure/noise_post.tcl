#!/usr/bin/env tclsh
# ENC estimate from the noise bench's spectra and signals

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] enc.tcl]

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
set celsius [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : 27.0}]
set kt [expr {1.380649e-23 * ($celsius + 273.15)}]

# Read one line of numbers, each inside the bounds given for it
proc numbers {path bounds} {
    if {![file exists $path]} {
        error "noise: no such file: $path"
    }
    set handle [open $path r]
    set fields [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $fields] != [llength $bounds]} {
        error "noise: expected [llength $bounds] numbers in $path, got '$fields'"
    }
    foreach field $fields bound $bounds {
        lassign $bound what low high
        if {![string is double -strict $field] || $field <= $low || $field >= $high} {
            error "noise: $what must lie between $low and $high, got '$field' in $path"
        }
    }
    return $fields
}

# Estimate one range
# The latch input holds the noise at the decision less the sample that Caz froze when AZ_LAT
# opened, so the spectrum counts twice. The two are uncorrelated because AZ_LAT opens at least
# 1.9 us before any hit and most of the power lies between 1 and 10 MHz.
proc range_enc {folder range kt} {
    lassign [numbers [file join $folder noise_signal_$range] \
                 {{"the signal per electron" 0 1} {"the strobe time" 0 1}}] latch_per_e strobe
    lassign [numbers [file join $folder noise_caps_$range] \
                 {{"a Caz capacitance" 1e-15 1e-12} {"a Caz capacitance" 1e-15 1e-12}}] latch_p latch_n
    lassign [numbers [file join $folder noise_stored_$range] \
                 {{"the signal per electron" 0 1} {"the signal per electron" 0 1}
                  {"a preamp input capacitance" 1e-15 1e-12} {"a preamp input capacitance" 1e-15 1e-12}}] \
        csa_per_e input_per_e input_a input_b
    lassign [numbers [file join $folder noise_residue_$range] \
                 {{"the step on input A" -0.1 0.1} {"the step at the latch input" -1 1}}] input_step latch_step
    set spectrum_e [::enc::integrate [file join $folder noise_latch_$range] $latch_per_e]
    set caz_ktc_e [expr {sqrt($kt / $latch_p + $kt / $latch_n) / $latch_per_e}]

    # Refer the terms stored when AZ_IN opens to the decision
    # Both are in input electrons by the signal where they are stored, and r compares a step on
    # input A with a signal of the same size there, as the latch sees each at the strobe, so r
    # times a stored term is its share of the decision. A step after AZ_LAT opens is no reference,
    # because the signal reaches its strobe before the preamplifier settles.
    set stored_csa_e [::enc::integrate [file join $folder noise_csa_$range] $csa_per_e]
    set input_ktc_e [expr {sqrt($kt / $input_a + $kt / $input_b) / $input_per_e}]
    if {$input_step == 0} {
        error "noise: the step on input A is zero in [file join $folder noise_residue_$range]"
    }
    set fraction [expr {$latch_step / $input_step * $input_per_e / $latch_per_e}]
    if {$fraction <= 0 || $fraction >= 1} {
        error "noise: the residue fraction r must lie between 0 and 1, got $fraction in range $range"
    }
    set residue_e [expr {$fraction * [::enc::quadrature $stored_csa_e $input_ktc_e]}]
    set total_e [::enc::quadrature $spectrum_e $spectrum_e $caz_ktc_e $residue_e]

    puts [format "range %d: signal %.4g uV/e- at the latch input, at the strobe of %.1f ns" \
        $range [expr {$latch_per_e * 1e6}] [expr {$strobe * 1e9}]]
    puts [format "range %d: signal peak %.4g uV/e- at the CSA output, %.4g uV/e- on preamp input A" \
        $range [expr {$csa_per_e * 1e6}] [expr {$input_per_e * 1e6}]]
    puts [format "range %d: sampled capacitances %.1f and %.1f fF at the preamp inputs, %.1f and %.1f fF at the latch inputs" \
        $range [expr {$input_a * 1e15}] [expr {$input_b * 1e15}] [expr {$latch_p * 1e15}] [expr {$latch_n * 1e15}]]
    puts [format "range %d: a step of %.3f mV on input A as AZ_IN opens leaves %.3f mV at the latch input" \
        $range [expr {$input_step * 1e3}] [expr {$latch_step * 1e3}]]
    puts [format "range %d: CSA noise stored on CAC %.1f e-, input kT/C %.1f e-, r %.4f of them left at the decision, residue %.1f e-" \
        $range $stored_csa_e $input_ktc_e $fraction $residue_e]
    puts [format "range %d: .noise %.1f e- at the decision, %.1f e- frozen on Caz, Caz kT/C %.1f e-, residue %.1f e-, total %.1f e-" \
        $range $spectrum_e $spectrum_e $caz_ktc_e $residue_e $total_e]
    return [list $spectrum_e $total_e $fraction]
}

puts "noise: corner $corner, $celsius C"
if {[catch {
    lassign [range_enc $folder 0 $kt] slow_raw slow_total slow_fraction
    lassign [range_enc $folder 1 $kt] fast_raw fast_total
} message]} {
    puts stderr $message
    exit 1
}
puts "noise: estimate from .noise plus the sampled terms, not a periodic noise analysis"
puts [format "enc_e = %.4g" $slow_total]
puts [format "enc_raw_e = %.4g" $slow_raw]
puts [format "residue_fraction = %.6g" $slow_fraction]
puts [format "enc_fast_e = %.4g" $fast_total]
