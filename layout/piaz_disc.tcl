# PIAZ discriminator core layout

# Write to build/layout unless PIAZ_LAYOUT_GDS names another file
set gds_file build/layout/piaz_disc.gds
if {[info exists ::env(PIAZ_LAYOUT_GDS)]} {set gds_file $::env(PIAZ_LAYOUT_GDS)}
file mkdir [file dirname $gds_file]
drc off
snap internal
load piaz_disc -force

# Paint helpers
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Device generators, one layout per size
# Each model carries the generator's offsets with the bottom gate contact off: the diffusion
# centre below the cell origin and the gap from the diffusion to the top gate pad.
array set models {
    n  {sky130_fd_pr__nfet_01v8 -0.155 0.16}
    nl {sky130_fd_pr__nfet_01v8_lvt -0.155 0.16}
    p  {sky130_fd_pr__pfet_01v8 -0.18 0.205}
    pl {sky130_fd_pr__pfet_01v8_lvt -0.18 0.205}
}

proc device_def {kind w l} {
    global models defs
    set key "$kind/$w/$l"
    if {![info exists defs($key)]} {
        set model [lindex $models($kind) 0]
        box 0 0 0 0
        magic::gencell sky130::$model scratch w $w l $l nf 1 guard 0 botc 0 topc 1
        select cell scratch
        set defs($key) [instance list celldef scratch]
        delete
    }
    return $defs($key)
}

# Rows and terminals
# Every MOS is one finger. Sources and drains leave downwards on metal 1 to the channel below
# the row, gates leave upwards to the channel above, so no two stubs of a row can meet.
set rows {}
set terminals {}

proc half_width {l} {
    return [expr {($l + 0.29) / 2.0 + 0.145}]
}

proc row {name type items} {
    global rows row_type row_items
    lappend rows $name
    set row_type($name) $type
    set row_items($name) $items
}

proc place_row {name base} {
    global row_type row_items row_top row_base models terminals row_left row_right
    set row_base($name) $base
    set x 0.6
    set top [expr {$base + 0.6}]
    set row_left($name) $x
    set previous ""
    foreach item $row_items($name) {
        set tag [lindex $item 0]
        if {$tag eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        if {$tag eq "tap"} {
            set net [expr {$row_type($name) eq "p" ? "VDD" : "VSS"}]
            set layer [expr {$row_type($name) eq "p" ? "nsd" : "psd"}]
            set contact [expr {$row_type($name) eq "p" ? "nsc" : "psc"}]
            set cx [expr {$x + 0.25}]
            rect $layer [expr {$cx - 0.25}] $base [expr {$cx + 0.25}] [expr {$base + 0.5}]
            square $contact $cx [expr {$base + 0.25}] 0.17
            rect li [expr {$cx - 0.085}] [expr {$base + 0.08}] [expr {$cx + 0.085}] [expr {$base + 0.42}]
            square mcon $cx [expr {$base + 0.25}] 0.17
            rect m1 [expr {$cx - 0.13}] [expr {$base + 0.1}] [expr {$cx + 0.13}] [expr {$base + 0.4}]
            lappend terminals [list $net $name sd $cx [expr {$base + 0.1}]]
            set x [expr {$x + 0.8}]
            continue
        }
        lassign $item device kind w l drain gate source
        if {$previous ne "" && [string index $previous end] ne [string index $kind end]} {
            set x [expr {$x + 0.4}]
        }
        set previous $kind
        set hw [half_width $l]
        set cx [expr {$x + $hw}]
        lassign $models($kind) model yc padoff
        set oy [expr {$base - $yc + $w / 2.0}]
        getcell [device_def $kind $w $l] child 0 0 parent [um $cx] [um $oy]
        identify $device
        set strip [expr {($l + 0.29) / 2.0}]
        set diff_top [expr {$base + $w}]
        set pad_top [expr {$diff_top + $padoff + 0.23}]
        lappend terminals [list $source $name sd [expr {$cx - $strip}] $base]
        lappend terminals [list $drain $name sd [expr {$cx + $strip}] $base]
        lappend terminals [list $gate $name g $cx $pad_top]
        if {$pad_top > $top} {set top $pad_top}
        set x [expr {$cx + $hw + 0.3}]
    }
    set row_right($name) $x
    set row_top($name) $top
}

# Standard cell pins: name, x, y, side (down to the channel below, up to the one above)
array set cell_pins {
    inv_1   {A 0.485 1.195 down Y 0.885 1.9 up}
    nand2_1 {A 1.1 1.2 down B 0.26 1.19 down Y 0.7 2.0 up}
    nand3_1 {A 1.6 1.16 down B 0.95 1.05 down C 0.22 1.035 down Y 0.68 2.0 up}
    nor2b_1 {A 1.14 1.195 down B_N 0.21 1.0 down Y 1.935 2.15 up}
    dlxtn_1 {D 1.6 1.05 down GATE_N 0.2 1.2 down Q 5.35 1.2 up}
    and4b_1 {A_N 0.27 1.3 down B 1.66 0.6 down C 2.16 1.525 up D 2.65 0.85 down X 3.465 1.9 up}
    a21oi_1 {A1 1.15 0.55 down A2 1.6 1.2 up B1 0.215 1.0 down Y 0.23 2.0 up}
    tapvpwrvgnd_1 {}
    fill_1 {}
}
array set cell_width {
    inv_1 1.38 nand2_1 1.38 nand3_1 1.84 nor2b_1 2.3 dlxtn_1 5.52 and4b_1 3.68
    a21oi_1 1.84 tapvpwrvgnd_1 0.46 fill_1 0.46
}

proc place_cells {name base} {
    global row_items row_top row_base terminals cell_pins cell_width row_left row_right
    set row_base($name) $base
    set x 0.46
    set row_left($name) $x
    foreach item $row_items($name) {
        lassign $item instance type connections
        getcell sky130_fd_sc_hd__$type child 0 0 parent [um $x] [um $base]
        identify $instance
        foreach {pin px py side} $cell_pins($type) {
            set net [dict get $connections $pin]
            set cx [expr {$x + $px}]
            set cy [expr {$base + $py}]
            square mcon $cx $cy 0.17
            rect m1 [expr {$cx - 0.13}] [expr {$cy - 0.16}] [expr {$cx + 0.13}] [expr {$cy + 0.16}]
            square via1 $cx $cy 0.26
            rect m2 [expr {$cx - 0.14}] [expr {$cy - 0.185}] [expr {$cx + 0.14}] [expr {$cy + 0.185}]
            square via2 $cx $cy 0.28
            lappend terminals [list $net $name [expr {$side eq "down" ? "cd" : "cu"}] $cx $cy]
        }
        set x [expr {$x + $cell_width($type)}]
    }
    set row_right($name) $x
    lappend terminals [list VSS $name sd 0.69 [expr {$base + 0.1}]]
    lappend terminals [list VDD $name g 0.69 [expr {$base + 2.62}]]
    set row_top($name) [expr {$base + 2.96}]
}

# Preamplifier rows
# Each input switch sits under the trunk of its floating node, so that A, B, LATP and LATN meet
# their switch on a stub and never run along another track of this channel.
row switches n {
    {tap}
    {gap 3.64} {MZN n 0.42 2 VCM AZ_LAT LATN}
    {gap 2.945} {MRA n 0.42 2 A AZ_IN VCM}
    {gap 1.71} {MRB n 0.42 2 B AZ_IN VCM}
    {MTHIN n 0.42 0.15 TH_ENB TH_EN VSS} {MTHLO n 0.42 0.15 TH_BOT TH_ENB VSS}
    {MTHHI n 0.42 0.15 VTH TH_EN TH_BOT}
    {gap 2.22} {MZP n 0.42 2 VCM AZ_LAT LATP}
    {tap}
}
row pair n {
    {tap}
    {MTAIL1 n 2 2 TAIL1 IPRE VSS} {MTS1 n 1 0.5 TAIL VDD TAIL1}
    {MDUMA0 nl 2 0.5 VSS VSS VSS} {MINA0 nl 2 0.5 ON A TAIL} {MINB0 nl 2 0.5 OP B TAIL}
    {MINB1 nl 2 0.5 OP B TAIL} {MINA1 nl 2 0.5 ON A TAIL} {MDUMA1 nl 2 0.5 VSS VSS VSS}
    {MTS2 n 1 0.5 TAIL2 RANGE TAIL} {MTAIL2 n 2 2 VSS IPRE TAIL2} {MBIAS n 2 2 IPRE IPRE VSS}
    {tap}
}
row loads_inner p {
    {tap}
    {MLDN1 pl 0.42 5 ON ON VDD} {MLDP1 pl 0.42 5 OP OP VDD} {MTHIP p 0.42 0.15 TH_ENB TH_EN VDD}
    {tap}
}
row loads_outer p {
    {tap}
    {MLDN0 pl 0.42 5 ON ON VDD} {MLXN pl 0.42 5 ON OP VDD}
    {MLXP pl 0.42 5 OP ON VDD} {MLDP0 pl 0.42 5 OP OP VDD}
    {tap}
}

# Latch rows. The output latch, the decision flag and the first loop stage sit beside the
# cross-coupled pairs, so that XN, XP and DEC stay inside these two rows. The gap sets the input
# quad where the LATP trunk from the array rises between MDUML1 and MXNN, over no switching
# terminal, and where the LATN riser passes over MDUML0.
row latch_n n {
    {tap}
    {MSA_N1 n 0.42 0.15 SA_S RANGE SA_M} {MSA_N0 n 0.42 0.15 SA_M DEC DLD1}
    {gap 2.8}
    {MDECN0 n 0.84 0.15 DEC_NA XN DEC} {MDECN1 n 0.84 0.15 VSS XP DEC_NA}
    {MIRN n 0.42 0.15 VSS XP SETN} {MQN0 n 0.42 0.15 DISC SETN VSS}
    {MQN1 n 0.42 0.15 DISC DISCB VSS} {MTAIL n 1 0.15 VSS STROBE TAILN}
    {MXNP n 0.6 0.15 XN XP DRP} {MDUML0 nl 1.5 0.8 VSS VSS VSS}
    {MINP0 nl 1.5 0.8 DRP LATP TAILN} {MINN0 nl 1.5 0.8 DRN LATN TAILN}
    {MINN1 nl 1.5 0.8 DRN LATN TAILN} {MINP1 nl 1.5 0.8 DRP LATP TAILN}
    {MDUML1 nl 1.5 0.8 VSS VSS VSS} {MXNN n 0.6 0.15 DRN XN XP}
    {MISN n 0.42 0.15 SETP XN VSS} {MQBN0 n 0.42 0.15 VSS SETP DISCB}
    {MQBN1 n 0.42 0.15 VSS DISC DISCB}
    {tap}
}
row latch_p p {
    {tap}
    {MSA_P0 p 0.42 0.15 DLD1 DEC VDD} {MDECP0 p 0.42 0.15 VDD XN DEC}
    {MDECP1 p 0.42 0.15 DEC XP VDD} {MIRP p 0.42 0.15 VDD XP SETN}
    {MQP0 p 0.42 0.15 DISC SETN MQ_P0} {MQP1 p 0.42 0.15 MQ_P0 DISCB VDD}
    {MRXN p 0.42 0.15 VDD STROBE XN} {MXPP pl 0.6 0.35 XN XP VDD}
    {MXPN pl 0.6 0.35 VDD XN XP} {MRXP p 0.42 0.15 XP STROBE VDD}
    {MISP p 0.42 0.15 SETP XN VDD} {MQBP0 p 0.42 0.15 MQB_P0 SETP DISCB}
    {MQBP1 p 0.42 0.15 VDD DISC MQB_P0}
    {tap}
}

# Strobe driver and the delay stages of the loop, between the latch and the cell that drives SLOW_N
row logic_p p {
    {tap}
    {MSOP0 p 0.6 0.15 STROBE SLOW_N VDD} {MSOP1 p 1 0.15 VDD START_N STROBE}
    {MSOP2 p 2 0.15 STROBE BD_N SO_P1} {MSOP3 p 2 0.15 SO_P1 DEC_D VDD}
    {MSB_P p 0.84 0.15 DEC_D DLD1 VDD} {MSA_P1 p 0.42 0.15 VDD RANGE DLD1}
    {MDL0P p 0.42 0.5 DLY1 CLKF VDD} {MDL1P p 0.42 2.5 VDD DLY1 DLY2}
    {MDL2P p 0.42 0.5 CLKD_N DLY2 VDD}
    {tap}
}

row logic_n n {
    {tap}
    {MSON0 n 1.5 0.15 STROBE SLOW_N SO_N1} {MSON1 n 1.5 0.15 SO_N1 START_N SO_N2}
    {MLD1 n 0.42 0.5 VSS DLD1 VSS} {MSB_N n 0.42 0.15 DEC_D DLD1 SB_S}
    {MLD2 n 0.42 0.5 VSS DEC_D VSS} {MSON3 n 1.5 0.15 SO_N2 DEC_D VSS}
    {MSON2 n 1.5 0.15 VSS BD_N SO_N2}
    {MDL0N n 0.42 2.5 DLY1 CLKF VSS} {MDL1N n 0.42 0.5 VSS DLY1 DLY2}
    {MDL2N n 0.42 2.5 CLKD_N DLY2 VSS}
    {tap}
}

# Glue logic
row cells hd {
    {x_tapl tapvpwrvgnd_1 {}}
    {x_slow nand3_1 {A CLK40 B STROBE_EN C RANGE_B Y SLOW_N}}
    {x_rangeb inv_1 {A RANGE Y RANGE_B}}
    {x_clkf nand2_1 {A CLK40 B RANGE Y CLKF_N}}
    {x_clkfi inv_1 {A CLKF_N Y CLKF}}
    {x_fill1 fill_1 {}}
    {x_enlatch dlxtn_1 {D EN_D GATE_N CLKF Q EN_LAT}}
    {x_fill0 fill_1 {}}
    {x_start nand3_1 {A CLKF B CLKD_N C EN_LAT Y START_N}}
    {x_starti inv_1 {A START_N Y START}}
    {x_enable nor2b_1 {A BUSY B_N STROBE_EN Y EN_D}}
    {x_hold and4b_1 {A_N BUSY_CLR B STROBE_EN C DISC D RANGE X HOLD}}
    {x_fill2 fill_1 {}}
    {x_busy a21oi_1 {A1 BUSY A2 HOLD B1 START Y BUSY_N}}
    {x_busyi inv_1 {A BUSY_N Y BUSY}}
    {x_bd nand2_1 {A BUSY B DISC Y BD_N}}
    {x_tapr tapvpwrvgnd_1 {}}
}

# Starved pair and the current sources of the delay stages
row osc_n n {
    {tap}
    {MOSCB n 0.5 2 IOSC IOSC VSS} {MOSCC n 4 3 VSS IOSC VSS}
    {MSA_NS n 12 2 SA_S IOSC VSS} {MSB_NS n 6 2 VSS IOSC SB_S}
    {tap}
}

# Nets of a row on each side: source and drain below, gates above
proc row_nets {name side} {
    global row_type row_items cell_pins
    set nets {}
    foreach item $row_items($name) {
        if {$row_type($name) eq "hd"} {
            lassign $item instance type connections
            foreach {pin px py dir} $cell_pins($type) {
                if {($dir eq "down") == ($side eq "sd")} {lappend nets [dict get $connections $pin]}
            }
            continue
        }
        switch [lindex $item 0] {
            gap {}
            tap {if {$side eq "sd"} {lappend nets [expr {$row_type($name) eq "p" ? "VDD" : "VSS"}]}}
            default {
                lassign $item device kind w l drain gate source
                if {$side eq "sd"} {lappend nets $source $drain} else {lappend nets $gate}
            }
        }
    }
    if {$row_type($name) eq "hd"} {
        if {$side eq "sd"} {lappend nets VSS} else {lappend nets VDD}
    }
    set unique {}
    foreach net $nets {if {$net ni $unique} {lappend unique $net}}
    return $unique
}

# Tracks of one channel from the lane table, returning the count
proc assign_tracks {name side bottom} {
    global lane track pitch shield_lanes channel_bottom
    set channel_bottom($name,$side) $bottom
    set count 0
    if {[info exists shield_lanes($name,$side)]} {
        foreach item $shield_lanes($name,$side) {
            set index [lindex $item 0]
            if {$index + 1 > $count} {set count [expr {$index + 1}]}
        }
    }
    foreach net [row_nets $name $side] {
        set index [expr {[info exists lane($name,$side,$net)] ? $lane($name,$side,$net) : 0}]
        set track($name,$side,$net) [expr {$bottom + $index * $pitch}]
        if {$index + 1 > $count} {set count [expr {$index + 1}]}
    }
    return $count
}

# Rows and channels, bottom up
proc build_rows {start} {
    global rows row_type row_top track pitch
    set y $start
    foreach name $rows {
        set k [assign_tracks $name sd [expr {$y + 0.3}]]
        set base [expr {$y + 0.3 + ($k - 1) * $pitch + 0.5}]
        if {$row_type($name) eq "hd"} {
            set base [expr {$base + 0.1}]
            place_cells $name $base
        } else {
            place_row $name $base
        }
        set k [assign_tracks $name g [expr {$row_top($name) + 0.45}]]
        set y [expr {$row_top($name) + 0.45 + ($k - 1) * $pitch + 0.5}]
    }
    return $y
}

# Stubs from terminals to their tracks
proc draw_stubs {} {
    global terminals track span
    foreach terminal $terminals {
        lassign $terminal net name kind x y
        set side [expr {$kind in {sd cd} ? "sd" : "g"}]
        set t $track($name,$side,$net)
        switch $kind {
            sd {rect m1 [expr {$x - 0.13}] [expr {$t - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.1}]}
            g  {rect m1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$t + 0.16}]}
            cd {rect m3 [expr {$x - 0.17}] [expr {$t - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]}
            cu {rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$t + 0.17}]}
        }
        if {$kind in {sd g}} {square via1 $x $t 0.26} else {square via2 $x $t 0.28}
        lappend span($name,$side,$net) $x
    }
}

# Tracks and trunks
proc draw_tracks {} {
    global track span trunk_x trunk_ends jumps channel_bottom pitch
    set missing {}
    foreach key [array names track] {
        lassign [split $key ,] name side net
        if {[info exists jumps($key)]} continue
        lappend net_tracks($net) $track($key)
    }

    # Jump a track to its own riser, fed by a run in a lower channel
    foreach key [array names jumps] {
        lassign [split $key ,] name side net
        lassign $jumps($key) riser_x run_channel run_lane
        set run_y [expr {$channel_bottom($run_channel) + $run_lane * $pitch}]
        set xs [lsort -real [list $trunk_x($net) $riser_x]]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$run_y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$run_y + 0.15}]
        square via2 $riser_x $run_y 0.28
        square via2 $trunk_x($net) $run_y 0.28
        square via2 $riser_x $track($key) 0.28
        rect m3 [expr {$riser_x - 0.17}] [expr {$run_y - 0.17}] [expr {$riser_x + 0.17}] [expr {$track($key) + 0.17}]
        lappend net_tracks($net) $run_y
        lappend span($key) $riser_x
    }
    foreach key [array names track] {
        lassign [split $key ,] name side net
        set xs $span($key)
        set multi [expr {[llength $net_tracks($net)] > 1 || [info exists trunk_ends($net)]}]
        if {[info exists jumps($key)]} {
            set multi 0
        }
        if {$multi} {
            if {![info exists trunk_x($net)]} {
                if {$net ni $missing} {lappend missing $net}
            } else {
                lappend xs $trunk_x($net)
                square via2 $trunk_x($net) $track($key) 0.28
            }
        }
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$track($key) - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$track($key) + 0.15}]
    }
    foreach net [array names net_tracks] {
        if {![info exists trunk_x($net)]} continue
        set ys $net_tracks($net)
        if {[info exists trunk_ends($net)]} {lappend ys {*}$trunk_ends($net)}
        set ys [lsort -real $ys]
        if {[llength $ys] < 2} continue
        rect m3 [expr {$trunk_x($net) - 0.17}] [expr {[lindex $ys 0] - 0.17}] \
            [expr {$trunk_x($net) + 0.17}] [expr {[lindex $ys end] + 0.17}]
    }
    return $missing
}

# Wells of the PMOS rows, merged where two rows meet
proc draw_wells {} {
    global rows row_type row_base row_top row_left row_right
    set count [llength $rows]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $rows $i]
        if {$row_type($name) ne "p"} continue
        set top $row_top($name)
        set next [lindex $rows [expr {$i + 1}]]
        if {$next ne "" && $row_type($next) eq "p"} {set top [expr {$row_base($next) - 0.6}]}
        rect nwell [expr {$row_left($name) - 0.3}] [expr {$row_base($name) - 0.6}] \
            [expr {$row_right($name) + 0.1}] $top
    }
}

# Capacitor array: one 2 x 2 um MIM unit per cell, a ring of dummies around the active block
# Units on different bottom plates keep 1.34 um from capm to the other plate, hence the wider
# steps where the bottom net changes.
set unit_pitch_x 5.9
set array_x0 2.13
set unit_rows {1.2 4.74 7.58 10.42 13.26 16.8 20.34}
set array_columns {dummy OUTN A B OUTP dummy}
array set column_nets {
    OUTP {LATP {OP OP OP OP OP} {CAZP0 CAZP1 CAZP2 CAZP3 CAZP4}}
    A    {A {CSA_OUT CSA_OUT CSA_OUT CSA_OUT VSS} {CAC0 CAC1 CAC2 CAC3 CTHD}}
    B    {B {VSS VSS VSS VSS TH_BOT} {CACD0 CACD1 CACD2 CACD3 CTH}}
    OUTN {LATN {ON ON ON ON ON} {CAZN0 CAZN1 CAZN2 CAZN3 CAZN4}}
}

proc unit_x {column} {
    global array_x0 unit_pitch_x
    return [expr {$array_x0 + $column * $unit_pitch_x}]
}

proc unit_y {row} {
    global unit_rows
    return [lindex $unit_rows $row]
}

# Exit of one array net: a metal 4 lane up to a via at the core edge
proc array_exit {net lane_x via_x bottom} {
    global exit_y trunk_ends exit_x exit_via
    if {[info exists exit_via($net)]} {set via_x $exit_via($net)}
    set exit_x($net) $via_x
    rect m4 [expr {$lane_x - 0.15}] $bottom [expr {$lane_x + 0.15}] [expr {$exit_y + 0.165}]
    rect m4 [expr {min($lane_x - 0.15, $via_x - 0.165)}] [expr {$exit_y - 0.165}] \
        [expr {max($lane_x + 0.15, $via_x + 0.165)}] [expr {$exit_y + 0.165}]
    square via3 $via_x $exit_y 0.32
    rect m3 [expr {$via_x - 0.17}] [expr {$exit_y - 0.19}] [expr {$via_x + 0.17}] [expr {$exit_y + 0.55}]
    lappend trunk_ends($net) $exit_y
}

proc draw_capacitors {} {
    global array_columns column_nets trunk_ends exit_y
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w 2.0 l 2.0
    select cell scratch
    set unit [instance list celldef scratch]
    delete
    set dummy 0
    set top_row 6
    set exit_y [expr {[unit_y $top_row] + 2.55}]

    # Place units
    for {set column 0} {$column < 6} {incr column} {
        set kind [lindex $array_columns $column]
        for {set row 0} {$row <= $top_row} {incr row} {
            if {$kind eq "dummy" || $row == 0 || $row == $top_row} {
                set name CDUM$dummy
                incr dummy
            } else {
                set name [lindex $column_nets($kind) 2 [expr {$row - 1}]]
            }
            getcell $unit child 0 0 parent [um [unit_x $column]] [um [unit_y $row]]
            identify $name
        }
    }

    # Tie every dummy to VSS, top plate to bottom plate inside the unit
    set left [expr {[unit_x 0] - 1.93}]
    set right [expr {[unit_x 5] + 1.93}]
    foreach row [list 0 $top_row] {
        rect m3 $left [expr {[unit_y $row] - 1.2}] $right [expr {[unit_y $row] + 1.2}]
    }
    for {set column 0} {$column < 6} {incr column} {
        set cx [unit_x $column]
        for {set row 0} {$row <= $top_row} {incr row} {
            if {$column in {0 5}} {
                rect m3 [expr {$cx - 1.93}] [unit_y 0] [expr {$cx + 1.93}] [unit_y $top_row]
            } elseif {$row > 0 && $row < $top_row} {
                continue
            }
            set cy [unit_y $row]
            rect m4 [expr {$cx - 0.2}] [expr {$cy - 0.3}] [expr {$cx + 1.6}] [expr {$cy + 0.3}]
        }
    }

    # Join each active column: top plates on the left lane, bottom plates on the right lane
    for {set column 1} {$column < 5} {incr column} {
        lassign $column_nets([lindex $array_columns $column]) top bottoms
        set cx [unit_x $column]
        rect m4 [expr {$cx - 2.19}] [expr {[unit_y 1] - 0.805}] [expr {$cx + 0.075}] [expr {[unit_y 5] + 0.805}]
        array_exit $top [expr {$cx - 2.04}] [expr {$cx - 1.94}] [unit_y 5]
        set first ""
        for {set row 1} {$row <= 5} {incr row} {
            set net [lindex $bottoms [expr {$row - 1}]]
            set cy [unit_y $row]
            set below [expr {$row == 1 ? "VSS" : [lindex $bottoms [expr {$row - 2}]]}]
            if {$net eq $below} {
                rect m3 [expr {$cx - 1.93}] [unit_y [expr {$row - 1}]] [expr {$cx + 1.93}] $cy
            }
            if {$net eq "VSS"} continue
            if {$first eq ""} {set first $row}
            set bottom $net
            rect m4 [expr {$cx + 1.43}] [expr {[unit_y $first] - 1.14}] [expr {$cx + 2.51}] [expr {$cy + 1.14}]
        }
        if {[lindex $bottoms end] eq "VSS"} {
            rect m3 [expr {$cx - 1.93}] [unit_y 5] [expr {$cx + 1.93}] [unit_y $top_row]
        }
        array_exit $bottom [expr {$cx + 2.36}] [expr {$cx + 2.26}] [unit_y $first]
    }

    # Shield each pair of neighbouring active columns with a VSS lane on metal 4
    # The lane runs from the bottom dummy row to the exits and lands on the VSS plates of both
    # dummy rows, so the top plate of one column never faces the bottom plate of the next. A metal 3
    # strip below it parts the bottom plates, kept 1.34 um from either column's capm.
    for {set column 1} {$column < 4} {incr column} {
        set x [expr {[unit_x $column] + 3.11}]
        rect m4 [expr {$x - 0.2}] [expr {[unit_y 0] - 0.3}] [expr {$x + 0.2}] [expr {$exit_y + 0.165}]
        foreach row [list 0 $top_row] {square via3 $x [unit_y $row] 0.32}
        rect m3 [expr {$x - 0.76}] [unit_y 0] [expr {$x - 0.31}] [unit_y $top_row]
    }

    # Take VSS straight down into the top dummy row
    lappend trunk_ends(VSS) [unit_y $top_row]
}

# Route table
array set lane {
    switches,sd,A 2 switches,sd,B 2 switches,sd,LATN 2 switches,sd,LATP 2 switches,sd,TH_BOT 2 switches,sd,TH_ENB 3 switches,sd,VCM 1 switches,sd,VSS 0 switches,sd,VTH 3 switches,g,AZ_IN 0 switches,g,AZ_LAT 1 switches,g,TH_EN 2 switches,g,TH_ENB 3
    pair,sd,IPRE 1 pair,sd,ON 2 pair,sd,OP 3 pair,sd,TAIL 1 pair,sd,TAIL1 1 pair,sd,TAIL2 1 pair,sd,VSS 0 pair,g,A 4 pair,g,B 6 pair,g,IPRE 1 pair,g,RANGE 0 pair,g,VDD 2 pair,g,VSS 3
    loads_inner,sd,ON 1 loads_inner,sd,OP 1 loads_inner,sd,TH_ENB 2 loads_inner,sd,VDD 0 loads_inner,g,ON 0 loads_inner,g,OP 1 loads_inner,g,TH_EN 0
    loads_outer,sd,ON 1 loads_outer,sd,OP 1 loads_outer,sd,VDD 0 loads_outer,g,ON 0 loads_outer,g,OP 1
    latch_n,sd,DEC 4 latch_n,sd,DEC_NA 6 latch_n,sd,DISC 8 latch_n,sd,DISCB 3 latch_n,sd,DLD1 8 latch_n,sd,DRN 4 latch_n,sd,DRP 10 latch_n,sd,SA_M 7 latch_n,sd,SA_S 6 latch_n,sd,SETN 4 latch_n,sd,SETP 4 latch_n,sd,TAILN 9 latch_n,sd,VSS 0 latch_n,sd,XN 4 latch_n,sd,XP 6 latch_n,g,DEC 5 latch_n,g,DISC 10 latch_n,g,DISCB 9 latch_n,g,LATN 3 latch_n,g,LATP 1 latch_n,g,RANGE 0 latch_n,g,SETN 9 latch_n,g,SETP 0 latch_n,g,STROBE 6 latch_n,g,VSS 0 latch_n,g,XN 7 latch_n,g,XP 8
    latch_p,sd,DEC 2 latch_p,sd,DISC 8 latch_p,sd,DISCB 2 latch_p,sd,DLD1 6 latch_p,sd,MQB_P0 1 latch_p,sd,MQ_P0 7 latch_p,sd,SETN 4 latch_p,sd,SETP 4 latch_p,sd,VDD 0 latch_p,sd,XN 2 latch_p,sd,XP 4 latch_p,g,DEC 0 latch_p,g,DISC 1 latch_p,g,DISCB 8 latch_p,g,SETN 6 latch_p,g,SETP 0 latch_p,g,STROBE 0 latch_p,g,XN 2 latch_p,g,XP 4
    logic_p,sd,CLKD_N 3 logic_p,sd,DEC_D 1 logic_p,sd,DLD1 2 logic_p,sd,DLY1 1 logic_p,sd,DLY2 2 logic_p,sd,SO_P1 4 logic_p,sd,STROBE 2 logic_p,sd,VDD 0 logic_p,g,BD_N 1 logic_p,g,CLKF 2 logic_p,g,DEC_D 3 logic_p,g,DLD1 4 logic_p,g,DLY1 1 logic_p,g,DLY2 3 logic_p,g,RANGE 2 logic_p,g,SLOW_N 0 logic_p,g,START_N 0
    logic_n,sd,CLKD_N 4 logic_n,sd,DEC_D 1 logic_n,sd,DLY1 1 logic_n,sd,DLY2 3 logic_n,sd,SB_S 2 logic_n,sd,SO_N1 4 logic_n,sd,SO_N2 5 logic_n,sd,STROBE 2 logic_n,sd,VSS 0 logic_n,g,BD_N 1 logic_n,g,CLKF 1 logic_n,g,DEC_D 2 logic_n,g,DLD1 1 logic_n,g,DLY1 2 logic_n,g,DLY2 3 logic_n,g,SLOW_N 0 logic_n,g,START_N 0
    cells,sd,BUSY 8 cells,sd,BUSY_CLR 9 cells,sd,BUSY_N 3 cells,sd,CLK40 4 cells,sd,CLKD_N 0 cells,sd,CLKF 4 cells,sd,CLKF_N 5 cells,sd,DISC 9 cells,sd,EN_D 6 cells,sd,EN_LAT 7 cells,sd,RANGE 1 cells,sd,RANGE_B 2 cells,sd,START 1 cells,sd,START_N 0 cells,sd,STROBE_EN 3 cells,sd,VSS 0 cells,g,BD_N 4 cells,g,BUSY 9 cells,g,BUSY_N 10 cells,g,CLKF 3 cells,g,CLKF_N 2 cells,g,DISC 8 cells,g,EN_D 7 cells,g,EN_LAT 0 cells,g,HOLD 9 cells,g,RANGE_B 1 cells,g,SLOW_N 2 cells,g,START 6 cells,g,START_N 5 cells,g,VDD 0
    osc_n,sd,IOSC 2 osc_n,sd,SA_S 1 osc_n,sd,SB_S 2 osc_n,sd,VSS 0 osc_n,g,IOSC 0
}
array set trunk_x {
    A 13.30 B 17.89 BD_N 9.70 BUSY 31.05 BUSY_N 31.80 CLKD_N 12.85
    CLKF 28.80 CLKF_N 32.55 DEC 2.35 DEC_D 5.85 DISC 28.05 DISCB 28.80
    DLD1 6.60 DLY1 13.60 DLY2 14.35 EN_D 33.30 EN_LAT 34.05 IOSC 6.05
    IPRE 20.85 LATN 5.19 LATP 23.79 ON 7.00 OP 27.99 RANGE -1.00
    RANGE_B 34.80 SA_S -1.75 SB_S 30.30 SETN 8.10 SETP 25.95 SLOW_N 0.40
    START 35.55 START_N 29.55 STROBE 3.75 TH_BOT 22.09 TH_EN 20.10 TH_ENB 19.35
    VDD 11.75 VSS 11.00 XN 13.15 XP 9.50
}

# VSS shields: metal 2 lanes in a channel (lane, x range, via to a VSS trunk) and metal 3 lanes
# on both sides of the trunks of the floating inputs
array set shield_lanes {
    pair,sd {{4 7.5 12.9 11.0}}
    pair,g {{5 7.6 13.7 11.0} {7 9.0 18.3 11.0}}
    latch_n,sd {{2 4.8 15.5 11.0}}
    latch_n,g {{2 13.6 24.2 15.25} {4 13.6 20.1 15.25}}
}
array set exit_via {LATN 5.19 ON 7.0 A 13.3}
set shielded_trunks {A B LATN LATP}

# LATN leaves its trunk low in the channel below the latch and rises beside the input quad,
# clear of the gate stubs of the latch logic
array set jumps {latch_n,g,LATN {14.56 latch_n,sd 1}}

proc draw_shields {} {
    global shield_lanes channel_bottom pitch shielded_trunks trunk_x track
    foreach key [array names shield_lanes] {
        foreach item $shield_lanes($key) {
            lassign $item index x1 x2 via_x
            set y [expr {$channel_bottom($key) + $index * $pitch}]
            rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            square via2 $via_x $y 0.28
        }
    }
    foreach net $shielded_trunks {
        set top 0
        foreach key [array names track *,$net] {
            if {$track($key) > $top} {set top $track($key)}
        }
        if {$net eq "LATN"} {set top [expr {$channel_bottom(latch_n,sd) + 2 * $pitch}]}
        if {$net eq "LATP"} {set top [expr {$top + $pitch}]}
        set offset [expr {$net in {A B} ? 0.72 : 0.69}]
        set half [expr {$net in {A B} ? 0.15 : 0.21}]
        foreach side [list -$offset $offset] {
            set x [expr {$trunk_x($net) + $side}]
            rect m3 [expr {$x - $half}] [unit_y 6] [expr {$x + $half}] [expr {$top + 0.17}]
        }
    }

    # Lift A and B onto metal 4 over a VSS plate where they pass the drains of the input pair
    foreach net {A B} {
        set x $trunk_x($net)
        set low [expr {$track(switches,sd,$net) + 0.6}]
        set high [expr {$track(pair,g,$net) - 0.6}]
        box [um [expr {$x - 0.17}]] [um [expr {$low + 0.25}]] [um [expr {$x + 0.17}]] [um [expr {$high - 0.25}]]
        erase m3
        rect m3 [expr {$x - 0.19}] [expr {$low - 0.25}] [expr {$x + 0.19}] [expr {$low + 0.25}]
        rect m3 [expr {$x - 0.19}] [expr {$high - 0.25}] [expr {$x + 0.19}] [expr {$high + 0.25}]
        rect m3 [expr {$x - 0.9}] [expr {$low + 0.55}] [expr {$x + 0.9}] [expr {$high - 0.55}]
        rect m4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        square via3 $x $low 0.32
        square via3 $x $high 0.32
    }

    # Shield the LATN riser from the VSS lane under its run to the lane over its track
    set bottom $channel_bottom(latch_n,sd)
    set top [expr {$track(latch_n,g,LATN) + $pitch}]
    foreach x {13.87 15.25} {
        rect m3 [expr {$x - 0.21}] [expr {$bottom - 0.21}] [expr {$x + 0.21}] [expr {$top + 0.21}]
        square via2 $x $bottom 0.28
    }
}

# Build
set pitch 0.5
draw_capacitors
set core_bottom [expr {$exit_y + 0.1}]
set core_top [build_rows $core_bottom]
draw_wells
draw_stubs
set missing [draw_tracks]
draw_shields
if {[llength $missing]} {puts "no trunk for: $missing"}
# List each net's stubs per channel when PIAZ_LAYOUT_SPANS names a file, to plan the route table
if {[info exists ::env(PIAZ_LAYOUT_SPANS)]} {
    set file [open $::env(PIAZ_LAYOUT_SPANS) w]
    foreach key [lsort [array names span]] {puts $file "[split $key ,] $track($key) [lsort -real $span($key)]"}
    foreach terminal $terminals {if {[lindex $terminal 2] in {cd cu}} {puts $file "pin [lrange $terminal 1 3]"}}
    foreach name $rows {puts $file "row $name $row_base($name) $row_top($name) $row_left($name) $row_right($name)"}
    close $file
}

# Substrate ring around the core, tied to the VSS plates of the capacitor array
select top cell
lassign [box values] left bottom right top
set left [expr {$left / 200.0 - 1.0}]
set bottom [expr {$bottom / 200.0 - 1.0}]
set right [expr {$right / 200.0 + 1.0}]
set top [expr {$top / 200.0 + 1.0}]
foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 0.5}] \
        $left [expr {$top - 0.5}] $right $top \
        $left $bottom [expr {$left + 0.5}] $top \
        [expr {$right - 0.5}] $bottom $right $top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect li [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
}
set strap_x [expr {[unit_x 2] + 2.87}]
set strap_y [expr {$bottom + 0.25}]
square mcon $strap_x $strap_y 0.17
rect m1 [expr {$strap_x - 0.13}] [expr {$strap_y - 0.16}] [expr {$strap_x + 0.13}] [expr {$strap_y + 0.16}]
square via1 $strap_x $strap_y 0.26
rect m2 [expr {$strap_x - 0.14}] [expr {$strap_y - 0.185}] [expr {$strap_x + 0.14}] [expr {$strap_y + 0.185}]
square via2 $strap_x $strap_y 0.28
rect m3 [expr {$strap_x - 0.17}] [expr {$strap_y - 0.19}] [expr {$strap_x + 0.17}] [unit_y 0]

# Port labels on the first track of each port net
set ports {CSA_OUT VTH VCM IPRE IOSC AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR CLK40 RANGE DISC STROBE BUSY VDD VSS}
set index 0
foreach port $ports {
    incr index
    set keys [lsort [array names track *,$port]]
    if {[llength $keys]} {
        set key [lindex $keys 0]
        set x [lindex [lsort -real $span($key)] 0]
        box [um [expr {$x - 0.1}]] [um [expr {$track($key) - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$track($key) + 0.1}]]
        label $port c metal2
    } else {
        set x $exit_x($port)
        box [um [expr {$x - 0.1}]] [um [expr {$exit_y + 0.2}]] [um [expr {$x + 0.1}]] [um [expr {$exit_y + 0.4}]]
        label $port c metal3
    }
    port make $index
}

select top cell
lassign [box size] width height
puts [format "core size %.2f x %.2f um" [expr {$width / 200.0}] [expr {$height / 200.0}]]
gds write $gds_file
quit -noprompt
