# VPC

The VPC samples VS onto VC during PHI1 and discharges VC with I_D = 44 units from PHI1
falling for as long as the comparator says VC is above VREF. PY = PHI2 and that answer, so
PY = (VC0 - VREF) / s + t_cmp - 100 ns. I_D is steered, never switched off.

- Hold node: cap_cmim 25.55 um square (0.98 pF) plus the comparator input and 20 fF of
  wiring, 1.10 pF at typical.
- Discharge: 44 unit bottoms (w0.5 l4 on VBN, 11 instances of m=4) under 44 unit cascodes
  (w0.5 l2 on VBNC); a second cascode gated by VREF (XNK) holds the unit cascodes' drains
  still; a PMOS steers the current onto VC, an NMOS onto VDD.
- Comparator: NMOS pair 14u x 5u with VC on the diode side, PMOS mirror 4u x 2.5u, tail of
  72 unit bottoms under a cascode gated by VREF (XNT), a clamp PMOS from nx into the tail,
  gain stage 0.6u x 0.3u PMOS on a 2-unit sink, with 6 more units on it in PHI1 only.
- Logic: two inverters, a NOR latch (set in PHI1, cleared at the first crossing), dis = Q
  and not PHI1, PY = PHI2 and Q through the output inverter.

## Figures per corner

Schematic. bench/vpc_slope.sp through `signoff sim` with the bias and shifter of the
project's snapshot (runs /tmp/lusmac/vpc/r_typ, r_slow, r_fast). The point names are the
nominal VC0 - VREF; the measured VC0 - VREF is in the row below them.

| figure | typ | slow | fast |
|---|---|---|---|
| slope_mv_per_ns | 0.2505 | 0.2288 | 0.2933 |
| VC0 - VREF of the four points (mV) | 15.2 / 29.9 / 127.5 / 243.2 | 13.1 / 27.7 / 124.7 / 239.6 | 19.9 / 34.7 / 132.5 / 248.7 |
| tcmp_15/30/130/250_ns | 81.97 / 81.91 / 81.65 / 81.73 | 89.65 / 89.73 / 89.44 / 89.37 | 53.22 / 53.05 / 53.00 / 52.91 |
| tcmp_spread_ns | 0.32 | 0.36 | 0.31 |
| py_15/30/130/250_ns | 44.6 / 104.6 / 497.1 / 956.7 | 51.8 / 117.4 / 543.4 / 1051 | 21.4 / 72.0 / 407.0 / 799.4 |
| py_zero_ns (PY at VC0 = VREF) | -14.2 | -1.7 | -46.5 |
| cvc_top_vs_bottom_pct | +0.34 | +2.19 | -0.66 |
| vpc_vdd_ua | 0.797 | 0.724 | 1.165 |
| operating point | gmin stepping | gmin stepping | gmin stepping |

cvc_top_vs_bottom_pct compares the time of two 40 mV windows of VC - VREF (220 to 180 mV
against 55 to 15 mV), so it also holds any motion of VREF. The slow point at 250 mV gives
PY over 1000 ns because the deck holds that PHI2 high for 1.4 us.

C(VC) from a scratch AC deck (not kept: VC brought out as a port, steering tied on, 1 kHz),
same cells:

| corner | 15 mV | 100 mV | 200 mV | 225 mV | 265 mV | change 15 to 265 mV |
|---|---|---|---|---|---|---|
| typ | 1113.7 fF | 1102.3 | 1099.3 | 1098.8 | 1098.1 | 1.4 % |
| slow | 1214.2 | 1200.1 | 1217.8 | 1245.2 | 1346.8 | 12 % (1.5 % up to 200 mV) |
| fast | 1010.0 | 1006.7 | 1002.9 | 1002.2 | 1001.4 | 1.2 % |

I_D against the unit, scratch DC deck (not kept: steering tied on, VC at VREF + 130 mV,
units' drains at 0.3 V): I_D / (44 x one unit copy) = 0.9999 / 1.0006 / 0.9981 at typ /
slow / fast, against 44 separate units 0.9999 / 1.0007 / 0.9979. I_D is 274.9 nA at typ and
moves 0.02 % (typ) to 0.13 % (fast) from VC - VREF = 30 to 250 mV.

Whole neuron, bench/neuron.sp at typ with the snapshot's other cells and Nmid untouched
(run /tmp/lusmac/vpc/neuron_typ): zero-weight PY 377 ns against 500 (about 2.7 more
mid-scale units), +20 code-us 853 to 868 ns, so G = 23.8 ns per code-us; the -48 then +20
recovery reads 15.2 ns and the deck converged by gmin stepping. err_pct 14.7 % FS, as
expected before the retune.

For the whole-neuron retune: PY(VC0 = VREF) is -14 / -2 / -47 ns and the slope 0.2505 /
0.2288 / 0.2933 mV/ns (typ / slow / fast, from the table). The slope follows cap_cmim and
I_D follows the unit, so s x Cint / Iu is the same at every corner within about 1 %.

The table above is the first run of this cut, with the bench's input held at DUMP. With the
cells of the sign-off run in README.md and the input held at VCM (`signoff sim signoff/lusmac.toml
vpc_slope`, runs /tmp/lusmac/s7/VS_typ, VS_slow, VS_fast, not kept):

| figure | typ | slow | fast |
|---|---|---|---|
| slope_mv_per_ns | 0.2484 | 0.2274 | 0.2900 |
| VC0 - VREF at the lowest point (mV) | 19.8 | 17.9 | 21.9 |
| tcmp_15/30/130/250_ns | 83.53 / 83.41 / 83.16 / 83.17 | 90.77 / 90.77 / 90.55 / 90.59 | 54.15 / 54.01 / 53.88 / 53.90 |
| tcmp_spread_ns | 0.37 | 0.22 | 0.27 |
| py_zero_ns | -6.6 | 9.5 | -42.6 |
| cvc_top_vs_bottom_pct | +4.50 | +7.28 | +5.07 |
| vpc_vdd_ua | 0.764 | 0.724 | 1.005 |

cvc_top_vs_bottom_pct rose from +0.3 / +2.2 / -0.7 % in the first run; the figure also holds
any motion of VREF after the sampling edge, and the cause of the change was not looked for. The
MAC bench's residuals, which would show such a bend, are 0.77 / 0.75 / 1.35 % FS (README.md).

## Offset

Trip-point deck (scratch, not kept: VS swept about VREF with PHI1 high; trip where the gain
stage output crosses mid-supply), typical. Systematic trip +2.2 mV (the comparator answers
2.2 mV before VC reaches VREF, which is part of t_cmp). Each device's share is its kit sigma
(3.9 or 2.2 mV um over sqrt(w l m)) times the simulated trip shift per mV on its gate:

| device | sigma Vt | trip per mV | share |
|---|---|---|---|
| XN8, XN9 pair 14u x 5u | 0.466 mV | 1.00 | 0.466, 0.467 mV |
| XP2, XP3 mirror 4u x 2.5u | 0.696 mV | 0.71, 0.73 | 0.492, 0.509 mV |
| XP4 gain stage | 5.19 mV | 0.023 | 0.121 mV |
| XN10 gain sink | 1.95 mV | 0.024 | 0.047 mV |
| XN6 tail, XNT, XPC clamp, XN11 | | under 0.04 | under 0.012 mV |
| width, length and mobility terms, all devices | | | 0.10 mV |
| total | | | 0.98 mV |

`signoff sim ... vpc_trip --samples 30` at typical: sigma 0.91 mV (run
/tmp/lusmac/vpc/trip_mc).

## Currents at typical

From bench/vpc_slope.sp with the VPC on its own supply source (scratch copy of the deck
with averaging windows, typ): tail 0.483 uA (72 units; the bottoms sit at 0.26 V against
the unit's 0.15 V, so they carry 7 % more), gain stage 12.5 nA while VC is below VREF, I_D
0.275 uA steered (from VC while discharging, else from VDD). The VPC's VDD pin averages
0.797 uA over the four points (0.50 uA while discharging, 0.78 uA in PHI1, 0.80 uA after
the crossing). Comparator and gain stage 0.496 uA. The first cut drew 0.795 uA in the same
deck, so the neuron's power should not move; the power bench was not run.

## Design failures

- **NMOS steering switch changed regime along the ramp.** At the top of VC it saturated and
  hid the cascode drains, lower down it went into triode and added them: 30 fF of change on
  VC. Fix: a PMOS switch on the VC side, in triode at every VC.
- **The ramping cascode drains pulled the bias lines.** The 44 discharge cascodes and the
  tail cascodes have their drains on VC or on the tail node, which follow VC down the
  ramp; their Cgd pulled VBNC, VBN moved 0.9 mV and I_D fell 2 to 3 % within one
  discharge. Fix: XNK (gate on VREF) above the discharge cascodes, and the tail's cascode
  gated by VREF. I_D then holds within 0.1 % over a discharge.
- **Unit cascode plus VREF cascode in the tail did not fit at slow** (the unit cascode kept
  39 mV). Fix: the VREF cascode alone above the tail bottoms.
- **The input device went into triode at slow.** At 1.08 V with VREF 0.66 V, VC - VREF
  above 150 mV left XN8 with under 30 mV with a 2u x 3u mirror: C(VC) +28 % at the top.
  Fix: a mirror in weak inversion (W/L 1.6) and the clamp, which keeps XN8 at half the tail.
  It still leaves saturation above 200 mV at slow (see below).
- **Gain stage tripping 0.4 V below VDD, and slow slewing of ny.** The first cut's 0.5u x
  0.25u stage at 12.5 nA tripped near the mirror's level, so nx had to fall 0.3 V after the
  crossing (125 ns at 300 nA). Fix: the clamp holds nx 0.1 V below VDD before the crossing,
  a lower-Vsg gain stage, 0.48 uA of tail.
- **Stacked unit bottoms do not track the unit.** Series stacks of w0.5 l4 bottoms under
  unit cascodes at the unit's density gave I_D / 44 units of 0.971 / 0.944 / 0.990 (2 in
  series), 0.962 / 0.927 / 0.988 (3) and 0.958 / 0.919 / 0.987 (4) at typ / slow / fast
  (scratch DC deck). We read it as drain-induced lowering of the unit bottom's threshold at
  its Vds = VBN, which the stacked bottoms at lower Vds lack; it is largest at slow, where
  VBN is highest. Fix: 44 single-height units, which track within 0.2 %, at
  1.2 % of current sigma instead of 0.44 %.
- **Operating point with VC floating.** With PHI1 low the sampled node has no DC path, and
  the loop through the discharge let the solver wander; fast needed source stepping. Fix:
  the discharge latch (it opens the loop) and a deck that starts in PHI1.
- **'Timestep too small' at fast as the latch flipped** (time 6.008 us, node IBIAS named).
  Fix: two inverters between ny and the latch.
- **Crowbar of the first inverter.** ny falls at 12.5 nA when VC goes above VREF in PHI1;
  a minimum inverter on it cost 0.05 uA on average. Fix: a long narrow first inverter.
- **Gain stage too near the clamp at fast.** With 1.5u x 0.2u the trip was 0.11 V below
  VDD at fast, just under the clamped nx: ny hung half-way in PHI1 (6.7 uA of crowbar) and
  with the tree's new shifter the 15 mV point gave no PY. Fix: 0.6u x 0.3u.
- **No PY at code -16 x 1000 ns at slow (mac_error 7.0 % FS).** The latch keeps the
  comparator's answer as it stands at PHI1 falling. After the large negative charge VC went
  below VREF during PX and rose through it again only 0.3 us before PHI1 fell (about 70 mV/us);
  ny, pulled down by the gain stage's 12.5 nA, had fallen only to 0.54 V by the edge (trip
  about 0.45 V), so Q stayed low and PY was 0 against the fitted line's 70 ns. Scratch deck:
  lead-in and that cycle of the slow MAC deck, probing VC, VREF, nx, ny and Q (/tmp/lusmac/s7/dz,
  not kept). Fix: six more units on the tail's filtered gate line, switched onto ny by PHI1
  only (XN25, XN26), so ny falls at about 50 nA in PHI1; the discharge and t_cmp do not see
  them. The same deck then gave 78.4 ns, the comparator deciding 160 ns after the crossing.
  The MAC bench then gave 0.77 / 0.75 / 1.35 % FS (typ / slow / fast; code -16 at fast 59.7 ns
  against 0 before). It has a cost at slow: neuron.sp's widths came out about 4 ns shorter
  than before the change (zero weights 482.8 against 486.6 ns) and the +20 after -48 cycle
  9 ns shorter, so recovery_ns went from 5.8 to 8.9 ns and function at slow from 1.8 to
  2.8 % FS (limit 5); at typ recovery_ns went from 0.0 to 2.0 ns. A scratch deck of the
  neuron's first four cycles at slow (/tmp/lusmac/s7/RK, not kept) shows that the PHI1 switch
  turning on with ny high kicks the extra sink's gate line by 1.8 mV and VBN by up to 0.5 mV for
  about half a microsecond; but the same deck with that gate on an ideal source gave the same
  widths within 1.3 ns, and a smaller sink (one w1.5 l2, half the kick) within 0.5 ns. The
  shift therefore comes from the pull-down's action in PHI1, not from the kick; its mechanism
  was not found. With the sink's gate tied off (device present, idle) the widths came out 5 to
  8 ns longer than before the change, from the switch's capacitance on ny.
- **Deck faults found on the way.** PHI1 rising at 16.1 us cut into the last point; the
  250 mV point clipped at slow; a point without PY took the next cycle's edge. Fixes: PHI1
  as a list of edges, the last PHI2 held 1.4 us, each point's PY rise checked against its own
  PHI1 edge.

## Attempts

Scratch copies of the cell under /tmp/lusmac/vpc (not kept), deck as bench/vpc_slope.sp.

| attempt | change | typ / slow / fast t_cmp (ns) | other figures |
|---|---|---|---|
| 1 | first-cut comparator (20u x 3u pair, 2u x 3u mirror, 300 nA) with the new discharge timing | 125 / not run / not run | C(VC) change 4.4 % at typ |
| 2 | PMOS steering, VREF cascodes, clamp, 12u x 5u pair, 2u x 3u mirror, 400 nA | 75 / 82 / 46 | offset 1.06 mV by hand; C(VC) +5.6 % at the slow top |
| 3 | mirror 4u x 2u, 475 nA | 81 / 89 / 56 | offset 1.11 mV by hand |
| 4 | clamp gated by a PMOS diode stack, so the trip tracks the clamp at every corner | 64 / 73 / 56 | offset 2.4 mV by hand (the trip becomes a current threshold on the clamp and its bias) |
| 5 | 14u x 5u pair, 4u x 2.5u mirror, 0.6u x 0.3u gain stage, 72 units (the cell) | 82 / 90 / 53 | offset 0.98 mV by hand, 0.91 mV over 30 samples |

## Not met or open

- **C(VC) at slow above 200 mV.** XN8 leaves saturation: +4 % at 225 mV (about the slow
  full-scale point) and +11 % at 265 mV. We estimate 5 ns of extra PY at the top of the slow
  range. A lower-Vsg mirror costs offset, a larger one t_cmp.
- **t_cmp at slow is 89.7 ns and the comparator with gain stage draws 0.496 uA**, both at
  their limits with no margin; a larger tail would trade one for the other.
- **t_cmp spread over corners 53 to 90 ns** (the plan allows 10 ns). The gain stage's trip
  follows the PMOS threshold, while nx before the crossing sits a fixed few nUT under VDD.
  Attempt 4 cut the spread to 17 ns at 2.4 mV of offset.
- **I_D mismatch 1.2 %** (threshold 1.19 %, width 0.24 %) against the 0.5 % asked: the
  stacks that meet it miss the tracking by 3 to 7 %.
- **Tail current at fast 0.61 uA**: its bottoms sit above the unit's Vds, where the units at
  fast (VBN 53 mV) are still in their linear region.
- **Offset 0.98 mV by hand against 1.0 mV**, no margin.
