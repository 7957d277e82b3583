#!/usr/bin/env tclsh
# Block benches at the crossings of the specification's ranges

package require Tcl 8.6

set config signoff/crossings/piaz.toml
set out build/crossings
set report doc/crossings.md
set benches {stability startup threshold fast noise hold}
set corners {ss_hot ss_cold_high ff_hot_low ff_passives_high ss_passives_low}
set descriptions {
    ss_hot           {ss devices, 1.62 V, 60 C, res and cap high}
    ss_cold_high     {ss devices, 1.98 V, -30 C, res and cap high}
    ff_hot_low       {ff devices, 1.62 V, 60 C, res and cap low}
    ff_passives_high {ff devices, 1.98 V, 60 C, res and cap high}
    ss_passives_low  {ss devices, 1.62 V, -30 C, res and cap low}
}

# Run every bench at every crossing; a failed run still leaves its logs
puts "crossings: running [join $benches {, }] at [join $corners {, }]"
set started [clock seconds]
set status [catch {
    exec signoff sim $config {*}$benches --corner [join $corners ,] --out $out -j 6 >@ stdout 2>@ stderr
} message]
if {$status} {
    puts "crossings: signoff sim reported a failure: [lindex [split $message \n] end]"
}
set elapsed [expr {[clock seconds] - $started}]

# Collect every figure a run printed, from its deck and its post script
proc figures_of {folder} {
    set found {}
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            continue
        }
        set handle [open $path r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
                dict set found $key $value
            }
        }
        close $handle
    }
    return $found
}

# Read the limit and status of each row from the table signoff wrote
proc rows_of {path} {
    set rows {}
    if {![file exists $path]} {
        return $rows
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        set cells [lrange [split $line |] 1 end-1]
        if {[llength $cells] == 8 && [string trim [lindex $cells 0]] ni {Row ---}} {
            lappend rows [lmap cell $cells {string trim $cell}]
        }
    }
    close $handle
    return $rows
}

# Write the report
set handle [open $report w]
puts $handle "# Crossings\n"
puts $handle "The block benches ran once at the crossings of the specification's supply, temperature and"
puts $handle "process ranges, outside CI, with `make crossings` (scripts/crossings.tcl), with piaz_disc extracted"
puts $handle "from its layout and the other blocks as schematic netlists, on"
puts $handle "[clock format [clock seconds] -format %Y-%m-%d -gmt 1] from commit [exec git rev-parse --short HEAD]"
puts $handle "([expr {[exec git status --porcelain -- . :!$report] eq {} ? {clean tree} : {with uncommitted changes}}]). The run took $elapsed s."
puts $handle "Every figure that a bench printed is listed, failures too. An empty cell means that the run gave"
puts $handle "no figure, which is a failure of that run. This file is written by scripts/crossings.tcl;"
puts $handle "the status column is signoff's own wording for a design run.\n"
puts $handle "| crossing | conditions |\n|---|---|"
foreach corner $corners {
    puts $handle "| $corner | [dict get $descriptions $corner] |"
}
puts $handle "\n## Rows\n"
puts $handle "| row | limit | unit | worst | where | status |\n|---|---|---|---|---|---|"
foreach row [rows_of [file join $out spec table.md]] {
    lassign $row about limit worst unit where least greatest state
    puts $handle "| $about | $limit | $unit | $worst | $where | $state |"
}
foreach bench $benches {
    puts $handle "\n## $bench\n"
    set names {}
    set table {}
    foreach corner $corners {
        set figures [figures_of [file join $out spec $bench $corner]]
        dict for {key value} $figures {
            if {$key ni $names} {
                lappend names $key
            }
        }
        dict set table $corner $figures
    }
    puts $handle "| figure | [join $corners { | }] |"
    puts $handle "|---|[string repeat ---| [llength $corners]]"
    if {[llength $names] == 0} {
        puts $handle "| no figure | [string repeat { |} [llength $corners]]"
    }
    foreach key $names {
        set cells {}
        foreach corner $corners {
            set figures [dict get $table $corner]
            lappend cells [expr {[dict exists $figures $key] ? [format %.4g [dict get $figures $key]] : ""}]
        }
        puts $handle "| $key | [join $cells { | }] |"
    }
}
close $handle
puts "crossings: wrote $report"
