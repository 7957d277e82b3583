#!/usr/bin/env tclsh
# Logic sign-off bench around the channel model
# Usage: tclsh tests/logic/logic_bench.tcl

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic bench]}]
set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_verilog [file join $kit sky130A libs.ref sky130_fd_sc_hd verilog]
set bench [file join $root tests logic tb_logic_bench.sv]
set model [file join $root model piaz_model.sv]

# Sources of each run: the RTL with the cell models, then the synthesised netlists with the kit's models
set runs [list \
    rtl [list -sources [list $bench [file join $root tests logic cells.v] $model \
                           [file join $root rtl piaz_seq.sv] [file join $root rtl piaz_tot.sv]] \
             -defines {} -plusargs {}] \
    gates [list -sources [list $bench [file join $kit_verilog primitives.v] \
                             [file join $kit_verilog sky130_fd_sc_hd.v] $model \
                             [file join $root build logic piaz_seq.v] [file join $root build logic piaz_tot.v]] \
               -defines {-DFUNCTIONAL -DUNIT_DELAY=#0.05} -plusargs {}]]

# Read one figure that the testbench prints exactly once
proc figure {log name} {
    set values [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $log]
    if {[llength $values] != 2} {
        error "expected one \"$name = N\" line, found [expr {[llength $values] / 2}]"
    }
    return [lindex $values 1]
}

proc run_one {name settings} {
    set sources [dict get $settings -sources]
    foreach source $sources {
        if {![file readable $source]} {
            error "$name: cannot read $source"
        }
    }
    set image [file join $::folder $name.vvp]
    set log_path [file join $::folder $name.log]

    # Compile, then simulate with the log kept in the run folder
    puts "logic_bench: compiling the $name run"
    if {[catch {exec iverilog -g2012 {*}[dict get $settings -defines] -s tb_logic_bench -o $image \
            {*}$sources 2>@1} output]} {
        error "$name: iverilog failed: $output"
    }
    puts "logic_bench: simulating the $name run"
    set status [catch {exec vvp -n $image {*}[dict get $settings -plusargs] 2>@1} log]
    set handle [open $log_path w]
    puts $handle $log
    close $handle
    foreach line [split $log "\n"] {
        if {[string match FAIL* $line]} {
            puts "$name: $line"
        }
    }
    if {$status} {
        error "$name: vvp failed, see $log_path"
    }
    set failures [figure $log failures]
    set unknown [figure $log unknown_after_reset]
    puts "logic_bench: $name run, $failures failures, $unknown unknown output samples after reset"
    return [list $failures $unknown]
}

if {[catch {
    file mkdir $folder
    set failures 0
    set unknown 0
    foreach {name settings} $runs {
        lassign [run_one $name $settings] run_failures run_unknown
        incr failures $run_failures
        incr unknown $run_unknown
    }
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}
puts "failures = $failures"
puts "unknown_after_reset = $unknown"
