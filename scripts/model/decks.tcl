# Block decks of the model bench, run through the sign-off header and netlist

package require Tcl 8.6

namespace eval ::decks {}

# Stop a command bench that is not run through signoff, which sets its folder, header, netlist
# and supply
proc ::decks::require_signoff {bench} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            puts stderr "$bench: $name is not set; run this bench through signoff"
            exit 1
        }
    }
}

# The path to include for a project file
# A file that names a co-simulated model by $ROOT is copied into the run folder with the model
# linked there, since ngspice lowers the case of a path in sim_args; its own includes are made
# absolute.
proc ::decks::include {root path folder} {
    set source [file join $root $path]
    set handle [open $source r]
    set text [read $handle]
    close $handle
    if {![regexp {sim_args=\["\$ROOT/([^"]+)"\]} $text -> model]} {
        return $source
    }
    set link [file join $folder [file tail $model]]
    file delete -force $link
    file link -symbolic $link [file join $root $model]
    set output {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> inner]} {
            set line ".include \"[file join $root $inner]\""
        }
        lappend output [string map [list "\$ROOT/$model" "./[file tail $model]"] $line]
    }
    set copy [file join $folder [file tail $path]]
    set handle [open $copy w]
    puts -nonewline $handle [join $output "\n"]
    close $handle
    return $copy
}

# Write a copy of a deck with the header, the netlist, absolute includes and new parameters
proc ::decks::prepare {root deck folder name header netlist parameters} {
    set handle [open [file join $root $deck] r]
    set lines [split [read $handle] "\n"]
    close $handle

    set seen {}
    set output {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            switch -- $path {
                header.spice { set line ".include \"$header\"" }
                cells.spice  { set line ".include \"$netlist\"" }
                kit_cells.spice {
                    # The kit's standard cells, which a command bench's netlist leaves out
                    if {![info exists ::env(PDK_ROOT)]} {
                        error "decks: $deck needs the kit's cells, and PDK_ROOT is not set"
                    }
                    set line ".include \"[file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\""
                }
                default      {
                    # run/ names a file that the bench wrote into the run folder
                    if {[string match run/* $path]} {
                        set line ".include \"[file join $folder [string range $path 4 end]]\""
                    } else {
                        set line ".include \"[::decks::include $root $path $folder]\""
                    }
                }
            }
        } elseif {[regexp {^\.(c?s?param)\s+(\w+)\s*=} $line -> kind key] && [dict exists $parameters $key]} {
            set line ".$kind $key=[dict get $parameters $key]"
            lappend seen $key
        }
        lappend output $line
    }

    # Refuse a parameter that the deck does not hold
    dict for {key value} $parameters {
        if {$key ni $seen} {
            error "decks: $deck has no parameter $key"
        }
    }
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle [join $output "\n"]
    close $handle
    return $path
}

# Run one deck in its folder; any error line, a missing output file or a failed exit is fatal
proc ::decks::run {path outputs} {
    set folder [file dirname $path]
    set log [file rootname $path].log
    foreach output $outputs {
        file delete -force [file join $folder $output]
    }
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $path] < /dev/null >& $log} message]
    cd $here
    if {$status} {
        # ngspice reports some failures only through its exit status
        if {![file exists $log]} {
            error "decks: ngspice did not run [file tail $path]: $message"
        }
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        # ngspice can append an error to a progress line, so look anywhere in the line
        if {[regexp -nocase {^\s*(error|fatal)\b|\m(error|fatal)\s*:|timestep too small|simulation\(s\) aborted|unable to open|undefined parameter|no such command|failed!} $line]} {
            error "decks: [file tail $path]: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "decks: ngspice failed on [file tail $path]: $message (see $log)"
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "decks: [file tail $path] wrote no $output (see $log)"
        }
    }
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}
