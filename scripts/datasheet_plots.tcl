#!/usr/bin/env tclsh
# Datasheet plots
#
# Usage: tclsh scripts/datasheet_plots.tcl SIGNOFF_RUN DISC_RUN LATCH_RUN SCURVE_RUN OUT_DIR
# The run folders are the spec folders that signoff leaves: SIGNOFF_RUN and DISC_RUN from
# `signoff run` of signoff/piaz.toml and signoff/piaz_disc.toml, LATCH_RUN from `signoff sim` of the
# latch bench at tt, ss and ff, and SCURVE_RUN from `make scurve`. Every plot fails when a figure
# it needs is missing, so no plot is made from part of a run.

set corners {tt ss ff}

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Return the number printed as "name = value" in a log
proc figure {path name} {
    set text [read_text $path]
    set pattern "(?n)^[string map {. \\.} $name] = (\[-+0-9.eE\]+)\\s*$"
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        fail "$path prints no $name"
    }
    return $value
}

# Write a data file of rows, one list a line
proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

set terminal "set terminal pngcairo size 640,400 font 'sans,10'"

if {[llength $argv] != 5} {
    puts stderr "usage: datasheet_plots.tcl SIGNOFF_RUN DISC_RUN LATCH_RUN SCURVE_RUN OUT_DIR"
    exit 2
}
lassign $argv signoff_run disc_run latch_run scurve_run out
file mkdir $out
set data [file join build plots]
file mkdir $data

# ToT count against charge, model sweep with transistor hits at tt
puts "plotting the count against charge"
set model_log [file join $signoff_run model tt command.log]
set model_text [read_text $model_log]
foreach range {slow fast} {
    if {![regexp "(?n)^$range range counts from 3 to 20 ke-: (\[0-9 \]+)$" $model_text -> counts]
        || [llength $counts] != 18} {
        fail "$model_log prints no $range-range sweep of 18 counts"
    }
    set rows {}
    set charge 3
    foreach count $counts {
        lappend rows [list $charge $count]
        incr charge
    }
    write_data [file join $data model_$range.txt] $rows
}

# Charges of each deck's hit windows, in ke-, in the order of the windows
set deck_charges {
    channel {slow {10 10 3}}
    channel_fast {fast {10}}
    channel_fast_edge {fast {3 20}}
}
set points(slow) {}
set points(fast) {}
dict for {deck entry} $deck_charges {
    lassign $entry range charges
    set post [file join $signoff_run $deck tt post.log]
    set hits [regexp -all -inline -line {^hit [0-9]+-[0-9]+ ns: decisions ([0-9]+), COUNT ([0-9]+)} [read_text $post]]
    if {[llength $hits] != 3 * [llength $charges]} {
        fail "$post gives [expr {[llength $hits] / 3}] hit windows, expected [llength $charges]"
    }
    foreach charge $charges {match decisions count} $hits {
        lappend points($range) [list $charge $count]
    }
}
write_data [file join $data transistor_slow.txt] $points(slow)
write_data [file join $data transistor_fast.txt] $points(fast)
gnuplot "$terminal
set output '[file join $out tot_count.png]'
set xlabel 'input charge (ke-)'
set ylabel 'COUNT'
set key top left
set grid
set xrange \[0:22\]
set yrange \[0:45\]
plot '[file join $data model_slow.txt]' with lines lw 2 lc rgb '#1f77b4' title 'slow range, model', \
     '[file join $data transistor_slow.txt]' with points pt 7 ps 1.2 lc rgb '#1f77b4' title 'slow range, transistors', \
     '[file join $data model_fast.txt]' with lines lw 2 lc rgb '#d62728' title 'fast range, model', \
     '[file join $data transistor_fast.txt]' with points pt 5 ps 1.2 lc rgb '#d62728' title 'fast range, transistors'
"

# Oscillator frequency of every arrival at each corner, extracted core
puts "plotting the oscillator frequency"
set rows {}
set position 0
foreach corner $corners {
    incr position
    set post [file join $disc_run fast $corner post.log]
    set loops [regexp -all -inline -line {^fast_run_[0-9]+: .* loop ([0-9.]+) MHz} [read_text $post]]
    if {![llength $loops]} {
        fail "$post gives no loop frequency"
    }
    foreach {match frequency} $loops {
        lappend rows [list $position $frequency]
    }
}
write_data [file join $data oscillator.txt] $rows
gnuplot "$terminal
set output '[file join $out oscillator_frequency.png]'
set ylabel 'loop frequency with 10 ke- (MHz)'
set xtics ('tt' 1, 'ss' 2, 'ff' 3)
set xrange \[0.5:3.5\]
set yrange \[100:360\]
set grid ytics
set key bottom right
plot 160 with lines dt 2 lc rgb 'black' title 'limits', 320 with lines dt 2 lc rgb 'black' notitle, \
     '[file join $data oscillator.txt]' with points pt 7 ps 1.2 lc rgb '#d62728' title 'each charge arrival, extracted core'
"

# Threshold dispersion of the mismatch samples at tt
puts "plotting the threshold dispersion"
set samples [glob -nocomplain -directory [file join $signoff_run dispersion] -type d tt_sample_*]
if {[llength $samples] != 30} {
    fail "[file join $signoff_run dispersion] holds [llength $samples] samples, expected 30"
}
set rows {}
foreach sample $samples {
    lappend rows [list [figure [file join $sample run.log] threshold_e]]
}
write_data [file join $data dispersion.txt] $rows
gnuplot "$terminal
set output '[file join $out threshold_dispersion.png]'
set xlabel 'threshold after auto-zero (e-)'
set ylabel 'samples'
set style fill solid 0.6 border lc rgb 'black'
set boxwidth 25
set grid ytics
set xrange \[1200:1900\]
stats '[file join $data dispersion.txt]' using 1 nooutput
set title sprintf('30 mismatch samples at tt: mean %.0f e-, sigma %.0f e-', STATS_mean, STATS_stddev)
bin(x) = 25 * floor(x / 25) + 12.5
plot '[file join $data dispersion.txt]' using (bin(\$1)):(1) smooth frequency with boxes lc rgb '#1f77b4' notitle
"

# Latch decision time against its input
puts "plotting the latch decision time"
set overdrives {0p1mv 0.1 0p3mv 0.3 1mv 1 3mv 3 10mv 10 30mv 30}
set plots {}
set colours {tt #1f77b4 ss #2ca02c ff #d62728}
foreach corner $corners {
    set log [file join $latch_run latch $corner run.log]
    set rows {}
    foreach {label millivolts} $overdrives {
        set right [figure $log decided_at_$label]
        if {$right != 1} {
            puts "latch at $corner decided $millivolts mV the wrong way; its time is left out of the plot"
            continue
        }
        lappend rows [list $millivolts [figure $log decision_ns_at_$label]]
    }
    write_data [file join $data latch_$corner.txt] $rows
    lappend plots "'[file join $data latch_$corner.txt]' with linespoints pt 7 lw 2 lc rgb '[dict get $colours $corner]' title '$corner'"
}
gnuplot "$terminal
set output '[file join $out latch_decision.png]'
set logscale x
set xlabel 'latch input (mV)'
set ylabel 'STROBE to decision (ns)'
set grid
set key top right
plot [join $plots {, }]
"

# S-curve with its fit
puts "plotting the S-curve"
set counts_file [file join $scurve_run scurve tt scurve_counts.txt]
set scurve_log [file join $scurve_run scurve tt command.log]
set threshold [figure $scurve_log threshold_e]
set noise [figure $scurve_log noise_e]
set rows {}
foreach line [split [read_text $counts_file] \n] {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
        continue
    }
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
        || ![string is integer -strict [lindex $line 1]] || ![string is integer -strict [lindex $line 2]]} {
        fail "$counts_file: unparsed line: $line"
    }
    lassign $line charge hits trials
    lappend rows [list $charge [expr {double($hits) / $trials}]]
}
if {![llength $rows]} {
    fail "$counts_file holds no counts"
}
write_data [file join $data scurve.txt] $rows
gnuplot "$terminal
set output '[file join $out scurve.png]'
set xlabel 'input charge (e-)'
set ylabel 'hit fraction'
set grid
set key bottom right
set yrange \[-0.05:1.05\]
set title sprintf('slow range at tt: threshold %.0f e-, noise %.0f e-', $threshold, $noise)
fit_curve(q) = 0.5 * (1 + erf((q - $threshold) / (sqrt(2) * $noise)))
plot fit_curve(x) with lines lw 2 lc rgb '#1f77b4' title 'error-function fit', \
     '[file join $data scurve.txt]' with points pt 7 ps 1.2 lc rgb 'black' title 'transistor runs'
"

puts "plots written to $out"
