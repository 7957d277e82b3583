# Hand-instantiated kit cells

proc piaz_kept_cells {} {
  set kept {}
  foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match sky130_fd_sc_hd__dlclkp_* $master] || [string match sky130_fd_sc_hd__dlygate* $master]} {
      lappend kept $inst
    }
  }
  if {[llength $kept] == 0} {
    error "kept_cells: no hand-instantiated kit cell found"
  }
  return $kept
}

# Keep the clock gates and the delay cells of the RTL as drawn, so that the
# resizer neither removes a delay cell as a buffer nor swaps the gates.
# The data nets into them that have other loads are kept too, because the
# resizer stops (RSZ-3006) where it would buffer a net in front of a kept pin.
proc piaz_keep_cells {} {
  foreach inst [piaz_kept_cells] {
    $inst setDoNotTouch 1
    puts "keep [$inst getName] ([[$inst getMaster] getName])"
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if {$net eq "NULL" || [$iterm getIoType] ne "INPUT" || [$net getSigType] ne "SIGNAL"} {
        continue
      }
      if {[[$iterm getMTerm] getName] eq "CLK"} {
        continue
      }
      if {[llength [$net getITerms]] > 2 || [llength [$net getBTerms]] > 0} {
        $net setDoNotTouch 1
        puts "keep net [$net getName]"
      }
    }
  }
}

# Free the clock gates for the tree builder, which reconnects their clock
# pins and stops (ODB-0370) on a kept instance
proc piaz_release_gates {} {
  foreach inst [piaz_kept_cells] {
    if {[string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]]} {
      $inst setDoNotTouch 0
    }
  }
}
