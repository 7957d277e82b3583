# Model bench measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model extract.tcl]
source [file join $root scripts model decks.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Build a first-order preamplifier answer to a CSA waveform
proc lowpass {times csa baseline rest gain tau} {
    set y $rest
    set previous [lindex $times 0]
    set result {}
    foreach t $times x $csa {
        set y [expr {$y + ($gain * ($x - $baseline) + $rest - $y) * ($t - $previous) / $tau}]
        lappend result $y
        set previous $t
    }
    return $result
}

# CSA pulse with a known answer
test model-1.1 {CSA gain, slope and knee of a known pulse} -body {
    lassign [wrdata::vector [wrdata::read [case model_csa_pulse.txt]] 1] times values
    set pulse [extract::csa $times $values 100e-9 10000]
    list [near [dict get $pulse gain_uv_per_e] 30.0 0.05] [near [dict get $pulse slope_mv_per_ns] 5.0 0.05] \
        [near [dict get $pulse knee_mv] 50.0 0.15] [near [dict get $pulse rise_ns] 4.0 0.3]
} -result {1 1 1 1}

test model-1.2 {an inverted pulse is refused} -body {
    lassign [wrdata::vector [wrdata::read [case model_csa_pulse.txt]] 1] times values
    set inverted {}
    foreach value $values {
        lappend inverted [expr {0.8 - $value}]
    }
    extract::csa $times $inverted 100e-9 10000
} -returnCodes error -match glob -result {*only*V high*}

test model-1.3 {a garbled pulse file fails} -body {
    wrdata::read [case model_csa_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric*}

test model-1.4 {a missing pulse file fails} -body {
    wrdata::read [case model_csa_absent.txt]
} -returnCodes error -match glob -result {*no such file*}

test model-1.5 {a waveform of unequal lists fails} -body {
    extract::csa {0 1 2} {0.4 0.5} 0 100
} -returnCodes error -match glob -result {*two equal lists*}

# Preamplifier fit
test model-2.1 {preamplifier gain and time constant of a known first-order answer} -body {
    lassign [wrdata::vector [wrdata::read [case model_csa_pulse.txt]] 1] times values
    set latch [lowpass $times $values 0.4 -0.12 4.0 10e-9]
    set fit [extract::preamp $times $values $times $latch 95e-9 250e-9 0.4 -0.12]
    list [near [dict get $fit gain] 4.0 0.03] [near [dict get $fit tau_ns] 10.0 0.05]
} -result {1 1}

test model-2.2 {a latch input twice as large doubles the gain} -body {
    lassign [wrdata::vector [wrdata::read [case model_csa_pulse.txt]] 1] times values
    set latch [lowpass $times $values 0.4 -0.12 8.0 10e-9]
    set fit [extract::preamp $times $values $times $latch 95e-9 250e-9 0.4 -0.12]
    near [dict get $fit gain] 8.0 0.03
} -result 1

# Loop strobes with a known decision law
# CLK40 rises at 25 ns and the start pulse at 26.5 ns is 8 ns wide. Each loop strobe decides
# 0.5 + 1.0 ln(1 + 0.1 / v) ns after it rises, falls 0.6 ns after the decision and stays low
# for 1.8 ns.
proc loop_case {{fall 0.6e-9}} {
    set strobe_t {0}
    set strobe_v {0}
    set decision_t {0}
    set decision_v {0}
    set latch_t {0}
    set latch_v {0.6}
    set time 26.5e-9
    set inputs {0.6}
    for {set n 0} {$n < 20} {incr n} {
        lappend inputs [expr {0.6 * pow(0.75, $n)}]
    }
    set first 1
    foreach input $inputs {
        if {$first} {
            set decide 1.0e-9
            set high 8e-9
        } else {
            set decide [expr {0.5e-9 + 1.0e-9 * log(1.0 + 0.1 / $input)}]
            set high [expr {$decide + $fall}]
        }
        lappend latch_t [expr {$time - 0.3e-9}] [expr {$time - 0.05e-9}]
        lappend latch_v $input $input
        lappend strobe_t [expr {$time - 0.01e-9}] [expr {$time + 0.01e-9}] \
            [expr {$time + $high - 0.01e-9}] [expr {$time + $high + 0.01e-9}]
        lappend strobe_v 0 1.8 1.8 0
        lappend decision_t [expr {$time + $decide - 0.01e-9}] [expr {$time + $decide + 0.01e-9}] \
            [expr {$time + $high + 0.2e-9}] [expr {$time + $high + 0.22e-9}]
        lappend decision_v 0 1.8 1.8 0
        set time [expr {$time + $high + 1.8e-9}]
        set first 0
    }
    set clock_t [list 0 24.99e-9 25.01e-9 37.49e-9 37.51e-9 49.99e-9 50.01e-9]
    set clock_v [list 0 0 1.8 1.8 0 0 1.8]
    return [list $strobe_t $strobe_v $clock_t $clock_v $latch_t $latch_v $decision_t $decision_v]
}

test model-3.1 {start pulse, loop timing and decision law of a known train} -body {
    set loop [extract::oscillator {*}[loop_case] 0.9]
    list [format %.2f [dict get $loop strobe_delay_ns]] [format %.2f [dict get $loop start_width_ns]] \
        [format %.2f [dict get $loop loop_fall_ns]] [format %.2f [dict get $loop loop_low_ns]] \
        [format %.2f [dict get $loop loop_decide_min_ns]] [format %.2f [dict get $loop loop_decide_tau_ns]] \
        [expr {abs([dict get $loop loop_decide_knee_mv] - 100.0) < 10.0}]
} -result {1.50 8.00 0.60 1.80 0.50 1.00 1}

test model-3.2 {a longer fall delay moves the fall, not the decision law} -body {
    set loop [extract::oscillator {*}[loop_case 1.2e-9] 0.9]
    list [format %.2f [dict get $loop loop_fall_ns]] [format %.2f [dict get $loop loop_decide_tau_ns]]
} -result {1.20 1.00}

test model-3.3 {a loop that never decides above balance is refused} -body {
    lassign [loop_case] strobe_t strobe_v clock_t clock_v latch_t latch_v decision_t decision_v
    extract::oscillator $strobe_t $strobe_v $clock_t $clock_v $latch_t [lmap value $latch_v {expr {-$value}}] \
        $decision_t $decision_v 0.9
} -returnCodes error -match glob -result {*loop decisions above balance*}

test model-3.4 {a loop of three strobes is refused} -body {
    lassign [loop_case] strobe_t strobe_v clock_t clock_v latch_t latch_v decision_t decision_v
    extract::oscillator [lrange $strobe_t 0 12] [lrange $strobe_v 0 12] $clock_t $clock_v $latch_t $latch_v \
        $decision_t $decision_v 0.9
} -returnCodes error -match glob -result {*only 3 strobes*}

test model-3.5 {a loop with no decision flag is refused} -body {
    lassign [loop_case] strobe_t strobe_v clock_t clock_v latch_t latch_v decision_t decision_v
    extract::oscillator $strobe_t $strobe_v $clock_t $clock_v $latch_t $latch_v {0 1e-6} {0 0} 0.9
} -returnCodes error -match glob -result {*decided before they fell*}

# Latch decision law
test model-7.1 {decision law of times on a known law} -body {
    set inputs {1e-4 1e-3 1e-2}
    set times [lmap v $inputs {expr {0.8e-9 + 0.07e-9 * log(1e-3 / $v)}}]
    set law [extract::decision_law $inputs $times]
    list [format %.3f [expr {[dict get $law t0] * 1e9}]] [format %.3f [expr {[dict get $law tau] * 1e9}]]
} -result {0.800 0.070}

test model-7.2 {the law does not depend on the order of the inputs} -body {
    set law [extract::decision_law {1e-2 1e-4 1e-3} {0.6388e-9 0.9612e-9 0.8e-9}]
    format %.3f [expr {[dict get $law tau] * 1e9}]
} -result 0.070

test model-7.3 {decisions that speed up as the input falls are refused} -body {
    extract::decision_law {1e-4 1e-3 1e-2} {0.6e-9 0.8e-9 1.0e-9}
} -returnCodes error -match glob -result {*does not grow*}

test model-7.4 {a garbled decision time is refused} -body {
    extract::decision_law {1e-4 1e-3} {0.9e-9 nan}
} -returnCodes error -match glob -result {*not a number*}

test model-7.5 {a negative input is refused} -body {
    extract::decision_law {-1e-4 1e-3} {0.9e-9 0.8e-9}
} -returnCodes error -match glob -result {*positive*}

test model-7.6 {median of an even and an odd list, in any order} -body {
    list [extract::median {3 1 2}] [extract::median {4 1 3 2}] [extract::median {1 2 4 3}]
} -result {2 2.5 2.5}

# Refused INL of a sweep with a lost hit
test model-8.1 {a sweep with every hit gives its INL} -body {
    format %.3f [extract::sweep_inl {1 2 3 4 5} {1 2 5 4 5} {0 0 0 0 0}]
} -result 1.600

test model-8.2 {a lost hit names its charge and gives no figure} -body {
    extract::sweep_inl {3 4 5 6} {0 2 3 4} {1 0 0 0}
} -returnCodes error -result {no INL figure, because the hit was lost at 3 ke-}

test model-8.3 {two lost hits are both named} -body {
    extract::sweep_inl {3 4 5 6} {0 2 3 0} {1 0 0 1}
} -returnCodes error -result {no INL figure, because the hit was lost at 3, 6 ke-}

test model-8.4 {a sweep without its lost flags fails} -body {
    extract::sweep_inl {3 4 5} {1 2 3} {0 0}
} -returnCodes error -match glob -result {*lost flag*}

# INL and the distance from a clock edge
test model-4.1 {INL of counts on a line is zero} -body {
    extract::inl {3 4 5 6 7} {2 4 6 8 10}
} -result 0.0

test model-4.2 {INL of one count off the line, against the least-squares line} -body {
    format %.3f [extract::inl {1 2 3 4 5} {1 2 5 4 5}]
} -result 1.600

test model-4.3 {INL does not depend on the order of the points} -body {
    format %.3f [extract::inl {5 4 3 2 1} {5 4 5 2 1}]
} -result 1.600

test model-4.4 {INL needs three points} -body {
    extract::inl {1 2} {1 2}
} -returnCodes error -match glob -result {*at least three*}

test model-4.5 {INL refuses a text count} -body {
    extract::inl {1 2 3} {1 x 3}
} -returnCodes error -match glob -result {*not a number*}

test model-5.1 {distance to the nearest edge, edges in either order} -body {
    lmap edges {{100e-9 125e-9} {125e-9 100e-9}} time {110e-9 120e-9} {
        format %.2f [expr {[extract::edge_distance $time $edges] * 1e9}]
    }
} -result {10.00 5.00}

test model-5.2 {distance with no edge fails} -body {
    extract::edge_distance 110e-9 {}
} -returnCodes error -match glob -result {*no edges*}

# Deck preparation
test model-6.1 {a deck parameter that does not exist is refused} -setup {
    set folder [makeDirectory model_decks]
} -body {
    decks::prepare $root benches/model/osc.sp $folder osc header.spice cells.spice {nosuch 1}
} -cleanup {
    removeDirectory model_decks
} -returnCodes error -match glob -result {*no parameter nosuch*}

test model-6.2 {the header and netlist replace their placeholders} -setup {
    set folder [makeDirectory model_decks]
} -body {
    set path [decks::prepare $root benches/model/osc.sp $folder osc /h/header.spice /n/cells.spice {tstep 250n}]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    list [regexp {\.include "/h/header.spice"} $text] [regexp {\.include "/n/cells.spice"} $text] \
        [regexp {(?n)^\.param tstep=250n$} $text]
} -cleanup {
    removeDirectory model_decks
} -result {1 1 1}

cleanupTests
