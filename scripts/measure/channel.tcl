#!/usr/bin/env tclsh
# Function of the whole channel from its written edges
# Usage: tclsh scripts/measure/channel.tcl DECK

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] edges.tcl]

set vectors {clk40 az strobe disc hit count5 count4 count3 count2 count1 count0}
set kinds {quiet hit}

# HIT and COUNT must change within this time after a CLK40 rising edge
set clock_to_flag 2e-9

# COUNT must hold from its read for this long
set count_hold 25e-9

# Read the windows of a deck from its "* window KIND FROM TO" lines, in time order
proc read_windows {path} {
    if {![file readable $path]} {
        error "cannot read deck $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set windows {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp -nocase {^\s*\*\s*window\M(.*)$} $line -> rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != 3} {
            error "$path line $number: expected \"* window KIND FROM TO\": $line"
        }
        lassign $fields kind from to
        if {$kind ni $::kinds} {
            error "$path line $number: unknown window kind $kind"
        }
        foreach time [list $from $to] {
            if {![string is double -strict $time] || [regexp -nocase {inf|nan} $time]} {
                error "$path line $number: window time $time is not a number of seconds"
            }
        }
        if {$from < 0 || $to <= $from} {
            error "$path line $number: window from $from to $to is empty"
        }
        lappend windows [list $kind [expr {double($from)}] [expr {double($to)}]]
    }
    if {[llength $windows] == 0} {
        error "$path has no window line"
    }

    set windows [lsort -real -index 1 $windows]
    set previous_to -1
    foreach window $windows {
        lassign $window kind from to
        if {$from < $previous_to} {
            error "$path: windows overlap at [format %.0f [expr {$from * 1e9}]] ns"
        }
        set previous_to $to
    }
    if {[lsearch -index 0 $windows hit] < 0} {
        error "$path has no hit window"
    }
    return $windows
}

# Load every vector of the run and check that it covers the windows
proc load_run {path windows} {
    set data [::wrdata::read $path]
    set columns [llength [dict get $data columns]]
    if {$columns != 2 * [llength $::vectors]} {
        error "$path has $columns columns, expected [llength $::vectors] vectors as x-y pairs"
    }
    set waves {}
    set index 0
    foreach name $::vectors {
        incr index
        dict set waves $name [::wrdata::vector $data $index]
    }

    lassign [dict get $waves clk40] times
    set first [lindex $times 0]
    set last [lindex $times end]
    foreach window $windows {
        lassign $window kind from to
        if {$from < $first || $to > $last} {
            error [format "%s covers %.1f to %.1f ns, not the %s window %.1f to %.1f ns" \
                $path [expr {$first * 1e9}] [expr {$last * 1e9}] $kind [expr {$from * 1e9}] [expr {$to * 1e9}]]
        }
    }
    return $waves
}

proc edges_of {waves name direction} {
    lassign [dict get $waves $name] times values
    return [::edges::times_of [::edges::crossings $times $values $::level] $direction]
}

proc inside {times from to} {
    set found {}
    foreach time $times {
        if {$time >= $from && $time < $to} {
            lappend found $time
        }
    }
    return $found
}

proc high_at {waves name time} {
    lassign [dict get $waves $name] times values
    return [expr {[::edges::value_at $times $values $time] > $::level}]
}

proc count_at {waves time} {
    set value 0
    foreach bit {count5 count4 count3 count2 count1 count0} {
        set value [expr {2 * $value + [high_at $waves $bit $time]}]
    }
    return $value
}

# Whether every edge lies just after a CLK40 rising edge
proc on_clock {edges clock_rises} {
    foreach edge $edges {
        set near 0
        foreach clock $clock_rises {
            if {$edge >= $clock && $edge - $clock <= $::clock_to_flag} {
                set near 1
                break
            }
        }
        if {!$near} {
            return 0
        }
    }
    return 1
}

# First edge at or after a time, or an empty string
proc first_after {times from} {
    foreach time $times {
        if {$time >= $from} {
            return $time
        }
    }
    return ""
}

# STROBE rises at which piaz_tot takes a decision
# Each rise takes DISC as the strobe before it left it. The first rise of the
# run and the first after each baseline phase find a decision from before
# strobing started, which the counter leaves out.
proc capture_rises {waves} {
    set rises [edges_of $waves strobe rise]
    set skipped [lrange $rises 0 0]
    foreach fall [edges_of $waves az fall] {
        set first [first_after $rises $fall]
        if {$first ne ""} {
            lappend skipped $first
        }
    }
    set taken {}
    foreach rise $rises {
        if {$rise ni $skipped} {
            lappend taken $rise
        }
    }
    return $taken
}

# Above decisions taken from one time to another, with DISC read at each capture rise
proc decisions_in {waves from to} {
    set decisions 0
    foreach time [inside $::captures $from $to] {
        incr decisions [high_at $waves disc $time]
    }
    return $decisions
}

# Judge every window and return {ok first_count}
proc check_run {waves windows} {
    lassign [dict get $waves clk40] times
    set run_end [lindex $times end]
    set clock_rises [edges_of $waves clk40 rise]
    set ok 1
    set first_count ""
    set index 0
    foreach window $windows {
        lassign $window kind from to
        incr index
        set next_from [expr {$index < [llength $windows] ? [lindex $windows $index 1] : $run_end}]
        set disc_rises [inside [edges_of $waves disc rise] $from $to]
        set hit_rises [inside [edges_of $waves hit rise] $from $to]
        set label [format "%s %.0f-%.0f ns" $kind [expr {$from * 1e9}] [expr {$to * 1e9}]]

        # Quiet window: no decision and no flag without charge
        if {$kind eq "quiet"} {
            set decisions [decisions_in $waves $from $to]
            set good [expr {$decisions == 0 && [llength $disc_rises] == 0 && [llength $hit_rises] == 0}]
            puts "$label: decisions $decisions, HIT rises [llength $hit_rises]: [expr {$good ? {ok} : {FAIL}}]"
            set ok [expr {$ok && $good}]
            continue
        }

        # Find where HIT falls, which may be after the window but before the next one
        set hit_falls [inside [edges_of $waves hit fall] $from $to]
        set fall ""
        if {[llength $hit_rises] == 1} {
            set fall [first_after [edges_of $waves hit fall] [lindex $hit_rises 0]]
            if {$fall ne "" && $fall >= $next_from} {
                set fall ""
            }
        }
        set flagged [expr {[llength $hit_rises] == 1 && $fall ne "" && [llength $hit_falls] <= 1}]

        # Read COUNT once the output register has loaded, and end the window after the read
        set read [expr {$flagged ? $fall + $::clock_to_flag : $to}]
        set end [expr {max($to, $read)}]
        set decisions [decisions_in $waves $from $end]
        set expected [expr {min($decisions, 63)}]
        set before [count_at $waves $from]
        set count [count_at $waves $read]
        set aligned [expr {$flagged && [on_clock [list [lindex $hit_rises 0] $fall] $clock_rises]}]
        set held 0
        set kept 0
        if {$flagged} {
            set held [expr {[count_at $waves [expr {[lindex $hit_rises 0] - 0.2e-9}]] == $before}]
            set hold_end [expr {min($read + $::count_hold, $run_end)}]
            set kept [expr {[count_at $waves $hold_end] == $count}]
        }
        set good [expr {$decisions > 0 && $flagged && $aligned && $held && $kept && $count == $expected}]
        puts [format "%s: decisions %d, COUNT %d at %.1f ns (before %d), HIT rises %d falls %d, on clock edges %d, held while HIT low %d, kept a period %d: %s" \
            $label $decisions $count [expr {$read * 1e9}] $before [llength $hit_rises] [expr {$fall eq "" ? 0 : 1}] \
            $aligned $held $kept [expr {$good ? {ok} : {FAIL}}]]
        set ok [expr {$ok && $good}]
        if {$first_count eq ""} {
            set first_count $count
        }
    }
    return [list $ok $first_count]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/measure/channel.tcl DECK"
    exit 1
}
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]

if {[catch {
    set level [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) / 2.0 : 0.9}]
    set windows [read_windows [lindex $argv 0]]
    set waves [load_run [file join $folder channel.dat] $windows]
    set captures [capture_rises $waves]
    lassign [check_run $waves $windows] function_ok count
} message]} {
    puts stderr "channel: $message"
    exit 1
}
puts "function_ok = $function_ok"
puts "count = $count"
