#!/usr/bin/env tclsh
# Netlist comparison
#
# Usage: tclsh scripts/compare_netlists.tcl OLD.spice NEW.spice
# Two xschem netlists of one cell are the same circuit when their .subckt lines match and their
# device lines, joined and sorted, are equal. Instance and net names count, because benches
# probe devices and nodes inside the cells by name.

proc device_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines and drop comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }

    # Keep one subcircuit
    set header {}
    set devices {}
    foreach line $lines {
        set line [regsub -all {\s+} $line " "]
        if {[string match -nocase ".subckt *" $line]} {
            if {$header ne ""} {
                error "$path: more than one .subckt"
            }
            set header $line
        } elseif {[string match -nocase ".ends*" $line]} {
            continue
        } else {
            lappend devices $line
        }
    }
    if {$header eq ""} {
        error "$path: no .subckt line"
    }
    if {![llength $devices]} {
        error "$path: no devices"
    }
    return [list $header [lsort $devices]]
}

if {[llength $argv] != 2} {
    puts stderr "usage: compare_netlists.tcl OLD.spice NEW.spice"
    exit 2
}
lassign $argv old new
if {[catch {
    lassign [device_lines $old] old_header old_devices
    lassign [device_lines $new] new_header new_devices
} message]} {
    puts stderr "compare_netlists: $message"
    exit 2
}

# Report every line found on one side only
set differences 0
if {$old_header ne $new_header} {
    puts "ports differ:\n  old: $old_header\n  new: $new_header"
    incr differences
}
foreach line $old_devices {
    if {[lsearch -exact -sorted $new_devices $line] < 0} {
        puts "only in old: $line"
        incr differences
    }
}
foreach line $new_devices {
    if {[lsearch -exact -sorted $old_devices $line] < 0} {
        puts "only in new: $line"
        incr differences
    }
}
if {[llength $old_devices] != [llength $new_devices]} {
    puts "device count differs: [llength $old_devices] old, [llength $new_devices] new"
    incr differences
}

if {$differences} {
    puts "[lindex $new_header 1]: $differences [expr {$differences == 1 ? "difference" : "differences"}]"
    exit 1
}
puts "[lindex $new_header 1]: same circuit, [llength $new_devices] lines"
