#!/usr/bin/env tclsh
# Known-answer run of the capture cases
# Usage: tclsh tests/cases/channel_capture.tcl > tests/cases/channel_capture.dat

package require Tcl 8.6

set vdd 1.8
set run_end 1900.0
set ramp 0.2

# Edges of every vector as {time level} in ns, after its level at time zero
set clock {}
set strobe {}
for {set edge 0.0} {$edge < $run_end} {set edge [expr {$edge + 25.0}]} {
    if {$edge > 0} {
        lappend clock [list $edge 1]
    }
    lappend clock [list [expr {$edge + 12.5}] 0]
    if {$edge >= 100.0} {
        lappend strobe [list [expr {$edge + 0.4}] 1] [list [expr {$edge + 12.9}] 0]
    }
}

# DISC starts high from before the baseline phase, and each hit's first
# decision after the first ends 0.1 ns after the fall of its strobe
set disc {
    {100.9 0}
    {213.0 1} {375.9 0}
    {725.9 1} {850.9 0}
    {1025.9 1} {1100.9 0}
    {1225.9 1} {1275.9 0}
    {1425.9 1} {1500.9 0}
    {1625.9 1} {1725.9 0}
}
set hit {
    {251.1 1} {426.1 0}
    {776.1 1} {901.1 0}
    {1076.1 1} {1151.1 0}
    {1276.1 1} {1326.1 0}
    {1476.1 1} {1551.1 0}
    {1676.1 1} {1776.1 0}
}

# COUNT loads where HIT falls, except one load 3.5 ns late, one clear and two wrong values
set counts {{426.1 7} {901.1 5} {1154.6 3} {1326.1 2} {1336.1 0} {1551.1 4} {1776.1 3}}

set vectors [list \
    clk40 [list 1 $clock] \
    az [list 1 {{50.1 0}}] \
    strobe [list 0 $strobe] \
    disc [list 1 $disc] \
    hit [list 0 $hit]]
foreach bit {5 4 3 2 1 0} {
    set edges {}
    set level 0
    foreach load $counts {
        lassign $load time value
        set new [expr {($value >> $bit) & 1}]
        if {$new != $level} {
            lappend edges [list $time $new]
            set level $new
        }
    }
    lappend vectors count$bit [list 0 $edges]
}

# Sample every vector at the start and end of every ramp
set times [list 0.0 $run_end]
foreach {name wave} $vectors {
    foreach edge [lindex $wave 1] {
        set time [lindex $edge 0]
        lappend times [expr {$time - $ramp / 2}] [expr {$time + $ramp / 2}]
    }
}
set times [lsort -real -unique $times]

proc level_at {wave time} {
    lassign $wave level edges
    set value $level
    foreach edge $edges {
        lassign $edge at new
        set start [expr {$at - $::ramp / 2}]
        if {$time <= $start} {
            break
        }
        set part [expr {min(1.0, round(1e6 * ($time - $start) / $::ramp) / 1e6)}]
        set value [expr {$value + ($new - $value) * $part}]
    }
    return $value
}

# Write the x-y pairs as wrdata does
foreach time $times {
    set line ""
    foreach {name wave} $vectors {
        append line [format " %e  %e " [expr {$time * 1e-9}] [expr {[level_at $wave $time] * $vdd}]]
    }
    puts [string trimright $line]
}
