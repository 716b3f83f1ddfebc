# Every coordinate below is in nm and lies on the 5 nm grid.
proc um {value} {
    return [format "%.3fum" [expr {$value / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x y} {
    box values [um [expr {$x - 100}]] [um [expr {$y - 100}]] [um [expr {$x + 100}]] [um [expr {$y + 100}]]
    label $name c $layer
    port make
}

# SETUP
set output build/layout/scnet.gds
file mkdir [file dirname $output]
snap internal
drc off
load scnet

# ARRAY GEOMETRY
# The units are painted rather than generated: the kit's cap_cmim generator
# centres the plate on the grid and rounds 25.765 um to 25.77 um.
set mim 25765                                   ;# 1.000 pF at 1.5 fF/um2
set surround 600                                ;# MIM.c
set inset 200                                   ;# plate contact inside the MIM
set plate [expr {$mim + 2 * $surround}]        ;# Metal5 bottom plate
set gap 5000                                    ;# room for one exit strap with spacing
set pitch [expr {$plate + $gap}]
set columns 13                                  ;# 11 inner columns and the ring
set rows 4                                      ;# 2 inner rows and the ring
set middle 6                                    ;# centre column, under the switch block
set strap 2000

# C2 takes one unit in each of two columns mirrored about the centre, on
# opposite rows. The array's mean squared distance from the centre in x is 10
# pitches squared, and columns 3 and 9 sit at 9, so a dome-shaped gradient
# shifts C2 almost as much as C1.
set c2_units {{3 2} {9 1}}
set risers {{3 2} {8 1}}                        ;# gaps that carry out up to the north bus

proc is_c2 {column row} {
    global c2_units
    return [expr {[list $column $row] in $c2_units}]
}

proc unit {column row} {
    global pitch surround mim inset
    set x [expr {$column * $pitch}]
    set y [expr {$row * $pitch}]
    rect m5 $x $y [expr {$x + $mim + 2 * $surround}] [expr {$y + $mim + 2 * $surround}]
    set x [expr {$x + $surround}]
    set y [expr {$y + $surround}]
    rect mimcap $x $y [expr {$x + $mim}] [expr {$y + $mim}]
    rect mimcc [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $mim - $inset}] [expr {$y + $mim - $inset}]
}

# UNITS
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        unit $column $row
    }
}

# DUMMY RING
# Both plates of every dummy go to vss. Each gap in the ring carries a Metal5
# bridge, a TopMetal1 bridge and TopVia1 between them, except where an exit
# strap passes: there the bridge on the strap's own layer is left out.
set half [expr {$plate / 2}]
set exits {{0 5 m6} {3 5 m5} {3 3 m6} {3 8 m6}}

proc bridge {direction x1 y1 x2 y2 layers} {
    global surround inset
    set grow [expr {$surround + $inset}]
    if {"m5" in $layers} {rect m5 $x1 $y1 $x2 $y2}
    if {"m6" in $layers && $direction eq "across"} {
        rect m6 [expr {$x1 - $grow}] $y1 [expr {$x2 + $grow}] $y2
    } elseif {"m6" in $layers} {
        rect m6 $x1 [expr {$y1 - $grow}] $x2 [expr {$y2 + $grow}]
    }
    if {[llength $layers] == 2} {
        set xm [expr {($x1 + $x2) / 2}]
        set ym [expr {($y1 + $y2) / 2}]
        rect via5 [expr {$xm - 1500}] [expr {$ym - 1500}] [expr {$xm + 1500}] [expr {$ym + 1500}]
    }
}

foreach row {0 3} {
    for {set column 0} {$column < $columns - 1} {incr column} {
        set layers {m5 m6}
        foreach exit $exits {
            if {[lindex $exit 0] == $row && [lindex $exit 1] == $column} {
                set layers [lindex $exit 2]
            }
        }
        set x1 [expr {$column * $pitch + $plate}]
        set y [expr {$row * $pitch + $half}]
        bridge across $x1 [expr {$y - 3000}] [expr {$x1 + $gap}] [expr {$y + 3000}] $layers
    }
}
foreach column [list 0 [expr {$columns - 1}]] {
    for {set row 0} {$row < $rows - 1} {incr row} {
        set x [expr {$column * $pitch + $half}]
        set y1 [expr {$row * $pitch + $plate}]
        bridge up [expr {$x - 3000}] $y1 [expr {$x + 3000}] [expr {$y1 + $gap}] {m5 m6}
    }
}

# TOP PLATES (x)
# TopMetal1 straps cross the gaps in the upper half of each row, where no
# Metal5 of in runs below them; rows meet at columns 3 and 9.
foreach row {1 2} {
    for {set column 1} {$column < $columns - 2} {incr column} {
        set x1 [expr {$column * $pitch + $surround + $mim - $inset}]
        set y [expr {$row * $pitch}]
        rect m6 $x1 [expr {$y + 16000}] [expr {$x1 + $gap + 2 * ($surround + $inset)}] [expr {$y + 22000}]
    }
}
foreach column {3 9} {
    set x [expr {$column * $pitch}]
    rect m6 [expr {$x + 6000}] [expr {$pitch + $surround + $mim - $inset}] [expr {$x + 21000}] [expr {2 * $pitch + $surround + $inset}]
}

# BOTTOM PLATES OF C1 (in)
# Metal5 straps in the lower half of each row, links between the rows, and a
# bus below row 1. None of them touches a C2 plate or crosses a riser of out.
foreach row {1 2} {
    for {set column 1} {$column < $columns - 2} {incr column} {
        if {[is_c2 $column $row] || [is_c2 [expr {$column + 1}] $row]} continue
        set crossed 0
        foreach riser $risers {
            lassign $riser passage lowest
            if {$passage == $column && $row >= $lowest} {set crossed 1}
        }
        if {$crossed} continue
        set x1 [expr {$column * $pitch + $plate}]
        set y [expr {$row * $pitch}]
        rect m5 $x1 [expr {$y + 5000}] [expr {$x1 + $gap}] [expr {$y + 11000}]
    }
}
for {set column 1} {$column < $columns - 1} {incr column} {
    if {$column in {3 9}} continue
    set x [expr {$column * $pitch}]
    rect m5 [expr {$x + 6000}] [expr {$pitch + $plate}] [expr {$x + 21000}] [expr {2 * $pitch}]
}
set bus_low [expr {$plate + 1000}]
set bus_high [expr {$plate + 3000}]
rect m5 $pitch $bus_low [expr {($columns - 2) * $pitch + $plate}] $bus_high
for {set column 1} {$column < $columns - 1} {incr column} {
    if {[is_c2 $column 1]} continue
    set x [expr {$column * $pitch}]
    rect m5 [expr {$x + 6000}] $bus_high [expr {$x + 21000}] $pitch
}
set in_x1 [expr {($middle - 1) * $pitch + $plate + 1500}]
set in_x2 [expr {$in_x1 + $strap}]
rect m5 $in_x1 -3000 $in_x2 $bus_high

# BOTTOM PLATES OF C2 (out)
# Each C2 plate reaches a riser in the gap beside it on its inner side, and the
# risers meet on a Metal5 bus above the north ring.
set ring_top [expr {3 * $pitch + $plate}]
set out_bus_low [expr {$ring_top + 1000}]
set out_bus_high [expr {$ring_top + 3000}]
set north [expr {2 * $pitch + $plate}]
foreach unit $c2_units riser $risers {
    lassign $unit column row
    set passage [lindex $riser 0]
    set x [expr {$column * $pitch}]
    set riser_x1 [expr {$passage * $pitch + $plate + 1500}]
    set riser_x2 [expr {$riser_x1 + $strap}]
    if {$row == 2} {
        rect m5 [expr {$x + 20000}] $north [expr {$x + $plate}] [expr {$north + 3000}]
        rect m5 [expr {$x + 20000}] [expr {$north + 1000}] $riser_x2 [expr {$north + 3000}]
        rect m5 $riser_x1 [expr {$north + 1000}] $riser_x2 $out_bus_high
    } else {
        set y [expr {$row * $pitch}]
        rect m5 $riser_x1 [expr {$y + 5000}] $x [expr {$y + 11000}]
        rect m5 $riser_x1 [expr {$y + 5000}] $riser_x2 $out_bus_high
    }
    lappend riser_edges $riser_x1 $riser_x2
}
rect m5 [tcl::mathfunc::min {*}$riser_edges] $out_bus_low [tcl::mathfunc::max {*}$riser_edges] $out_bus_high
set out_x1 [expr {$middle * $pitch + $plate + 1500}]
set out_x2 [expr {$out_x1 + $strap}]

# SWITCH BLOCK
# S1 and S2 sit above the north ring between the x and out exits, with Cs
# below them, so the Cs node stays a few microns long.
set x_x1 [expr {($middle - 1) * $pitch + $plate + 1500}]
set x_x2 [expr {$x_x1 + $strap}]
set row_y 140000
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.6 l 0.13 nf 1 guard 0 topc 1 botc 0 doports 0]
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.35 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0 doports 0]
load scnet
set devices [list N1 $nmos 199000 P2 $pmos 203000 P4 $pmos 207000 N3 $nmos 211000]
foreach {name cell x} $devices {
    box values [um $x] [um $row_y] [um $x] [um $row_y]
    getcell $cell child 0 0
    identify $name
    set at($name) $x
}

# At 0.35 um the generator puts the gate via 0.2 um from the source and drain vias (V1.b) and
# leaves 0.063 um2 of Metal1 on each of them (M1.d). The PMOS are therefore generated without a
# gate via, which is placed above the gate contact as on the 0.6 um NMOS, and their source and
# drain Metal1 is extended 0.13 um down.
foreach name {P2 P4} {
    set x $at($name)
    rect m1 [expr {$x - 215}] [expr {$row_y + 220}] [expr {$x + 215}] [expr {$row_y + 530}]
    rect via1 [expr {$x - 100}] [expr {$row_y + 325}] [expr {$x + 100}] [expr {$row_y + 525}]
    foreach side {-1 1} {
        set inner [expr {$x + $side * 105}]
        set outer [expr {$x + $side * 405}]
        rect m1 [expr {min($inner, $outer)}] [expr {$row_y - 330}] [expr {max($inner, $outer)}] [expr {$row_y + 10}]
    }
}

# Exit straps, x on TopMetal1 and out on Metal5
set stack_y 135600
rect m6 $x_x1 [expr {2 * $pitch + 16000}] $x_x2 [expr {$stack_y + 900}]
rect m5 $out_x1 $out_bus_low $out_x2 [expr {$stack_y + 400}]

# Cs, bottom plate west to the vref port
set cs_mim 3550                                 ;# MIM part of Cs: with the switches and extracted wiring 25.6 fF effective at tt
set cs_center [expr {$middle * $pitch + 13180}]  ;# between the x and out exits
set cs_x [expr {($cs_center - $cs_mim / 2) / 5 * 5}]
set cs_y 129000
rect m5 [expr {$cs_x - $surround}] [expr {$cs_y - $surround}] [expr {$cs_x + $cs_mim + $surround}] [expr {$cs_y + $cs_mim + $surround}]
rect mimcap $cs_x $cs_y [expr {$cs_x + $cs_mim}] [expr {$cs_y + $cs_mim}]
rect mimcc [expr {$cs_x + $inset}] [expr {$cs_y + $inset}] [expr {$cs_x + $cs_mim - $inset}] [expr {$cs_y + $cs_mim - $inset}]
set cs_mid [expr {$cs_x + $cs_mim / 2}]
set vref_x 181000
rect m5 $vref_x $cs_y [expr {$cs_x - $surround}] [expr {$cs_y + 2000}]

# Source and drain stubs, drawn apart and down to Metal3 buses
set pad_low [expr {$row_y - 240}]                ;# inside the pads of both devices
set pad_high [expr {$row_y - 40}]
set cs_bus [list [expr {$row_y - 2600}] [expr {$row_y - 2200}]]
set side_bus [list [expr {$row_y - 4600}] [expr {$row_y - 4200}]]
set spread 1100

proc stub {x side level} {
    global pad_low pad_high spread
    lassign $level low high
    set end [expr {$x + $side * $spread}]
    set inner [expr {$x + $side * 155}]
    rect m2 [expr {min($inner, $end)}] $pad_low [expr {max($inner, $end)}] $pad_high
    rect m2 [expr {$end - 100}] $low [expr {$end + 100}] $pad_high
    rect via2 [expr {$end - 150}] $low [expr {$end + 150}] [expr {$low + 300}]
    return $end
}

foreach {name side level} {N1 -1 side_bus P2 -1 side_bus N1 1 cs_bus P2 1 cs_bus
                           P4 -1 cs_bus N3 -1 cs_bus P4 1 side_bus N3 1 side_bus} {
    set end($name,$side) [stub $at($name) $side [set $level]]
}
lassign $cs_bus low high
rect m3 [expr {$end(N1,1) - 150}] $low [expr {$end(N3,-1) + 150}] $high
lassign $side_bus low high
rect m3 [expr {$x_x1 + 600}] $low [expr {$end(P2,-1) + 150}] $high
rect m3 [expr {$end(P4,1) - 150}] $low [expr {$out_x2 - 600}] $high

# Via stacks from the buses up to the exit straps and to Cs
proc stack {x y top} {
    set box [list [expr {$x - 400}] [expr {$y - 400}] [expr {$x + 400}] [expr {$y + 400}]]
    foreach via {via3 via4 via5} {
        rect $via {*}$box
        if {$via eq $top} break
    }
}
set x_mid [expr {($x_x1 + $x_x2) / 2}]
set out_mid [expr {($out_x1 + $out_x2) / 2}]
stack $x_mid $stack_y via5
stack $out_mid $stack_y via4
set cs_stack_y 134400
rect m3 [expr {$cs_mid - 150}] [expr {$cs_stack_y}] [expr {$cs_mid + 150}] [lindex $cs_bus 1]
stack $cs_mid $cs_stack_y via5
rect m6 [expr {$cs_x + $inset}] [expr {$cs_y + $inset}] [expr {$cs_x + $cs_mim - $inset}] [expr {$cs_stack_y + 800}]

# SUPPLIES
set vdd_y 142000
set vss_y 143400
rect m3 [expr {$at(P2) - 1000}] $vdd_y 226000 [expr {$vdd_y + 400}]
rect m3 194600 $vss_y [expr {$at(N3) + 2500}] [expr {$vss_y + 400}]
# One ptap beside each NMOS, one ntap between the PMOS in a shared well
rect nwell [expr {$at(P2) - 1400}] [expr {$row_y - 1400}] [expr {$at(P4) + 1400}] [expr {$row_y + 1400}]
set taps [list psd psc [expr {$at(N1) - 2000}] psd psc [expr {$at(N3) + 2000}] nsd nsc [expr {($at(P2) + $at(P4)) / 2}]]
foreach {diffusion contact x} $taps {
    rect $diffusion [expr {$x - 400}] [expr {$row_y - 1000}] [expr {$x + 400}] [expr {$row_y + 1000}]
    rect $contact [expr {$x - 300}] [expr {$row_y - 900}] [expr {$x + 300}] [expr {$row_y + 900}]
}
foreach x [list [expr {$at(N1) - 2000}] [expr {$at(N3) + 2000}]] {
    rect m1 [expr {$x - 300}] $row_y [expr {$x + 300}] [expr {$vss_y + 500}]
    rect via1 [expr {$x - 150}] $vss_y [expr {$x + 150}] [expr {$vss_y + 500}]
    rect via2 [expr {$x - 150}] $vss_y [expr {$x + 150}] [expr {$vss_y + 500}]
}

# The n-well goes to vref on Metal4, down to the vref strap west of Cs. It passes above the
# cs stack and below the switch row, so it crosses only the Metal3 buses.
set tap_x [expr {($at(P2) + $at(P4)) / 2}]
rect m1 [expr {$tap_x - 300}] 138300 [expr {$tap_x + 300}] $row_y
rect via1 [expr {$tap_x - 150}] 138300 [expr {$tap_x + 150}] 138800
rect via2 [expr {$tap_x - 150}] 138300 [expr {$tap_x + 150}] 138800
rect via3 [expr {$tap_x - 400}] 138200 [expr {$tap_x + 400}] 139000
rect m4 [expr {$tap_x - 200}] 135800 [expr {$tap_x + 200}] 138200
rect m4 201800 135800 [expr {$tap_x + 200}] 136200
rect m4 201800 130400 202200 136200
rect via4 201600 129600 202400 130400
# vss drops on Metal4 to the ring dummy under the switch block
rect via3 194600 $vss_y 195000 [expr {$vss_y + 400}]
rect m4 194600 122000 195000 [expr {$vss_y + 400}]
rect via4 194600 122360 195000 122760

# Gates up to the block's north edge
set gate_top 150000
foreach {name contact} {N1 525 P2 280 P4 280 N3 525} {
    set x $at($name)
    rect m2 [expr {$x - 100}] [expr {$row_y + $contact}] [expr {$x + 100}] $gate_top
}

# PORTS
pin in m5 [expr {($in_x1 + $in_x2) / 2}] -2000
pin x m6 $x_mid 125000
pin out m5 $out_mid 125000
pin vref m5 [expr {$vref_x + 200}] [expr {$cs_y + 1000}]
pin ph1 m2 $at(N1) [expr {$gate_top - 200}]
pin ph1b m2 $at(P2) [expr {$gate_top - 200}]
pin ph2 m2 $at(N3) [expr {$gate_top - 200}]
pin ph2b m2 $at(P4) [expr {$gate_top - 200}]
pin vdd m3 225000 [expr {$vdd_y + 200}]
pin vss m5 1000 1000

# OUTPUT
select top cell
gds write $output
puts "wrote $output"
quit -noprompt
