# Built from the project root by `make layout`, which runs Magic in batch on this script;
# it writes build/layout/lusmac_array.gds and no other file.

set out build/layout
file mkdir $out
units microns
drc off

# DRAWING HELPERS
proc area {x0 y0 x1 y1} {box values ${x0}um ${y0}um ${x1}um ${y1}um}
proc rect {layer x0 y0 x1 y1} {area $x0 $y0 $x1 $y1; paint $layer}
# a vertical M1 line of pad width, centred on x
proc vline {x y0 y1} {rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1}
proc hline {layer y half x0 x1} {rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]}
# the kit's via helpers read the box in internal units
proc via1 {x y {dir vert}} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via1_draw $dir
    units microns
}
proc via2 {x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via2_draw
    units microns
}
proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}
proc pin {name layer x y} {
    area $x $y $x $y
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICES
# Each device is drawn by the kit's generator at the origin of a cell of its own, then placed.
# The steering and inverter devices get 0.40 um from gate to contact centre, so that a pad-wide
# M1 line from any contact clears the gate pads beside it.
proc device {cell kind params} {
    load $cell -silent
    box values 0 0 0 0
    set common {nf 1 m 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0}
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $common $params]
}
device dev_n0 sg13_lv_nmos {w 0.5 l 4 topc 1 botc 0 polycov 40}
device dev_n1 sg13_lv_nmos {w 0.5 l 2 topc 0 botc 1 polycov 40}
device dev_nsw sg13_lv_nmos {w 0.15 l 0.13 topc 1 botc 0 gate_to_diffcont 0.40}
device dev_p0 sg13_lv_pmos {w 0.5 l 4 topc 0 botc 1 polycov 40}
device dev_p1 sg13_lv_pmos {w 0.5 l 2 topc 1 botc 0 polycov 40}
device dev_psw sg13_lv_pmos {w 0.5 l 0.13 topc 0 botc 1 gate_to_diffcont 0.40}
device dev_pinv sg13_lv_pmos {w 0.3 l 0.13 topc 0 botc 1 gate_to_diffcont 0.40}

# UNIT GEOMETRY
# site 7.6 x 9.0 um, N sink in the lower half, P source in the upper half
set pitch_x 7.6
set pitch_y 9.0
# diffusion centre lines
set y_na 1.40
set y_nb 2.70
set y_pb 6.24
set y_pi 6.14
set y_pa 7.60
# contact and gate columns
set x_src 0.40
set x_na 4.78
set x_nx 7.16
set x_n0 2.59
set x_n1 5.97
set x_upb 0.40
set x_inv_up 0.865
set x_rail 1.33
set x_inv_dn 1.795
set x_dnb 2.26
set x_sum 4.20
set x_sw_a 4.665
set x_mid 5.13
set x_sw_b 5.595
set x_dump 6.06
# M2 lanes: bias, steering controls and the two outputs
set lane_vbnc 0.93
set lane_vbn 1.87
# SUM and DUMP sit between the control lanes, away from each other
set lane_up 3.07
set lane_sum 3.61
set lane_upb 4.15
set lane_dnb 4.69
set lane_dump 5.23
set lane_dn 5.77
set lane_vbp 7.13
set lane_vbpc 8.07
# jogs between the long and the short devices
set jog_n 2.30
set jog_p 6.70

# generator origin offsets from the diffusion centre line
set off_w05_top 0.095
set off_w015_top 0.135
set off_w03_bot -0.095
set off_w05_bot -0.095

proc draw_devices {} {
    global y_na y_nb y_pb y_pi y_pa x_n0 x_n1 x_inv_up x_inv_dn x_sw_a x_sw_b
    global off_w05_top off_w015_top off_w03_bot off_w05_bot
    place dev_n0 $x_n0 [expr {$y_na + $off_w05_top}]
    place dev_n1 $x_n1 [expr {$y_na - $off_w05_top}]
    foreach x [list $x_inv_up $x_inv_dn $x_sw_a $x_sw_b] {
        place dev_nsw $x [expr {$y_nb + $off_w015_top}]
    }
    place dev_p0 $x_n0 [expr {$y_pa + $off_w05_bot}]
    place dev_p1 $x_n1 [expr {$y_pa - $off_w05_bot}]
    foreach x [list $x_sw_a $x_sw_b] {
        place dev_psw $x [expr {$y_pb + $off_w05_bot}]
    }
    foreach x [list $x_inv_up $x_inv_dn] {
        place dev_pinv $x [expr {$y_pi + $off_w03_bot}]
    }
}

proc draw_rails {} {
    global pitch_x pitch_y
    # VSS rail over the substrate tie
    hline m1 0.45 0.17 0 $pitch_x
    area 0.40 0.37 7.20 0.53
    paint psc
    area 0.33 0.30 7.27 0.60
    paint psd
    # VDD rail over the n-well tie
    hline m1 8.55 0.17 0 $pitch_x
    area 0.40 8.47 7.20 8.63
    paint nsc
    area 0.33 8.40 7.27 8.70
    paint nsd
    # the generator's well around XP0 reaches 0.06 um past the site's left edge
    rect nwell -0.06 4.42 [expr {$pitch_x + 0.06}] $pitch_y
}

# UNIT
load unit_build -silent
draw_devices
flatten lusmac_unit
load lusmac_unit
draw_rails

# N side supply and internal nodes
vline $x_src 0.45 $jog_n
rect m1 0.27 [expr {$jog_n - 0.08}] 1.46 [expr {$jog_n + 0.08}]
vline $x_rail [expr {$jog_n - 0.08}] [expr {$y_nb + 0.08}]
vline $x_nx [expr {$y_na - 0.18}] $jog_n
rect m1 5.00 [expr {$jog_n - 0.08}] 7.29 [expr {$jog_n + 0.08}]
vline $x_mid [expr {$jog_n - 0.08}] [expr {$y_nb + 0.08}]

# P side supply and internal nodes
vline $x_src $jog_p 8.55
rect m1 0.27 [expr {$jog_p - 0.08}] 1.46 [expr {$jog_p + 0.08}]
vline $x_rail [expr {$y_pi - 0.08}] [expr {$jog_p + 0.08}]
vline $x_nx $jog_p [expr {$y_pa + 0.18}]
rect m1 5.00 [expr {$jog_p - 0.08}] 7.29 [expr {$jog_p + 0.08}]
vline $x_mid [expr {$y_pb - 0.18}] [expr {$jog_p + 0.08}]

# bias gates
via1 $x_n0 $lane_vbn horz
via1 $x_n1 $lane_vbnc horz
via1 $x_n0 $lane_vbp horz
via1 $x_n1 $lane_vbpc horz

# middle columns
vline $x_upb [expr {$y_nb - 0.08}] [expr {$y_pi + 0.08}]
vline $x_inv_up 2.99 5.85
vline $x_inv_dn 2.99 5.85
vline $x_dnb [expr {$y_nb - 0.08}] [expr {$y_pi + 0.08}]
vline $x_sum [expr {$y_nb - 0.08}] [expr {$y_pb + 0.18}]
vline $x_dump [expr {$y_nb - 0.08}] [expr {$y_pb + 0.18}]
vline $x_sw_b 2.99 [expr {$lane_upb + 0.10}]
vline $x_sw_a [expr {$lane_dnb - 0.10}] 5.85

# local lanes, short of the site edges
hline m2 $lane_up 0.15 0.15 7.45
hline m2 $lane_dn 0.15 0.15 7.45
hline m2 $lane_upb 0.10 0.25 5.745
hline m2 $lane_dnb 0.10 2.11 4.815
via1 $x_inv_up $lane_up horz
via1 $x_sw_a $lane_up horz
via1 $x_inv_dn $lane_dn horz
via1 $x_sw_b $lane_dn horz
via1 $x_upb $lane_upb
via1 $x_sw_b $lane_upb
via1 $x_dnb $lane_dnb
via1 $x_sw_a $lane_dnb

# isolated gate pads under a via, grown to the minimum M1 area
rect m1 4.515 2.99 4.815 3.30
rect m1 5.445 5.54 5.745 5.85

# outputs
via1 $x_sum $lane_sum
via1 $x_dump $lane_dump

# DUMMY
# the same devices, each with drain, gate and source on the rail of its own half, so that
# every one is a shorted device
load dummy_build -silent
draw_devices
flatten lusmac_dummy
load lusmac_dummy
draw_rails

# N side, all on VSS
vline $x_src 0.45 $jog_n
rect m1 0.27 [expr {$jog_n - 0.08}] 7.29 [expr {$jog_n + 0.08}]
vline $x_nx [expr {$y_na - 0.18}] $jog_n
vline $x_na [expr {$y_na - 0.18}] $jog_n
vline 2.13 1.79 $jog_n
vline $x_n1 0.45 1.01
foreach x [list $x_upb $x_rail $x_dnb $x_sum $x_mid $x_dump] {
    vline $x $jog_n [expr {$y_nb + 0.08}]
}
rect m1 0.735 2.99 5.725 3.15
vline 3.20 $jog_n 3.15

# P side, all on VDD
vline $x_src $jog_p 8.55
rect m1 0.27 [expr {$jog_p - 0.08}] 7.29 [expr {$jog_p + 0.08}]
vline $x_nx $jog_p [expr {$y_pa + 0.18}]
vline $x_na $jog_p [expr {$y_pa + 0.18}]
vline 2.13 $jog_p 7.21
vline $x_n1 7.99 8.55
foreach x [list $x_upb $x_rail $x_dnb] {
    vline $x [expr {$y_pi - 0.08}] $jog_p
}
foreach x [list $x_sum $x_mid $x_dump] {
    vline $x [expr {$y_pb - 0.18}] $jog_p
}
rect m1 0.735 5.69 5.725 5.85
vline 3.20 5.69 $jog_p

# FLOORPLAN
# rows 1 to 6 bottom to top, columns 1 to 8; synapse and group, E the extra unit.
# Each group has its centroid at the array's centre (G0 and E together), and the
# three synapses take turns along the diagonals of every quadrant.
set floorplan {
    {2G3 0G3 1G3 2G2 1G3 0G3 2G3 1G3}
    {1G3 2G3 0G2 1G1 2E  1E  0G2 2G3}
    {0G3 1G2 2G1 0G1 0E  2G2 1G2 0G3}
    {0G3 1G2 2G2 0G0 0G1 2G1 1G2 0G3}
    {2G3 0G2 1G0 2G0 1G1 0G2 2G3 1G3}
    {1G3 2G3 0G3 1G3 2G2 1G3 0G3 2G3}
}
foreach synapse {0 1 2} {
    foreach {group count} {G3 8 G2 4 G1 2 G0 1 E 1} {
        set found [llength [lsearch -all [concat {*}$floorplan] $synapse$group]]
        if {$found != $count} {error "floorplan: synapse $synapse has $found units of $group"}
    }
}
set columns 10
set rows 8
set width [expr {$columns * $pitch_x}]
set height [expr {$rows * $pitch_y}]

# ARRAY
load lusmac_array -silent
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set inner [expr {$row >= 1 && $row <= 6 && $column >= 1 && $column <= 8}]
        set cell [expr {$inner ? "lusmac_unit" : "lusmac_dummy"}]
        place $cell [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
    }
}

# GLOBAL LANES
# Spines from the array outwards: SUM, VSS, VBNC, VBN on the left, DUMP, VDD, VBPC, VBP on the
# right, so that a supply spine shields each output from the bias spines.
set spine_sum -1.0
set spine_vss -2.0
set spine_vbnc -3.0
set spine_vbn -4.0
set spine_dump [expr {$width + 1.0}]
set spine_vdd [expr {$width + 2.0}]
set spine_vbpc [expr {$width + 3.0}]
set spine_vbp [expr {$width + 4.0}]

# SUM runs from its spine to its last via, DUMP from its own spine over the same length the
# other way, so the two have the same length, layer and vias.
set sum_end [expr {8 * $pitch_x + $x_sum + 0.15}]
set output_length [expr {$sum_end - ($spine_sum - 0.3)}]
set dump_start [expr {$spine_dump + 0.3 - $output_length}]
set lanes [list \
    $lane_sum 0.10 $spine_sum [expr {$spine_sum - 0.3}] $sum_end \
    $lane_dump 0.10 $spine_dump $dump_start [expr {$spine_dump + 0.3}] \
    $lane_vbn 0.15 $spine_vbn [expr {$spine_vbn - 0.3}] [expr {8 * $pitch_x + $x_n0 + 0.9}] \
    $lane_vbnc 0.15 $spine_vbnc [expr {$spine_vbnc - 0.3}] [expr {8 * $pitch_x + $x_n1 + 0.5}] \
    $lane_vbp 0.15 $spine_vbp [expr {$pitch_x + $x_n0 - 0.9}] [expr {$spine_vbp + 0.3}] \
    $lane_vbpc 0.15 $spine_vbpc [expr {$pitch_x + $x_n1 - 0.5}] [expr {$spine_vbpc + 0.3}]]
for {set row 1} {$row <= 6} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    foreach {lane half spine x0 x1} $lanes {
        set y [expr {$y0 + $lane}]
        hline m2 $y $half $x0 $x1
        via2 $spine $y
    }
}
set spine_bottom [expr {$pitch_y + $lane_vbnc - 1.3}]
set spine_top [expr {6 * $pitch_y + $lane_vbpc + 0.3}]
foreach spine [list $spine_sum $spine_vbn $spine_vbnc $spine_dump $spine_vbp $spine_vbpc] {
    rect m3 [expr {$spine - 0.3}] $spine_bottom [expr {$spine + 0.3}] $spine_top
}

# SUPPLY SPINES
# every row's rails, dummy rows too; the M2 of each stack lies along the rail, clear of the
# bias lanes that pass beside it
proc rail_via {x y} {
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y + 0.45}]
    hline m1 $y 0.17 [expr {$spine_vss - 0.5}] 0
    rail_via $spine_vss $y
    set y [expr {$row * $pitch_y + 8.55}]
    hline m1 $y 0.17 $width [expr {$spine_vdd + 0.5}]
    rail_via $spine_vdd $y
}
rect m3 [expr {$spine_vss - 0.3}] 0.15 [expr {$spine_vss + 0.3}] [expr {$height - 0.15}]
rect m3 [expr {$spine_vdd - 0.3}] 0.15 [expr {$spine_vdd + 0.3}] [expr {$height - 0.15}]

# CONTROL LINES
# UP lines in a bus under the array, DN lines in a bus above it, line 5 x synapse + group.
# Each unit has two M3 tracks in its own column: slot row - 1 for UP, slot row + 5 for DN.
set bus_x0 4.0
set bus_x1 [expr {$width - 4.0}]
for {set line 0} {$line < 15} {incr line} {
    hline m2 [expr {-1.0 - 0.6 * $line}] 0.15 $bus_x0 $bus_x1
    hline m2 [expr {$height + 1.0 + 0.6 * $line}] 0.15 $bus_x0 $bus_x1
}
for {set row 1} {$row <= 6} {incr row} {
    for {set column 1} {$column <= 8} {incr column} {
        set unit [lindex $floorplan [expr {$row - 1}] [expr {$column - 1}]]
        set synapse [string index $unit 0]
        set group [string range $unit 1 end]
        set bit [expr {$group eq "E" ? 4 : [string index $group 1]}]
        set line [expr {5 * $synapse + $bit}]
        set x0 [expr {$column * $pitch_x + 0.5}]
        set y0 [expr {$row * $pitch_y}]

        set x [expr {$x0 + 0.6 * ($row - 1)}]
        set y_unit [expr {$y0 + $lane_up}]
        set y_bus [expr {-1.0 - 0.6 * $line}]
        rect m3 [expr {$x - 0.1}] [expr {$y_bus - 0.15}] [expr {$x + 0.1}] [expr {$y_unit + 0.15}]
        via2 $x $y_unit
        via2 $x $y_bus

        set x [expr {$x0 + 0.6 * ($row + 5)}]
        set y_unit [expr {$y0 + $lane_dn}]
        set y_bus [expr {$height + 1.0 + 0.6 * $line}]
        rect m3 [expr {$x - 0.1}] [expr {$y_unit - 0.15}] [expr {$x + 0.1}] [expr {$y_bus + 0.15}]
        via2 $x $y_unit
        via2 $x $y_bus
    }
}

# PORTS
# in the schematic's order
set label_y [expr {$spine_bottom + 0.4}]
pin SUM m3 $spine_sum $label_y
pin DUMP m3 $spine_dump $label_y
foreach synapse {0 1 2} {
    foreach direction {UP DN} {
        foreach bit {4 3 2 1 0} {
            set line [expr {5 * $synapse + $bit}]
            if {$direction eq "UP"} {
                set y [expr {-1.0 - 0.6 * $line}]
            } else {
                set y [expr {$height + 1.0 + 0.6 * $line}]
            }
            pin S${synapse}_${direction}${bit} m2 [expr {$bus_x0 + 0.3}] $y
        }
    }
}
pin VBN m3 $spine_vbn $label_y
pin VBNC m3 $spine_vbnc $label_y
pin VBP m3 $spine_vbp $label_y
pin VBPC m3 $spine_vbpc $label_y
pin VDD m3 $spine_vdd 1.0
pin VSS m3 $spine_vss 1.0

# OUTPUT
select top cell
puts "lusmac_array bbox [box values]"
gds write $out/lusmac_array.gds
quit -noprompt
