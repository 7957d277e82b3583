# Channel function measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts measure channel.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] piaz-channel-test-[pid]]
file mkdir $scratch

# Run the post on a deck of tests/cases against a run folder and return {exit_code output}
proc run_channel {deck folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 \
        [info nameofexecutable] $::script [file join $::cases $deck] 2>@1} output]
    return [list $code $output]
}

proc figures {output} {
    return [lsearch -all -inline -regexp [split $output "\n"] {^(function_ok|count) = }]
}

# Copy a known-answer run into a fresh folder as channel.dat, optionally rewritten line by line
proc run_folder {name {rewrite {}} {run channel_run.dat}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set handle [open [file join $::cases $run] r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    if {$rewrite ne ""} {
        set lines [apply $rewrite $lines]
    }
    set handle [open [file join $folder channel.dat] w]
    puts $handle [join $lines "\n"]
    close $handle
    return $folder
}

set good [run_folder good]

# Known answers
test channel-1.1 {a working channel passes with the count of its first hit} -body {
    set result [run_channel channel_good.sp $good]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {0 {{function_ok = 1} {count = 10}}}

test channel-1.2 {windows listed latest first still give the earliest hit's count} -body {
    figures [lindex [run_channel channel_order_first.sp $good] 1]
} -result {{function_ok = 1} {count = 10}}

test channel-1.3 {windows listed earliest first give the earliest hit's count} -body {
    figures [lindex [run_channel channel_order_second.sp $good] 1]
} -result {{function_ok = 1} {count = 4}}

test channel-1.4 {a hit of one decision passes} -body {
    figures [lindex [run_channel channel_small.sp $good] 1]
} -result {{function_ok = 1} {count = 1}}

test channel-1.5 {a count one short fails} -body {
    figures [lindex [run_channel channel_short.sp $good] 1]
} -result {{function_ok = 0} {count = 4}}

test channel-1.6 {HIT that rises 5 ns after a clock edge fails} -body {
    figures [lindex [run_channel channel_late.sp $good] 1]
} -result {{function_ok = 0} {count = 10}}

test channel-1.7 {a decision in a quiet window fails} -body {
    figures [lindex [run_channel channel_stray.sp $good] 1]
} -result {{function_ok = 0} {count = 10}}

test channel-1.8 {a hit window with no decision fails} -body {
    figures [lindex [run_channel channel_no_decision.sp $good] 1]
} -result {{function_ok = 0} {count = 10}}

test channel-1.9 {every window is printed with its verdict} -body {
    set lines [split [lindex [run_channel channel_no_decision.sp $good] 1] "\n"]
    list [llength [lsearch -all -regexp $lines {^hit 500-850 ns: .*: ok$}]] \
         [llength [lsearch -all -regexp $lines {^hit 2050-2300 ns: decisions 0, .*: FAIL$}]]
} -result {1 1}

# Broken decks
foreach {number deck what} {
    2.1 channel_no_window.sp   {a deck with no window line}
    2.2 channel_bad_window.sp  {a window line without its end}
    2.3 channel_bad_kind.sp    {an unknown window kind}
    2.4 channel_bad_time.sp    {a window time with a SPICE suffix}
    2.5 channel_overlap.sp     {overlapping windows}
    2.6 channel_quiet_only.sp  {a deck with no hit window}
    2.7 channel_beyond.sp      {a window past the end of the run}
    2.8 channel_missing.sp     {a missing deck}
} {
    test channel-$number "$what fails with no figures" -body {
        set result [run_channel $deck $good]
        list [lindex $result 0] [figures [lindex $result 1]]
    } -result {1 {}}
}

test channel-2.9 {a deck given twice fails} -body {
    catch {exec env SIGNOFF_DIR=$good [info nameofexecutable] $script \
        [file join $cases channel_good.sp] [file join $cases channel_good.sp] 2>@1}
} -result 1

# Broken runs
test channel-3.1 {a missing run fails with no figures} -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    set result [run_channel channel_good.sp $folder]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {1 {}}

test channel-3.2 {a garbled field fails with no figures} -body {
    set folder [run_folder garbled {{lines} {
        lset lines 200 [regsub {1\.800000e\+00} [lindex $lines 200] oops]
        return $lines
    }}]
    set result [run_channel channel_good.sp $folder]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {1 {}}

test channel-3.3 {a run cut inside a line fails with no figures} -body {
    set folder [run_folder truncated {{lines} {
        set last [lindex $lines end]
        lset lines end [string range $last 0 [expr {[string length $last] / 2}]]
        return $lines
    }}]
    set result [run_channel channel_good.sp $folder]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {1 {}}

test channel-3.4 {a run that ends early fails with no figures} -body {
    set folder [run_folder early {{lines} {
        return [lrange $lines 0 200]
    }}]
    set result [run_channel channel_good.sp $folder]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {1 {}}

test channel-3.5 {a run with a vector missing fails with no figures} -body {
    set folder [run_folder narrow {{lines} {
        set narrow {}
        foreach line $lines {
            lappend narrow [join [lrange [regexp -all -inline {\S+} $line] 0 end-2]]
        }
        return $narrow
    }}]
    set result [run_channel channel_good.sp $folder]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {1 {}}

test channel-3.6 {an empty run fails with no figures} -body {
    set folder [run_folder empty {{lines} {
        return {}
    }}]
    set result [run_channel channel_good.sp $folder]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {1 {}}

# Capture instant, COUNT read and its hold
set capture [run_folder capture {} channel_capture.dat]

test channel-4.1 {decisions taken at the rise of STROBE pass with the count of the first hit} -body {
    set result [run_channel channel_capture_good.sp $capture]
    list [lindex $result 0] [figures [lindex $result 1]]
} -result {0 {{function_ok = 1} {count = 7}}}

test channel-4.2 {a decision that ends 0.1 ns after the fall of its strobe is counted at the next rise} -body {
    set lines [split [lindex [run_channel channel_capture_good.sp $capture] 1] "\n"]
    llength [lsearch -all -regexp $lines {^hit 200-520 ns: decisions 7, COUNT 7 at 428\.1 ns .*: ok$}]
} -result 1

test channel-4.3 {the stale decision at the first strobe after the baseline phase is left out} -body {
    set lines [split [lindex [run_channel channel_capture_good.sp $capture] 1] "\n"]
    llength [lsearch -all -regexp $lines {^quiet 60-190 ns: decisions 0, .*: ok$}]
} -result 1

test channel-4.4 {COUNT is read after a HIT fall that comes after the window} -body {
    set lines [split [lindex [run_channel channel_capture_good.sp $capture] 1] "\n"]
    llength [lsearch -all -regexp $lines {^hit 700-870 ns: decisions 5, COUNT 5 at 903\.1 ns .*: ok$}]
} -result 1

test channel-4.5 {decisions read at the fall of STROBE would miss the late decision} -body {
    set folder [run_folder swapped {{lines} {
        set swapped {}
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            lset fields 5 [format %e [expr {1.8 - [lindex $fields 5]}]]
            lappend swapped " [join $fields {  }]"
        }
        return $swapped
    }} channel_capture.dat]
    figures [lindex [run_channel channel_capture_good.sp $folder] 1]
} -result {{function_ok = 0} {count = 7}}

foreach {number deck what count} {
    4.6 channel_capture_overrun.sp {HIT that falls only inside the next window}       7
    4.7 channel_capture_late.sp    {COUNT that loads 3.5 ns after HIT falls}          5
    4.8 channel_capture_cleared.sp {COUNT cleared 10 ns after it loads}               2
    4.9 channel_capture_over.sp    {COUNT one over the decisions}                     4
    4.10 channel_capture_under.sp  {COUNT one under the decisions}                    3
} {
    test channel-$number "$what fails" -body {
        figures [lindex [run_channel $deck $capture] 1]
    } -result [list {function_ok = 0} "count = $count"]
}

file delete -force $scratch
cleanupTests
