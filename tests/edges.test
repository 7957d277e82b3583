# ToT edge extraction tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts measure edges.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

# Run the command-line form and return {exit_code output}
proc run_edges {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    return [list $code $output]
}

# Round a measured dict to ns, MHz and counts
proc summary {result} {
    set text [format "tot %.3f" [expr {[dict get $result tot] * 1e9}]]
    if {[dict exists $result frequency]} {
        append text [format " mhz %.2f count %d" \
            [expr {[dict get $result frequency] / 1e6}] [dict get $result count]]
    }
    return $text
}

# Crossings
test edges-1.1 {crossing interpolated between samples} -body {
    edges::crossings {0 1 2 3} {0 0 1.8 0} 0.9
} -result {1.5 rise 2.5 fall}

test edges-1.2 {a sample on the level counts once each way} -body {
    edges::crossings {0 1 2 3} {0 0.9 0.9 0} 0.9
} -result {1.0 rise 2.0 fall}

# Known answers
test edges-2.1 {ToT from DISC alone} -body {
    summary [edges::measure [case edges_burst_250mhz.txt] 0.9 1]
} -result {tot 48.000}

test edges-2.2 {ToT, frequency and count with the strobe} -body {
    summary [edges::measure [case edges_burst_250mhz.txt] 0.9 1 2]
} -result {tot 44.000 mhz 250.00 count 12}

test edges-2.3 {faster loop} -body {
    summary [edges::measure [case edges_burst_333mhz.txt] 0.9 1 2]
} -result {tot 33.000 mhz 333.33 count 12}

test edges-2.4 {vectors chosen by header name} -body {
    summary [edges::measure [case edges_burst_named.txt] 0.9 v(disc) v(strobe)]
} -result {tot 44.000 mhz 250.00 count 12}

test edges-2.6 {a power-up level of DISC before the start time is ignored} -body {
    summary [edges::measure [case edges_powerup.txt] 0.9 1 2 8e-9]
} -result {tot 44.000 mhz 250.00 count 12}

test edges-2.7 {without a start time the power-up level ends the burst early} -body {
    edges::measure [case edges_powerup.txt] 0.9 1 2
} -returnCodes error -match glob -result {*fewer than two STROBE edges*}

test edges-2.8 {a start time that is no number fails} -body {
    edges::measure [case edges_powerup.txt] 0.9 1 2 soon
} -returnCodes error -match glob -result {*start time must be a number*}

test edges-2.5 {command line prints the figures} -body {
    run_edges 0.9 [case edges_burst_250mhz.txt]
} -result [list 0 "tot_ns = 44\nosc_mhz = 250\ncount = 12"]

# Swapped edges and vectors
test edges-3.1 {inverted DISC is an error} -body {
    edges::measure [case edges_inverted.txt] 0.9 1 2
} -returnCodes error -match glob -result {*does not fall after its rise*}

test edges-3.2 {swapped vectors do not give the burst} -body {
    summary [edges::measure [case edges_burst_named.txt] 0.9 1 2]
} -returnCodes error -match glob -result {edges: *}

test edges-3.3 {unknown vector name} -body {
    edges::measure [case edges_burst_named.txt] 0.9 v(hit) v(strobe)
} -returnCodes error -match glob -result {*no vector named v(hit)*}

# Worst of several runs, given in both orders
test edges-4.1 {longest ToT, first order} -body {
    edges::worst_tot {44e-9 33e-9 50e-9}
} -result 50e-9

test edges-4.2 {longest ToT, other order} -body {
    edges::worst_tot {50e-9 44e-9 33e-9}
} -result 50e-9

test edges-4.3 {frequency farthest outside the band, both orders} -body {
    list [edges::worst_frequency {140e6 330e6} 160e6 320e6] \
         [edges::worst_frequency {330e6 140e6} 160e6 320e6]
} -result {140e6 140e6}

test edges-4.4 {high side wins when it is farther, both orders} -body {
    list [edges::worst_frequency {150e6 345e6} 160e6 320e6] \
         [edges::worst_frequency {345e6 150e6} 160e6 320e6]
} -result {345e6 345e6}

test edges-4.5 {inside the band the one nearest an edge} -body {
    list [edges::worst_frequency {240e6 300e6} 160e6 320e6] \
         [edges::worst_frequency {300e6 240e6} 160e6 320e6]
} -result {300e6 300e6}

test edges-4.6 {command line keeps the worst of each run, both orders} -body {
    list [run_edges 0.9 [case edges_burst_250mhz.txt] [case edges_burst_333mhz.txt]] \
         [run_edges 0.9 [case edges_burst_333mhz.txt] [case edges_burst_250mhz.txt]]
} -result [list [list 0 "tot_ns = 44\nosc_mhz = 333.333\ncount = 12"] \
                [list 0 "tot_ns = 44\nosc_mhz = 333.333\ncount = 12"]]

# Missing and garbled files
test edges-5.1 {missing file} -body {
    edges::measure [case no_such_file.txt] 0.9 1 2
} -returnCodes error -match glob -result {*no such file*}

test edges-5.2 {truncated line} -body {
    edges::measure [case edges_truncated.txt] 0.9 1 2
} -returnCodes error -match glob -result {*fields, expected 4*}

test edges-5.3 {non-numeric field} -body {
    edges::measure [case edges_nonnumeric.txt] 0.9 1 2
} -returnCodes error -match glob -result {*non-numeric field*}

test edges-5.4 {empty file} -body {
    edges::measure [case edges_empty.txt] 0.9 1 2
} -returnCodes error -match glob -result {*no data*}

test edges-5.5 {command line fails on every bad file} -body {
    set codes {}
    foreach name {no_such_file.txt edges_truncated.txt edges_nonnumeric.txt edges_empty.txt edges_inverted.txt} {
        lappend codes [lindex [run_edges 0.9 [case $name]] 0]
    }
    set codes
} -result {1 1 1 1 1}

test edges-5.6 {one bad run fails the whole command} -body {
    lindex [run_edges 0.9 [case edges_burst_250mhz.txt] [case edges_truncated.txt]] 0
} -result 1

cleanupTests
