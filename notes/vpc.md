# VPC

The VPC samples VS onto VC during PHI1 and discharges VC with I_D = 44 units from PHI1
falling for as long as the comparator says VC is above VREF. PY = PHI2 and that answer, so
PY = (VC0 - VREF) / s + t_cmp - 100 ns. I_D is steered, never switched off.

- Hold node: cap_cmim 25.25 um square (0.96 pF) plus the comparator input and 20 fF of
  wiring, 1.09 pF at typical.
- Discharge: 44 units, each two unit bottoms in series with two at each position (w0.5 l4 on
  VBN, 11 instances of m=8 at each of the two positions), under 44 unit cascodes (w0.5 l2 on
  VBNC); a second cascode gated by VREF (XNK) holds the unit cascodes' drains still; a PMOS
  steers the current onto VC, an NMOS onto VDD.
- Comparator: NMOS pair 14u x 5u with VC on the diode side, PMOS mirror 4u x 2.5u, tail of
  72 unit bottoms under a cascode gated by VREF (XNT), a clamp PMOS from nx into the tail,
  gain stage 0.6u x 0.3u PMOS on a 2-unit sink (its stacked top device XN11 gated by VDD),
  with 6 more units on it in PHI1 only.
- Late crossing, in PHI1 only: a lower clamp on nx (NMOS follower from VDD, gate ny), so that
  nx waits a few tens of mV under the gain stage's trip while the answer is below, and a
  regeneration (one PMOS from VDD into nx, limited by a 0.15u x 20u device, gated by
  nand(abv, PHI1, not PHI2), so on once ny falls in PHI1 and off while PHI2 is high) that
  drives nx to the upper clamp. The tail is a current
  source, so neither adds supply current; outside PHI1 both are off and the comparator is
  the five-transistor one above.
- Logic: two inverters, a NOR latch (set in PHI1, cleared at the first crossing), dis = Q
  and not PHI1, PY = PHI2 and Q through the output inverter.

## Figures per corner

Schematic. bench/vpc_slope.sp through `signoff sim signoff/lusmac.toml vpc_slope` on the cells of
48b3ff0 (runs /tmp/lusmac/zero/sl2_typ, sl2_slow, sl2_fast), input held at VCM. The point names
are the nominal VC0 - VREF; the measured VC0 - VREF is in the row below them.

| figure | typ | slow | fast |
|---|---|---|---|
| slope_mv_per_ns | 0.2423 | 0.2112 | 0.3370 |
| VC0 - VREF of the four points (mV) | 20.1 / 34.5 / 130.0 / 243.0 | 18.2 / 32.5 / 127.2 / 239.0 | 21.9 / 36.3 / 131.8 / 245.1 |
| tcmp_15/30/130/250_ns | 88.41 / 88.44 / 88.23 / 88.26 | 95.24 / 95.28 / 95.16 / 95.21 | 60.08 / 60.21 / 59.88 / 59.90 |
| tcmp_spread_ns | 0.21 | 0.12 | 0.33 |
| py_zero_ns (PY at VC0 = VREF) | -2.7 | 13.4 | -38.2 |
| cvc_top_vs_bottom_pct | +4.63 | +5.66 | +5.43 |
| vpc_vdd_ua | 0.765 | 0.699 | 1.102 |
| operating point | gmin stepping | gmin stepping | gmin stepping |

The slope follows the unit current, which the bias now gives as 0.98 / 0.93 / 1.25 of its
reference's share at typ / slow / fast (notes/bias.md). With XN11's gate on VBNC, as before,
the same deck gave the same slopes and t_cmp 81.5 / 88.7 / 52.4 ns (runs /tmp/lusmac/zero/sl_typ,
sl_slow, sl_fast): XN11 on VDD adds 6.9 / 6.6 / 7.7 ns, as XN10's drain now follows ny up.

cvc_top_vs_bottom_pct compares the time of two 40 mV windows of VC - VREF (220 to 180 mV
against 55 to 15 mV), so it also holds any motion of VREF after the sampling edge. The slow
point at 250 mV gives PY over 1000 ns because the deck holds that PHI2 high for 1.4 us.

C(VC) from a scratch AC deck (not kept: VC brought out as a port, steering tied on, 1 kHz),
with the cell before the late-crossing aids; the hold node, the pair and the discharge are
unchanged since, and this deck was not rerun:

| corner | 15 mV | 100 mV | 200 mV | 225 mV | 265 mV | change 15 to 265 mV |
|---|---|---|---|---|---|---|
| typ | 1113.7 fF | 1102.3 | 1099.3 | 1098.8 | 1098.1 | 1.4 % |
| slow | 1214.2 | 1200.1 | 1217.8 | 1245.2 | 1346.8 | 12 % (1.5 % up to 200 mV) |
| fast | 1010.0 | 1006.7 | 1002.9 | 1002.2 | 1001.4 | 1.2 % |

I_D against the unit, scratch DC deck /tmp/lusmac/zero/dc/stk.sp (not kept: the bias cell from
200 nA, each sink under unit cascodes at the unit's density, drains at 0.42 V): a stack of two
bottoms carries 0.979 / 0.977 / 0.979 of a single bottom at typ / slow / fast, 0.976 at ff_wcs
and 0.982 at ss_bcs; the mid-scale sink's stack of four carries 0.990 / 0.989 / 0.990 / 0.988 /
0.991 of a stack of two. The zero-weight width goes with the ratio of the two sinks, so it moves
0.3 % over those corners (0.8 % against single bottoms). The earlier deck of the single-bottom
discharge (steering tied on, VC at VREF + 130 mV) gave I_D / (44 x one unit copy) = 0.9999 /
1.0006 / 0.9981 and moved 0.02 % (typ) to 0.13 % (fast) from VC - VREF = 30 to 250 mV; it was
not rerun on the stacks.

The slope follows cap_cmim and I_D follows the unit, so s x Cint / Iu is the same at every
corner within about 1 %.

Whole neuron, `signoff sim signoff/lusmac.toml neuron` with the vectors of bench/vectors.py on the
cells of 48b3ff0 (runs /tmp/lusmac/zero/neuron_typ, /tmp/lusmac/v2/neuron_slow, neuron_fast;
synapse array extracted, other blocks schematic), widths in ns:

| cycle | nominal | typ | slow | fast |
|---|---|---|---|---|
| 2, zero weights, pulses present | 500 | 500.3 | 503.9 | 482.3 |
| 5, mid-scale, no pulses | 500 | 500.6 | 504.2 | 482.6 |
| 11 to 16, codes (-6, -6, -8) | 30 / 40 / 50 / 60 / 70 / 80 | 33.9 / 43.2 / 53.3 / 63.0 / 72.7 / 82.3 | 39.2 / 49.0 / 59.2 / 69.1 / 78.9 / 88.6 | 9.6 / 19.4 / 29.9 / 39.9 / 49.5 / 59.0 |
| 17, 18, near the top | 980 / 995 | 981.1 / 997.0 | 982.5 / 998.1 | 965.4 / 981.7 |
| err_pct (% FS) | | 1.07 | 1.47 | 2.10 |
| recovery_ns | | 0.00 | 0.00 | 1.91 |

Cycles 11 to 16 step by 9.5 to 10.5 ns per 10 ns at every corner and sit where the zero-weight
width of the same corner puts them: 4 to 9 ns over nominal at typ and slow, 20 ns under at
fast, where the zero-weight width is 18 ns short (t_cmp, notes/integrator.md). With the cell
before the late-crossing aids they gave 0 ns up to nominal 60 ns at typ and slow and 70 ns at
fast (runs /tmp/base/neuron2_*).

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

The table is of the cell before the late-crossing aids, with PHI1 high. With them the
comparator that ends PY (PHI1 low) is the same: a trip deck of the cell with XN11 on VBNC and the
regeneration as three series switches (scratch, not
kept: VC forced through a port, PHI1 low, PHI2 high, DC sweep in 10 uV steps, trip where ny
crosses mid-supply) gives the systematic trip +2.29 / +2.29 / +4.58 mV (typ / slow / fast,
+2.29 mV at typ before), and 10 mV on a gate moves the trip by 0.235 mV (XP4), 0.238 mV
(XN10), 0.005 mV (XN11) and under the 0.01 mV resolution for XNL, XPR3, XN23 and XP16, so the
0.98 mV by hand stands. In PHI1 the regeneration gave the trip a hysteresis: up at +0.7 mV,
down at -26.5 / -21.5 / -17.4 mV (typ / slow / fast). Neither figure was measured again on the
present cell (XN11 on VDD, the regeneration on one gated switch).

## Currents at typical

From bench/vpc_slope.sp with the VPC on its own supply source (scratch copy of the deck
with averaging windows, typ, the cell before the late-crossing aids): tail 0.483 uA (72 units; the bottoms sit at 0.26 V against
the unit's 0.15 V, so they carry 7 % more), gain stage 12.5 nA while VC is below VREF, I_D
0.275 uA steered (from VC while discharging, else from VDD). The VPC's VDD pin averages
0.797 uA over the four points (0.50 uA while discharging, 0.78 uA in PHI1, 0.80 uA after
the crossing). Comparator and gain stage 0.496 uA. The first cut drew 0.795 uA in the same
deck. The present cell draws 0.765 uA over the four points (vpc_slope typ above), and the power
bench gives 7.601 uW at typ with the present bias (run /tmp/lusmac/v2/power_typ); on the bias
before it, 7.891 uW with the aids and 7.895 uW without (run /tmp/lusmac/vpc/power_typ). The lower
clamp alone costs current: in
a deep 'below' the old comparator let nx fall to the tail and starved the tail by about
0.1 uA, which the clamp keeps flowing: 7.908 uW with the clamp always on, 7.8955 uW with it
gated to PHI1 (scratch power decks with earlier variants, /tmp/lusmac/vpc/scr/PWG2typ,
PWG5typ), 7.891 uW for the present cell.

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
  VBN is highest. Fix then: 44 single-height units, which track within 0.2 %, at
  1.2 % of current sigma instead of 0.44 %. The bias now holds every bottom at 0.10 to
  0.14 V (notes/bias.md), and stacks track again (next item).
- **The discharge current set most of the zero-weight spread.** With the bias and mid-scale
  sink flat over corners, the zero-weight row over 30 samples (Nmid 11.75, runs
  /tmp/lusmac/tmid/Z2_*) had sigma 1.17 / 1.35 / 0.87 % FS at typ / slow / fast and
  missed at slow and fast. The bench's split gave its integrator part (the sampled voltage
  over the fitted slope) three quarters of the variance: 9.9 / 11.5 / 7.5 ns. A mismatch
  common to every unit (the bias's own) moves the mid-scale charge and the slope alike and
  cancels there; the discharge against the mid-scale sink does not, and the 44 single
  bottoms' 1.2 % of I_D sigma is 6.3 ns of a 526 ns integrator part. Fix: each unit two
  bottoms in series, two at each position, four times the gate area; the hold capacitor
  25.25 um square for the stacks' 0.979 of a unit. Same seeds, runs /tmp/lusmac/zero/Z1_*:
  integrator part 6.6 / 7.6 / 5.0 ns, sigma 0.93 / 1.05 / 0.68 % FS. The fitted slope's own
  sigma stayed 1.65 % at typ: it is the common part.
- **'Timestep too small' at IBIAS at the comparator's decision.** With the bias whose N
  cascode line is the IBIAS pin (notes/bias.md) and the late-crossing cell, ngspice stopped
  with "trouble with node ibias" in the neuron bench at typ (45.05 us), MAC part 2 at typ
  (48.44 us) and zero-weight samples 19 (typ) and 16 (fast) at 3.47 us, each time as ny rose
  through the first inverter's trip at the end of a discharge. Scratch copies of sample 19
  (/tmp/lusmac/zero/rep, not kept): as is it stopped, and also with VC's wiring at 20.01 fF,
  and with the lower clamp and the regeneration stack reordered; it ran through with XRB as
  an ideal resistor, with trapezoidal integration, with XN11's gate behind an RC, and with
  XN11's gate on VDD. XN11's Cgd carried ny's rail-to-rail step onto IBIAS, whose rppd
  resistor then failed to converge. Fix: XN11's gate on VDD; t_cmp rises 7 ns at every
  corner, and the failing decks and all 90 zero-weight samples run through. The neuron deck
  at the crossing ff_low_cold still stops there (notes/bias.md; signoff/pending, ibias_timestep).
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
- **No PY for small widths after a late crossing (function 6 / 6 / 7 % FS).** With codes
  (-6, -6, -8), the first two pulses 1000 ns and the third for nominal 30 to 80 ns, PY was 0
  up to nominal 60 ns at typ and slow and 70 ns at fast (runs /tmp/base/neuron2_*). After the
  pulses the mid-scale sink alone brings VC up through VREF at about 70 mV/us, here 110 to
  230 ns before PHI1 falls, and the latch keeps the answer as it stands at that edge. While
  VC was below VREF nx had fallen to the tail (0.31 V at typ, XN9 in triode), and near the
  crossing only a few nA of imbalance are there to bring it back up past the gain stage's
  trip; ny then falls at 52 nA from VDD to the first inverter's trip. A late-crossing block
  deck (scratch: VPC, bias and shifter, VINT down to -32..-17 mV at 1.3 us and up at 70 mV/us
  to +10..+25 mV at PHI1 falling) put the answer 200 ns (typ) and 216 to 254 ns (fast) after
  the crossing. Where the answer came in time but late, nx had not reached the upper clamp
  when the discharge took VC back through VREF, so t_cmp came out short (same deck). Fix: the
  lower clamp and the regeneration (see the top; the attempts below); neuron.sp gives err_pct
  1.27 / 2.87 / 4.08 % FS.
- **Power-neutral extra pull-down on ny kicked the bias lines.** Taking 24 of the tail's 72
  units onto ny in PHI1 (attempt 4 below) answered in 71 ns at every corner, but the units
  rejoined the tail at PHI1 falling: vbnt moved 3.7 mV and VBN 0.4 mV, slope +2.0 % and
  tcmp_spread 2.2 ns. Keeping them busy in PHI1 moved ny's 'above' level at the edge instead,
  which reaches VBN through XN10: slope -1.9 %. Not used.
- **Operating point latched 'above' with the regeneration.** In the reset preamble of the
  whole-neuron decks PHI1 and PHI2 are both high and VC sits within 2 mV of VREF; the
  regeneration made the point bistable, and ngspice settled on 'above' (typ, slow) or needed
  source stepping (fast). Fix: the regeneration is off while PHI2 is high (then XPR4 in its
  series stack, now not PHI2 in the gate of its one switch); gmin stepping, on 'below'.
- **PHI2's edge on nx.** With XPR4 next to nx its gate overlap coupled PHI2's rise, 100 ns
  after the sampling edge, into nx: tcmp_15 rose by 1.1 / 0.7 / 2.2 ns over the other points.
  Fix then: XPR4 at the top of the stack; tcmp_spread 0.19 / 0.12 / 0.25 ns. The stack is gone
  since (one gated switch, below); with it tcmp_spread is 0.21 / 0.13 / 0.14 ns (runs
  /tmp/lusmac/v3/vpc_slope_C, with XRB still one segment).
- **'Timestep too small' with a minimum first inverter.** A minimum-gate first inverter with
  a long series NMOS (trip 0.53 / 0.65 / 0.84 V against about 0.43 V) sped the answer, but MAC
  part 2 at typ stopped at 42.87 us on 'timestep too small' at IBIAS as the comparator cleared
  after code 15; the same deck, run to 44 us, ran through with the long narrow inverter
  (scratch /tmp/lusmac/vpc/scr/M0, Ma). Fix: the long narrow first inverter kept.
- **Deck faults found on the way.** PHI1 rising at 16.1 us cut into the last point; the
  250 mV point clipped at slow; a point without PY took the next cycle's edge. Fixes: PHI1
  as a list of edges, the last PHI2 held 1.4 us, each point's PY rise checked against its own
  PHI1 edge.

- **Operating point by the transient fallback with the reset closed.** The regeneration was
  three switches in series with its ny-gated device (PHI2, ny, not PHI1); outside PHI1 their
  inner nodes floated, and ny's rise pumped them to 1.4 V (scratch copies of the zero deck).
  In bench/ota_loop.sp at fast (PHI2 high, PHI1 low, VC held) ngspice's gmin and source
  stepping both failed and the operating point came from the transient fallback, in the
  sign-off run of bdd74d3 (the margin, 70.9 deg, was the same as before). Op-only scratch
  copies of that deck (/tmp/lusmac/ol, not kept) converged without the VPC, with PHI1 high,
  without the regeneration, without the lower clamp, or with single discharge bottoms, so
  the point was marginal. Fix: one switch XPR2 under the current limit, its gate from
  nand(abv, PHI1, not PHI2); the op-only deck then converged directly, and the three
  ota_loop runs of the sign-off corners needed no fallback (runs /tmp/lusmac/v3/ota_loop_C).
  t_cmp is unchanged (88.4 / 95.3 / 59.9 ns, runs /tmp/lusmac/v3/vpc_slope_C). With XRB in
  two segments as well (notes/bias.md) the fast deck falls back again (run
  /tmp/lusmac/v4/ota_loop_fast), and op-only copies of it did not converge with 100 gmin and
  source steps either; with PHI1 high they converge directly and read 69.9 deg against 70.9.
  Open (signoff/pending, ota_loop_op): the held node VC has no DC path in that state.

## Attempts

Scratch copies of the cell under /tmp/lusmac/vpc (not kept), deck as bench/vpc_slope.sp.

| attempt | change | typ / slow / fast t_cmp (ns) | other figures |
|---|---|---|---|
| 1 | first-cut comparator (20u x 3u pair, 2u x 3u mirror, 300 nA) with the new discharge timing | 125 / not run / not run | C(VC) change 4.4 % at typ |
| 2 | PMOS steering, VREF cascodes, clamp, 12u x 5u pair, 2u x 3u mirror, 400 nA | 75 / 82 / 46 | offset 1.06 mV by hand; C(VC) +5.6 % at the slow top |
| 3 | mirror 4u x 2u, 475 nA | 81 / 89 / 56 | offset 1.11 mV by hand |
| 4 | clamp gated by a PMOS diode stack, so the trip tracks the clamp at every corner | 64 / 73 / 56 | offset 2.4 mV by hand (the trip becomes a current threshold on the clamp and its bias) |
| 5 | 14u x 5u pair, 4u x 2.5u mirror, 0.6u x 0.3u gain stage, 72 units (the cell) | 82 / 90 / 53 | offset 0.98 mV by hand, 0.91 mV over 30 samples |

For the late crossing, scratch copies under /tmp/lusmac/vpc/scr (not kept). Answer delay: the
late-crossing block deck (above), from VC crossing VREF to ny under the first inverter's trip.
Neuron scratch deck: two lead-in cycles, then codes (-6, -6, -8) for nominal 30 to 80 ns and
(-16, -2, 0) at (1000, 1000, 0) ns (nominal 50 ns), made like bench/stimulus.py's decks.

| attempt | change | figures |
|---|---|---|
| 1 | none (the cell before) | delay 200 ns typ, 216 to 254 fast; neuron typ 0 up to nominal 60 |
| 2 | lower clamp, NMOS 0.5u x 0.5u from VDD, gate ny | delay 160 ns, nx held at 0.70 to 0.78 V instead of 0.31 V; with 2u x 0.13u 194 ns (more capacitance on nx and ny) |
| 3 | clamp 2 and 18 units on ny in PHI1 | delay 111 ns and settled t_cmp; power +30 nW with 12 units (7.924 uW) |
| 4 | 24 of the tail's 72 units on ny in PHI1 (no added current) | 71 / 67 / 68 ns (typ / slow / fast), slope +2.0 % (see the failures); with the units fed from nt0 behind a PMOS as ny falls: slope clean, power 7.892 uW, but the pair's current stepped as ny fell, nx settled late and neuron typ 30 and 40 gave 0 |
| 5 | clamp 0.15u x 0.3u, minimum first inverter, 6 units | neuron typ 9.4 / 23.6 / 41.8 / 53.8 / 64.3 / 74.2 (30 to 80); slow 0 for 30, 40 and (-16, -2, 0); power 7.908 uW, 7.8955 with the clamp in PHI1 only; the operating point at slow fell back to a transient one with the clamp always on |
| 6 | clamp 0.6u x 0.3u | slow unchanged: with ny at VDD the follower's Vgs sets the level |
| 7 | a quarter of the gain stage in PHI1 (trip about 45 mV lower) | delay about 80 ns at slow (neuron scratch), but nx at 0.75 V against the clamp's 1.0 V when the discharge crossed: t_cmp short, widths unchanged |
| 8 | attempt 5 and the regeneration, ny's load cut (XN11 one device, XN25 0.15u) | neuron slow 1.2 / 10.9 / 21.8 / 31.9 / 41.9 / 51.7, typ 20.2 to 67.1, fast 10.8 from nominal 50; power 7.889 uW; without the clamp fast nominal 50 gave 0 |
| 9 | attempt 8 with the long narrow first inverter, regeneration off while PHI2 is high (the cell) | see the figures above |

## Not met or open

- **C(VC) at slow above 200 mV.** XN8 leaves saturation: +4 % at 225 mV (about the slow
  full-scale point) and +11 % at 265 mV. We estimate 5 ns of extra PY at the top of the slow
  range. A lower-Vsg mirror costs offset, a larger one t_cmp.
- **t_cmp at slow is 95.2 ns and the comparator with gain stage draws 0.496 uA**, both near
  their limits; a larger tail would trade one for the other.
- **t_cmp spread over corners 60.1 to 95.2 ns** (the plan allows 10 ns; 53.7 to 87.0 ns with
  XN11 on VBNC, 54.1 to 90.8 ns before the late-crossing aids). The gain stage's trip follows
  the PMOS threshold, while nx before the crossing sits a fixed few nUT under VDD. Attempt 4
  of the first table cut the spread to 17 ns at 2.4 mV of offset. The zero-weight row holds
  at all three corners with it (notes/integrator.md), by 0.82 % FS at slow and 0.22 at fast.
- **The lower clamp's nl floats above VDD.** With PHI1 low and ny low nl floats, and ny's
  rise lifts it to about 1.3 V at typ (scratch copies of the zero deck): the PMOS junction to
  the well at VDD is then about 0.1 V forward. Not mended.
- **The smallest widths at slow.** A crossing under about 90 ns before PHI1 falls is still
  answered late: nominal 30 ns gives 2.1 ns at slow (2.8 % FS, with the zero-weight width 22 ns
  short there). The minimum first inverter (failures) would answer sooner.
- **No late-crossing point in bench/vpc_slope.sp.** VC follows VINT through the shifter and
  the sampling switch with a lag, so a steep ramp does not reach VC. At 70 mV/us, a point
  ending near VC0 - VREF = 16 mV (block deck, scratch) gave no PY at fast with the old cell
  and 19 ns with this one, but the same PY at typ with both; so close to its own PY = 0 at fast
  it was left out. neuron.sp's cycles 11 to 16 show the fault at every corner.
- **I_D mismatch about 0.6 %** by area from the single bottoms' 1.2 % (not simulated on its
  own) against the 0.5 % asked; stacks of four at two a position would meet it, at twice
  the gate area on VBN again.
- **Tail current at fast 0.61 uA**: its bottoms sit above the unit's Vds, where the units at
  fast (VBN 53 mV) are still in their linear region.
- **Offset 0.98 mV by hand against 1.0 mV**, no margin.
