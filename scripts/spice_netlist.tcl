#!/usr/bin/env tclsh
# Kit SPICE netlist from a Yosys JSON netlist
# Usage: tclsh scripts/spice_netlist.tcl NETLIST.json KIT_CELLS.spice OUT.spice

package require Tcl 8.6
package require json

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

# Read the pin order of every kit cell
proc read_kit_pins {path} {
    set pins [dict create]
    set handle [open $path r]
    set line ""
    while {[gets $handle text] >= 0} {
        # join continuation lines
        if {[string match "+*" $text]} {
            append line " " [string range $text 1 end]
            continue
        }
        if {[string match -nocase ".subckt *" $line]} {
            dict set pins [lindex $line 1] [lrange $line 2 end]
        }
        set line $text
    }
    if {[string match -nocase ".subckt *" $line]} {
        dict set pins [lindex $line 1] [lrange $line 2 end]
    }
    close $handle
    return $pins
}

# Yosys numbers nets from 2 and writes constants as "0", "1", "x" or "z"
proc is_net {bit} {
    return [expr {[string is integer -strict $bit] && $bit >= 2}]
}

# Make a legal SPICE node name
proc clean_name {name} {
    set name [string trimleft $name "\\"]
    regsub -all {\[(\d+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name {_} name
    return $name
}

lassign $argv json_path kit_path out_path
if {[llength $argv] != 3} {
    fail "usage: spice_netlist.tcl NETLIST.json KIT_CELLS.spice OUT.spice"
}
foreach path [list $json_path $kit_path] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

set handle [open $json_path r]
set design [json::json2dict [read $handle]]
close $handle
set modules [dict get $design modules]
if {[dict size $modules] != 1} {
    fail "expected one module in $json_path, found [dict size $modules]"
}
set top [lindex [dict keys $modules] 0]
set module [dict get $modules $top]
set kit_pins [read_kit_pins $kit_path]

# Name the port bits; bus bits become NAMEn as the interface lists them
set node_of [dict create]
set port_nodes {}
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set index 0} {$index < $width} {incr index} {
        set bit [lindex $bits end-$index]
        set node [expr {$width == 1 ? $port : "$port[expr {$width - 1 - $index}]"}]
        if {![is_net $bit]} {
            fail "port $port is tied to a constant"
        }
        if {[dict exists $node_of $bit]} {
            fail "ports [dict get $node_of $bit] and $node share one net"
        }
        dict set node_of $bit $node
        lappend port_nodes $node
    }
}
foreach supply {VDD VSS} {
    if {$supply in $port_nodes} {
        fail "$top already has a port named $supply"
    }
}

# Name internal nets from their public wire names where there is one
set used [dict create]
foreach node $port_nodes {
    dict set used $node 1
}
dict for {wire info} [dict get $module netnames] {
    if {[dict get $info hide_name]} {
        continue
    }
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set index 0} {$index < $width} {incr index} {
        set bit [lindex $bits $index]
        if {![is_net $bit] || [dict exists $node_of $bit]} {
            continue
        }
        set node [clean_name [expr {$width == 1 ? $wire : "${wire}_$index"}]]
        if {[dict exists $used $node]} {
            continue
        }
        dict set node_of $bit $node
        dict set used $node 1
    }
}

# Write the instances
set lines {}
set count 0
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $kit_pins $type]} {
        fail "cell $type of instance $name is not in $kit_path"
    }
    set connections [dict get $cell connections]
    set nodes {}
    foreach pin [dict get $kit_pins $type] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
            continue
        }
        # A tie cell often uses one of its two outputs
        if {![dict exists $connections $pin]} {
            if {[string match "*__conb_*" $type]} {
                lappend nodes "unused_[expr {$count + 1}]_$pin"
                continue
            }
            fail "pin $pin of $type ($name) is not connected"
        }
        set bit [lindex [dict get $connections $pin] 0]
        if {![is_net $bit]} {
            fail "pin $pin of $name is tied to constant $bit"
        }
        if {![dict exists $node_of $bit]} {
            dict set node_of $bit "n$bit"
        }
        lappend nodes [dict get $node_of $bit]
    }
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $kit_pins $type]} {
            fail "pin $pin of $type ($name) is not in the kit subcircuit"
        }
    }
    incr count
    if {[dict get $cell hide_name]} {
        set instance "X$count"
    } else {
        set instance "X[clean_name $name]"
    }
    lappend lines "$instance [join $nodes] $type"
}

set handle [open $out_path w]
puts $handle "* Generated by scripts/spice_netlist.tcl from the Yosys netlist of $top, do not edit"
puts $handle ".subckt $top [join $port_nodes] VDD VSS"
foreach line $lines {
    puts $handle $line
}
puts $handle ".ends $top"
close $handle
puts "spice_netlist: wrote $out_path ($count instances)"
