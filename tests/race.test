# Race bench law and edge tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure race_law.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Points where a waveform moves
test race-1.1 {a flat waveform keeps its ends} -body {
    race::moves {0 1 2 3} {1.8 1.8 1.8 1.8} 0.005
} -result {0 1.8 3 1.8}

test race-1.2 {an edge keeps the point before it and after it} -body {
    race::moves {0 1 2 3 4 5} {1.8 1.8 1.8 0 0 0} 0.005
} -result {0 1.8 2 1.8 3 0 5 0}

test race-1.3 {a ripple under the step is dropped} -body {
    race::moves {0 1 2 3} {0 0.002 -0.003 0} 0.005
} -result {0 0 3 0}

test race-1.4 {unequal times and values fail} -body {
    race::moves {0 1 2} {0 1} 0.005
} -returnCodes error -match glob -result {*as many values as times*}

test race-1.5 {an empty waveform fails} -body {
    race::moves {} {} 0.005
} -returnCodes error -match glob -result {*at least one*}

# The chain's law
# Runs are {arrival edge after_reference_fall}, in seconds, reference pulse at 600 ns
set runs {
    {586.5e-9 600e-9 -4.0e-9}
    {597.25e-9 625e-9 20.7e-9}
    {591.875e-9 600e-9 -3.0e-9}
    {594.5625e-9 600e-9 -2.0e-9}
    {595.90625e-9 600e-9 0.2e-9}
    {595.234375e-9 600e-9 -1.6e-9}
}

test race-2.1 {the boundary is the earliest late arrival} -body {
    format %.5f [expr {[lindex [race::chain_law $runs 600e-9] 0] * 1e9}]
} -result 595.90625

test race-2.2 {the law holds the early runs of the reference pulse, nearest first} -body {
    set points [lindex [race::chain_law $runs 600e-9] 1]
    set distances {}
    foreach point $points {
        lappend distances [format %.3f [expr {exp([lindex $point 0]) * 1e9}]]
    }
    set distances
} -result {0.672 1.344 4.031 9.406}

test race-2.3 {early runs of an earlier pulse are left out} -body {
    set other [linsert $runs end {580e-9 575e-9 -5e-9}]
    llength [lindex [race::chain_law $other 600e-9] 1]
} -result 4

test race-2.4 {no late run fails} -body {
    race::chain_law [lrange $runs 0 0] 600e-9
} -returnCodes error -match glob -result {*after the reference pulse's fall*}

test race-2.5 {fewer than two early runs fail} -body {
    race::chain_law [lrange $runs 0 1] 600e-9
} -returnCodes error -match glob -result {*fewer than two*}

# Reading the law
set points [list [list [expr {log(0.1e-9)}] -1e-9] [list [expr {log(1e-9)}] -2e-9]]

test race-3.1 {a known answer halfway on the log scale} -body {
    near [race::law_distance $points -1.5e-9] [expr {sqrt(0.1) * 1e-9}] 1e-15
} -result 1

test race-3.2 {the law's own points come back} -body {
    list [near [race::law_distance $points -1e-9] 0.1e-9 1e-16] [near [race::law_distance $points -2e-9] 1e-9 1e-15]
} -result {1 1}

test race-3.3 {nearer the fall than every point, the nearest pair is extended} -body {
    near [race::law_distance $points -0.5e-9] [expr {pow(0.1, 1.5) * 1e-9}] 1e-16
} -result 1

test race-3.4 {farther than every point, the farthest pair is extended} -body {
    near [race::law_distance $points -3e-9] 10e-9 1e-14
} -result 1

test race-3.5 {a factor of two in distance is caught} -body {
    near [race::law_distance $points -1.5e-9] [expr {2 * sqrt(0.1) * 1e-9}] 1e-12
} -result 0

test race-3.6 {the points may come in either order of decision time} -body {
    set reversed [list [lindex $points 0] [list [expr {log(3e-9)}] -2.5e-9] [list [expr {log(1e-9)}] -2e-9]]
    set sorted [lsort -real -index 0 $reversed]
    near [race::law_distance $sorted -2.25e-9] [expr {sqrt(3) * 1e-9}] 1e-14
} -result 1

# Edges of a channel run
# STROBE pulses 1.7 to 9.5 ns after the edges at 575 and 600 ns, DISC rising as given
proc waves {disc_rise} {
    set strobe_times {570e-9 576.7e-9 576.8e-9 584.5e-9 584.6e-9 601.7e-9 601.8e-9 609.5e-9 609.6e-9 620e-9}
    set strobe_values {0 0 1.8 1.8 0 0 1.8 1.8 0 0}
    set disc_times [list 570e-9 [expr {$disc_rise - 0.05e-9}] [expr {$disc_rise + 0.05e-9}] 620e-9]
    set disc_values {0 0 1.8 1.8}
    return [dict create strobe [list $strobe_times $strobe_values] disc [list $disc_times $disc_values]]
}

test race-4.1 {a decision before the fall of the reference pulse} -body {
    lmap value [race::after_fall [waves 607e-9] 0.9 590e-9 600e-9] {format %.3f [expr {$value * 1e9}]}
} -result {-2.550 -2.550}

test race-4.2 {a decision after the fall of its own pulse} -body {
    lmap value [race::after_fall [waves 609.9e-9] 0.9 590e-9 600e-9] {format %.3f [expr {$value * 1e9}]}
} -result {0.350 0.350}

test race-4.3 {a decision in the pulse before the reference} -body {
    lmap value [race::after_fall [waves 580e-9] 0.9 575e-9 600e-9] {format %.3f [expr {$value * 1e9}]}
} -result {-4.550 -29.550}

test race-4.4 {no decision fails} -body {
    race::after_fall [dict create strobe [lindex [dict get [waves 607e-9] strobe]] disc {{570e-9 620e-9} {0 0}}] 0.9 590e-9 600e-9
} -returnCodes error -match glob -result {*does not rise*}

cleanupTests
