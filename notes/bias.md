# Bias

Figures are from the schematic, ngspice 45, no mismatch unless a sample count is given. "Scratch"
decks were run from a run folder and are not kept; their circuit is the kept bench named beside
them with the change stated. "Snapshot VPC" is the first-cut lusmac_vpc.

## Structure

- N reference: IBIAS through 0.65 Mohm of rppd into a unit bottom diode of 32 units. IBIAS is
  the cascode gate line, so every cascoded copy holds its bottom at 0.13 V less the cascode's Vgs
  - VBN: 0.10 to 0.14 V at every corner and crossing (below).
- VBP's N copy (48 units) under a second cascode (the VCM leg's composite, gate on VGD), which
  holds its first cascode's drain at VCM as the units' are.
- VBP: one P unit-bottom diode fed by a 48-unit N copy (300 nA). VBPC: its own 50 nA stack, a
  P cascode replica on a P bottom replica at the unit's density, so every cascoded P copy still
  holds its bottom at the reference's Vsd = Vsg.
- VBPG: a light P line (144 um2 of gate) from a 16-unit N copy, feeding only the VCM leg, the VCM
  buffer and the DUMP anchor.
- VCM leg: 400 nA into a self-cascoded N diode and 0.75 Mohm of rppd. VCM buffer and DUMP anchor:
  flipped voltage followers (FVF) with the same self-cascoded follower at the same density, the
  shunt's gate level-shifted down from the high node by a P diode, compensated at VY and FY with
  a zero. VCM carries 2 pF, DUMP 6 pF. DUMP's follower gate VGD comes from VG through 1 Mohm and
  0.3 pF. VBPG's N copy sees VBN and IBIAS through 0.25 Mohm and 0.3 pF, and VBPG has 0.5 pF
  to VDD.
- No decoupling capacitor on the unit lines (VBN, IBIAS, VBP, VBPC).

## Design failures

- **Unit bottoms at Vds = VBN.** The N reference was a cascode replica (diode) on the bottom
  diode, so every copy's bottom sat at VBN: 0.150 / 0.223 / 0.053 V (typ / slow / fast). At
  fast (85 C, UT 31 mV) 53 mV is the bottoms' linear region, where a copy's current follows its
  own drain by 0.5 %/mV; VBP's N copy, whose first cascode had its drain at VBP (1.1 V) instead
  of near VCM, got its bottom 11 mV higher through that cascode's drain-induced lowering, and a P
  unit carried 5.9 % more than an N unit (7.11 against 6.71 nA; 0.8 % at typ, 0.6 % at slow).
  At slow, 0.223 V of Vds cost a series stack of bottoms 8 % against a single unit (the
  mid-scale sink, notes/integrator.md). Scratch DC deck with a unit sink and source and the
  mid-scale sink, drains at VCM (pn.sp, /tmp/lusmac/tmid/dc, not kept). Attempts:
  - second cascode on VBP's N copy alone (gate on VG, VCM leg's composite): P against N -0.04 /
    -0.06 / +0.31 % (typ / slow / fast), the stack ratio unchanged;
  - the cascode replica replaced by rppd between IBIAS and VBN (the bottom diode carries all 200
    nA): bottoms at IR - (Vgs_c - VBN), 0.094 / 0.096 / 0.095 V at 0.5 Mohm, 0.118 / 0.123 / 0.116 V
    at 0.65 Mohm, 0.143 / 0.151 / 0.138 V at 0.8 Mohm; the stack ratio flat within 0.3 / 0.4 /
    1.2 %; but the copies now carry 0.98 / 0.93 / 1.25 of the diode's share at 0.65 Mohm, since
    the diode itself stays at VBN;
  - the reference bottom at the copies' Vds: the 200 nA split between a cascoded bottom of 24
    (16) units and a diode of 8 (16) units, with 2.6 (1.3) Mohm from IBIAS to VBN: copies at
    -0.5 / -1.9 / +7.4 % (-1.2 / -3.7 / +12.9 %) of 6.25 nA, stacks within 0.7 %. It also moved
    t_cmp to 81 / 85 / 59 ns (the comparator's tail, at its own Vds, then tracks the units). But
    VBN settled ten times more slowly after the ramp (bench/startup.sp one cycle after it: 0.39 /
    0.48 / 0.04 mV off against 0.04 / 0.05 / 0.015 mV), and at 16 units the start-up deck stopped
    on 'timestep too small' at IBIAS at typ and fast, at a PY edge, as the old MAC run had.
    Dropped.
  Fix: the resistor at 0.65 Mohm with the second cascode. P against N -0.04 / -0.06 / +0.21 %
  (ff_wcs +0.19, ss_bcs -0.06); stacks within 0.4 % over typ / slow / fast. The unit current
  follows: 6.10 / 5.80 / 7.82 nA (8.01 at ff_wcs, 5.68 at ss_bcs), so every P current too; each
  transfer term is a ratio of units, and loop margins scale with the currents together.

- **Bias lines took several cycles after the ramp.** First cut, bench/bias_start.sp at typ
  (snapshot cells): one cycle after the ramp the unit sink was 7.9 % off, the unit source 18 %,
  VCM 243 mV and DUMP 223 mV. Causes: VG's 2 pF behind 1.65 Mohm, slewed by 200 nA only once the
  P side was up; 584 unit P gates and 1 pF on VBP; 1 pF on each N line. Fixes below.
- **Decoupling made it worse.** A kick Q on a line of capacitance C is still Q/C exp(-t gm/C)
  after t, and that falls with C as long as C is under t gm (about 20 pF on VBN for 3 us).
  Scratch copy of bias_start.sp with a 1200 um2 dummy on VBN, typ: VBN 3.4 % with the three
  1 pF line caps, 0.85 % without them. All line caps are gone.
- **VBP carried the big P sources.** The 700 and 800 nA sources are now w1 l1 (tail) and w1 l2
  (shifter) devices: 23 and 96 um2 of VBP gate against 256 and 448 um2 in unit bottoms
  (currents per corner in notes/integrator.md and notes/shifter.md).
- **VCM is I R, so 0.03 % of current is 0.1 mV.** With the VCM leg on VBP, the first reset after
  an unreset start (VS falls 0.6 V and kicks VBP through the shifter's source drains by 20 %)
  left VCM 4.8 mV off at 12.99 us (scratch, VPC as gate loads, typ). Fix: VBPG, a P line of its
  own for the VCM and DUMP legs: 0.19 mV.
- **The FVF loops had a loop gain of 4 to 6.** The shunt (w0.3 l24, strong inversion, gm 1.2 uS)
  times VY's resistance; with w1 l1 sources and plain followers, DUMP's loop gain fell to 0.2 in
  the source state (XN6 out of saturation). Fix: l=4 P sources, self-cascoded followers (and
  replica), longer shunts, DUMP anchor 500 nA: 17 to 22 dB (vcm_loop.sp), 3.3 to 7.6
  (dump_loop.sp).
- **VG's own ends.** At 200 nA into 1.5 Mohm the resistor's end capacitance (0.13 pF at vcmr)
  and the gates made VG 0.85 us; VCM was 1.4 mV off at slow. Fix: 400 nA into 0.75 Mohm.
- **VBP came up late at slow.** Its diode-on-diode stack needs two Vsg and the N copy, about 1 V,
  reached at 9.3 us of the ramp; the P start then kicked VBN by 3 mV. Fix: VBP from a single
  diode (up at 0.6 V), VBPC from its own stack. Slow, scratch with gate-load VPC: VBN 0.13 to
  0.08 %, VCM 0.40 to 0.06 mV.
- **'Timestep too small' at IBIAS.** With XRB as one 1250 um rppd, ngspice stopped with "trouble
  with node ibias" at some comparator decisions: the neuron bench at ff_low_cold (6.65 us, a
  crossings run on the cells of 5a0db18), the MAC bench at typ (45.42 us, cells of c480680 with
  the VPC's regeneration on one switch), zero-weight sample 11 at slow in its operating point,
  and, before XN11's gate went to VDD (notes/vpc.md), the neuron and MAC benches at typ and two
  zero-weight samples. IBIAS is fed by the ideal bench source, so XRB alone sets its DC.
  Scratch copies of the ff_low_cold deck (/tmp/lusmac/zero/rep2, not kept): as is it stopped;
  it ran through with XRB as an ideal resistor, with 0.5 pF of cap_cmim or 1 pF of wiring on
  IBIAS, with XRB 1u x 2500u, and with XRB in two 625 um segments; the two segments also took
  zero samples 19 (typ) and 16 (fast) through with XN11 still on VBNC, where 1u x 2500u did
  not. Fix: XRB in two segments, as a meander is drawn anyway; the same resistance and lines.
  The first try of it (on 5a0db18) left typ zero sample 30 on the transient fallback; with the
  regeneration on one switch (notes/vpc.md) every sample converges (runs /tmp/lusmac/v4/Z_C).
- **Operating points by the transient fallback.** The loop decks with the snapshot VPC at slow
  and fast; the VPC loads neither VCM nor DUMP, so vcm_loop.sp and dump_loop.sp leave it out. No
  owned deck falls back now at any corner.

Tried and dropped: a separate P line for the DUMP anchor (VBPD): typ VCM 0.20 to 0.25 mV, VBN
0.05 to 0.07 %, as each N copy adds load and start-up kick to VBN. 300 nA on the old stacked P
reference: slow got worse (VBN 0.21 %, VCM 1.06 mV).

## N reference, per corner

Scratch pn.sp (/tmp/lusmac/tmid/dc, not kept): the bias block with a unit sink and a unit source
(schematic unit), SUM and DUMP held at VCM, operating point. Before: the cells of 44d39a8.

| | typ | slow | fast | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| VBN (V) | 0.150 | 0.223 | 0.053 | 0.053 | 0.223 |
| IBIAS line (V), before / now | 0.314 / 0.277 | 0.474 / 0.362 | 0.102 / 0.169 | 0.102 / 0.194 | 0.474 / 0.337 |
| unit bottom's Vds (V), before / now | 0.149 / 0.118 | 0.219 / 0.123 | 0.064 / 0.116 | 0.065 / 0.139 | 0.216 / 0.101 |
| unit sink (nA), before / now | 6.25 / 6.10 | 6.23 / 5.80 | 6.71 / 7.82 | 6.76 / 8.01 | 6.22 / 5.68 |
| P against N (%), before / now | +0.79 / -0.04 | +0.59 / -0.06 | +5.90 / +0.21 | +5.10 / +0.19 | +0.84 / -0.06 |
| VCM (V), before / now | 0.305 / 0.298 | 0.329 / 0.308 | 0.314 / 0.348 | 0.377 / 0.417 | 0.273 / 0.251 |

MAC bench (`signoff sim signoff/lusmac.toml mac`, extracted array, runs /tmp/lusmac/tmid/F_mac_C):
slope below and above code 0 at fast 25.33 and 25.23 ns per code-us (27.1 and 25.3 before),
mac_error 0.59 / 0.65 / 0.53 % FS (0.80 / 1.00 / 1.35 before).

Every P current follows the unit, so the OTA's tail lost a device (notes/integrator.md): with 23
its loop kept 59.7 deg at fast. bench/power.sp at typ: 7.60 uW (7.89 before; run F_power_typ).

Start-up (bench/startup.sp, `signoff sim`, runs F_startup_C; before: the same deck on the cells
of 44d39a8, runs /tmp/lusmac/tmid/d/startup_base_C): 2 / 2 / 1 cycles, as before. One cycle after
the ramp the IBIAS line is -0.93 / -1.01 / -0.83 mV and VBN -0.156 / -0.149 / -0.142 mV from their
settled values (before -0.12 / -0.12 / -0.06 and -0.043 / -0.055 / -0.015 mV): the line now
charges through 0.65 Mohm, and VBN carries the line's charging current for it. At the unit's
gm/I that VBN error is about 0.45 % of current, under the 0.5 % aim but three times the old one.

## Settling one cycle after the ramp

The table below is from the reference before the resistor (cascode replica on the diode).

bench/bias_start.sp reads each line at 12.99 us and at the same phase nine cycles later. Current
error in % of the settled value, VCM and DUMP in mV.

| net | limit | typ | slow | fast | deck |
|---|---|---|---|---|---|
| VBN | 0.5 | 0.049 | 0.076 | 0.045 | scratch A |
| VBP | 0.5 | 0.081 | 0.129 | 0.078 | scratch A |
| VBPC | 0.5 | 0.356 | 0.457 | 0.285 | scratch A |
| IBIAS line | 0.5 | 0.090 | 0.124 | 0.086 | scratch A |
| VG | 0.5 | 0.158 | 0.218 | 0.118 | scratch A |
| VBPG | 0.5 | 0.158 | 0.205 | 0.125 | scratch A |
| VCN | 0.5 | 0.195 | 0.244 | 0.206 | scratch A |
| VCM (mV) | 0.1 | 0.197 | 0.063 | 0.169 | scratch A |
| DUMP (mV) | 0.1 | 0.072 | 0.316 | 0.047 | scratch A |

Scratch A: bias_start.sp with a 1200 um2 dummy on VBN and the VPC replaced by its gate loads
(125 cascoded unit bottoms, 1 pF on VS, 0.15 pF on VREF). With the snapshot VPC itself, the same
deck gives VBN 0.95 / 0.76 / 0.41 %, VCM 12.9 / 16.2 / 8.3 mV (typ / slow / fast), and
bias_start.sp as kept (no dummy) VBN 1.8 / 2.3 / 2.4 %, VCM 1.4 / 6.9 / 5.8 mV: see Open.

## Loops

| loop | typ | slow | fast | deck |
|---|---|---|---|---|
| VCM buffer, PM (deg) | 67.5 | 67.7 | 72.0 | bench/vcm_loop.sp |
| VCM buffer, crossing (MHz) | 1.52 | 1.47 | 1.32 | bench/vcm_loop.sp |
| VCM buffer, gain at 1 kHz (dB) | 34.6 | 34.9 | 25.5 | bench/vcm_loop.sp |
| DUMP anchor, PM idle / sink / source (deg) | 74.7 / 71.9 / 77.1 | 75.5 / 73.5 / 76.8 | 75.0 / 72.7 / 81.5 | bench/dump_loop.sp |
| DUMP anchor, crossing, worst state (MHz) | 2.55 | 2.34 | 2.53 | bench/dump_loop.sp |
| DUMP anchor, gain at 1 kHz, source state | 26.3 | 27.3 | 9.5 | bench/dump_loop.sp |

`signoff sim signoff/lusmac.toml` at each corner with the cells as committed, extracted array
(runs /tmp/lusmac/tmid/F_vcm_loop_C, F_dump_loop_C).

Both decks inject a current at the high node, then at the output, and take the loop gain of the
two-node reduction, T = -Z12 Z21 / (Z11 Z22); this keeps each side's load and counts the
followers' Cgd on both sides, so it is not Tian's return ratio, which needs a series source we
cannot place inside the cell. dump_loop.sp runs three load states (idle, +15 and -16 on all
synapses) and reports the worst. Compensation: 0.45 pF at VY, 0.4 pF at FY. 0.6 pF at both gave 71
to 81 deg, but DUMP was still recovering from the PHI1 edge at the end of PHI2 and read 0.17 mV
off at 12.99 us (scratch A, typ), against 0.07 mV now.

## Currents at typical

legs.sp (scratch, operating point with the array idle, reset closed): N reference 200 nA, VBP
302, VBPC stack 50, VBPG 101, VCM leg 406, VCM buffer 203, DUMP anchor 507 (its shunt 436).
bench/power.sp, typ, with the snapshot VPC: 7.53 uW.

## Open

- The snapshot VPC's comparator tail collapses while VC starts from 0 V; at the first PHI1 its
  80 cascodes (gate on IBIAS) rise 0 to 0.7 V and kick the cascode line +20 mV and VBN +8.5 mV
  (+30 % on every copy) at 10.5 us. That alone keeps every net out of its tolerance one cycle
  after the ramp. The VPC in the tree at the end of this work (tail cascode on VREF) still
  holds its 72 tail bottoms at Vds = 0 until VC rises: VBN +4.5 % at 10.3 us, -0.95 % at 12.99
  us, and bench/bias_start.sp gives VBN 0.97 / 1.33 / 0.49 %, VCM 3.4 / 8.3 / 1.3 mV (typ /
  slow / fast). bench/power.sp with that VPC: 7.52 uW.
- VCM and DUMP within 0.1 mV: three attempts above (VBPG, 400 nA leg, split P reference); VCM is
  400 nA times 0.75 Mohm, so it needs the N reference itself within 0.03 % at 12.99 us, and VBN
  with the dummy settles with 0.7 us from the ramp's end and the first reset.
- VBPC at slow has 0.04 % of margin.
- VBN one cycle after the ramp: 0.45 % of current with the resistor in the N reference (above);
  bench/bias_start.sp was not run again, and its IBIAS gm/I probe is a diode-connected cascode
  replica, which the reference no longer has.

## VCM and DUMP inside a cycle

A whole-neuron scratch deck at typ (the ripple deck: bench/stimulus.py's deck with five cycles,
zero weights as the lead-in, +45 code-us, zero weights without pulses, -48, zero weights without
pulses) compares the zero-weight widths of cycles 2 and 4, which follow opposite overloads; a
design without memory gives the same width. It also reads VCM and DUMP inside each cycle.

- **Failure: the followers kept the last cycle.** The tree before this change (compensation at FY
  only, 0.49 pF on DUMP, VGD through 0.5 Mohm and 50 fF), schematic array: widths 400.5 and 423.7
  ns, VCM moving 12 mV and DUMP 60 mV inside a cycle. Cause: the DUMP anchor crossed at about 450
  kHz and could not hold the 300 nA steering steps; DUMP's swing reached VG through XN6's gate and
  its RC, and VCM follows VG; every mV of VCM between reset and sampling drew the 2.4 pF
  compensation capacitor's charge through Cint, 3.7 mV of VINT per mV.
- **Attempt 1: hold the nodes.** Level-shifted FVFs (short strong shunts), 6 pF on DUMP, 2 pF on
  VCM, VGD through 1 Mohm and 0.3 pF, VBPG's N copy through 1 Mohm / 0.3 pF filters, 1 pF from
  VBPG to VDD. Extracted array: 442.9 and 440.4 ns (2.5 ns), DUMP within +-5 mV. But start-up at
  slow took 3 cycles (bench/startup.sp: the second cycle 14 ns off; VCM 11 mV off at 12.99 us in a
  bias_start.sp copy): the filters and the VBPG capacitor settle with microseconds.
- **Attempt 2: lighter filters.** Without the filters 7.9 ns of memory, without both the filters
  and the VBPG capacitor 15 ns (start-up then fine: VCM 0.1 mV off at 12.99 us); 0.25 Mohm filters
  and 0.5 pF on VBPG gave 5.6 ns and VCM 2.4 mV off at 12.99 us, but start-up at slow still took
  3 cycles (VCM 1.2 mV off at the start of the second cycle, 11 ns of PY). Doubling VBPG's current
  instead: VCM 7.4 mV off.
- **Fix: take VCM out of the transfer.** The compensation capacitor returns to VCM instead of VSS
  (notes/integrator.md), so a VCM move no longer pulls charge through Cint. With attempt 2's bias:
  widths 445.4 and 446.1 ns (0.7 ns), the lead-in 442.6 ns; start-up 2 cycles at slow, 1 at fast
  (bench/startup.sp). VCM now moves up to 17 mV inside a cycle with the OTA's kicks through XCC,
  which the widths no longer see.

Loop margins with the extracted array after the change (signoff sim, deg, typ / slow / fast):
OTA 71.1 / 70.7 / 62.3 (by the first ota_loop.sp, which read the forward gain:
notes/integrator.md), VCM buffer 67.1 / 67.2 / 69.8, DUMP anchor 60.7 / 62.7 / 66.5. The tree
before it gave 59.9 deg for the DUMP anchor at slow on the extracted array (62.7 on the schematic
array). bench/power.sp at typ, extracted array: 7.81 uW (7.57 with the schematic array).

## DUMP anchor at the crossings

- **Under 60 deg in the all-sink state at two crossings** (`make crossings`, bench/dump_loop.sp):
  58.9 deg at ff, 1.08 V, 0 C and 59.1 at ss, 1.08 V, 0 C with bcs passives (typ 60.7). Attempts
  on a scratch copy of the cells (/tmp/lusmac/s7/proj, not kept), worst state, ff_low_cold /
  ss_bcs / typ: compensation capacitor 0.45 to 0.56 pF, 59.4 / 59.5 / 61.1; the zero's diode
  at half its current (XPZ w0.5 l2, a higher zero resistance), 46.8 / 47.8 / 48.5; at twice its
  current (XPZ w1 l1), 68.9 / 71.2 / 72.0. Fix: XPZ w1 l1, about 25 nA more from VBP. With it
  every crossing and corner gives 68.9 deg or more (slow 73.7, fast 72.3; ss_high_cold 73.3,
  ss_low_hot 74.2, ff_low_hot 72.1, ff_wcs 75.4).
- **No loop left at ff_wcs in the source state** (`make crossings` on the cells of 5a0db18, run
  build/crossings/dump_loop-ff_wcs): loop gain at 1 kHz 7.5 idle, 20.7 all-sink, 0.57
  all-source, so the bench finds no crossing there and fails. The operating point (scratch
  deck /tmp/lusmac/zero/dl/op.sp, not kept) puts the shunt's gate G7 at 0.18 V idle and 0.14 V
  with all sources on SUM, well under threshold at 85 C: with the P copies now within 0.21 %
  of the N ones (earlier 5.8 % above them at fast), XP6 leaves the shunt almost nothing once
  the 48 sinks take their share from DUMP. The VCM buffer's shunt gate G9 sits at 0.14 V there
  too, and vcm_loop reads 113.9 deg at a loop gain of 2.2 at 1 kHz. Not mended; open in
  signoff/pending (dump_anchor_ff_wcs). The other five crossings give 68.8 deg or more for the
  DUMP anchor and 67.6 deg or more for the VCM buffer in the same run.
