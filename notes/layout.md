# Synapse array layout

`layout/lusmac_array.tcl` draws lusmac_array in Magic from the kit's generators
(`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw`, the via helpers and a tie drawn as
the kit's substrate-contact helper draws it). `make layout` runs it in batch, writes
build/layout/lusmac_array.gds and then runs `layout/check_rules.py` on it. The picture
doc/lusmac_array.png is written by `layout/plot_array.py` from that GDS.

![array](../doc/lusmac_array.png)

## Unit and site

One unit cell (lusmac_unit, the 12 devices of cells/lusmac_unit.spice at their schematic sizes)
is drawn once and placed 48 times. The site is 7.6 um x 9.57 um, every unit in the same
orientation. The N sink fills the lower half and the P source the upper half, in the n-well:

- outer rows: XN0 and XN1 on one diffusion sharing the na contact, gates on the VBN and VBNC
  lanes through a via on their gate pads; the P row is the N row mirrored (XP1 left, XP0
  right), so that its cascode drain is on the left;
- inner rows, left to right: the SUM switch, the two inverters, the DUMP switch, each on its
  own diffusion (nx and px are joined below and above the rows). These small devices are drawn
  with 0.40 um from gate to contact centre so that a pad-wide Metal1 line from any contact
  passes the gate pads beside it;
- a substrate tie under the VSS rail and an n-well tie under the VDD rail in every site.

Everything that toggles (the switch gates, both inverters, the straps of UP, upb, dnb and DN)
lies between the SUM column on the left and the DUMP column on the right, so no toggling wire
has to cross either output. A grounded Metal1 column stands between each output column and
the gate pads.

## Lane plan

Metal1 runs vertically inside the site, Metal2 horizontally, Metal3 is a grounded shield and
Metal4 carries the control tracks. The Metal2 lines of a site, bottom to top:

| lane | y (um) | runs |
|---|---|---|
| VBNC | 0.93 | row |
| VBN | 1.87 | row |
| VSS | 2.28 | row, shield |
| SUM | 2.69 | row |
| VSS | 3.10 | row, shield |
| UP strap | 3.58 | unit |
| upb strap | 4.035 | unit |
| VSS | 4.445 | row, inverter source and grounded columns |
| VDD | 4.925 | row, inverter source |
| dnb strap | 5.335 | unit |
| DN strap | 5.79 | unit |
| VDD | 6.47 | row, shield |
| DUMP | 6.88 | row |
| VDD | 7.29 | row, shield |
| VBP | 7.70 | row |
| VBPC | 8.64 | row |

So each output lane has a supply lane on both sides (VSS for SUM, VDD for DUMP), and a bias
lane never lies beside an output or a strap. The nx and px jogs (Metal1) run between each
output lane and its inner row and reach over the gate ends of that row.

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

The dummy cell holds the unit's four current devices (the N sink and its cascode, the P source
and its cascode), each with drain, gate and source on the rail of its half (VSS for NMOS, VDD for
PMOS), under the unit's full wiring. Signoff's LVS drops such shorted devices, so the schematic
has no dummies: 128 dummy devices are dropped and 576 devices match.

- **Failure: the dummies cost simulation time.** The first drawing put all twelve of the unit's
  devices in every dummy site, 384 of the 960 devices of the extraction, which every whole-neuron
  deck simulates. The switches set no current, so their dummies matched nothing. Fix: dummies of
  the four current devices only; 704 devices in the extraction. signoff run
  signoff/lusmac_array.toml passes drc, lvs, pex and the fault after the change, and make
  coupling gives the same figures (VBN 0.674 fF, SUM 0.982 fF, DUMP 0.992 fF).

## SUM and DUMP

Each unit joins SUM and DUMP through one Metal1 column each, of equal length (3.895 um), with a
jog to each of its two contacts and one via to its lane. The columns stand 0.79 um from each
side of the site, so the SUM lanes (from the SUM spine on the left to the last SUM via) and the
DUMP lanes (from the DUMP spine on the right over the same length the other way) are equal:
six lanes of 63.04 um each, one Metal3 spine of the same length at the same distance from the
array, six spine vias and 48 unit vias. A VSS spine lies between SUM and the bias spines, a VDD
spine between DUMP and theirs.

## Control tracks and shield

Each unit has two Metal4 tracks in its own column. A column has seven slots at 0.6 um pitch:
slot row for the UP track, slot row - 1 for the DN track. The UP track of row k ends in row k
and the DN track of row k + 1 starts in row k + 1, so the two that share a slot never meet and
no track passes over another unit's drop. UP tracks end on a bus of 15 Metal2 lines under the
array, DN tracks on one above it (line 5 x synapse + bit); every port is labelled on its bus
line or spine in the top cell.

A Metal3 sheet on VSS covers the core, one sheet a row with 0.4 um between them (no plate of
35 x 35 um, so no slits are needed), and takes every crossing of a track over the lanes. Each
track drops to its strap through a hole of 0.8 x 1.0 um with a Metal3 pad and a via2 and via3
in it. The sheets reach VSS through a via on the middle VSS lane and a stack on the VSS rail in
every site. VSS and VDD rails of all eight rows, dummy rows too, are joined by Metal3 spines,
and the supply lanes run to the same spines.

## Coupling from the toggling nets

`layout/coupling.py` reads the extracted netlist and prints, for each bias net and for SUM and
DUMP, the capacitance to all toggling nets (the control ports and the inverter outputs it finds
from the devices) and the largest single one. `make coupling` builds the layout, runs
`signoff extract signoff/lusmac_array.toml lusmac_array` and checks the targets (13 s). It is a
target of its own and not part of `make layout`, because the faults check builds the planted
layout with `make layout`, where an extraction that fails LVS would hide what LVS catches.
`make test` runs it.

Magic's extraction of each layout (build/extracted/lusmac_array.spice after
`signoff extract signoff/lusmac_array.toml`), fF:

| net | target | before: all toggling | before: largest | after: all toggling | after: largest | after: from ports |
|---|---|---|---|---|---|---|
| VBN | 1 | 26.27 | 3.41 (S1_UP3) | 0.674 | 0.060 (S1_UP3) | 0.581 |
| VBNC | 1 | 8.83 | 0.94 (S1_UP3) | 0.274 | 0.017 (S1_UP3) | 0.137 |
| VBP | 1 | 24.60 | 3.24 (S1_DN3) | 0.617 | 0.055 (S1_DN3) | 0.534 |
| VBPC | 1 | 7.65 | 0.81 (S0_DN3) | 0.286 | 0.016 (S1_DN3) | 0.152 |
| SUM | 3 | 118.28 | 9.51 (S1_UP3) | 0.982 | 0.055 (S1_UP3) | 0.422 |
| DUMP | 3 | 104.91 | 9.62 (S0_DN3) | 0.992 | 0.070 (S1_DN3) | 0.499 |

Before, the control ports alone gave 64.4 fF on SUM and 64.5 fF on DUMP, the inverter outputs
the rest. What is left after is mostly the switches' own gates beside the SUM and DUMP
contacts and the gate ends of the inner rows.

The shields cost capacitance to the supplies. Whole nets, same extractions:

| net | before (fF) | after (fF) |
|---|---|---|
| SUM / DUMP | 150.5 / 141.3 | 262.6 / 263.5 |
| SUM to DUMP | 4.8 | 3.2 |
| VBN to SUM, VBP to DUMP | 2.8, 2.3 | 1.0, 1.0 |
| VBN / VBNC / VBP / VBPC | 129.8 / 114.9 / 129.4 / 111.5 | 205.6 / 137.3 / 206.2 / 131.3 |
| one control line, S0_UP3 / S0_DN3 | 93.4 / 93.2 | 106.4 / 104.5 |

## Figures

From the run `signoff run signoff/lusmac_array.toml -j 2` (86 s, SIGNOFF PASS), extracted layout:

| figure | value |
|---|---|
| area (lusmac_array.area_um2) | 8110 um2 (84.6 um x 95.9 um) |
| site | 7.6 um x 9.57 um, 72.7 um2 |
| wiring (lusmac_array.wiring_fF) | 2740 fF |
| VDD / VSS | 747.4 / 1266.8 fF |
| drc, lvs, pex | pass; 576 devices and 38 ports match |

Per-net capacitance is the sum of the extracted netlist's capacitors on each net (all to the
net, coupling included), from build/signoff/lusmac_array/netlists/lusmac_array.spice; the
bias, SUM and DUMP nets are in the tables above.

Row array_linearity (bench/array_dc.sp, synapse 0, 32 codes, SUM and DUMP at 0.30 V, no
mismatch), same run:

| corner | array.lin_pct (% span, limit 1) | array.iu_na |
|---|---|---|
| typ (tt, 1.2 V, 27 C) | 0.053 | 6.261 |
| slow (ss, 1.08 V, 0 C) | 0.023 | 6.221 |
| fast (ff, 1.32 V, 85 C) | 0.615 | 6.877 |

These are the figures of the first layout to the last digit printed: the row holds SUM and DUMP
at fixed voltages, so the new wiring does not reach it. The schematic array gave 0.053 at typ
and 0.615 at fast (`signoff sim ... --schematic`, earlier run). At fast the P units run about
5 % above the N units, which bends the line at code 0; that is the bias reference at ff, 85 C
(notes/bias.md), not the layout.

`make layout` (8 s) prints our own measurement of two kit rules (check_rules.py):
lu_b_max_um = 2.760 (limit 20), metal1_wide_space_um = 0.560 (limit 0.22, the rails of
neighbouring rows), metal3_wide_space_um = 0.400 (limit 0.24, between the shield sheets); no
Metal2 or Metal4 line is wider than 0.39 um, no line is wider than 10 um, and there is no
Metal5 or TopMetal2.

## Planted fault

tests/faults/dn_track_slot.patch takes the DN track of each unit down to the height of its UP
strap (strap_up in place of strap_dn), so that its drop lands on the UP strap. Signoff's faults
check caught it by lvs ("the ports S0_UP4 and S0_DN4 are shorted; the ports S0_UP3 and S0_DN3
are shorted; ...", same run). With the shared slots, a DN track moved one slot to the right
lands in its own row's UP slot without meeting the UP track, so that slip would be harmless;
the patch plants a wrong height instead.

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
- **The array coupled its control lanes into the bias lines, SUM and DUMP.** With the first
  layout in the whole neuron (scratch runs of the whole-neuron deck over five cycles at typ,
  extracted array against schematic array, not kept in the tree), VBN moved by 10 mV whenever
  many units steered, against 1 mV with the schematic array. Cause: the Metal3 control tracks
  crossed every bias, SUM and DUMP lane of the rows they passed, and inside each site the local
  UP, upb, dnb and DN lanes ran on Metal2 beside the SUM, DUMP and bias lanes with nothing
  between (Magic counts side coupling out to 8 um), while upb and dnb crossed the SUM column to
  reach the switches. 26 fF from toggling nets on VBN, 118 fF on SUM. Fix: the tracks moved to
  Metal4 over a Metal3 sheet on VSS, the inner rows were rebuilt so that all toggling parts lie
  between the SUM and DUMP columns, and supply lanes were put on both sides of each output lane
  and between the bias lanes and everything else. 0.67 fF on VBN and 0.98 fF on SUM now; the
  site grew from 9.0 to 9.57 um.
- **The first re-plan put SUM beside VBN.** SUM's new lane lay 0.22 um from VBN's (83 fF
  between them, and VBP to DUMP the same), which would have carried DUMP's swing within a cycle
  (about 80 mV in the same scratch runs) into VBP. Fix: a VSS lane between VBN and SUM, a VDD
  lane between DUMP and VBP.
- **VSS and VDD shorted in Magic's reading of the GDS.** The inverter's two supply vias stood
  0.22 um apart (cut to cut, the minimum); Magic's GDS input merges via1 cuts at that spacing
  into one contact, so LVS found VDD and VSS shorted through the substrate's net. Fix: the VDD
  lane 0.48 um above the VSS lane, which also gives the two Metal1 stubs their 0.18 um.
- **Via2 end caps too close to the lanes beside.** The kit's via2 helper grows Metal2 across a
  lane, which left 0.165 um to the lanes at 0.21 um (M2.b). Fix: lane vias are drawn with the
  end caps along the lane (lane_via2).

## Not done

- Mismatch is not simulated on the row (the bench runs nominal devices).
- Only the array is drawn; the rest of the neuron stays schematic. signoff/lusmac.toml has no
  layout key for the array yet, so its rows still simulate the schematic array.
- Wire resistance is not extracted (parasitics "c").
