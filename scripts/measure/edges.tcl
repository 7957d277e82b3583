#!/usr/bin/env tclsh
# ToT, oscillator frequency and count from transient edges
# Usage: tclsh scripts/measure/edges.tcl ?-disc VECTOR? ?-strobe VECTOR? ?-band LOW_MHZ HIGH_MHZ? LEVEL FILE ?FILE ...?

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::edges {
    namespace export crossings value_at measure worst_tot worst_frequency
}

# List the crossings of a level as {time rise|fall} pairs, interpolated
proc ::edges::crossings {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "edges: a waveform needs at least two points"
    }
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t < $previous_t} {
            error "edges: time goes backwards at $t s"
        }
        if {$previous_v < $level && $v >= $level} {
            set direction rise
        } elseif {$previous_v >= $level && $v < $level} {
            set direction fall
        } else {
            set direction ""
        }
        if {$direction ne ""} {
            set crossing [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            lappend result $crossing $direction
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Interpolated value of a waveform at a time
proc ::edges::value_at {times values time} {
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    if {$time <= $previous_t} {
        return $previous_v
    }
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$time <= $t} {
            if {$t == $previous_t} {
                return $v
            }
            return [expr {$previous_v + ($v - $previous_v) * ($time - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $previous_v
}

proc ::edges::times_of {crossings direction} {
    set result {}
    foreach {time kind} $crossings {
        if {$kind eq $direction} {
            lappend result $time
        }
    }
    return $result
}

# Keep the crossings at or after a time
proc ::edges::after_time {crossings from} {
    set result {}
    foreach {time kind} $crossings {
        if {$time >= $from} {
            lappend result $time $kind
        }
    }
    return $result
}

# Measure one run. Returns a dict with tot, and with a strobe vector also
# frequency and count. Times are in seconds, the frequency in Hz. Edges
# before the time from are ignored, such as a latch's power-up state.
proc ::edges::measure {path level {disc 1} {strobe ""} {from 0.0}} {
    if {![string is double -strict $level]} {
        error "edges: the level must be a number, got $level"
    }
    if {![string is double -strict $from]} {
        error "edges: the start time must be a number, got $from"
    }
    set data [::wrdata::read $path]
    lassign [::wrdata::vector $data $disc] disc_t disc_v
    set disc_edges [after_time [crossings $disc_t $disc_v $level] $from]

    # the burst runs from the first rising edge of DISC to the next falling edge
    set rises [times_of $disc_edges rise]
    if {[llength $rises] == 0} {
        error "edges: DISC never rises through $level V in $path"
    }
    set start [lindex $rises 0]
    set stop ""
    foreach time [times_of $disc_edges fall] {
        if {$time > $start} {
            set stop $time
            break
        }
    }
    if {$stop eq ""} {
        error "edges: DISC does not fall after its rise at $start s in $path"
    }
    set result [dict create tot [expr {$stop - $start}]]
    if {$strobe eq ""} {
        return $result
    }

    lassign [::wrdata::vector $data $strobe] strobe_t strobe_v
    set strobe_edges [after_time [crossings $strobe_t $strobe_v $level] $from]

    # counted decisions: STROBE falling edges with DISC held high
    set counted {}
    foreach time [times_of $strobe_edges fall] {
        if {[value_at $disc_t $disc_v $time] > $level} {
            lappend counted $time
        }
    }
    if {[llength $counted] == 0} {
        error "edges: no STROBE falling edge with DISC high in $path"
    }
    dict set result count [llength $counted]
    dict set result tot [expr {[lindex $counted end] - [lindex $counted 0]}]

    # loop period: STROBE rising edges inside the burst
    set inside {}
    foreach time [times_of $strobe_edges rise] {
        if {$time > $start && $time < $stop} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 2} {
        error "edges: fewer than two STROBE edges inside the burst in $path"
    }
    set span [expr {[lindex $inside end] - [lindex $inside 0]}]
    dict set result frequency [expr {([llength $inside] - 1) / $span}]
    return $result
}

# Longest ToT of several runs
proc ::edges::worst_tot {tots} {
    if {[llength $tots] == 0} {
        error "edges: no ToT to compare"
    }
    return [tcl::mathfunc::max {*}$tots]
}

# Frequency farthest outside a band; inside the band, the one nearest an edge
proc ::edges::worst_frequency {frequencies low high} {
    if {[llength $frequencies] == 0} {
        error "edges: no frequency to compare"
    }
    if {$low >= $high} {
        error "edges: empty band $low to $high"
    }
    set worst ""
    foreach frequency $frequencies {
        set distance [expr {max($low - $frequency, $frequency - $high)}]
        if {$worst eq "" || $distance > $worst_distance} {
            set worst $frequency
            set worst_distance $distance
        }
    }
    return $worst
}

# Command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh edges.tcl ?-disc VECTOR? ?-strobe VECTOR? ?-band LOW_MHZ HIGH_MHZ? LEVEL FILE ?FILE ...?"
    set disc 1
    set strobe 2
    set band {160 320}
    set arguments $::argv
    while {[string match -* [lindex $arguments 0]]} {
        switch -- [lindex $arguments 0] {
            -disc {
                set disc [lindex $arguments 1]
                set arguments [lrange $arguments 2 end]
            }
            -strobe {
                set strobe [lindex $arguments 1]
                set arguments [lrange $arguments 2 end]
            }
            -band {
                set band [lrange $arguments 1 2]
                set arguments [lrange $arguments 3 end]
            }
            default {
                puts stderr $usage
                exit 2
            }
        }
    }
    if {[llength $arguments] < 2} {
        puts stderr $usage
        exit 2
    }
    set files [lassign $arguments level]

    # measure every run, then keep the worst
    set tots {}
    set frequencies {}
    set counts {}
    foreach path $files {
        if {[catch {::edges::measure $path $level $disc $strobe} result]} {
            puts stderr $result
            exit 1
        }
        lappend tots [dict get $result tot]
        lappend frequencies [dict get $result frequency]
        lappend counts [dict get $result count]
    }
    set band_hz [list [expr {[lindex $band 0] * 1e6}] [expr {[lindex $band 1] * 1e6}]]
    if {[catch {::edges::worst_frequency $frequencies {*}$band_hz} frequency]} {
        puts stderr $frequency
        exit 1
    }
    puts [format "tot_ns = %.6g" [expr {[::edges::worst_tot $tots] * 1e9}]]
    puts [format "osc_mhz = %.6g" [expr {$frequency / 1e6}]]
    puts [format "count = %d" [tcl::mathfunc::max {*}$counts]]
}
