# Free the clock gates for the tree builder
source [file join [file dirname [info script]] kept_cells.tcl]
piaz_release_gates
