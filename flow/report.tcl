# Timing of the routed block at one corner

foreach name {PIAZ_RESULTS PIAZ_REPORTS PIAZ_SDC PIAZ_CORNER PIAZ_LIB_FILES PIAZ_LATCH_CORNER} {
  if {![info exists ::env($name)]} {
    puts "report: $name is not set"
    exit 1
  }
}
set results $::env(PIAZ_RESULTS)
set reports $::env(PIAZ_REPORTS)
set corner $::env(PIAZ_CORNER)

# Load the routed block with this corner's cells and the extracted parasitics
read_db $results/6_final.odb
foreach lib $::env(PIAZ_LIB_FILES) {
  read_liberty $lib
}
read_sdc $::env(PIAZ_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Write the paths, then the figures
check_setup -verbose > $reports/piaz_check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/piaz_setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/piaz_hold_$corner.rpt
puts [format "piaz_slack %s setup %.4f" $corner [sta::worst_slack -max]]
puts [format "piaz_slack %s hold %.4f" $corner [sta::worst_slack -min]]
