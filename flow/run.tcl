# OpenROAD flow of the channel logic
# Run as: tclsh flow/run.tcl [WORK_FOLDER]

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) orfs]
} else {
    set work [file join $root build flow orfs]
}
foreach name {FLOW_HOME PDK_ROOT} default {/opt/orfs/flow /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $default
    }
}

proc fail {message} {
    puts "flow: $message"
    exit 1
}

# Run one command into a log, and show its tail when it fails
proc run_logged {log args} {
    set status [catch {exec {*}$args >& $log} message]
    if {$status != 0} {
        if {[file exists $log]} {
            set handle [open $log r]
            set lines [split [read $handle] "\n"]
            close $handle
            puts [join [lrange $lines end-30 end] "\n"]
        }
        fail "[lindex $args 0] failed, see $log"
    }
}

# Start from an empty work folder, so that no earlier result is read
file delete -force $work
file mkdir $work
set design piaz_logic
set results [file join $work results sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set logs [file join $work logs sky130hd $design base]

# Run the stock flow from synthesis to the final report
puts "flow: ORFS for sky130hd in $work"
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work PIAZ_ROOT=$root FLOW_VARIANT=base]
set started [clock seconds]
run_logged [file join $work flow.log] {*}$make finish
puts "flow: routed in [expr {[clock seconds] - $started}] s"
foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $file]]} {
        fail "no $file in $results"
    }
}

# Check that the hand-instantiated clock gates and delay cells came through
proc kept_cells {netlist} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    return [lsort [regexp -all -inline {sky130_fd_sc_hd__(?:dlclkp|dlygate)\S*\s+\S+} $text]]
}
# The repair may add delay cells of its own for hold, so only the synthesised instances are compared
set synthesised [kept_cells [file join $results 1_2_yosys.v]]
set routed [kept_cells [file join $results 6_final.v]]
if {[llength $synthesised] == 0} {
    fail "no hand-instantiated cell in the synthesised netlist"
}
foreach cell $synthesised {
    if {$cell ni $routed} {
        fail "the hand-instantiated cell $cell is not in the routed netlist"
    }
}
puts "flow: [llength $synthesised] hand-instantiated cells kept"

# Time the routed block one corner at a time, the latch at the same corner
set env(PIAZ_RESULTS) $results
set env(PIAZ_REPORTS) $reports
set env(PIAZ_SDC) [file join $root flow piaz_logic.sdc]
set lib_folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
foreach corner {slow fast} latch {ss ff} lib {ss_n40C_1v60 ff_n40C_1v95} {
    set env(PIAZ_CORNER) $corner
    set env(PIAZ_LATCH_CORNER) $latch
    set env(PIAZ_LIB_FILES) [file join $lib_folder sky130_fd_sc_hd__$lib.lib]
    set timing_log [file join $work timing_$corner.log]
    run_logged $timing_log openroad -no_init -no_splash -threads 2 -exit [file join $root flow report.tcl]
    set handle [open $timing_log r]
    set text [read $handle]
    close $handle
    foreach check {setup hold} {
        if {![regexp -line "^piaz_slack $corner $check (\\S+)\$" $text -> value] ||
            ![string is double -strict $value] || abs($value) > 1e3} {
            fail "no finite $check slack at the $corner corner in $timing_log"
        }
        set slack($corner,$check) $value
    }
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" \
        $corner $slack($corner,setup) $slack($corner,hold)]
}

# Count what the detailed router left, from its metrics and its report
set metrics_file [file join $logs 5_2_route.json]
if {![file exists $metrics_file]} {
    fail "no router metrics in $metrics_file"
}
set handle [open $metrics_file r]
set metrics [read $handle]
close $handle
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> violations]} {
    fail "no detailedroute__route__drc_errors in $metrics_file"
}
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "no router report $drc_report"
}
set handle [open $drc_report r]
set listed [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
if {$listed != $violations} {
    fail "the router's metrics give $violations violations, its report lists $listed"
}

puts [format "setup_slack_ns = %.3f" [expr {min($slack(slow,setup), $slack(fast,setup))}]]
puts [format "hold_slack_ns = %.3f" [expr {min($slack(slow,hold), $slack(fast,hold))}]]
puts "route_violations = $violations"
