#!/usr/bin/env tclsh
# PIAZ model bench

package require Tcl 8.6
set root [pwd]
source [file join $root scripts model decks.tcl]
source [file join $root scripts model extract.tcl]

::decks::require_signoff model
set folder $::env(SIGNOFF_DIR)
set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
set charge 10000

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Read the threshold pin from the include that every bench uses
proc pin_setting {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+vth\s*=\s*(\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "no numeric .param vth in $path"
    }
    return $value
}

proc simulate {name deck parameters output} {
    global root folder
    set path [::decks::prepare $root $deck $folder $name $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $parameters]
    set seconds [::decks::run $path $output]
    file rename -force [file join $folder $output] [file join $folder $name.dat]
    puts "ran $name in $seconds s"
    return [::wrdata::read [file join $folder $name.dat]]
}

if {[catch {pin_setting [file join $root benches include pin.inc]} vth]} {
    fail $vth
}
puts "threshold pin $vth V"

# Run the front of each range with strobing held off
set taz 50.3e-9
set hit_time 346e-9
set fronts {}
if {[catch {
    foreach {range stop} {1 500n 0 760n} {
        set data [simulate front_$range benches/model/front.sp [list range $range qhit $charge thit 346n tstop $stop] front]
        lassign [::wrdata::vector $data 1] times csa
        lassign [::wrdata::vector $data 2] latch_times latch
        set arrival [expr {$hit_time + 0.5e-9}]
        set pulse [::extract::csa $times $csa $arrival $charge]
        set offset [::edges::value_at $latch_times $latch [expr {$taz + 123e-9}]]
        set rest [::edges::value_at $latch_times $latch [expr {$hit_time - 2e-9}]]
        set fit [::extract::preamp $times $csa $latch_times $latch [expr {$hit_time - 6e-9}] \
                     [expr {$hit_time + ($range ? 150e-9 : 400e-9)}] [dict get $pulse baseline] $rest]
        set cross_up [::extract::first_crossing $latch_times $latch 0.0 rise $arrival]
        set cross_down [::extract::first_crossing $latch_times $latch 0.0 fall $cross_up]
        dict set pulse offset_mv [expr {$offset * 1e3}]
        dict set pulse threshold_mv_per_vth [expr {($offset - $rest) / [dict get $fit gain] / $vth * 1e3}]
        dict set pulse pre_gain [dict get $fit gain]
        dict set pulse pre_tau_ns [dict get $fit tau_ns]
        dict set pulse pre_fit_error_mv [dict get $fit fit_error_mv]
        dict set pulse pre_swing_mv [dict get $fit swing_mv]
        dict set pulse crossing_delay_ns [expr {($cross_up - $arrival) * 1e9}]
        dict set pulse above_ns [expr {($cross_down - $cross_up) * 1e9}]
        dict set fronts $range $pulse
    }

    # Run the latch alone for its decision law
    set path [::decks::prepare $root benches/model/latch.sp $folder latch $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) {}]
    puts "ran latch in [::decks::run $path {}] s"
    set handle [open [file rootname $path].log r]
    set text [read $handle]
    close $handle
    set inputs {}
    set decision_times {}
    # Leave out a decision that went the wrong way, since the latch's memory outweighed its input
    foreach {input volts} {0.1m 1e-4 1m 1e-3 10m 1e-2} {
        if {![regexp -line "^decision $input (\\S+) (\\S+)\\s*\$" $text -> time right]
            || ![string is double -strict $time] || $right ni {0 1}} {
            error "the latch run printed no decision at $input V (see [file rootname $path].log)"
        }
        if {!$right} {
            puts [format "latch decision at %s V: %.3f ns, the wrong way, left out" $input $time]
            continue
        }
        lappend inputs $volts
        lappend decision_times [expr {$time * 1e-9}]
        puts [format "latch decision at %s V: %.3f ns" $input $time]
    }
    set law [::extract::decision_law $inputs $decision_times]

    # Run the loop of the drawn core from full input down to balance
    set data [simulate osc benches/model/osc.sp {} osc]
    lassign [::wrdata::vector $data 1] strobe_times strobe
    lassign [::wrdata::vector $data 5] clock_times clock
    lassign [::wrdata::vector $data 6] latch_times latch
    lassign [::wrdata::vector $data 7] decision_times decision
    set loop [::extract::oscillator $strobe_times $strobe $clock_times $clock $latch_times $latch \
                  $decision_times $decision $level]
} message]} {
    fail $message
}

set fast [dict get $fronts 1]
set slow [dict get $fronts 0]
puts "Extracted parameters (fast range unless named slow)"
foreach {name key} {gain_uv_per_e gain_uv_per_e rise_ns rise_ns peaking_ns peaking_ns
                    slope_mv_per_ns slope_mv_per_ns knee_mv knee_mv csa_fit_error_mv fit_error_mv
                    preamp_gain_v_per_v pre_gain preamp_tau_ns pre_tau_ns preamp_swing_mv pre_swing_mv
                    preamp_fit_error_mv pre_fit_error_mv
                    offset_mv offset_mv threshold_mv_per_vth threshold_mv_per_vth
                    crossing_delay_ns crossing_delay_ns above_threshold_ns above_ns} {
    puts [format "%s = %.4g" $name [dict get $fast $key]]
}
foreach {name key} {gain_slow_uv_per_e gain_uv_per_e rise_slow_ns rise_ns slope_slow_mv_per_ns slope_mv_per_ns
                    knee_slow_mv knee_mv csa_fit_error_slow_mv fit_error_mv preamp_gain_slow_v_per_v pre_gain
                    preamp_tau_slow_ns pre_tau_ns preamp_swing_slow_mv pre_swing_mv
                    preamp_fit_error_slow_mv pre_fit_error_mv} {
    puts [format "%s = %.4g" $name [dict get $slow $key]]
}
puts [format "decide_t0_ns = %.4g" [expr {[dict get $law t0] * 1e9}]]
puts [format "decide_tau_ns = %.4g" [expr {[dict get $law tau] * 1e9}]]
foreach name {osc_frequency_mhz start_width_ns strobe_delay_ns full_decide_ns loop_decide_min_ns
              loop_decide_tau_ns loop_decide_knee_mv loop_fall_ns loop_low_ns} {
    dict set loop osc_frequency_mhz [dict get $loop osc_mhz]
    puts [format "%s = %.4g" $name [dict get $loop $name]]
}

# Aim the crossing half a CLK40 period after the edge at 400 ns
set edge 400.25e-9
set arrival [expr {$edge + 12.5e-9 - [dict get $fast crossing_delay_ns] * 1e-9 - 0.5e-9}]
set charge_time [expr {$arrival - 0.5e-9}]

# Run the transistor fast chain at that arrival, counted as the fast bench counts
if {[catch {
    set data [simulate chain benches/model/chain.sp [list qe $charge tq [format %.4gn [expr {$charge_time * 1e9}]] \
                                                        tstop [format %.4gn [expr {$charge_time * 1e9 + 170}]]] chain]
    lassign [::wrdata::vector $data 4] enable_times enable
    lassign [::wrdata::vector $data 5] clock_times clock
    lassign [::wrdata::vector $data 6] latch_times latch
    set strobing [lindex [::edges::times_of [::edges::crossings $enable_times $enable $level] rise] 0]
    if {$strobing eq ""} {
        error "STROBE_EN never rises in the chain run"
    }
    set measured [::edges::measure [file join $folder chain.dat] $level 2 1 $strobing]
    set crossing [::extract::first_crossing $latch_times $latch 0.0 rise $arrival]
    set clock_edges [::edges::times_of [::edges::crossings $clock_times $clock $level] rise]
    set distance [::extract::edge_distance $crossing $clock_edges]
} message]} {
    fail $message
}
set transistor_count [dict get $measured count]
set transistor_delay [expr {($crossing - $arrival) * 1e9}]
puts [format "transistor_count = %d" $transistor_count]
puts [format "transistor_crossing_delay_ns = %.4g" $transistor_delay]
puts [format "crossing_edge_distance_ns = %.4g" [expr {$distance * 1e9}]]

proc write_parameters {path values} {
    set handle [open $path w]
    dict for {name value} $values {
        puts $handle "defparam dut.front.$name = $value;"
    }
    close $handle
}

# Run the model testbench and collect its hits, lost hits included
proc run_model {arguments} {
    global folder root
    set vvp [file join $folder tb_model.vvp]
    if {[catch {exec iverilog -g2012 -I $folder -o $vvp [file join $root benches model tb_model.sv] \
                    [file join $root model piaz_model.sv] [file join $root tests logic cells.v] \
                    [file join $root rtl piaz_seq.sv] [file join $root rtl piaz_tot.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} {
        fail "vvp: $output"
    }
    set lost {}
    set hits {}
    foreach line [split $output "\n"] {
        if {[regexp {^lost hit charge_e (\d+)} $line -> electrons]} {
            lappend lost $electrons
        } elseif {[regexp {^hit charge_e (\d+) count (\d+) decisions (\d+) crossing_ns (\S+)} $line -> electrons count decisions crossing]} {
            lappend hits [dict create charge $electrons count $count decisions $decisions crossing_ns $crossing \
                              lost [expr {$electrons in $lost}]]
        }
    }
    if {[llength $hits] == 0 || [string first done $output] < 0} {
        fail "the model testbench printed no hit: $output"
    }
    return $hits
}

set parameters [dict create \
    GAIN_UV_PER_E [dict get $fast gain_uv_per_e] \
    RISE_SLOW_NS [dict get $slow rise_ns] RISE_FAST_NS [dict get $fast rise_ns] \
    SLOPE_SLOW_MV_PER_NS [dict get $slow slope_mv_per_ns] SLOPE_FAST_MV_PER_NS [dict get $fast slope_mv_per_ns] \
    KNEE_SLOW_MV [dict get $slow knee_mv] KNEE_FAST_MV [dict get $fast knee_mv] \
    TH_SLOW_MV_PER_VTH [dict get $slow threshold_mv_per_vth] TH_FAST_MV_PER_VTH [dict get $fast threshold_mv_per_vth] \
    PRE_GAIN_SLOW [dict get $slow pre_gain] PRE_GAIN_FAST [dict get $fast pre_gain] \
    PRE_TAU_SLOW_NS [dict get $slow pre_tau_ns] PRE_TAU_FAST_NS [dict get $fast pre_tau_ns] \
    PRE_SWING_SLOW_MV [dict get $slow pre_swing_mv] PRE_SWING_FAST_MV [dict get $fast pre_swing_mv] \
    OFFSET_MV [dict get $fast offset_mv] \
    DECIDE_T0_NS [expr {[dict get $law t0] * 1e9}] DECIDE_TAU_NS [expr {[dict get $law tau] * 1e9}] \
    LOOP_DECIDE_MIN_NS [dict get $loop loop_decide_min_ns] LOOP_DECIDE_TAU_NS [dict get $loop loop_decide_tau_ns] \
    LOOP_DECIDE_KNEE_MV [dict get $loop loop_decide_knee_mv] \
    START_WIDTH_NS [dict get $loop start_width_ns] STROBE_DELAY_NS [dict get $loop strobe_delay_ns] \
    LOOP_FALL_NS [dict get $loop loop_fall_ns] LOOP_LOW_NS [dict get $loop loop_low_ns] \
    CHARGE_DELAY_NS 0.0]
set phase [expr {fmod($arrival * 1e9, 25.0)}]
set common [list +vth=$vth +arrival=$phase]

# Shift the charge so that the model crosses at the measured delay, earlier or later
write_parameters [file join $folder model_parameters.svh] $parameters
set hit [lindex [run_model [list +range=1 +first=$charge +last=$charge {*}$common]] 0]
if {[dict get $hit lost]} {
    fail "the model lost the $charge e- hit before its crossing was aligned"
}
set charge_delay [expr {[dict get $fast crossing_delay_ns] - [dict get $hit crossing_ns]}]
dict set parameters CHARGE_DELAY_NS $charge_delay
write_parameters [file join $folder model_parameters.svh] $parameters
puts [format "model_charge_delay_ns = %.4g" $charge_delay]

# Compare the model's count with the transistors'
set hit [lindex [run_model [list +range=1 +first=$charge +last=$charge {*}$common]] 0]
if {[dict get $hit lost]} {
    fail "the model lost the $charge e- hit"
}
puts [format "model_crossing_delay_ns = %.4g" [dict get $hit crossing_ns]]
puts [format "model_count = %d" [dict get $hit count]]
puts [format "count_error = %d" [expr {abs([dict get $hit count] - $transistor_count)}]]

# Sweep 3 to 20 ke- in both ranges
# A sweep with a lost hit prints no INL figure but leaves the other figures standing, so that
# sign-off reports that row as not measured.
puts "INL: largest distance from the least-squares line of count on charge, 3 to 20 ke-, in counts"
foreach {range name} {0 slow 1 fast} {
    set hits [run_model [list +range=$range +first=3000 +last=20000 +step=1000 {*}$common]]
    if {[llength $hits] != 18} {
        fail "the $name sweep gave [llength $hits] hits, expected 18"
    }
    set charges {}
    set counts {}
    set lost {}
    foreach hit $hits {
        lappend charges [expr {[dict get $hit charge] / 1000.0}]
        lappend counts [dict get $hit count]
        lappend lost [expr {[dict get $hit lost] || [dict get $hit count] == 0}]
    }
    puts "$name range counts from 3 to 20 ke-: $counts"
    if {[catch {::extract::sweep_inl $charges $counts $lost} inl]} {
        puts stderr "model: $name range: $inl"
        puts "inl_${name}_counts not printed: $inl"
    } else {
        puts [format "inl_%s_counts = %.3f" $name $inl]
    }
}
