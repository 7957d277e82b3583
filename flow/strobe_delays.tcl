# STROBE-to-DISC and STROBE-to-BUSY delays of the fast bench
# Run as: tclsh flow/strobe_delays.tcl VDD RUN_FOLDER

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. scripts measure wrdata.tcl]

namespace eval ::strobe_delays {}

# Return the times at which a waveform crosses level, as {time rising} pairs,
# interpolated between samples
proc ::strobe_delays::crossings {times values level} {
    set edges {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($last_value < $level) != ($value < $level)} {
            set cross [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            lappend edges [list $cross [expr {$value > $last_value}]]
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

# Measure one wrdata file with columns strobe, disc, busy and strobe_en.
# Only edges after the first strobe with STROBE_EN high count, so that the
# power-up state of the latch is left out. Each DISC change gets its delay
# from the last STROBE rise and its time after the fall that ends that strobe
# (negative when DISC changes before the fall).
proc ::strobe_delays::measure {path vdd} {
    set data [::wrdata::read $path]
    set level [expr {$vdd / 2.0}]
    foreach name {strobe disc busy enable} index {1 2 3 4} {
        lassign [::wrdata::vector $data $index] times values
        set edges($name) [crossings $times $values $level]
    }

    # find when strobing is enabled
    set enabled ""
    foreach edge $edges(enable) {
        if {[lindex $edge 1]} {
            set enabled [lindex $edge 0]
            break
        }
    }
    if {$enabled eq ""} {
        error "strobe_delays: STROBE_EN never rises in $path"
    }
    set rises {}
    set falls {}
    foreach edge $edges(strobe) {
        lassign $edge time rising
        if {$time < $enabled} {
            continue
        }
        if {$rising} {
            lappend rises $time
        } elseif {[llength $rises] > 0} {
            lappend falls $time
        }
    }
    if {[llength $rises] == 0} {
        error "strobe_delays: no STROBE rise after STROBE_EN in $path"
    }

    set disc {}
    foreach edge $edges(disc) {
        set time [lindex $edge 0]
        set rise [last_before $rises $time]
        if {$rise eq ""} {
            continue
        }
        set fall [first_after $falls $rise]
        if {$fall eq ""} {
            error "strobe_delays: the strobe of the DISC change at $time never falls in $path"
        }
        lappend disc [list [expr {$time - $rise}] [expr {$time - $fall}]]
    }
    set busy {}
    foreach edge $edges(busy) {
        set time [lindex $edge 0]
        set rise [last_before $rises $time]
        if {$rise ne ""} {
            lappend busy [expr {$time - $rise}]
        }
    }
    if {[llength $disc] == 0} {
        error "strobe_delays: no DISC change after a strobe in $path"
    }
    if {[llength $busy] == 0} {
        error "strobe_delays: no BUSY change after a strobe in $path"
    }
    return [dict create disc $disc busy $busy]
}

proc ::strobe_delays::last_before {times limit} {
    set found ""
    foreach time $times {
        if {$time > $limit} {
            break
        }
        set found $time
    }
    return $found
}

proc ::strobe_delays::first_after {times limit} {
    foreach time $times {
        if {$time > $limit} {
            return $time
        }
    }
    return ""
}

# Keep the largest and smallest of each figure over every run, with the run
# that gave it
proc ::strobe_delays::worst {folder vdd} {
    set files [lsort -dictionary [glob -nocomplain -directory $folder fast_run_*]]
    if {[llength $files] == 0} {
        error "strobe_delays: no fast_run_* files in $folder"
    }
    set result [dict create]
    foreach file $files {
        set run [file tail $file]
        set figures [measure $file $vdd]
        set lists [dict create disc_rise {} disc_after_fall {} busy_rise [dict get $figures busy]]
        foreach pair [dict get $figures disc] {
            dict lappend lists disc_rise [lindex $pair 0]
            dict lappend lists disc_after_fall [lindex $pair 1]
        }
        puts [format "%s: %d DISC changes, STROBE rise to DISC %.3f to %.3f ns, DISC after the fall at most %.3f ns, STROBE rise to BUSY %.3f to %.3f ns" \
            $run [llength [dict get $figures disc]] \
            [expr {[tcl::mathfunc::min {*}[dict get $lists disc_rise]] * 1e9}] \
            [expr {[tcl::mathfunc::max {*}[dict get $lists disc_rise]] * 1e9}] \
            [expr {[tcl::mathfunc::max {*}[dict get $lists disc_after_fall]] * 1e9}] \
            [expr {[tcl::mathfunc::min {*}[dict get $lists busy_rise]] * 1e9}] \
            [expr {[tcl::mathfunc::max {*}[dict get $lists busy_rise]] * 1e9}]]
        dict for {name values} $lists {
            foreach {bound pick} {max max min min} {
                set value [tcl::mathfunc::$pick {*}$values]
                set key ${name}_${bound}
                if {![dict exists $result $key] ||
                    ($bound eq "max" && $value > [lindex [dict get $result $key] 0]) ||
                    ($bound eq "min" && $value < [lindex [dict get $result $key] 0])} {
                    dict set result $key [list $value $run]
                }
            }
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/strobe_delays.tcl VDD RUN_FOLDER"
        exit 2
    }
    lassign $argv vdd folder
    if {[catch {::strobe_delays::worst $folder $vdd} result]} {
        puts stderr $result
        exit 1
    }
    foreach key [lsort [dict keys $result]] {
        lassign [dict get $result $key] value run
        puts [format "%s_ns = %.3f (%s)" $key [expr {$value * 1e9}] $run]
    }
}
