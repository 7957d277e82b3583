#!/usr/bin/env tclsh
# Function of the whole channel from its written edges

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] edges.tcl]

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
set level [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) / 2.0 : 0.9}]

# Windows of the deck, in seconds: quiet after each baseline phase, then a hit
set windows {
    quiet 0.32e-6 0.68e-6
    hit   0.68e-6 1.05e-6
    quiet 1.37e-6 1.73e-6
    hit   1.73e-6 2.15e-6
    quiet 2.46e-6 2.83e-6
    small 2.83e-6 3.15e-6
}
# HIT must change within this time after a CLK40 rising edge
set clock_to_flag 2e-9
set vectors {clk40 az strobe disc hit count5 count4 count3 count2 count1 count0}

# Load every vector of one run
proc load_run {path} {
    set data [::wrdata::read $path]
    set waves {}
    set index 0
    foreach name $::vectors {
        incr index
        dict set waves $name [::wrdata::vector $data $index]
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

# Check one range and return {ok first_count small_ok}
proc check_run {label path} {
    set waves [load_run $path]
    set clock_rises [edges_of $waves clk40 rise]
    set ok 1
    set small_ok 1
    set first_count ""
    foreach {kind from to} $::windows {
        set disc_rises [inside [edges_of $waves disc rise] $from $to]
        set hit_rises [inside [edges_of $waves hit rise] $from $to]
        set hit_falls [inside [edges_of $waves hit fall] $from $to]
        set decisions 0
        foreach time [inside [edges_of $waves strobe fall] $from $to] {
            incr decisions [high_at $waves disc $time]
        }
        set window [format "%s %s %.0f-%.0f ns" $label $kind [expr {$from * 1e9}] [expr {$to * 1e9}]]

        # Quiet window: no decision and no flag without charge
        if {$kind eq "quiet"} {
            set quiet [expr {$decisions == 0 && [llength $disc_rises] == 0 && [llength $hit_rises] == 0}]
            puts "$window: decisions $decisions, HIT rises [llength $hit_rises]: [expr {$quiet ? {ok} : {FAIL}}]"
            set ok [expr {$ok && $quiet}]
            continue
        }

        # Hit window: one flag on clock edges, count equal to the decisions, held while HIT is low
        set expected [expr {min($decisions, 63)}]
        set before [count_at $waves $from]
        set count [count_at $waves $to]
        set flagged [expr {[llength $hit_rises] == 1 && [llength $hit_falls] == 1}]
        set aligned [expr {$flagged && [on_clock [concat $hit_rises $hit_falls] $clock_rises]}]
        set held 1
        if {$flagged} {
            set held [expr {[count_at $waves [expr {[lindex $hit_rises 0] - 0.2e-9}]] == $before}]
        }
        set good [expr {$decisions > 0 && $flagged && $aligned && $held && $count == $expected}]
        puts "$window: decisions $decisions, COUNT $count (before $before), HIT rises [llength $hit_rises] falls [llength $hit_falls], on clock edges $aligned, held while HIT low $held: [expr {$good ? {ok} : {FAIL}}]"
        if {$kind eq "small"} {
            set small_ok $good
            continue
        }
        set ok [expr {$ok && $good}]
        if {$first_count eq ""} {
            set first_count $count
        }
    }
    return [list $ok $first_count $small_ok]
}

if {[catch {
    lassign [check_run slow [file join $folder channel_slow.dat]] slow_ok count_slow small_slow_ok
    lassign [check_run fast [file join $folder channel_fast.dat]] fast_ok count_fast small_fast_ok
} message]} {
    puts stderr "channel: $message"
    exit 1
}
puts "function_ok = [expr {$slow_ok && $fast_ok}]"
puts "count_slow = $count_slow"
puts "count_fast = $count_fast"
puts "small_slow_ok = $small_slow_ok"
puts "small_fast_ok = $small_fast_ok"
