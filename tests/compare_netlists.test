# Netlist comparison tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts compare_netlists.tcl]

# Compare two case netlists and return {exit_code first_and_last_line}
proc compare {old new} {
    set code [catch {exec [info nameofexecutable] $::script [file join $::cases $old] [file join $::cases $new]} message options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $message] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test compare-1.1 {the same circuit in another order and line split} -body {
    compare compare_inj.spice compare_inj_redrawn.spice
} -result {0 {inj: same circuit, 4 lines}}

test compare-1.2 {the same circuit given the other way round} -body {
    compare compare_inj_redrawn.spice compare_inj.spice
} -result {0 {inj: same circuit, 4 lines}}

test compare-2.1 {a device twice as wide} -body {
    compare compare_inj.spice compare_inj_wide.spice
} -result {1 {inj: 2 differences}}

test compare-2.2 {an internal net that lost its name} -body {
    compare compare_inj.spice compare_inj_renamed.spice
} -result {1 {inj: 2 differences}}

test compare-2.3 {a device missing on the new side} -body {
    compare compare_inj.spice compare_inj_short.spice
} -result {1 {inj: 2 differences}}

test compare-2.4 {a device missing on the old side} -body {
    compare compare_inj_short.spice compare_inj.spice
} -result {1 {inj: 2 differences}}

test compare-2.5 {two ports swapped} -body {
    compare compare_inj.spice compare_inj_ports.spice
} -result {1 {inj: 1 difference}}

test compare-3.1 {a missing file fails} -body {
    compare compare_inj.spice compare_absent.spice
} -match glob -result {2 {compare_netlists: cannot read *}}

test compare-3.2 {a netlist with no subcircuit fails} -body {
    compare compare_no_subckt.spice compare_inj.spice
} -match glob -result {2 {compare_netlists: *no .subckt line}}

cleanupTests
