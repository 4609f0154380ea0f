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
# via2 on a horizontal M2 line: the M2 end caps lie along the line, so that nothing is added
# towards the lanes beside it
proc lane_via2 {x y} {
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via3 {x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via3_draw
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
# site 7.6 x 9.57 um, N sink in the lower half, P source in the upper half
set pitch_x 7.6
set pitch_y 9.57
# contact rows
set y_na 1.40
set y_nb 3.21
set y_pi 6.16
set y_pb 6.26
set y_pa 8.17
# gate contacts of the inner rows, above the N row and below the P row
set y_gn 3.58
set y_gp 5.79
# outer rows: the P row is the N row mirrored, so that its cascode drain is on the left
set x_src 0.40
set x_na 4.78
set x_cd 7.16
set x_n0 2.59
set x_n1 5.97
set x_pcd 0.40
set x_pa 2.78
set x_psrc 7.16
set x_p0 4.97
set x_p1 1.59
# inner rows: SUM switch, the two inverters, DUMP switch, each on its own diffusion.
# Everything that toggles lies between the SUM and DUMP columns, which stand outside it.
set x_s 1.34
set x_ga 1.805
set x_nxl 2.27
set x_upb 2.87
set x_gup 3.335
set x_rail 3.80
set x_gdn 4.265
set x_dnb 4.73
set x_nxr 5.33
set x_gb 5.795
set x_d 6.26
# SUM and DUMP columns, mirrored about the site's centre, and the grounded columns inside them
set x_sum 0.79
set x_dump 6.81
set x_gl 1.23
set x_gr 6.37
# M2 lanes, bottom to top. A supply lane lies between the bias lanes and each output lane,
# and between each output lane and the local straps of UP, upb, dnb and DN.
set lane_vbnc 0.93
set lane_vbn 1.87
set lane_vssb 2.28
set lane_sum 2.69
set lane_vssn 3.10
set strap_up $y_gn
set strap_upb 4.035
set lane_vss 4.445
set lane_vdd 4.925
set strap_dnb 5.335
set strap_dn $y_gp
set lane_vddp 6.47
set lane_dump 6.88
set lane_vddb 7.29
set lane_vbp 7.70
set lane_vbpc 8.64
# nx and px jogs, between each output lane and its row
set jog_n [expr {$y_nb - 0.34}]
set jog_p [expr {$y_pb + 0.44}]
# strap ends, inside the grounded columns
set strap_x0 1.66
set strap_x1 5.96
# grounded columns between the two output rows
set ground_y0 [expr {$y_nb + 0.26}]
set ground_y1 [expr {$y_pb - 0.36}]

# generator origin offsets from the contact row
set off_w05_top 0.095
set off_w015_top 0.135
set off_w03_bot -0.095
set off_w05_bot -0.095

# switches: 0 draws only the four current devices, for the dummy ring
proc draw_devices {{switches 1}} {
    global y_na y_nb y_pb y_pi y_pa x_n0 x_n1 x_p0 x_p1 x_ga x_gup x_gdn x_gb
    global off_w05_top off_w015_top off_w03_bot off_w05_bot
    place dev_n0 $x_n0 [expr {$y_na + $off_w05_top}]
    place dev_n1 $x_n1 [expr {$y_na - $off_w05_top}]
    place dev_p0 $x_p0 [expr {$y_pa + $off_w05_bot}]
    place dev_p1 $x_p1 [expr {$y_pa - $off_w05_bot}]
    if {!$switches} return
    foreach x [list $x_ga $x_gup $x_gdn $x_gb] {
        place dev_nsw $x [expr {$y_nb + $off_w015_top}]
    }
    foreach x [list $x_ga $x_gb] {
        place dev_psw $x [expr {$y_pb + $off_w05_bot}]
    }
    foreach x [list $x_gup $x_gdn] {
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
    set y [expr {$pitch_y - 0.45}]
    hline m1 $y 0.17 0 $pitch_x
    area 0.40 [expr {$y - 0.08}] 7.20 [expr {$y + 0.08}]
    paint nsc
    area 0.33 [expr {$y - 0.15}] 7.27 [expr {$y + 0.15}]
    paint nsd
    # the generator's wells reach 0.06 um past both edges of the site
    rect nwell -0.06 4.65 [expr {$pitch_x + 0.06}] $pitch_y
}

# UNIT
load unit_build -silent
draw_devices
flatten lusmac_unit
load lusmac_unit
draw_rails

# outer rows
vline $x_src 0.45 [expr {$y_na + 0.18}]
vline $x_cd [expr {$y_na - 0.18}] [expr {$jog_n + 0.08}]
vline $x_psrc [expr {$y_pa - 0.18}] [expr {$pitch_y - 0.45}]
vline $x_pcd [expr {$jog_p - 0.08}] [expr {$y_pa + 0.18}]

# nx and px
foreach x [list $x_nxl $x_nxr] {
    vline $x [expr {$jog_n - 0.08}] [expr {$y_nb + 0.08}]
    vline $x [expr {$y_pb - 0.18}] [expr {$jog_p + 0.08}]
}
# the jogs reach across the gate ends of their row, up to 0.18 um from the output columns
rect m1 [expr {$x_sum + 0.31}] [expr {$jog_n - 0.08}] [expr {$x_cd + 0.13}] [expr {$jog_n + 0.08}]
rect m1 [expr {$x_pcd - 0.13}] [expr {$jog_p - 0.08}] [expr {$x_dump - 0.31}] [expr {$jog_p + 0.08}]

# bias gates
via1 $x_n0 $lane_vbn vert
via1 $x_n1 $lane_vbnc horz
via1 $x_p0 $lane_vbp vert
via1 $x_p1 $lane_vbpc horz

# SUM AND DUMP
# one column each, of equal length, with a jog to each contact and one via to its lane
set sum_y0 [expr {$lane_sum - 0.145}]
set dump_y1 [expr {$lane_dump + 0.145}]
vline $x_sum $sum_y0 [expr {$y_pb + 0.18}]
vline $x_dump [expr {$y_nb - 0.08}] $dump_y1
foreach y [list $y_nb $y_pb] {
    rect m1 [expr {$x_sum - 0.13}] [expr {$y - 0.08}] [expr {$x_s + 0.13}] [expr {$y + 0.08}]
    rect m1 [expr {$x_d - 0.13}] [expr {$y - 0.08}] [expr {$x_dump + 0.13}] [expr {$y + 0.08}]
}
via1 $x_sum $lane_sum vert
via1 $x_dump $lane_dump vert
# grounded columns on VSS, between each output column and the gate pads
foreach x [list $x_gl $x_gr] {
    rect m1 [expr {$x - 0.105}] $ground_y0 [expr {$x + 0.105}] $ground_y1
    via1 $x $lane_vss vert
}

# INVERTERS
foreach x [list $x_upb $x_dnb] {
    vline $x [expr {$y_nb - 0.08}] [expr {$y_pi + 0.08}]
}
foreach x [list $x_gup $x_gdn] {
    vline $x [expr {$y_gn - 0.08}] [expr {$y_gp + 0.08}]
}
vline $x_rail [expr {$y_nb - 0.08}] [expr {$lane_vss + 0.145}]
vline $x_rail [expr {$lane_vdd - 0.145}] [expr {$y_pi + 0.08}]
via1 $x_rail $lane_vss vert
via1 $x_rail $lane_vdd vert

# STRAPS
# gate pads under a via grown to the minimum M1 area; upb and dnb reach their straps on M1
rect m1 [expr {$x_ga - 0.15}] [expr {$y_gn - 0.155}] [expr {$x_ga + 0.15}] [expr {$y_gn + 0.155}]
rect m1 [expr {$x_gb - 0.15}] [expr {$y_gp - 0.155}] [expr {$x_gb + 0.15}] [expr {$y_gp + 0.155}]
rect m1 [expr {$x_gb - 0.13}] [expr {$y_gn - 0.08}] [expr {$x_gb + 0.13}] [expr {$strap_upb + 0.145}]
rect m1 [expr {$x_ga - 0.13}] [expr {$strap_dnb - 0.145}] [expr {$x_ga + 0.13}] [expr {$y_gp + 0.08}]
hline m2 $strap_up 0.10 $strap_x0 $strap_x1
hline m2 $strap_upb 0.10 [expr {$x_upb - 0.145}] [expr {$x_gb + 0.145}]
hline m2 $strap_dnb 0.10 $strap_x0 [expr {$x_dnb + 0.145}]
hline m2 $strap_dn 0.10 $strap_x0 $strap_x1
via1 $x_ga $strap_up vert
via1 $x_gup $strap_up vert
via1 $x_upb $strap_upb vert
via1 $x_gb $strap_upb vert
via1 $x_dnb $strap_dnb vert
via1 $x_ga $strap_dnb vert
via1 $x_gb $strap_dn vert
via1 $x_gdn $strap_dn vert

# DUMMY
# the unit's four current devices, each with drain, gate and source on the rail of its own
# half, so that every one is a shorted device. They give the outer units' sinks and sources
# the same neighbours as the inner ones; the switches set no current and get no dummies,
# which keeps 256 devices out of every simulation of the extracted array. The wiring is the
# full unit's, so the metal around the outer units is the same too
load dummy_build -silent
draw_devices 0
flatten lusmac_dummy
load lusmac_dummy
draw_rails

# N side, all on VSS
vline $x_src 0.45 [expr {$y_gn + 0.08}]
rect m1 0.27 [expr {$jog_n - 0.08}] 7.29 [expr {$jog_n + 0.08}]
foreach x [list $x_na $x_cd] {
    vline $x [expr {$y_na - 0.18}] $jog_n
}
vline 2.13 1.79 $jog_n
vline $x_n1 0.45 1.01
foreach x [list $x_s $x_nxl $x_upb $x_rail $x_dnb $x_nxr $x_d] {
    vline $x $jog_n [expr {$y_nb + 0.08}]
}
rect m1 0.27 [expr {$y_gn - 0.08}] [expr {$x_gb + 0.13}] [expr {$y_gn + 0.08}]

# P side, all on VDD
vline $x_psrc [expr {$y_gp - 0.08}] [expr {$pitch_y - 0.45}]
rect m1 0.27 [expr {$jog_p - 0.08}] 7.29 [expr {$jog_p + 0.08}]
foreach x [list $x_pcd $x_pa] {
    vline $x $jog_p [expr {$y_pa + 0.18}]
}
vline 5.00 $jog_p [expr {$y_pa - 0.39}]
vline $x_p1 [expr {$y_pa + 0.39}] [expr {$pitch_y - 0.45}]
foreach x [list $x_s $x_nxl $x_nxr $x_d] {
    vline $x [expr {$y_pb - 0.18}] $jog_p
}
foreach x [list $x_upb $x_rail $x_dnb] {
    vline $x [expr {$y_pi - 0.08}] $jog_p
}
rect m1 [expr {$x_ga - 0.13}] [expr {$y_gp - 0.08}] 7.29 [expr {$y_gp + 0.08}]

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
    $lane_vbn 0.10 $spine_vbn [expr {$spine_vbn - 0.3}] [expr {8 * $pitch_x + $x_n0 + 0.9}] \
    $lane_vbnc 0.15 $spine_vbnc [expr {$spine_vbnc - 0.3}] [expr {8 * $pitch_x + $x_n1 + 0.5}] \
    $lane_vbp 0.10 $spine_vbp [expr {$pitch_x + $x_p0 - 0.9}] [expr {$spine_vbp + 0.3}] \
    $lane_vbpc 0.15 $spine_vbpc [expr {$pitch_x + $x_p1 - 0.5}] [expr {$spine_vbpc + 0.3}] \
    $lane_vssb 0.10 $spine_vss [expr {$spine_vss - 0.3}] [expr {$width - 0.3}] \
    $lane_vssn 0.10 $spine_vss [expr {$spine_vss - 0.3}] [expr {$width - 0.3}] \
    $lane_vss 0.10 $spine_vss [expr {$spine_vss - 0.3}] [expr {$width - 0.3}] \
    $lane_vdd 0.10 $spine_vdd 0.3 [expr {$spine_vdd + 0.3}] \
    $lane_vddp 0.10 $spine_vdd 0.3 [expr {$spine_vdd + 0.3}] \
    $lane_vddb 0.10 $spine_vdd 0.3 [expr {$spine_vdd + 0.3}]]
for {set row 1} {$row <= 6} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    foreach {lane half spine x0 x1} $lanes {
        set y [expr {$y0 + $lane}]
        hline m2 $y $half $x0 $x1
        lane_via2 $spine $y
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
    set y [expr {($row + 1) * $pitch_y - 0.45}]
    hline m1 $y 0.17 $width [expr {$spine_vdd + 0.5}]
    rail_via $spine_vdd $y
}
rect m3 [expr {$spine_vss - 0.3}] 0.15 [expr {$spine_vss + 0.3}] [expr {$height - 0.15}]
rect m3 [expr {$spine_vdd - 0.3}] 0.15 [expr {$spine_vdd + 0.3}] [expr {$height - 0.15}]

# CONTROL TRACKS
# UP lines in a bus under the array, DN lines in a bus above it, line 5 x synapse + group.
# The tracks run on M4 over the M3 shield. Each column has seven slots: slot row for the UP
# track of a unit, slot row - 1 for its DN track, so that the two tracks in one slot (the UP
# track of row k, the DN track of row k + 1) never meet. Each track drops to its strap
# through a hole in the shield.
set bus_x0 4.0
set bus_x1 [expr {$width - 4.0}]
for {set line 0} {$line < 15} {incr line} {
    hline m2 [expr {-1.0 - 0.6 * $line}] 0.15 $bus_x0 $bus_x1
    hline m2 [expr {$height + 1.0 + 0.6 * $line}] 0.15 $bus_x0 $bus_x1
}
set slot_x0 2.01
set slot_pitch 0.6
set tracks {}
for {set row 1} {$row <= 6} {incr row} {
    for {set column 1} {$column <= 8} {incr column} {
        set unit [lindex $floorplan [expr {$row - 1}] [expr {$column - 1}]]
        set synapse [string index $unit 0]
        set group [string range $unit 1 end]
        set bit [expr {$group eq "E" ? 4 : [string index $group 1]}]
        set line [expr {5 * $synapse + $bit}]
        set x0 [expr {$column * $pitch_x + $slot_x0}]
        set y0 [expr {$row * $pitch_y}]

        set x [expr {$x0 + $slot_pitch * $row}]
        set y_unit [expr {$y0 + $strap_up}]
        set y_bus [expr {-1.0 - 0.6 * $line}]
        lappend tracks $x $y_unit $y_bus

        set x [expr {$x0 + $slot_pitch * ($row - 1)}]
        set y_unit [expr {$y0 + $strap_dn}]
        set y_bus [expr {$height + 1.0 + 0.6 * $line}]
        lappend tracks $x $y_unit $y_bus
    }
}

# SHIELD
# M3 on VSS over the whole core, one sheet a row (no plate of 35 x 35 um), with a hole at
# each drop. It takes the crossings of the tracks over the bias, SUM and DUMP lanes.
for {set row 0} {$row < $rows} {incr row} {
    rect m3 0.3 [expr {$row * $pitch_y + 0.2}] [expr {$width - 0.3}] [expr {($row + 1) * $pitch_y - 0.2}]
}
foreach {x y_unit y_bus} $tracks {
    area [expr {$x - 0.4}] [expr {$y_unit - 0.5}] [expr {$x + 0.4}] [expr {$y_unit + 0.5}]
    erase m3
}
# the sheet on the VSS lanes of each unit row and on every VSS rail
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $pitch_x}]
        rail_via [expr {$x0 + 3.8}] [expr {$y0 + 0.45}]
        if {$row >= 1 && $row <= 6} {
            lane_via2 [expr {$x0 + 0.35}] [expr {$y0 + $lane_vss}]
        }
    }
}

# tracks, and a via stack with an M3 pad of minimum area at each end
proc drop {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    lane_via2 $x $y
    via3 $x $y
}
foreach {x y_unit y_bus} $tracks {
    set y0 [expr {min($y_unit, $y_bus)}]
    set y1 [expr {max($y_unit, $y_bus)}]
    rect m4 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
    drop $x $y_unit
    drop $x $y_bus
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
