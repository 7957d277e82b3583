# Tests of the STROBE-to-DISC delay measurement

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow strobe_delays.tcl]

# Write a wrdata file of strobe, disc, busy and strobe_en at 1.8 V. Each
# waveform is a list of {time_ns level} steps, drawn as 0.1 ns ramps centred
# on the given times, so that the crossings are exact.
proc write_case {path waves} {
    set handle [open $path w]
    for {set step 0} {$step <= 800} {incr step} {
        set time [expr {$step * 0.05}]
        set row {}
        foreach wave $waves {
            set value 0.0
            foreach edge $wave {
                lassign $edge at level
                if {$time >= $at + 0.05} {
                    set value $level
                } elseif {$time > $at - 0.05} {
                    set value [expr {$value + ($level - $value) * ($time - $at + 0.05) / 0.1}]
                }
            }
            lappend row [format %.6e [expr {$time * 1e-9}]] [format %.6e [expr {$value * 1.8}]]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

set enable {{2.0 1}}

# Strobes 10-12 and 20-25 ns; DISC rises 1 ns after the first fall and falls
# 3 ns before the second; BUSY rises 0.5 ns after the first rise
set first [makeDirectory first]
write_case [file join $first fast_run_0] [list \
    {{10.0 1} {12.0 0} {20.0 1} {25.0 0}} {{13.0 1} {22.0 0}} {{10.5 1} {26.0 0}} $enable]

# Second run: a later change after the fall, a shorter STROBE-to-BUSY delay
write_case [file join $first fast_run_1] [list \
    {{10.0 1} {12.0 0} {20.0 1} {25.0 0}} {{14.5 1} {21.5 0}} {{10.2 1} {26.0 0}} $enable]

test strobe-delays-1.1 {each DISC change counts from its strobe's rise and fall} -body {
    set figures [::strobe_delays::measure [file join $first fast_run_0] 1.8]
    lmap pair [dict get $figures disc] {lmap value $pair {format %.3f [expr {$value * 1e9}]}}
} -result {{3.000 1.000} {2.000 -3.000}}

test strobe-delays-1.2 {BUSY counts from the last rise} -body {
    set figures [::strobe_delays::measure [file join $first fast_run_0] 1.8]
    lmap value [dict get $figures busy] {format %.3f [expr {$value * 1e9}]}
} -result {0.500 6.000}

test strobe-delays-2.1 {the worst of each figure comes from either run} -body {
    set result [::strobe_delays::worst $first 1.8]
    lmap key {disc_after_fall_max disc_rise_min busy_rise_min} {
        lassign [dict get $result $key] value run
        list [format %.3f [expr {$value * 1e9}]] $run
    }
} -output * -match glob -result {{2.500 fast_run_1} {1.500 fast_run_1} {0.200 fast_run_1}}

# The same runs in the other order, so that a pick of the first or last fails
set second [makeDirectory second]
file copy [file join $first fast_run_1] [file join $second fast_run_0]
file copy [file join $first fast_run_0] [file join $second fast_run_1]

test strobe-delays-2.2 {the worst is kept whatever the order of the runs} -body {
    set result [::strobe_delays::worst $second 1.8]
    lmap key {disc_after_fall_max disc_rise_max busy_rise_max} {
        lassign [dict get $result $key] value run
        list [format %.3f [expr {$value * 1e9}]] $run
    }
} -output * -match glob -result {{2.500 fast_run_0} {4.500 fast_run_0} {6.000 fast_run_0}}

test strobe-delays-3.1 {a folder without runs fails} -body {
    ::strobe_delays::worst [makeDirectory empty] 1.8
} -returnCodes error -match glob -result {*no fast_run_* files*}

test strobe-delays-3.2 {a garbled run fails} -body {
    set garbled [makeDirectory garbled]
    set handle [open [file join $garbled fast_run_0] w]
    puts $handle "0 0 0 0 0 0 0 0\n1e-9 0.9 1e-9 nan 1e-9 0 1e-9 0"
    close $handle
    ::strobe_delays::worst $garbled 1.8
} -returnCodes error -match glob -result {*non-numeric*}

test strobe-delays-3.3 {a run in which DISC never moves fails} -body {
    set quiet [makeDirectory quiet]
    write_case [file join $quiet fast_run_0] [list {{10.0 1} {12.0 0}} {} {{10.5 1}} $enable]
    ::strobe_delays::worst $quiet 1.8
} -returnCodes error -match glob -result {*no DISC change*}

cleanupTests
