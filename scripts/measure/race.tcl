#!/usr/bin/env tclsh
# PIAZ race bench: a start-pulse decision that ends at the pulse's fall, counted by the kit's
# transistor logic
#
# The start pulse of the fast range has a fixed width, so a decision can end at its fall, and the
# counter must still agree with the decisions there. The channel with its logic as kit transistor
# netlists (benches/race.sp) costs about fifteen times the analog chain alone
# (benches/race_chain.sp), so the arrival of a 4 ke- charge is bisected on the chain:
#   1. a coarse bisection on the chain, its phases written as the sequence that the logic makes;
#   2. one channel run at the arrival that the chain's law gives for a decision ending aim before
#      the fall; besides its own verdict, it writes the logic's outputs to the analog part;
#   3. a fine bisection on the chain, which replays those outputs, start-up included;
#   4. a channel run at the arrival of the fine chain's run whose decision ended nearest target
#      before the fall, then, while a run misses max_distance, one halfway towards the other side,
#      at most max_runs channel runs in all. Where no fine chain run decided within max_distance
#      before the fall (its next arrival deciding in the next pulse), no run follows.
# scripts/measure/channel.tcl judges every channel run, and all must pass.
#
# The law: near the boundary where decisions leave the reference pulse, the decision ends later
# the nearer the arrival is to it, steeply, as the latch input at the end of the pulse nears
# balance; the chain's runs give it as points of decision end against log distance.
#
# Prints race.arrival_ns (of the channel run closest to the fall), race.chain_after_fall_ns (the
# fine chain run closest to the fall), race.after_fall_ns (signed, from the fall of the start
# pulse that the decision belongs to), race.fall_distance_ns (its magnitude), race.function_ok
# and race.runs (channel runs).

package require Tcl 8.6
set root [pwd]
source [file join $root scripts model decks.tcl]
source [file join $root scripts measure edges.tcl]
source [file join $root scripts measure race_law.tcl]

::decks::require_signoff race
set folder $::env(SIGNOFF_DIR)
set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
set vdd $::env(SIGNOFF_VDD)

# The channel's decision must end this close to its start pulse's fall
set max_distance 0.5e-9
# Channel runs at most, each about 0.71 us of transistor logic
set max_runs 3
# The first channel run aims by the coarse law at a decision ending this long after the fall
# (before it); the next takes the fine chain's run nearest the target
set aim -0.25e-9
set target -0.1e-9
# The arrivals of the coarse bisection, and its runs
set coarse_early 565e-9
set coarse_late 608e-9
set coarse_steps 7
# The fine bisection spans this on the side of the first channel run where the boundary lies
set fine_span 4e-9
set fine_steps 10

# The sequence that the logic makes after AZ falls at 262.9 ns, from the channel run at tt:
# AZ_IN opens at 300.8 ns, AZ_LAT at 400.8 ns, TH_EN rises at 425.8 ns and STROBE_EN at 538.4 ns
set nominal_edges {az_in {300.8e-9 fall} az_lat {400.8e-9 fall} th_en {425.8e-9 rise}
                   strobe_en {538.4e-9 rise} busy_clr {}}

proc fail {message} {
    puts stderr "race: $message"
    exit 1
}

# The CLK40 edge of the reference pulse, which both decks hold
proc reference_edge {} {
    global root
    foreach deck {race_chain.sp race.sp} {
        set handle [open [file join $root benches $deck] r]
        set text [read $handle]
        close $handle
        if {$deck eq "race_chain.sp"} {
            if {![regexp -line {^\.csparam\s+tref=(\S+)n\s*$} $text -> tref] || ![string is double -strict $tref]} {
                error "no tref in benches/race_chain.sp"
            }
        } elseif {![regexp "start pulse of the CLK40 edge at ([format %g $tref]) ns" $text]} {
            error "benches/race.sp does not name the reference edge at $tref ns"
        }
    }
    return [expr {$tref * 1e-9}]
}

# Write the chain's phase sources
# nominal: ideal edges; otherwise the wrdata file of a channel run, with the points kept where a
# phase moves
proc write_phases {source} {
    global folder nominal_edges vdd
    set names {az_in az_lat th_en strobe_en busy_clr}
    set nodes {AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR}
    set lines [list "* Phases of the race chain deck, written by scripts/measure/race.tcl from $source"]
    if {$source eq "nominal"} {
        foreach name $names node $nodes {
            set edge [dict get $nominal_edges $name]
            set start [expr {[lindex $edge 1] eq "fall" ? $vdd : 0}]
            if {$edge eq ""} {
                lappend lines "vrace_$name $node 0 0"
                continue
            }
            set time [lindex $edge 0]
            lappend lines [format "vrace_%s %s 0 pwl(0 %g %.6g %g %.6g %g)" $name $node $start \
                               $time $start [expr {$time + 50e-12}] [expr {$vdd - $start}]]
        }
    } else {
        set data [::wrdata::read $source]
        set index 0
        foreach name $names node $nodes {
            incr index
            lassign [::wrdata::vector $data $index] times values
            set points [::race::moves $times $values 0.005]
            set pairs {}
            foreach {time value} $points {
                lappend pairs [format "%.6g %.5g" $time $value]
            }
            lappend lines "vrace_$name $node 0 pwl([join $pairs { }])"
        }
    }
    set handle [open [file join $folder race_phases.inc] w]
    puts $handle [join $lines "\n"]
    close $handle
}

# One chain run with the charge at an arrival: {arrival_s edge_s after_reference_fall_s}
proc chain_run {name arrival reference} {
    global root folder level
    set path [::decks::prepare $root benches/race_chain.sp $folder $name $::env(SIGNOFF_HEADER) \
                  $::env(SIGNOFF_NETLIST) [list tq [format %.6fn [expr {$arrival * 1e9}]]]]
    set seconds [::decks::run $path chain.dat]
    file rename -force [file join $folder chain.dat] [file join $folder $name.dat]
    set data [::wrdata::read [file join $folder $name.dat]]
    lassign [::wrdata::vector $data 2] strobe_times strobe
    lassign [::wrdata::vector $data 3] disc_times disc
    set crossings [::edges::crossings $strobe_times $strobe $level]
    set reference_fall [lindex [::edges::times_of [::edges::after_time $crossings $reference] fall] 0]
    if {$reference_fall eq ""} {
        error "$name: no start pulse falls after the reference edge"
    }
    if {[::edges::value_at $disc_times $disc $arrival] > $level} {
        error "$name: DISC is high before the charge"
    }
    set rise [lindex [::edges::times_of [::edges::after_time [::edges::crossings $disc_times $disc $level] $arrival] rise] 0]
    if {$rise eq ""} {
        error "$name: DISC does not rise after the charge"
    }
    set edge [expr {round(floor($rise / 25e-9) * 25.0) * 1e-9}]
    set after [expr {$rise - $reference_fall}]
    puts [format "%s arrival %.6f ns: DISC rose %.3f ns after the reference pulse's fall, in the start pulse of the edge at %.1f ns (%.1f s)" \
              $name [expr {$arrival * 1e9}] [expr {$after * 1e9}] [expr {$edge * 1e9}] $seconds]
    return [list $arrival $edge $after]
}

# Bisect the arrival on the chain between an early and a late arrival, and return the runs
proc bisect {label low high steps reference} {
    set runs {}
    for {set step 1} {$step <= $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set run [chain_run ${label}_$step $middle $reference]
        lappend runs $run
        if {[lindex $run 2] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $runs
}

# Run the channel with the charge at an arrival: {after_fall_s after_reference_fall_s function_ok}
proc channel_run {number arrival reference} {
    global root folder coarse_early coarse_late
    # The deck's windows hold the charge only from the quiet window's end to the latest arrival
    if {$arrival < $coarse_early || $arrival > $coarse_late} {
        error [format "channel_%d: the arrival %.3f ns lies outside the deck's windows" $number [expr {$arrival * 1e9}]]
    }
    set run_folder [file join $folder channel_$number]
    file mkdir $run_folder
    set path [::decks::prepare $root benches/race.sp $run_folder race $::env(SIGNOFF_HEADER) \
                  $::env(SIGNOFF_NETLIST) [list tq [format %.6fn [expr {$arrival * 1e9}]]]]
    puts "channel_$number ran with the charge at [format %.6f [expr {$arrival * 1e9}]] ns in [::decks::run $path {channel.dat phases.dat}] s"

    # Judge it as every channel deck is judged
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $run_folder
    set status [catch {exec tclsh [file join $root scripts measure channel.tcl] [file join $root benches race.sp] 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    # Show the judgement under the run's name, so that its own figures are not read as the bench's
    foreach line [split $output "\n"] {
        puts "channel_$number: $line"
    }
    if {$status || ![regexp -line {^function_ok = ([01])\s*$} $output -> ok]} {
        error "the judgement of channel_$number failed"
    }

    set data [::wrdata::read [file join $run_folder channel.dat]]
    set waves {}
    foreach {name index} {strobe 3 disc 4} {
        dict set waves $name [::wrdata::vector $data $index]
    }
    return [list {*}[::race::after_fall $waves $::level $arrival $reference] $ok]
}

if {[catch {
    set reference [reference_edge]

    # 1. Coarse bisection with the nominal sequence
    write_phases nominal
    lassign [::race::chain_law [bisect coarse $coarse_early $coarse_late $coarse_steps $reference] $reference] boundary points
    set arrival [expr {$boundary - [::race::law_distance $points $aim]}]
    puts [format "coarse chain: boundary %.4f ns, first channel run at %.4f ns" [expr {$boundary * 1e9}] [expr {$arrival * 1e9}]]

    set all_ok 1
    set closest ""
    set number 0
    set early ""
    set late ""
    set chain_after ""
    while {$number < $max_runs} {
        incr number
        lassign [channel_run $number $arrival $reference] after after_reference ok
        set all_ok [expr {$all_ok && $ok}]
        puts [format "channel_%d arrival %.6f ns: DISC rose %.3f ns after the fall of its start pulse, %.3f ns after the reference pulse's, function_ok %d" \
                  $number [expr {$arrival * 1e9}] [expr {$after * 1e9}] [expr {$after_reference * 1e9}] $ok]
        if {$closest eq "" || abs($after) < abs([lindex $closest 1])} {
            set closest [list $arrival $after]
        }
        if {abs($after) <= $max_distance || $number == $max_runs} {
            break
        }
        if {$after_reference < 0} {
            set early [expr {$early eq "" ? $arrival : max($early, $arrival)}]
        } else {
            set late [expr {$late eq "" ? $arrival : min($late, $arrival)}]
        }

        # 3. After the first channel run, the fine bisection replays its logic, and the next run
        # takes the arrival of its early run whose decision ends nearest the target
        if {$number == 1} {
            write_phases [file join $folder channel_1 phases.dat]
            if {$after_reference < 0} {
                set runs [bisect fine $arrival [expr {$arrival + $fine_span}] $fine_steps $reference]
            } else {
                set runs [bisect fine [expr {$arrival - $fine_span}] $arrival $fine_steps $reference]
            }
            lassign [::race::chain_law $runs $reference] boundary points
            set pick ""
            foreach run $runs {
                lassign $run run_arrival run_edge run_after
                if {$chain_after eq "" || abs($run_after) < abs($chain_after)} {
                    set chain_after $run_after
                }
                if {$run_after < 0 && $run_after >= -$max_distance && abs($run_edge - $reference) < 1e-12
                    && ($pick eq "" || abs($run_after - $target) < abs([lindex $pick 2] - $target))} {
                    set pick $run
                }
            }
            puts [format "fine chain: boundary %.6f ns, latest decision in the reference pulse %.3f ns after its fall" \
                      [expr {$boundary * 1e9}] [expr {[lindex $points 0 1] * 1e9}]]
            # Where the chain's own decisions stop short of the window, no run is aimed
            if {$pick eq ""} {
                puts [format "fine chain: no arrival brought the decision within %.2f ns before the fall, so no channel run follows" \
                          [expr {$max_distance * 1e9}]]
                break
            }
            set next [lindex $pick 0]
            set pick_distance [expr {$boundary - $next}]
        } elseif {$after_reference < 0} {
            # 4. Early: halfway to the channel's own late run, or to the chain's boundary
            if {$late ne ""} {
                set next [expr {($arrival + $late) / 2.0}]
            } elseif {$boundary > $arrival} {
                set next [expr {($arrival + $boundary) / 2.0}]
            } else {
                set next [expr {$arrival + $pick_distance}]
            }
        } else {
            # 4. Late: halfway to the channel's own early run, or twice the pick's distance back
            set next [expr {$early ne "" ? ($early + $arrival) / 2.0 : $arrival - 2.0 * $pick_distance}]
        }
        set arrival $next
    }
} message]} {
    fail $message
}

lassign $closest arrival after
puts [format "arrival_ns = %.4f" [expr {$arrival * 1e9}]]
if {$chain_after ne ""} {
    puts [format "chain_after_fall_ns = %.4f" [expr {$chain_after * 1e9}]]
}
puts [format "after_fall_ns = %.4f" [expr {$after * 1e9}]]
puts [format "fall_distance_ns = %.4f" [expr {abs($after) * 1e9}]]
puts "function_ok = $all_ok"
puts "runs = $number"
