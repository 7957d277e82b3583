# Laws and edges of the race bench (scripts/measure/race.tcl), kept apart so that tests can reach them

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval ::race {}

# The points of a waveform where it moves: its first and last point, and around every change of
# more than a step from the last kept value, the point before and the point after, so that a
# piecewise-linear source through them is flat where the waveform is flat
proc ::race::moves {times values step} {
    set count [llength $times]
    if {$count == 0 || $count != [llength $values]} {
        error "race: a waveform needs as many values as times, and at least one"
    }
    set points [list [lindex $times 0] [lindex $values 0]]
    set kept [lindex $values 0]
    for {set i 1} {$i < $count} {incr i} {
        set value [lindex $values $i]
        if {abs($value - $kept) > $step} {
            set before [expr {$i - 1}]
            if {[lindex $points end-1] < [lindex $times $before]} {
                lappend points [lindex $times $before] [lindex $values $before]
            }
            lappend points [lindex $times $i] $value
            set kept $value
        }
    }
    if {[lindex $points end-1] < [lindex $times end]} {
        lappend points [lindex $times end] [lindex $values end]
    }
    return $points
}

# The chain's law: {boundary points}, points {ln(distance) after_fall} sorted by distance
proc ::race::chain_law {runs reference} {
    set boundary ""
    foreach run $runs {
        lassign $run arrival edge after
        if {$after >= 0 && ($boundary eq "" || $arrival < $boundary)} {
            set boundary $arrival
        }
    }
    if {$boundary eq ""} {
        error "no chain run decided after the reference pulse's fall"
    }
    set points {}
    foreach run $runs {
        lassign $run arrival edge after
        if {$after < 0 && $arrival < $boundary && abs($edge - $reference) < 1e-12} {
            lappend points [list [expr {log($boundary - $arrival)}] $after]
        }
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        error "fewer than two chain runs decided in the reference pulse before its fall"
    }
    return [list $boundary $points]
}

# Distance before the boundary at which the law gives a decision's end, read on the log scale
# between the two points around it, or along the nearest pair beyond the ends
proc ::race::law_distance {points after} {
    set count [llength $points]
    set pick [expr {$count - 2}]
    if {$after >= [lindex $points 0 1]} {
        set pick 0
    } else {
        for {set i 0} {$i < $count - 1} {incr i} {
            if {$after <= [lindex $points $i 1] && $after >= [lindex $points [expr {$i + 1}] 1]} {
                set pick $i
                break
            }
        }
    }
    lassign [lindex $points $pick] x0 y0
    lassign [lindex $points [expr {$pick + 1}]] x1 y1
    if {$y0 == $y1} {
        return [expr {exp(($x0 + $x1) / 2.0)}]
    }
    return [expr {exp($x0 + ($after - $y0) * ($x1 - $x0) / ($y1 - $y0))}]
}

# Times from the first rise of DISC after the charge to the fall of the start pulse it belongs to
# (the last STROBE rise before it) and to the fall of the start pulse of the reference edge
proc ::race::after_fall {waves level from reference} {
    lassign [dict get $waves disc] times values
    set rise [lindex [::edges::times_of [::edges::after_time [::edges::crossings $times $values $level] $from] rise] 0]
    if {$rise eq ""} {
        error "DISC does not rise after the charge"
    }
    lassign [dict get $waves strobe] times values
    set crossings [::edges::crossings $times $values $level]
    set pulse ""
    foreach time [::edges::times_of $crossings rise] {
        if {$time <= $rise} {
            set pulse $time
        }
    }
    if {$pulse eq ""} {
        error "DISC rose at [format %.2f [expr {$rise * 1e9}]] ns with no start pulse before it"
    }
    set fall [lindex [::edges::times_of [::edges::after_time $crossings $pulse] fall] 0]
    set reference_fall [lindex [::edges::times_of [::edges::after_time $crossings $reference] fall] 0]
    if {$fall eq "" || $reference_fall eq ""} {
        error "a start pulse does not fall"
    }
    return [list [expr {$rise - $fall}] [expr {$rise - $reference_fall}]]
}

