#!/usr/bin/env tclsh
# ENC from an output noise spectrum
# Usage: tclsh scripts/measure/enc.tcl FILE VOLTS_PER_ELECTRON ?EXTRA_E?

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::enc {
    namespace export rms integrate quadrature
}

# Integrate the noise power of a density in V/sqrt(Hz) over the file's band
proc ::enc::rms {frequencies densities} {
    if {[llength $frequencies] < 2} {
        error "enc: at least two frequency points are needed"
    }
    set power 0.0
    set previous_f [lindex $frequencies 0]
    set previous_v [lindex $densities 0]
    if {$previous_v < 0} {
        error "enc: negative noise density $previous_v at $previous_f Hz"
    }
    foreach f [lrange $frequencies 1 end] v [lrange $densities 1 end] {
        if {$f <= $previous_f} {
            error "enc: frequency not increasing at $f Hz"
        }
        if {$v < 0} {
            error "enc: negative noise density $v at $f Hz"
        }
        set power [expr {$power + 0.5 * ($previous_v ** 2 + $v ** 2) * ($f - $previous_f)}]
        set previous_f $f
        set previous_v $v
    }
    return [expr {sqrt($power)}]
}

# Add terms in electrons in quadrature
proc ::enc::quadrature {args} {
    set sum 0.0
    foreach term $args {
        if {![string is double -strict $term] || $term < 0} {
            error "enc: a noise term must be a non-negative number, got $term"
        }
        set sum [expr {$sum + $term ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# ENC in electrons rms. The divisor is the signal per electron at the
# strobe, not Q/Cf, so the shaping at the strobe is included.
proc ::enc::integrate {path volts_per_electron {vector 1} {extra_e 0.0}} {
    if {![string is double -strict $volts_per_electron] || $volts_per_electron <= 0} {
        error "enc: the signal per electron must be positive, got $volts_per_electron"
    }
    lassign [::wrdata::vector [::wrdata::read $path] $vector] frequencies densities
    set enc_e [expr {[rms $frequencies $densities] / $volts_per_electron}]
    return [quadrature $enc_e $extra_e]
}

# Command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2 || [llength $::argv] > 3} {
        puts stderr "usage: tclsh enc.tcl FILE VOLTS_PER_ELECTRON ?EXTRA_E?"
        exit 2
    }
    lassign $::argv path volts_per_electron extra_e
    if {$extra_e eq ""} {
        set extra_e 0.0
    }
    if {[catch {::enc::integrate $path $volts_per_electron 1 $extra_e} enc_e]} {
        puts stderr $enc_e
        exit 1
    }
    puts [format "enc_e = %.6g" $enc_e]
}
