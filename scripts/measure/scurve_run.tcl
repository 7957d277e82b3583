#!/usr/bin/env tclsh
# PIAZ S-curve on transistors

package require Tcl 8.6
set root [pwd]
set script [file normalize [info script]]
source [file join $root scripts model decks.tcl]
source [file join $root scripts measure edges.tcl]
source [file join $root scripts measure enc.tcl]

# Charges and repeats, each repeat a transient with its own baseline phase
set charges {1100 1200 1300 1400 1500 1600 1700 1800 1900}
set repeats 40
# Repeats in one ngspice process
set batch 8
# ngspice processes at once
set workers 4
# Noise samples, joined by straight lines
set sample_step 1e-9
# Noise-only runs without strobes, in two processes
set calibration_repeats 8
set calibration_until 1.2e-6
set calibration_spacing 50e-9
# The latch input is compared from this long after its switches open, and CSA_OUT from this time
# on, once the slow part of its noise has built up
set calibration_latch_after 200e-9
set calibration_csa_from 0.6e-6
# The noiseless latch slope is taken over the charges this close to the fitted threshold
set slope_span 300

proc fail {message} {
    puts stderr "scurve: $message"
    exit 1
}

# Draw seeded normal numbers by splitmix64 and Box-Muller
namespace eval ::noise {
    variable state 0
}

proc ::noise::seed {value} {
    variable state
    set state [expr {$value & 0xFFFFFFFFFFFFFFFF}]
}

proc ::noise::next {} {
    variable state
    set state [expr {($state + 0x9E3779B97F4A7C15) & 0xFFFFFFFFFFFFFFFF}]
    set z [expr {(($state ^ ($state >> 30)) * 0xBF58476D1CE4E5B9) & 0xFFFFFFFFFFFFFFFF}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & 0xFFFFFFFFFFFFFFFF}]
    return [expr {$z ^ ($z >> 31)}]
}

proc ::noise::uniform {} {
    return [expr {(([next] >> 11) + 0.5) / 9007199254740992.0}]
}

proc ::noise::normals {count} {
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log([uniform]))}]
        set angle [expr {2.0 * acos(-1.0) * [uniform]}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

proc integers {first last} {
    set numbers {}
    for {set number $first} {$number <= $last} {incr number} {
        lappend numbers $number
    }
    return $numbers
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[::tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Read one line of numbers that a bench wrote
proc line_numbers {path} {
    set handle [open $path r]
    set fields [regexp -all -inline {\S+} [read $handle]]
    close $handle
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "[file tail $path] holds '$fields', not numbers"
        }
    }
    return $fields
}

# Write the noise sources of one job, one behavioural current for each pick
# A source is on while its switch source is at 1, which the deck sets by alter, so the repeats run
# one after another without a reset, which would parse the netlist again. A pwl() of time in a B
# source sets no breakpoints, where a PWL source would add time steps at every sample. The first
# point is zero, so that every repeat starts from the same operating point.
proc write_noise {path picks sigma step span} {
    set lines [list "* Seeded input noise, written by scripts/measure/scurve_run.tcl" "vnoise_on_0 noise_on_0 0 0"]
    set count [expr {int(ceil($span / $step))}]
    foreach {pick seed} $picks {
        if {$pick == 0} {
            continue
        }
        ::noise::seed $seed
        set points [list "0, 0"]
        set index 0
        foreach value [::noise::normals $count] {
            incr index
            lappend points [format "%.6g, %.5g" [expr {$index * $step}] [expr {$value * $sigma * 1e9}]]
        }
        lappend lines "vnoise_on_$pick noise_on_$pick 0 0"
        lappend lines "bnoise_$pick xsensor.sensor 0 i = 1e-9 * v(noise_on_$pick) * pwl(time,"
        for {set first 0} {$first < [llength $points]} {incr first 8} {
            set last [expr {$first + 7}]
            set tail [expr {$last >= [llength $points] - 1 ? ")" : ","}]
            lappend lines "+ [join [lrange $points $first $last] {, }]$tail"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Copy a plain deck with the sign-off header and netlist after its title
proc plain_copy {deck folder} {
    global root
    set handle [open [file join $root $deck] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set copy [file join $folder [file rootname [file tail $deck]]_deck.sp]
    set handle [open $copy w]
    puts $handle [join [list [lindex $lines 0] ".include header.spice" ".include cells.spice" {*}[lrange $lines 1 end]] "\n"]
    close $handle
    return $copy
}

# Sample one repeat: the hit, the time of its first decision, the latch input and CSA_OUT
proc sample_repeat {path from times} {
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set data [::wrdata::read $path]
    lassign [::wrdata::vector $data 1] disc_times disc
    lassign [::wrdata::vector $data 2] csa_times csa
    lassign [::wrdata::vector $data 3] latch_times latch
    set decision ""
    if {[::edges::value_at $disc_times $disc $from] > $level} {
        set decision $from
    } else {
        set rises [::edges::times_of [::edges::after_time [::edges::crossings $disc_times $disc $level] $from] rise]
        if {[llength $rises] > 0} {
            set decision [lindex $rises 0]
        }
    }
    set latch_values [lmap time $times {::edges::value_at $latch_times $latch $time}]
    set csa_values [lmap time $times {::edges::value_at $csa_times $csa $time}]
    return [dict create hit [expr {$decision ne ""}] decision $decision latch $latch_values csa $csa_values]
}

# Run one job in its folder and print a result line for each repeat
proc run_job {folder job} {
    global root sample_step calibration_latch_after calibration_spacing
    set name [dict get $job name]
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    file mkdir $folder

    # Run a plain deck as it is
    if {[dict get $job kind] eq "plain"} {
        set path [::decks::prepare $root [dict get $job deck] $folder $name $header $netlist {}]
        set seconds [::decks::run $path [dict get $job outputs]]
        puts [format "%s ran in %.1f s" $name $seconds]
        return
    }

    # Write the noise, then run every pick of the job in one process
    set picks [dict get $job picks]
    set numbers [lmap {pick seed} $picks {set pick}]
    set first [lindex $numbers 0]
    set last [lindex $numbers end]
    if {$numbers ne [integers $first $last]} {
        error "$name: the picks $numbers do not follow one another"
    }
    write_noise [file join $folder scurve_noise.inc] $picks [dict get $job sigma] $sample_step [dict get $job until]
    set parameters [dict merge [dict get $job params] [dict create first $first last $last until [dict get $job until]]]
    set path [::decks::prepare $root benches/scurve.sp $folder $name $header $netlist $parameters]
    set outputs [list scurve_times {*}[lmap number $numbers {format scurve_%d $number}]]
    set seconds [::decks::run $path $outputs]

    # Read the phase times
    set handle [open [file join $folder scurve_times] r]
    set fields [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $fields] != 3} {
        error "$name: the deck wrote no phase times, only '$fields'"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "$name: the deck wrote no phase times, only '$fields'"
        }
    }
    lassign $fields strobe_start edge latch_open

    # Sample the strobes of the hit, or a grid for the calibration
    if {[dict get $job kind] eq "scurve"} {
        set times [list $edge [expr {$edge + 25e-9}]]
    } else {
        set times {}
        for {set time [expr {$latch_open + $calibration_latch_after}]} {$time <= [dict get $job until] + 1e-12} \
            {set time [expr {$time + $calibration_spacing}]} {
            lappend times $time
        }
    }
    set hits 0
    foreach {pick seed} $picks {
        set data [file join $folder ${name}_$pick.dat]
        file rename -force [file join $folder scurve_$pick] $data
        set sample [sample_repeat $data [expr {$strobe_start + 15e-9}] $times]
        if {$pick > 0} {
            incr hits [dict get $sample hit]
        }
        puts [list result [dict merge $sample [dict create name $name pick $pick seed $seed times $times \
                                                   latch_open $latch_open edge $edge]]]
    }
    set noisy [llength [lsearch -all -not -exact $numbers 0]]
    set clean [expr {$first == 0 ? " and the noiseless run" : ""}]
    if {[dict get $job kind] eq "scurve"} {
        puts [format "%s: %d repeats at %s e-, %d hits%s, %.1f s" $name $noisy [dict get $job params qe] $hits $clean $seconds]
    } else {
        puts [format "%s: %d repeats without strobes%s, %.1f s" $name $noisy $clean $seconds]
    }
}

# Run a job in its own process, started by the bench below
if {[lindex $argv 0] eq "job"} {
    if {[catch {run_job [lindex $argv 1] [lindex $argv 2]} message]} {
        puts stderr "scurve: $message"
        exit 1
    }
    exit 0
}

# Run jobs, at most workers at once, each in a worker's folder unless it names its own
# The result lines come back as dicts; every other line is shown as progress.
proc run_jobs {jobs} {
    global workers
    set ::pending $jobs
    set ::running {}
    set ::results {}
    set ::failures {}
    set ::free [integers 1 $workers]
    launch_jobs
    while {[dict size $::running] > 0} {
        vwait ::job_event
    }
    if {[llength $::failures] > 0} {
        error "[llength $::failures] jobs failed: [join $::failures {; }]"
    }
    return $::results
}

proc launch_jobs {} {
    global folder script
    while {[llength $::pending] > 0 && [llength $::free] > 0 && [llength $::failures] == 0} {
        set job [lindex $::pending 0]
        set ::pending [lrange $::pending 1 end]
        set slot [lindex $::free 0]
        set ::free [lrange $::free 1 end]
        set job_folder [file join $folder worker_$slot]
        if {[dict exists $job folder]} {
            set job_folder [dict get $job folder]
        }
        set channel [open |[list [info nameofexecutable] $script job $job_folder $job 2>@1] r]
        fconfigure $channel -blocking 0 -buffering line
        fileevent $channel readable [list job_output $channel $slot [dict get $job name]]
        dict set ::running $channel $slot
    }
}

proc job_output {channel slot name} {
    if {[gets $channel line] >= 0} {
        if {[string match "result *" $line]} {
            lappend ::results [lindex $line 1]
        } else {
            puts $line
        }
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::failures "$name: $message"
    }
    dict unset ::running $channel
    lappend ::free $slot
    launch_jobs
    set ::job_event 1
}

# Integrate the noise power through the latch-side auto-zero, delay after its switches open
# The latch input holds the noise of now less the noise stored when the switches opened, so each
# frequency of |H|^2 counts 2 * (1 - cos(2 pi f delay)) times. |H|^2 is taken as linear in f
# between the points, which the cosine weight integrates in closed form.
proc auto_zero_power {frequencies magnitudes delay} {
    set omega [expr {2.0 * acos(-1.0) * $delay}]
    set power 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            h0 [lrange $magnitudes 0 end-1] h1 [lrange $magnitudes 1 end] {
        set g0 [expr {$h0 * $h0}]
        set g1 [expr {$h1 * $h1}]
        set width [expr {$f1 - $f0}]
        set plain [expr {0.5 * ($g0 + $g1) * $width}]
        set slope [expr {($g1 - $g0) / $width}]
        set cosine [expr {($g1 * sin($omega * $f1) - $g0 * sin($omega * $f0)) / $omega
                          + $slope * (cos($omega * $f1) - cos($omega * $f0)) / ($omega * $omega)}]
        set power [expr {$power + 2.0 * ($plain - $cosine)}]
    }
    return $power
}

# Compare measured and predicted rms over runs, with an error from the spread of the runs
# The latch samples of one run share the noise stored at its auto-zero, so runs, not samples,
# are the independent draws.
proc rms_ratio {measured predicted} {
    set total_measured 0.0
    set total_predicted 0.0
    set ratios {}
    foreach run_measured $measured run_predicted $predicted {
        set total_measured [expr {$total_measured + [mean $run_measured]}]
        set total_predicted [expr {$total_predicted + [mean $run_predicted]}]
        lappend ratios [expr {[mean $run_measured] / [mean $run_predicted]}]
    }
    set ratio [expr {sqrt($total_measured / $total_predicted)}]
    set average [mean $ratios]
    set spread 0.0
    foreach value $ratios {
        set spread [expr {$spread + ($value - $average) ** 2}]
    }
    set error [expr {0.5 * $ratio * sqrt($spread / ([llength $ratios] - 1) / [llength $ratios]) / $average}]
    return [list $ratio $error]
}

# Fit a least-squares slope over charges
proc slope {charges values} {
    set charge_mean [mean $charges]
    set value_mean [mean $values]
    set numerator 0.0
    set denominator 0.0
    foreach charge $charges value $values {
        set numerator [expr {$numerator + ($charge - $charge_mean) * ($value - $value_mean)}]
        set denominator [expr {$denominator + ($charge - $charge_mean) ** 2}]
    }
    return [expr {$numerator / $denominator}]
}

# Read the CPU seconds of the finished child processes, ngspice included
proc child_cpu {} {
    if {[catch {
        set handle [open /proc/self/stat r]
        set text [read $handle]
        close $handle
        set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
        set ticks [exec getconf CLK_TCK]
    }]} {
        return ""
    }
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

::decks::require_signoff scurve
set folder $::env(SIGNOFF_DIR)
set started [clock milliseconds]

if {[catch {
    # Run the noise bench, the threshold bench and the transfer at this corner
    puts "scurve: noise bench, threshold bench and transfer at corner $::env(SIGNOFF_CORNER)"
    foreach bench {noise threshold transfer} {
        file mkdir [file join $folder $bench]
    }
    run_jobs [list \
        [dict create kind plain name noise folder [file join $folder noise] \
             deck [plain_copy benches/noise.sp [file join $folder noise]] \
             outputs {noise_signal_0 noise_caps_0 noise_latch_0 noise_csa_0 noise_stored_0 noise_residue_0
                      noise_signal_1 noise_caps_1 noise_latch_1 noise_csa_1 noise_stored_1 noise_residue_1}] \
        [dict create kind plain name threshold folder [file join $folder threshold] \
             deck [plain_copy benches/threshold.sp [file join $folder threshold]] outputs {}] \
        [dict create kind plain name transfer folder [file join $folder transfer] \
             deck benches/scurve_transfer.sp outputs scurve_transfer.dat]]

    # Take the ENC and the signal per electron from the noise bench's own post
    set ::env(SIGNOFF_DIR) [file join $folder noise]
    set status [catch {exec [info nameofexecutable] [file join $root scripts measure noise_post.tcl] 2>@1} post_output]
    set ::env(SIGNOFF_DIR) $folder
    foreach line [split $post_output "\n"] {
        puts "noise bench: $line"
    }
    if {$status} {
        error "the noise bench's post failed"
    }
    if {![regexp -line {^enc_e = (\S+)$} $post_output -> enc_e] || ![string is double -strict $enc_e]} {
        error "the noise bench printed no enc_e"
    }
    if {![regexp -line {^residue_fraction = (\S+)$} $post_output -> fraction] || ![string is double -strict $fraction]} {
        error "the noise bench printed no residue_fraction"
    }
    lassign [line_numbers [file join $folder noise noise_signal_0]] latch_per_e latch_strobe
    lassign [line_numbers [file join $folder noise noise_stored_0]] csa_per_e

    # Take the threshold from the threshold bench's log
    set handle [open [file join $folder threshold threshold.log] r]
    set threshold_log [read $handle]
    close $handle
    if {![regexp -line {^threshold_e = (\S+)\s*$} $threshold_log -> bench_threshold] || ![string is double -strict $bench_threshold]} {
        error "the threshold bench printed no threshold_e (see [file join $folder threshold threshold.log])"
    }
    puts "threshold bench: threshold_e = $bench_threshold"

    set transfer [::wrdata::read [file join $folder transfer scurve_transfer.dat]]
    lassign [::wrdata::vector $transfer 1] frequencies csa_transfer
    lassign [::wrdata::vector $transfer 2] latch_frequencies latch_transfer
    set csa_power [expr {[::enc::rms $frequencies $csa_transfer] ** 2}]
    set latch_power [expr {[::enc::rms $latch_frequencies $latch_transfer] ** 2}]

    # Size the noise current by the noise bench's method
    # The bench counts the .noise power at the latch input twice, over the signal per electron at
    # its strobe, adds the Caz kT/C, and adds the part r of the noise stored on the preamp inputs
    # that the latch-side auto-zero leaves. The current stands in for all of it. In the transient
    # it also sets its own CSA noise on CAC when AZ_IN opens, which leaves r of itself at the
    # decision, so its density S is set for that residue and the latch-input term, counted twice,
    # together to give the bench's ENC. Samples of variance sigma^2 every sample_step, joined by
    # straight lines, have a one-sided density of 2 * sigma^2 * sample_step well below
    # 1 / sample_step.
    set latch_share [expr {2.0 * $latch_power / $latch_per_e ** 2}]
    set residue_share [expr {$fraction ** 2 * $csa_power / $csa_per_e ** 2}]
    set density [expr {$enc_e / sqrt($latch_share + $residue_share)}]
    set sigma [expr {$density / sqrt(2.0 * $sample_step)}]
    puts [format "scurve: noise current %.2f fA/sqrt(Hz), %.4g nA rms every %.3g ns" \
              [expr {$density * 1e15}] [expr {$sigma * 1e9}] [expr {$sample_step * 1e9}]]
    puts [format "scurve: by the noise bench's method it gives %.1f e- at the latch input, at %.2f uV/e- from the strobe of %.1f ns, counted twice" \
              [expr {$density * sqrt($latch_power) / $latch_per_e}] [expr {$latch_per_e * 1e6}] \
              [expr {$latch_strobe * 1e9}]]
    puts [format "scurve: and %.1f e- of CSA noise stored on CAC, at %.2f uV/e-, of which r %.4f is left at the decision, so %.1f e- in all" \
              [expr {$density * sqrt($csa_power) / $csa_per_e}] [expr {$csa_per_e * 1e6}] $fraction \
              [expr {$density * sqrt($latch_share + $residue_share)}]]

    # List the calibration runs and the S-curve repeats, longest first
    set half [expr {$calibration_repeats / 2}]
    set jobs {}
    foreach {name first last} [list calibration_a 0 $half calibration_b [expr {$half + 1}] $calibration_repeats] {
        set picks {}
        foreach pick [integers $first $last] {
            lappend picks $pick [expr {90000 + $pick}]
        }
        lappend jobs [dict create kind calibration name $name picks $picks sigma $sigma until $calibration_until \
                          params [dict create qe 0 th_on 0 strobing 0]]
    }
    # Picks count from 1 in every job, and the seed names the repeat
    set group 0
    foreach charge $charges {
        incr group
        for {set start 1} {$start <= $repeats} {incr start $batch} {
            set picks {}
            if {$start == 1} {
                lappend picks 0 [expr {1000 * $group}]
            }
            for {set repeat $start} {$repeat < $start + $batch && $repeat <= $repeats} {incr repeat} {
                lappend picks [expr {$repeat - $start + 1}] [expr {1000 * $group + $repeat}]
            }
            lappend jobs [dict create kind scurve name [format "scurve_%d_%d" $charge $start] picks $picks \
                              sigma $sigma until 475e-9 params [dict create qe $charge th_on 1 strobing 1]]
        }
    }
    puts [format "scurve: %d charges from %d to %d e-, %d repeats each with seeds 1001 to %d, and %d noise-only runs of %.3g us, in %d jobs" \
              [llength $charges] [lindex $charges 0] [lindex $charges end] $repeats [expr {1000 * $group + $repeats}] \
              $calibration_repeats [expr {$calibration_until * 1e6}] [llength $jobs]]
    set results [run_jobs $jobs]
} message]} {
    fail $message
}

if {[catch {
    # Compare the calibration runs with the transfer
    set clean ""
    set noisy {}
    foreach result $results {
        if {[string match "calibration_*" [dict get $result name]]} {
            if {[dict get $result pick] == 0} {
                set clean $result
            } else {
                lappend noisy $result
            }
        }
    }
    if {$clean eq "" || [llength $noisy] != $calibration_repeats} {
        error "the calibration returned [llength $noisy] noisy runs and [expr {$clean ne ""}] noiseless one"
    }
    set latch_open [dict get $clean latch_open]
    set density_squared [expr {$density ** 2}]
    set latch_expected [lmap time [dict get $clean times] {
        expr {$density_squared * [auto_zero_power $latch_frequencies $latch_transfer [expr {$time - $latch_open}]]}
    }]
    set csa_measured {}
    set csa_predicted {}
    set latch_measured {}
    set latch_predicted {}
    foreach result $noisy {
        set run_csa {}
        set run_latch {}
        foreach time [dict get $clean times] csa [dict get $result csa] csa_clean [dict get $clean csa] \
                latch [dict get $result latch] latch_clean [dict get $clean latch] {
            lappend run_latch [expr {($latch - $latch_clean) ** 2}]
            if {$time >= $calibration_csa_from - 1e-12} {
                lappend run_csa [expr {($csa - $csa_clean) ** 2}]
            }
        }
        lappend csa_measured $run_csa
        lappend csa_predicted [lmap value $run_csa {expr {$density_squared * $csa_power}}]
        lappend latch_measured $run_latch
        lappend latch_predicted $latch_expected
    }
    lassign [rms_ratio $csa_measured $csa_predicted] csa_ratio csa_ratio_error
    lassign [rms_ratio $latch_measured $latch_predicted] latch_ratio latch_ratio_error
    puts [format "calibration: CSA_OUT %.3f mV rms from %.2f us on, %.3f mV from its transfer, ratio %.3f +- %.3f" \
              [expr {1e3 * sqrt([mean [concat {*}$csa_measured]])}] [expr {$calibration_csa_from * 1e6}] \
              [expr {1e3 * $density * sqrt($csa_power)}] $csa_ratio $csa_ratio_error]
    puts [format "calibration: latch input %.3f mV rms from %.0f ns after its switches open, %.3f mV through the auto-zero, ratio %.3f +- %.3f" \
              [expr {1e3 * sqrt([mean [concat {*}$latch_measured]])}] [expr {$calibration_latch_after * 1e9}] \
              [expr {1e3 * sqrt([mean $latch_expected])}] $latch_ratio $latch_ratio_error]

    # Count the hits of each charge beside its noiseless run
    set counts_path [file join $folder scurve_counts.txt]
    set handle [open $counts_path w]
    puts $handle "# charge_e hits trials, written by scripts/measure/scurve_run.tcl"
    set clean_latch [dict create]
    set deviations {}
    set decisions [dict create]
    foreach charge $charges {
        set hits 0
        set trials 0
        set clean ""
        set noisy {}
        foreach result $results {
            if {![string match "scurve_${charge}_*" [dict get $result name]]} {
                continue
            }
            if {[dict get $result pick] == 0} {
                set clean $result
                continue
            }
            lappend noisy $result
            incr trials
            if {[dict get $result hit]} {
                incr hits
                dict incr decisions [expr {25 * int(floor([dict get $result decision] / 25e-9 + 1e-6))}]
            }
        }
        if {$clean eq "" || $trials != $repeats} {
            error "$charge e-: $trials noisy repeats and [expr {$clean ne ""}] noiseless one came back"
        }
        set edge [dict get $clean edge]
        set latch_open [dict get $clean latch_open]
        dict set clean_latch $charge [dict get $clean latch]
        foreach result $noisy {
            lappend deviations [lmap value [dict get $result latch] reference [dict get $clean latch] {expr {$value - $reference}}]
        }
        puts $handle "$charge $hits $trials"
        puts [format "scurve: %d e-: %d hits in %d repeats, noiseless run %s" $charge $hits $trials \
                  [expr {[dict get $clean hit] ? "hit" : "no hit"}]]
    }
    close $handle
    set decision_text [lmap strobe [lsort -integer [dict keys $decisions]] {
        format "%d at the strobe of %d ns" [dict get $decisions $strobe] $strobe
    }]
    puts "scurve: first decisions of the hits: [join $decision_text {, }]"

    # Fit the counts
    set status [catch {exec [info nameofexecutable] [file join $root scripts measure scurve.tcl] $counts_path 2>@1} fit_output]
    foreach line [split $fit_output "\n"] {
        puts "fit: $line"
    }
    if {$status} {
        error "the fit failed on $counts_path"
    }
    foreach name {threshold_e threshold_error_e noise_e noise_error_e} {
        if {![regexp -line "^$name = (\\S+)\$" $fit_output -> value] || ![string is double -strict $value]} {
            error "the fit printed no $name"
        }
        set fit($name) $value
    }

    # Compare the latch input at each strobe of the hit with the transfer, in electrons by the
    # noiseless slope near the fitted threshold
    set near {}
    foreach charge $charges {
        if {abs($charge - $fit(threshold_e)) <= $slope_span} {
            lappend near $charge
        }
    }
    if {[llength $near] < 2} {
        error "fewer than two charges lie within $slope_span e- of the fitted threshold"
    }
    set decision_noise {}
    foreach index {0 1} {
        set strobe_time [expr {$edge + 25e-9 * $index}]
        set latch_slope [slope $near [lmap charge $near {lindex [dict get $clean_latch $charge] $index}]]
        set squares [lmap values $deviations {expr {[lindex $values $index] ** 2}}]
        set measured [expr {sqrt([mean $squares])}]
        set error [expr {$measured / sqrt(2.0 * [llength $squares])}]
        set predicted [expr {$density * sqrt([auto_zero_power $latch_frequencies $latch_transfer [expr {$strobe_time - $latch_open}]])}]
        puts [format "scurve: latch input at the strobe of %.0f ns: %.3f +- %.3f mV rms, %.3f mV through the auto-zero, noiseless slope %.1f uV/e- from %d to %d e-, so %.1f +- %.1f e- (%.1f e- from the transfer)" \
                  [expr {$strobe_time * 1e9}] [expr {$measured * 1e3}] [expr {$error * 1e3}] [expr {$predicted * 1e3}] \
                  [expr {$latch_slope * 1e6}] [lindex $near 0] [lindex $near end] [expr {$measured / $latch_slope}] \
                  [expr {$error / $latch_slope}] [expr {$predicted / $latch_slope}]]
        lappend decision_noise [expr {$measured / $latch_slope}]
    }
    set products [lmap values $deviations {expr {[lindex $values 0] * [lindex $values 1]}}]
    set first_squares [lmap values $deviations {expr {[lindex $values 0] ** 2}}]
    set second_squares [lmap values $deviations {expr {[lindex $values 1] ** 2}}]
    set correlation [expr {[mean $products] / sqrt([mean $first_squares] * [mean $second_squares])}]
    puts [format "scurve: correlation of the latch noise at the two strobes %.3f" $correlation]
} message]} {
    fail $message
}

# Compare with the threshold bench and the ENC estimate
set threshold_difference [expr {$fit(threshold_e) - $bench_threshold}]
puts [format "scurve: threshold %.1f +- %.1f e- against %.1f e- from the threshold bench's bisection (steps of 31.25 e-), %+.1f e-" \
          $fit(threshold_e) $fit(threshold_error_e) $bench_threshold $threshold_difference]
puts [format "scurve: noise %.1f +- %.1f e- against the ENC estimate of %.1f e-, ratio %.3f +- %.3f" \
          $fit(noise_e) $fit(noise_error_e) $enc_e [expr {$fit(noise_e) / $enc_e}] [expr {$fit(noise_error_e) / $enc_e}]]
set cpu [child_cpu]
if {$cpu ne ""} {
    puts [format "scurve: %.0f CPU s in the simulations, %.0f s of wall time" $cpu [expr {([clock milliseconds] - $started) / 1000.0}]]
}
puts "threshold_e = $fit(threshold_e)"
puts "threshold_error_e = $fit(threshold_error_e)"
puts "noise_e = $fit(noise_e)"
puts "noise_error_e = $fit(noise_error_e)"
puts "bench_threshold_e = $bench_threshold"
puts "enc_e = $enc_e"
puts [format "threshold_shift_e = %.2f" $threshold_difference]
puts [format "noise_ratio = %.4f" [expr {$fit(noise_e) / $enc_e}]]
puts [format "noise_density_fa = %.3f" [expr {$density * 1e15}]]
puts [format "csa_rms_ratio = %.4f" $csa_ratio]
puts [format "latch_rms_ratio = %.4f" $latch_ratio]
puts [format "decision_noise_e = %.2f" [lindex $decision_noise 0]]
puts [format "late_decision_noise_e = %.2f" [lindex $decision_noise 1]]
if {$cpu ne ""} {
    puts [format "cpu_s = %.0f" $cpu]
}
