# Synapse array layout

`layout/lusmac_array.tcl` draws lusmac_array in Magic from the kit's generators
(`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw`, the via helpers and a tie drawn as
the kit's substrate-contact helper draws it). `make layout` runs it in batch, writes
build/layout/lusmac_array.gds and then runs `layout/check_rules.py` on it. The picture
doc/lusmac_array.png is written by `layout/plot_array.py` from that GDS.

![array](../doc/lusmac_array.png)

## Unit and site

One unit cell (lusmac_unit, the 12 devices of cells/lusmac_unit.spice at their schematic sizes)
is drawn once and placed 48 times. The site is 7.6 um x 9.0 um, every unit in the same
orientation. The N sink fills the lower half and the P source the upper half, in the n-well:

- outer rows: XN0 and XN1 on one diffusion sharing the na contact (XP0, XP1 likewise), gates
  on VBN/VBNC and VBP/VBPC lanes through a via on their gate pads;
- inner rows: the steering pair sharing nx (px) and the two local inverters sharing the rail
  contact; these small devices are drawn with 0.40 um from gate to contact centre so that a
  pad-wide Metal1 line from any contact passes the gate pads beside it;
- a substrate tie under the VSS rail and an n-well tie under the VDD rail in every site.

Metal1 runs vertically inside the site, Metal2 horizontally (lanes), Metal3 vertically
(control tracks and spines). The lanes of a site, bottom to top: VBNC, VBN, UP, SUM, upb, dnb,
DUMP, DN, VBP, VBPC. UP, upb, dnb and DN are local to the site; the six others run along the row.

## Floorplan

The 48 units sit in 8 columns x 6 rows inside a ring of 32 dummy sites (10 x 8 sites).
Synapse and group of each unit, E the extra unit, row 6 at the top:

| row | c1 | c2 | c3 | c4 | c5 | c6 | c7 | c8 |
|---|---|---|---|---|---|---|---|---|
| 6 | 1G3 | 2G3 | 0G3 | 1G3 | 2G2 | 1G3 | 0G3 | 2G3 |
| 5 | 2G3 | 0G2 | 1G0 | 2G0 | 1G1 | 0G2 | 2G3 | 1G3 |
| 4 | 0G3 | 1G2 | 2G2 | 0G0 | 0G1 | 2G1 | 1G2 | 0G3 |
| 3 | 0G3 | 1G2 | 2G1 | 0G1 | 0E | 2G2 | 1G2 | 0G3 |
| 2 | 1G3 | 2G3 | 0G2 | 1G1 | 2E | 1E | 0G2 | 2G3 |
| 1 | 2G3 | 0G3 | 1G3 | 2G2 | 1G3 | 0G3 | 2G3 | 1G3 |

Every unit at (column, row) has its twin of the same group at (9 - column, 7 - row), so G1, G2
and G3 of every synapse have their centroid at the array's centre; G0 and E of a synapse are
each other's twins, so their sum is centred. Each quadrant holds four units of every synapse
(two of G3, one of G2 and one of G1, G0 or E), and the synapses take turns along the diagonals of
each quadrant. The script stops if a synapse does not hold 8, 4, 2, 1 and 1 units.

## Dummies

The dummy cell holds the same devices as the unit, each with drain, gate and source on the rail
of its half (VSS for NMOS, VDD for PMOS). Signoff's LVS drops such shorted devices, so the
schematic has no dummies: 384 dummy devices are dropped and 576 devices match.

## SUM and DUMP

Each unit joins SUM and DUMP through one Metal1 column each, of equal length, and one via each to
its lane. SUM lanes run on Metal2 from the SUM spine on the left to the last SUM via; DUMP lanes
run from the DUMP spine on the right over the same length the other way, so both nets have six
lanes of 66.45 um, one Metal3 spine of the same length at the same distance from the array, six
spine vias and 48 unit vias. A VSS spine lies between SUM and the bias spines, a VDD spine between
DUMP and theirs. The two lanes are 1.62 um apart, centre to centre, with the upb and dnb lanes between them.

## Control lines and supplies

Each unit has two Metal3 tracks in its own column, slot row - 1 for UP and slot row + 5 for DN at
0.6 um pitch. UP tracks end on a bus of 15 Metal2 lines under the array, DN tracks on one above
it (line 5 x synapse + bit); every port is labelled on its bus line or spine in the top cell.
VSS and VDD rails of all eight rows, dummy rows too, are joined by Metal3 spines.

## Figures

From the run `signoff run signoff/lusmac_array.toml` (41 s, SIGNOFF PASS), extracted layout:

| figure | value |
|---|---|
| area (lusmac_array.area_um2) | 7707 um2 (84.6 um x 91.1 um) |
| site | 7.6 um x 9.0 um, 68.4 um2 |
| wiring (lusmac_array.wiring_fF) | 1620 fF |
| SUM / DUMP | 150.5 / 141.3 fF, of which 4.8 fF between them |
| VBN / VBNC / VBP / VBPC | 129.8 / 114.9 / 129.4 / 111.5 fF |
| VDD / VSS | 233.6 / 281.8 fF |
| drc, lvs, pex | pass; 576 devices and 38 ports match |

Per-net capacitance is the sum of the extracted netlist's capacitors on each net (all to the
net, coupling included), from build/signoff/lusmac_array/netlists/lusmac_array.spice.

Row array_linearity (bench/array_dc.sp, synapse 0, 32 codes, SUM and DUMP at 0.30 V, no
mismatch), same run:

| corner | array.lin_pct (% span, limit 1) | array.iu_na |
|---|---|---|
| typ (tt, 1.2 V, 27 C) | 0.053 | 6.261 |
| slow (ss, 1.08 V, 0 C) | 0.023 | 6.221 |
| fast (ff, 1.32 V, 85 C) | 0.615 | 6.877 |

The schematic array gave 0.053 at typ and 0.615 at fast (`signoff sim ... --schematic`), so the
layout moves the row by under 0.001 % span. At fast the P units run about 5 % above the N units
(7.04 nA per unit at code -16 against 6.69 nA at code +15, from the same run's printed
currents, with 0.18 nA left at code 0), which bends the line at code 0;
that is the bias reference at ff, 85 C (notes/bias.md), not the layout.

`make layout` (6 s) prints our own measurement of two kit rules (check_rules.py):
lu_b_max_um = 2.251 (limit 20), metal1_wide_space_um = 0.560 (limit 0.22, the rails of
neighbouring rows), metal3_wide_space_um = 0.400 (limit 0.24, the spines); no Metal2 line is
wider than 0.39 um, no line is wider than 10 um, and there is no Metal4, Metal5 or TopMetal2.

## Planted fault

tests/faults/dn_track_slot.patch puts every DN track one slot left (row + 4), so the row-1 DN
track of each column lies on the row-6 UP track. Signoff's faults check caught it by lvs
("the ports S0_UP3 and S0_DN3 are shorted", same run).

## Design failures

- **The generator's batch helper placed nothing.** `magic::gencell_makecell` pushes and pops the
  edit stack, which in Magic's null display left the box in the device cell, so the instances
  did not land in the unit. Fix: each device is drawn in a cell of its own with `load`, placed
  with `getcell` and flattened into the unit, where the shared contacts merge.
- **No vias drawn.** The kit's via helpers read the box in internal units; with the script in
  microns every call printed "Via1 width must be at least 0.2um" and drew nothing, which showed
  as Metal1 minimum-area errors. Fix: the helpers run with `units internal`.
- **NWell notch at the array's left edge.** The generator's well around XP0 reaches 0.06 um past
  the site (NW.b in Magic's check). Fix: the site's well is 0.06 um wider on both sides.
- **Gate pads under a via below minimum area** (M1.d on the XN2 and XP3 pads). Fix: grown pads.
- **A port label landed on a via**, and Magic moved VBNC's label to via2. Fix: labels sit below
  the spines' first via.
- **SUM and DUMP coupled by 93 fF.** In the first cut their lanes were neighbours (0.24 um apart,
  464 um long); SUM was 206 fF and DUMP 190 fF. Fix: the lanes were moved apart with the upb and
  dnb lanes between, made 0.2 um wide, cut to the length they need, and the spines shielded by
  the supply spines: 4.8 fF between them, SUM 150.5 fF, DUMP 141.3 fF.
- **check_rules saw no wide Metal1 on the array.** KLayout's separation check shields by
  default, and a wide line's copy in the metal layer hid every pair between two wide lines.
  Fix: the check runs unshielded; the tests hold a wide-wide pair at 0.25 um in both orders.
- **The bench's code loop lost its vectors.** Each `op` opens a new plot, and `alter` takes no
  expression. Fix: every result is copied into the const plot, and levels are computed first.

## Not done

- Mismatch is not simulated on the row (the bench runs nominal devices).
- Only the array is drawn; the rest of the neuron stays schematic. signoff/lusmac.toml has no
  layout key for the array yet, so its rows still simulate the schematic array.
- Wire resistance is not extracted (parasitics "c").
