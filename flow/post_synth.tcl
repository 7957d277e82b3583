# Keep the hand-instantiated cells from synthesis on
source [file join [file dirname [info script]] kept_cells.tcl]
piaz_keep_cells
