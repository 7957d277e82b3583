#!/usr/bin/env tclsh
# Worst fast-range ToT, loop frequency and count over the arrival sweep

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] edges.tcl]

# Find the runs the deck wrote
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
set level [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) / 2.0 : 0.9}]
set runs [lsort -dictionary [glob -nocomplain -directory $folder fast_run_*]]
if {[llength $runs] != 8} {
    puts stderr "fast: expected 8 runs in $folder, found [llength $runs]"
    exit 1
}

# Start where STROBE_EN rises; the latch holds its power-up state before that
proc strobing_start {run} {
    set data [::wrdata::read $run]
    lassign [::wrdata::vector $data 4] times values
    set rises [::edges::times_of [::edges::crossings $times $values $::level] rise]
    if {[llength $rises] == 0} {
        error "STROBE_EN never rises in $run"
    }
    return [lindex $rises 0]
}

# Measure each run: ToT while DISC is high, frequency and count from STROBE
set tots {}
set frequencies {}
set counts {}
foreach run $runs {
    if {[catch {
        set strobing [strobing_start $run]
        set disc_only [::edges::measure $run $level 2 "" $strobing]
        set with_strobe [::edges::measure $run $level 2 1 $strobing]
    } message]} {
        puts stderr "fast: $message"
        exit 1
    }
    set tot [dict get $disc_only tot]
    set frequency [dict get $with_strobe frequency]
    set count [dict get $with_strobe count]
    puts [format "%s: tot %.2f ns, loop %.1f MHz, count %d" [file tail $run] [expr {$tot * 1e9}] [expr {$frequency * 1e-6}] $count]
    lappend tots $tot
    lappend frequencies $frequency
    lappend counts $count
}

# Report the worst run
puts [format "tot_ns = %.4g" [expr {[::edges::worst_tot $tots] * 1e9}]]
puts [format "osc_mhz = %.4g" [expr {[::edges::worst_frequency $frequencies 160e6 320e6] * 1e-6}]]
puts [format "count = %d" [tcl::mathfunc::max {*}$counts]]
puts [format "count_min = %d" [tcl::mathfunc::min {*}$counts]]
