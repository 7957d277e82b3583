# Channel function measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts measure channel.tcl]
set vectors {clk40 az strobe disc hit count5 count4 count3 count2 count1 count0}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] piaz-channel-test-[pid]]
file mkdir $scratch

# Write a wrdata file of digital vectors, each given as its level at time 0 and the times at
# which it toggles. Edges are 0.2 ns ramps, so a crossing at 0.9 V lies 0.1 ns after the toggle.
proc write_run {path waves} {
    set times {0.0 3.2e-6}
    dict for {name wave} $waves {
        foreach toggle [lrange $wave 1 end] {
            lappend times $toggle [expr {$toggle + 0.2e-9}]
        }
    }
    set times [lsort -real -unique $times]
    set handle [open $path w]
    foreach time $times {
        set row {}
        foreach name $::vectors {
            set wave [dict get $waves $name]
            set level [lindex $wave 0]
            set value [expr {$level * 1.8}]
            foreach toggle [lrange $wave 1 end] {
                if {$time >= $toggle + 0.2e-9} {
                    set level [expr {1 - $level}]
                    set value [expr {$level * 1.8}]
                } elseif {$time > $toggle} {
                    set share [expr {($time - $toggle) / 0.2e-9}]
                    set value [expr {1.8 * ($level ? 1 - $share : $share)}]
                    break
                } else {
                    break
                }
            }
            lappend row [format %.6e $time] [format %.6e $value]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

# Clock edges every 25 ns
proc clock_toggles {} {
    set toggles {}
    for {set edge 0} {$edge < 128} {incr edge} {
        lappend toggles [expr {$edge * 25e-9}] [expr {$edge * 25e-9 + 12.5e-9}]
    }
    return $toggles
}

# A run with two baseline phases and a hit of the given decisions after each
proc hit_run {decisions count {hit_shift 0.0} {quiet_decision 0}} {
    set strobes [lrange [clock_toggles] 22 end]
    set waves [dict create clk40 [list 0 {*}[clock_toggles]] az {1 0.301e-6 1.05e-6 1.363e-6} strobe [list 0 {*}$strobes]]
    set disc_toggles {}
    if {$quiet_decision} {
        lappend disc_toggles 0.6001e-6 0.625e-6
    }
    set hit_toggles {}
    set count_toggles {}
    foreach start {0.75e-6 1.8e-6} {
        set stop [expr {$start + $decisions * 25e-9}]
        lappend disc_toggles [expr {$start + 0.3e-9}] [expr {$stop + 0.3e-9}]
        lappend hit_toggles [expr {$start + 25e-9 + 0.4e-9 + $hit_shift}] [expr {$stop + 25e-9 + 0.4e-9}]
    }
    dict set waves disc [list 0 {*}$disc_toggles]
    dict set waves hit [list 0 {*}$hit_toggles]

    # COUNT loads where HIT falls and clears in each baseline phase
    set fall_one [lindex $hit_toggles 1]
    set fall_two [lindex $hit_toggles 3]
    foreach bit {5 4 3 2 1 0} {
        set toggles {}
        if {($count >> $bit) & 1} {
            lappend toggles $fall_one 1.06e-6 $fall_two
        }
        dict set waves count$bit [list 0 {*}$toggles]
    }
    return $waves
}

# Run the script on a folder and return {exit_code output}
proc run_channel {folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 [info nameofexecutable] $::script 2>@1} output]
    return [list $code $output]
}

proc figures {output} {
    return [lsearch -all -inline -regexp [split $output "\n"] {^(function_ok|count_slow|count_fast) = }]
}

proc case_folder {name slow fast} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_run [file join $folder channel_slow.dat] $slow
    write_run [file join $folder channel_fast.dat] $fast
    return $folder
}

# Known answers
test channel-1.1 {a working channel passes with its counts} -body {
    set result [run_channel [case_folder good [hit_run 10 10] [hit_run 9 9]]]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {0 {{function_ok = 1} {count_slow = 10} {count_fast = 9}}}

test channel-1.2 {a count one short fails} -body {
    figures [lindex [run_channel [case_folder short [hit_run 10 9] [hit_run 9 9]]] 1]
} -result {{function_ok = 0} {count_slow = 9} {count_fast = 9}}

test channel-1.3 {the same miss in the other range fails too} -body {
    figures [lindex [run_channel [case_folder short_fast [hit_run 10 10] [hit_run 9 8]]] 1]
} -result {{function_ok = 0} {count_slow = 10} {count_fast = 8}}

test channel-1.4 {HIT that rises 5 ns after a clock edge fails} -body {
    figures [lindex [run_channel [case_folder late [hit_run 10 10 5e-9] [hit_run 9 9]]] 1]
} -result {{function_ok = 0} {count_slow = 10} {count_fast = 9}}

test channel-1.5 {a decision in the quiet window fails} -body {
    figures [lindex [run_channel [case_folder quiet [hit_run 10 10 0.0 1] [hit_run 9 9]]] 1]
} -result {{function_ok = 0} {count_slow = 10} {count_fast = 9}}

# Broken inputs
test channel-2.1 {a missing run fails} -body {
    set folder [file join $::scratch missing]
    file mkdir $folder
    write_run [file join $folder channel_slow.dat] [hit_run 10 10]
    lindex [run_channel $folder] 0
} -result 1

test channel-2.2 {a garbled run fails} -body {
    set folder [case_folder garbled [hit_run 10 10] [hit_run 9 9]]
    set handle [open [file join $folder channel_fast.dat] a]
    puts $handle "1.0e-6 0.0 1.0e-6 oops"
    close $handle
    lindex [run_channel $folder] 0
} -result 1

file delete -force $scratch
cleanupTests
