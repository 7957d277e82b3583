# Settling wait of the benches against the sequencer

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set handle [open [file join $::root $path] r]
    set text [read $handle]
    close $handle
    return $text
}

# Return every nsettle value that a deck or include defines
proc bench_settle {path} {
    set values {}
    foreach line [split [read_file $path] "\n"] {
        if {[regexp {^\.param\M.*\mnsettle\s*=\s*([0-9]+)} $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# Read the sequencer's own wait from the RTL
proc rtl_settle {} {
    if {![regexp {localparam\s+int\s+SETTLE_CYCLES\s*=\s*([0-9]+)\s*;} [read_file rtl/piaz_seq.sv] -> value]} {
        error "no SETTLE_CYCLES in rtl/piaz_seq.sv"
    }
    return $value
}

# Check each bench that writes its own phase sources
foreach path {benches/include/phases.inc benches/late_hit.sp benches/range.sp} {
    test settle-[file tail $path] "$path waits as many cycles as piaz_seq" -body {
        set values [bench_settle $path]
        if {[llength $values] != 1} {
            error "$path defines nsettle [llength $values] times"
        }
        expr {[lindex $values 0] == [rtl_settle]}
    } -result 1
}

cleanupTests
