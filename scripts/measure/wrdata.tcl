# Reader for ngspice wrdata files

package require Tcl 8.6

namespace eval ::wrdata {
    namespace export read vector
}

# Read a wrdata file into a dict with keys names (empty without a header),
# columns (one list of numbers per column) and rows.
# Every malformed file is an error, so that a broken simulation never passes
# as a zero.
proc ::wrdata::read {path} {
    if {![file exists $path]} {
        error "wrdata: no such file: $path"
    }
    if {[catch {open $path r} handle]} {
        error "wrdata: cannot read $path: $handle"
    }
    set lines [split [::read $handle] "\n"]
    close $handle

    set names {}
    set rows {}
    set width 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # accept a header of vector names before the first row only
        set numeric 0
        foreach field $fields {
            if {[string is double -strict $field]} {
                incr numeric
            }
        }
        if {$numeric == 0 && [llength $rows] == 0 && [llength $names] == 0} {
            set names $fields
            set width [llength $fields]
            continue
        }
        if {$numeric != [llength $fields]} {
            error "wrdata: non-numeric field at $path line $number: $line"
        }
        foreach field $fields {
            if {[string match -nocase "*nan*" $field] || [string match -nocase "*inf*" $field]} {
                error "wrdata: non-numeric field $field at $path line $number"
            }
        }

        # every row must be as wide as the header or the first row
        if {$width == 0} {
            set width [llength $fields]
        }
        if {[llength $fields] != $width} {
            error "wrdata: $path line $number has [llength $fields] fields, expected $width"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "wrdata: no data in $path"
    }

    set columns {}
    for {set column 0} {$column < $width} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [expr {double([lindex $row $column])}]
        }
        lappend columns $values
    }
    return [dict create names $names columns $columns rows [llength $rows]]
}

# Return {x y} of one vector. The vector is given by position (1 for the
# first x-y pair) or by its name in the header.
# A header whose scale name is not repeated marks ngspice's single-scale form
# (wr_singlescale), with one x column followed by the vectors.
proc ::wrdata::vector {data selector} {
    set columns [dict get $data columns]
    set names [dict get $data names]
    set single [expr {[llength $names] > 2 && [lindex $names 2] ne [lindex $names 0]}]
    if {$single} {
        set count [expr {[llength $columns] - 1}]
    } else {
        set count [expr {[llength $columns] / 2}]
        if {[llength $columns] % 2 != 0} {
            error "wrdata: [llength $columns] columns, expected x-y pairs"
        }
    }

    # find the vector by position or by name
    if {[string is integer -strict $selector]} {
        set index $selector
    } else {
        set column [lsearch -exact -nocase [lrange $names 1 end] $selector]
        if {$column < 0 || (!$single && $column % 2 != 0)} {
            error "wrdata: no vector named $selector (header: $names)"
        }
        set index [expr {$single ? $column + 1 : $column / 2 + 1}]
    }
    if {$index < 1 || $index > $count} {
        error "wrdata: vector $selector out of range, the file holds $count"
    }

    if {$single} {
        return [list [lindex $columns 0] [lindex $columns $index]]
    }
    return [list [lindex $columns [expr {2 * $index - 2}]] [lindex $columns [expr {2 * $index - 1}]]]
}
