# Timing constraints of the channel logic

set clk40_period 25.0
set strobe_period 3.125

# Clocks
# The gated CLK40 domains and the STROBE domain behind its gate are traced
# through the kit's clock gates, so they need no generated clocks.
create_clock -name CLK40 -period $clk40_period [get_ports CLK40]
create_clock -name STROBE -period $strobe_period [get_ports STROBE]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Latch outputs, from the fast bench on the extracted piaz_disc of commit ac00287:
# signoff sim signoff/piaz_disc.toml fast --corner ss (and ff), read by flow/strobe_delays.tcl.
#
#   figure (ns)                             ss                   ff
#   STROBE rise to DISC, longest            6.124 (fast_run_4)   6.534 (fast_run_5)
#   STROBE rise to DISC, shortest           2.991 (fast_run_0)   1.606 (fast_run_6)
#   DISC after the fall of its strobe       -0.622 (fast_run_7)  0.839 (fast_run_5)
#   STROBE rise to BUSY, longest            12.452 (fast_run_0)  7.076 (fast_run_2)
#   STROBE rise to BUSY, shortest           0.606 (fast_run_5)   0.235 (fast_run_5)
#
# The latch holds each strobe high until it has decided, and the counter
# takes DISC on the next rise of STROBE. A loop strobe falls only after its
# decision, so DISC is then steady for at least the shortest low phase of
# the loop (about 1.0 ns at ff). A fixed-width start strobe can decide after
# its fall (0.839 ns at ff), but at least 12 ns pass before the next strobe.
# DISC is given as its latest change after a strobe's fall, counted from the
# rise of a 320 MHz strobe, which leaves it only 0.72 ns before the next
# rise and so bounds both cases from the safe side.
# The flow repairs against the worse of both corners. The timing report
# sets PIAZ_LATCH_CORNER to ss or ff, so that each kit corner is timed with
# the latch at the same corner.
set latch_figures {
  ss {disc_after_fall -0.622 disc_min 2.991 busy_max 12.452 busy_min 0.606}
  ff {disc_after_fall 0.839 disc_min 1.606 busy_max 7.076 busy_min 0.235}
}
if {[info exists ::env(PIAZ_LATCH_CORNER)]} {
  set latch [dict get $latch_figures $::env(PIAZ_LATCH_CORNER)]
} else {
  set latch [dict create]
  foreach {name pick} {disc_after_fall max disc_min min busy_max max busy_min min} {
    dict set latch $name [tcl::mathfunc::$pick \
      [dict get $latch_figures ss $name] [dict get $latch_figures ff $name]]
  }
}
set_input_delay -clock STROBE -max [expr {$strobe_period / 2.0 + [dict get $latch disc_after_fall]}] [get_ports DISC]
set_input_delay -clock STROBE -min [dict get $latch disc_min] [get_ports DISC]
set_input_delay -clock STROBE -max [dict get $latch busy_max] [get_ports BUSY]
set_input_delay -clock STROBE -min [dict get $latch busy_min] [get_ports BUSY]

# Asynchronous and static inputs
# AZ enters through piaz_seq's synchroniser and RANGE changes only outside
# data taking, so both are bound to one CLK40 period and get no hold check.
set_input_delay -clock CLK40 0 [get_ports {AZ RANGE}]
set_false_path -hold -from [get_ports {AZ RANGE}]

# Crossings between STROBE and CLK40
# The fast-range STROBE runs free of CLK40, so paths between the two are
# bound to a quarter of a CLK40 period of data delay instead of an edge
# pair, and get no hold check. The bound fits inside the shortest window of
# a crossing: at ss the slow-range STROBE falls about 2.5 ns plus half a
# period after its CLK40 edge, and HIT samples the decision on the next one.
# BUSY reaches only the first flop of its CLK40 synchroniser, which samples
# it once a CLK40 period.
set crossing [expr {$clk40_period / 4.0}]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks STROBE] -to [get_clocks CLK40]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks CLK40] -to [get_clocks STROBE]
set_max_delay $clk40_period -ignore_clock_latency -from [get_ports BUSY] -to [get_clocks CLK40]
set_false_path -hold -from [get_clocks STROBE] -to [get_clocks CLK40]
set_false_path -hold -from [get_clocks CLK40] -to [get_clocks STROBE]

# Outputs
# HIT and COUNT are read by the column logic on the next CLK40 edge, and the
# switch phases and BUSY_CLR act inside the core within a cycle. Each gets a
# fifth of the CLK40 period for its wire and the receiving input.
set output_budget [expr {$clk40_period / 5.0}]
set_output_delay -clock CLK40 $output_budget [get_ports {HIT COUNT[*] AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR}]
