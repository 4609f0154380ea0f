# Integrator

Figures are from the schematic, ngspice 45, with the synapse array extracted where a section says
so; no mismatch unless a sample count is given.
"Scratch" decks were run from a run folder and are not kept.

## Design failures

- **Composite N cascodes (top gate on the diode node).** The top devices' gate area sat on n1/n2
  and held the mirror pole to 2-3 MHz. At ff, 85 C, the bottoms got 0.27 V, so the output top
  went into triode at VINT = 0.30 V and SUM moved 0.44 mV over the range.
  Fix: the tops run off their own gate line VCN from a replica stack.
- **Strong-inversion N bottoms (w0.5 l12).** They need about 0.3 V to saturate, which leaves no
  room for the output stack at VINT = VCM. Fix: w1 l9 at gm/I 12.
- **B = 3 at 280 nA per side.** At a fixed mirror pole, the mirror offset grows with (1 + B).
  Fix: B = 2 with 400 nA per side.
- **Compensation on VINT (1.6 pF).** The ramp lag tripled and every reset had to slew the cap
  from 0.8 V. Fix: 2.4 pF on SUM; reset shares the charge and the lag is I/Gm.
- **VCN settled over several cycles.** 0.55 pF from a 50 nA replica (bench/bias_start.sp, typ,
  first cut: still moving at 16 us). Fix: the replica at 220 nA from w1 l1 sources (the tail's
  device), top w6.5 l2, bottom w0.5 l12: VCN within 0.20 / 0.24 / 0.21 % one cycle after the
  ramp (notes/bias.md, scratch A). The loads' bottoms get 0.204 / 0.198 / 0.231 V at typ / slow /
  fast (scratch ota_dc.sp, VINT held at 0.42 V), the first cut's 0.198 / 0.181 / 0.235.
- **The 800 nA tail loaded VBP with 256 um2.** Fix: w1 l1 devices, 23 of them: 832 / 863 / 894
  nA (scratch ota_dc.sp); with 22 devices Gm at fast was 20.6 uS, too close to 20. Since the
  bias holds the unit bottoms saturated (notes/bias.md) every P current runs 25 % higher at
  fast, the loop crossed at 2.19 MHz with 59.7 deg there, and the tail is back to 22 devices
  (61.3 deg).
- **Mid-scale sink too small.** Ten w0.5 l4 units (20 um2) gave 2.5 % of current sigma. Fix:
  groups of four unit bottoms in series, m=4 at each position under one unit cascode, 32 um2 a
  unit at the unit's density. With 12 groups and a quarter stack (392 um2, 52 bottom instances),
  30 samples (scratch mid_sigma.sp, gate lines from bench sources): 73.3 nA, sigma 0.40 nA =
  0.54 %. The sink now has 11 groups and three quarter stacks (376 um2, 56 bottom instances);
  its sigma was not simulated again.
- **The loop bench measured the forward gain.** The first bench opened the loop in series with
  the non-inverting gate, with 150 fF on SUM in place of the array, and took T = v(sum) /
  (v(vcmx) - v(sum)): the OTA's forward gain. The VCM movement that XCC causes landed in the
  denominator as input instead of in the loop, and the bench read 71.1 / 70.8 / 62.3 deg (typ /
  slow / fast) for a loop with less. Fix: the present bench (Loop, below).
- **A break at the inverting input's gate misses a path.** Double injection at XPA's gate, with
  the whole neuron, read 44.2 / 35.3 / 39.5 deg. The path SUM - XCC - VCM - XPB does not cross
  that gate, so it closes inside the circuit the break leaves; at slow its loop gain is above one,
  T has a pole in the right half-plane (its phase rises from 0 through +90 deg above 100 Hz), and
  a margin read there means nothing. measure.phase_margin_deg printed 395 deg for it and the row
  took that as met; it now refuses a phase above 0 at the crossing. A scratch impulse of 2 pC into
  VO at typ and fast, with a matrix pencil fit of VINT over 5.6 us, gives the dominant closed-loop
  pair at 1.73 MHz, damping 0.59, and 1.57 MHz, 0.58: 58 to 59 deg for a two-pole loop, against
  59.9 and 56.4 deg at the OTA's output and 44.2 and 39.5 at the gate. Fix: the break at VO.
- **Under 60 deg with the second path through VCM.** At VO the tree before XRZ read 59.9 / 60.9 /
  56.4 deg (ff_wcs 61.6, ss_bcs 56.6; integrating 60.8 / 62.1 / 57.8). With XCC's return held for
  AC (scratch: 1 MH from VCM and 1 F to ground, not a circuit) 64.8 / 65.5 / 61.8 deg: the path
  took about 5 deg, less than VCM / SUM suggests because XCC's load on SUM falls as VCM follows,
  and the OTA alone kept only 61.8 deg at fast. Attempts on scratch copies (ota_loop, typ / slow /
  fast): 6 pF on VCM in place of 2 pF, 64.2 / 65.2 / 61.7 deg (VCM / SUM 0.30, vcm_loop 72.9 /
  73.3 / 71.2 at 0.7 MHz; 2700 um2 more, and three times the charge of VCM's capacitor at start-up
  for a buffer that sources 200 nA); a resistor in series with XCC, 10 kohm 67.6 / 70.5 / 62.5, 15
  kohm 71.1 / 74.8 / 65.3, 22 kohm 75.6 / 80.3 / 69.0, 33 kohm 81.8 / 86.9 / 74.3 deg, gain margin
  23.8 down to 16.5 dB. Fix: XRZ, 25 kohm, zero at 2.7 MHz, no current added; figures under Loop.
- **The stacks' share moved with corner (D2).** A group carried 0.958 / 0.918 / 0.989 of a single
  unit sink (typ / slow / fast; scratch mid_dc.sp), so with Nmid set at the three corners together
  the zero-weight width at slow was 19 ns short of typ's (bench/neuron.sp 482.8 ns). Cause
  (scratch dibl.sp): a unit bottom's current rises with its drain voltage even in weak inversion
  (6.25 to 6.92 nA from 0.15 to 0.3 V at typ), while a stack's top segment sees only part of that
  drain; the ratio is a function of the bottoms' Vds (0.958 / 0.954 / 0.962 at 0.15 V, 0.973 /
  0.973 / 0.974 at 0.10 V), and the bottoms sat at Vds = VBN, 0.150 / 0.223 / 0.053 V. Attempts in
  the sink alone: a cascode at 1/2 to 1/6 of the unit's density (scratch casc.sp) moved typ and
  slow up 0.4 to 0.9 % and fast up 8 to 14 %; series order k = 2, 4, 8 (scratch korder.sp) gave
  0.971 / 0.943 / 0.992, 0.958 / 0.918 / 0.989, 0.953 / 0.907 / 0.988 (and k = 2 costs twice the
  sigma at the same current). Fix, in the bias (notes/bias.md): every bottom now sits at 0.10 to
  0.14 V. Table below.
- **Mid-scale sink steered on PHI1: a lag that moved with cap_cmim.** The sink ran to DUMP outside
  PHI1, so it pulled SUM below VCM (I/Gm, 4.2 mV at fast) only after the reset had opened; the
  compensation capacitor and SUM's other loads gave up that charge, which Cint then lacked: 13 mV
  of VINT at the sample at fast, three times I/Gm. A voltage converts to PY through the discharge
  slope, which follows cap_cmim, so this lag alone made 8.9 ns of the 19.2 ns between bcs and wcs
  cap_cmim at fast (scratch zero runs /tmp/lusmac/tmid/z/base_fast and base_fast_cw, split by
  block: the cap ratio 10.9 ns, the lag 8.9, the follower's offset 3.7, t_cmp and the discharge's
  bend -4.3; resistors at wcs alone moved the width 1.5 ns). Fix: no steering; the sink stays on
  SUM through reset and integration, so SUM sits I/Gm low both when the reset opens and at the
  sample and the loads keep their charge. The integration then runs from PHI2 falling to PHI1
  falling (1.9 us), and Nmid fell from 13.75 to 11.75. The wcs - bcs move of the zero-weight width
  went from -22.7 to -12.7 ns at ff and from +18.5 to +10.5 ns at ss (same bias, scratch runs v1
  and v2 in /tmp/lusmac/tmid/z).

## Mid-scale ratio to the unit

Sink current over one unit sink with its cascode and switch, both drains at VCM, bias block
included (scratch pn.sp in /tmp/lusmac/tmid/dc, schematic unit):

| | typ | slow | fast | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| bottoms' Vds (V), before | 0.149 | 0.219 | 0.064 | 0.065 | 0.216 |
| Nmid 13.75 effective, before | 13.18 | 12.62 | 13.60 | 13.59 | 12.64 |
| bottoms' Vds (V), now | 0.118 | 0.123 | 0.116 | 0.139 | 0.101 |
| Nmid 11.75 effective, now | 11.39 | 11.36 | 11.40 | 11.34 | 11.44 |

The ratio now moves 0.4 % over typ / slow / fast and 0.9 % over all five (the resistor that sets
the bottoms' Vds follows res corner), against 7.5 % before.

Setting Nmid: whole units by adding or removing a group XNMnn (a cascode and four m=4
positions), each 0.969 of a unit at typ; quarters by adding or removing a quarter stack XNQn
(0 to 3), each about a quarter of that. A quarter is 10.4 to 10.7 ns of PY.

## Zero-weight width by block

bench/parts.py zero (the zero bench's deck and split, no mismatch) at each corner's models,
extracted array, scratch runs /tmp/lusmac/tmid/z/TAG_CORNER. Columns: width, then its parts in ns
of PY: integrator (VINT - VCM at the sample over the slope), follower, sample step, comparator
(t_cmp), minus the closure (the discharge's bend); W - t_cmp is what t_cmp leaves.

| before (44d39a8) | width | integrator | follower | sample | t_cmp | bend | W - t_cmp | slope mV/ns |
|---|---|---|---|---|---|---|---|---|
| typ | 501.4 | 534.0 | -21.2 | -3.5 | 82.5 | 9.7 | 418.9 | 0.2481 |
| slow | 482.1 | 507.2 | -18.7 | -6.8 | 90.1 | 10.4 | 392.0 | 0.2269 |
| fast | 498.2 | 556.2 | -23.5 | 0.1 | 53.1 | 12.4 | 445.1 | 0.2924 |
| ff_wcs | 475.7 | 535.9 | -27.1 | -0.2 | 53.5 | 13.6 | 422.2 | 0.2457 |
| ss_bcs | 496.8 | 524.4 | -16.3 | -6.5 | 88.9 | 6.4 | 407.9 | 0.2719 |

| now (Nmid 11.75) | width | integrator | follower | sample | t_cmp | bend | W - t_cmp | slope mV/ns |
|---|---|---|---|---|---|---|---|---|
| typ | 495.9 | 527.4 | -18.9 | -3.4 | 82.1 | 8.8 | 413.8 | 0.2424 |
| slow | 498.2 | 523.9 | -18.3 | -7.0 | 89.6 | 10.0 | 408.6 | 0.2114 |
| fast | 476.9 | 533.1 | -18.0 | -0.4 | 53.1 | 9.2 | 423.8 | 0.3415 |
| ff_wcs | 464.2 | 519.5 | -20.2 | -0.7 | 54.6 | 11.1 | 409.6 | 0.2915 |
| ss_bcs | 508.7 | 536.0 | -16.2 | -6.7 | 88.4 | 7.2 | 420.3 | 0.2486 |

Runs v2_CORNER (the cells as committed but with 23 OTA tail devices); with 22, as committed,
`signoff sim signoff/lusmac.toml zero --samples 0` gives 495.4 / 497.7 / 476.5 ns at typ / slow /
fast (runs /tmp/lusmac/tmid/F_zero_C). With a quarter stack more (Nmid 12, runs wt1_CORNER)
every width is 10.4 to 10.7 ns longer. W - t_cmp spreads over 392.0 to 445.1 ns before and 408.6
to 423.8 now. What is left of it is the passives: at typ passives (the mean of the wcs and bcs
runs) ss and ff give 414.5 and 416.7 ns against typ's 413.8. The remaining passive term is the
sampled node's share of capacitance that is not cap_cmim (about 0.10 pF of 1.0 to 1.2 pF: the
comparator's input and switch junctions, lusmac_vpc), which makes C_VC / Cint 2.3 % larger at
bcs than at wcs, 12 ns of PY, and the VPC's sampling step (-7 to 0 ns). t_cmp adds one for one:
with it the three sign-off corners lie within 476.9 to 498.2 ns (482.1 to 501.4 before), fast
short of typ by t_cmp's 29 ns. A change of t_cmp at a corner moves that corner's width by the
same amount; with t_cmp at 82 ns everywhere the five corners would lie within 490.7 to 505.9 ns
(464.2 to 508.7 now, 475.7 to 501.4 before).

## Zero-weight row, 30 samples

`signoff sim signoff/lusmac.toml zero --corner C --samples 30` (seeds 1 to 30, extracted array);
% FS. Attempts, each a run of the three corners:

| attempt | runs | corner | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|
| 0, cells of 44d39a8 (Nmid 13.75) | /tmp/lusmac/tmid/Z0_slow | slow | -1.91 | 1.14 | -5.31 | +1.50 |
| 1, bias with bottoms at 0.10 to 0.14 V, sink on SUM, Nmid 11.75 | /tmp/lusmac/tmid/Z2_C | typ | -0.18 | 1.17 | -3.67 | +3.32 |
| | | slow | +0.13 | 1.35 | -3.92 | +4.19 |
| | | fast | -2.15 | 0.87 | -4.75 | +0.44 |
| 2, as 1 with Nmid 12 and 23 OTA tail devices | /tmp/lusmac/tmid/Z1_C | typ | +0.80 | 1.11 | -2.52 | +4.13 |
| | | slow | +1.08 | 1.26 | -2.71 | +4.86 |
| | | fast | -1.12 | 0.83 | -3.62 | +1.36 |
| 3, as 1 with the VPC's late-crossing aids and stacked discharge (notes/vpc.md) | /tmp/lusmac/zero/Z1_C | typ | -0.65 | 0.93 | -3.44 | +2.14 |
| | | slow | -0.30 | 1.05 | -3.46 | +2.86 |
| | | fast | -2.55 | 0.68 | -4.59 | -0.50 |
| 4, as 3 with XN11 on VDD and XNQ3 0.6u (Nmid 11.8) | /tmp/lusmac/zero/Z2_C | typ | +0.13 | 0.92 | -2.64 | +2.90 |
| | | slow | +0.56 | 1.06 | -2.61 | +3.72 |
| | | fast | -1.72 | 0.66 | -3.70 | +0.27 |
| 4b, as 4 with XRB in two segments | /tmp/lusmac/zero/Z3_C | typ | -0.18 | 0.89 | -2.85 | +2.48 (29 values) |
| | | slow | +0.19 | 0.99 | -2.79 | +3.18 |
| | | fast | -1.90 | 0.62 | -3.78 | -0.03 |
| 5, as 4b with the regeneration on one switch, the cells | /tmp/lusmac/v4/Z_C | typ | -0.17 | 0.88 | -2.81 | +2.46 |
| | | slow | +0.20 | 0.99 | -2.79 | +3.18 |
| | | fast | -1.91 | 0.62 | -3.78 | -0.04 |

In attempt 3 one sample at typ (19) and one at fast (16) stopped on 'timestep too small' (29
values there, notes/vpc.md); in attempt 4 every seed converged, by gmin stepping; in 4b typ
sample 30 reached its operating point only by the transient fallback, and in 5 every seed
converged. Attempts 3 and 4 have the same device list, so the same draws; XRB's second
segment and the regeneration's gate change the list, so 4b and 5 draw anew, as 1 and 2 do,
and 30 samples scatter about 13 % in sigma.

The discharge slope follows the unit current, 0.93 / 1.25 of the reference's share at slow /
fast (notes/bias.md), so the voltage offsets (OTA, follower, comparator) cost more ns at slow
and fewer at fast. Slow and fast lie 22 ns apart (t_cmp's 35 ns less the passives' share), so
the row holds only while sigma is small: in attempt 4 the bench's split (bench/post.py) gives
the integrator part 6.6 / 7.6 / 4.9 ns and the comparator part 5.2 / 6.2 / 3.6 ns of sigma at
typ / slow / fast, the follower 3.4 / 3.9 / 2.4 ns. Nmid 11.8 put the margin at 0.28 % FS at
slow (upper end) and 0.30 % FS at fast (lower end) in attempt 4, and at 0.82 and 0.22 % FS in
attempt 5, the cells; XNQ3's width moves every corner's mean by about 0.2 % FS per 0.1u
without a new draw.

## Rows on the cells of the bias and mid-scale change

`signoff sim signoff/lusmac.toml BENCH --corner C --samples 0`, extracted array, on the cells of
that change (before the VPC's late-crossing aids and stacked discharge), runs
/tmp/lusmac/tmid/F_BENCH_C (not kept); typ / slow / fast: mac_error 0.59 / 0.65 / 0.53 % FS
(0.80 / 1.00 / 1.35 before); neuron err_pct 5 / 4 / 5 % FS, all from the near-bottom cycles 11
to 16, which the converter then left at 0 ns (notes/vpc.md); drift at fast 0.0010 % FS; power at
typ 7.60 uW; startup 2 / 2 / 1 cycles. The rows on the present cells are in README, from the
sign-off run.

## Compensation

XCC (2.4 pF) runs from SUM through XRZ (25 kohm rppd, 24.6 kohm at typ) to VCMC, which the neuron
ties to VCM.

- **Returned to VCM, not VSS.** SUM follows VCM, so with XCC on VSS any move of VCM between the
  end of reset and the sample charged XCC through Cint: VINT - VCM moved by (1 + 2.4 / 1) times
  the VCM move, 3.7 mV per mV with the array's own capacitance, about 15 ns of PY per mV. The VCM
  buffer's ripple and its start-up tail (notes/bias.md) came into PY that way. On VCM, XCC's
  charge does not change when VCM moves (doc/design_review.rst D4).
- **XRZ.** VCM is held only by its buffer and 2 pF, so near the OTA's crossing it follows SUM
  through XCC (VCM / SUM 0.52 at 41 deg at 1.2 MHz, fast, before XRZ), and as VCM is the
  non-inverting input that closes a second path round the loop. XRZ puts a zero at 2.7 MHz. XRZ
  XCC is 60 ns, so the return is still VCM at the cycle's time scale.

## Loop

bench/ota_loop.sp wires every leaf cell as lusmac_neuron does, at its DC state with the reset
closed (PHI2 high, PHI1 low), zero codes and every pin through 500 ohm, and breaks the loop at
the OTA's output VO, a port that the neuron ties to VINT: every feedback path crosses it, the
one through the inverting input and the one through XCC, VCM and the non-inverting input. T is
the return ratio by Middlebrook's double injection (a voltage and a current run).
tests/test_ota_loop.py runs the bench's own control block on a two-stage loop with a second path
through VCM against its nodal return ratio (within 1e-6), and checks the deck's wiring against
lusmac_neuron.

Signoff sim, extracted array, commit 7ad5856 (runs /tmp/lusmac/integ/runs/fix, not kept):

| figure | typ | slow | fast | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| phase margin, reset closed (deg) | 77.5 | 82.4 | 70.6 | 80.0 | 73.3 |
| crossing (MHz) | 1.25 | 1.35 | 1.17 | 1.01 | 1.49 |
| loop gain at 10 Hz (dB) | 62.7 | 65.6 | 55.1 | | |
| integrating, VINT at SUM (deg) | 77.0 | 82.1 | 70.6 | | |
| integrating, VINT 0.4 V above SUM (deg) | 77.0 | 83.0 | 70.1 | | |

The integrating rows are scratch copies of ota_loop.sp with PHI2 low, PHI1 high and VINT held
above SUM for DC only (a 1e13 H inductor and a source across Cint), swept from 1 kHz, on a copy
with the same XRZ (runs /tmp/lusmac/integ/runs/rz25). Gain margin with the reset closed: 20 to 22
dB with 22 kohm (scratch). The planted fault tests/faults/short_compensation.patch (XCC at a
tenth of its width) reads 28.8 / 29.7 / 26.3 deg on a patched copy of the tree.

## The transfer with XRZ

XRZ adds no DC current and keeps XCC's return on VCM. Whole-neuron runs, signoff sim, extracted
array, 7ad5856 against 8784847 (the same cells without XRZ), runs /tmp/lusmac/integ/runs/na and
nb, not kept:

| figure | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| neuron, zero weights, cycle 2 (ns) | 501.7 | 501.1 | 482.8 | 481.5 |
| neuron, zero weights, cycle 5 (ns) | 503.2 | 502.7 | 485.7 | 484.5 |
| neuron, err_pct (% FS) | 6 | 5 | 6 | 5 |
| neuron, recovery_ns | 2.1 | 4.2 | 8.9 | 8.8 |
| neuron, lead_in_ns | 9.9 | 9.9 | 13.2 | 13.3 |

The cycles of 100 ns nominal and more move by -2.5 to +0.2 ns. err_pct comes from the cycles of
30 to 50 ns nominal, which read 0 ns before and after; the 60 ns cycle read 0 before and 54.0 /
26.9 ns after (typ / slow), the 70 ns cycle 62.4 / 41.8 before and 62.5 / 37.8 after, the 80 ns
cycle 70.4 / 49.7 before and 75.1 / 58.4 after. Those near-bottom cycles miss for a fault of the
converter, mended elsewhere, and were not chased here.

Zero-weight samples 1 to 5 at typ (`signoff sim signoff/lusmac.toml zero --corner typ --samples
5`): 513.6, 498.0, 494.1, 495.2, 495.8 ns after; 515.1, 496.2, 501.3, 494.4, 489.2 ns before. The
two sets do not share their draws: XRZ's three mismatch draws come before those of every later
device, and the follower's and comparator's shares of the width, which XRZ cannot touch, moved
by about 8 ns at the most. Against a copy of the tree before XRZ with an rppd of the same size shorted on VCMC,
so that every device draws as in the tree after: 513.9, 498.4, 494.7, 496.0, 496.4 ns, so XRZ
moves the zero-weight width by -0.3 to -0.8 ns (runs /tmp/lusmac/integ/zero_before,
zero_before_dummy, zero_after, not kept).

Power (bench/power.sp, typ): 7.90 uW. Drift (bench/drift.sp, fast): 0.0067 % FS, widths 637.3
to 637.4 ns over cycles 3 to 32. Start-up (bench/startup.sp, slow): 2 cycles. Runs
/tmp/lusmac/integ/runs/power_typ, drift_fast, startup_slow, not kept.

## Measured

| figure | typ | slow | fast | deck |
|---|---|---|---|---|
| Gm (uS), VINT at 0.42 V, 23 devices, before | 23.7 | 26.5 | 21.7 | scratch ota_dc.sp |
| tail (nA), 23 devices, before | 832 | 863 | 894 | scratch ota_dc.sp |
| VCN replica (nA), before | 221 | | | scratch legs.sp |

With 22 devices and the unit current at 0.98 / 0.93 / 1.25 of its old share (notes/bias.md),
the tail and Gm scale by about 0.93 / 0.89 / 1.20 from the rows marked before (Gm about 23.5
uS at slow); they were not simulated again.

## Offset split (30 samples, fixed seeds, typ)

| part | sigma | budget | deck |
|---|---|---|---|
| OTA, unity feedback, SUM - VCM | 1.38 mV | 1.2 mV | scratch ota_offset.sp |
| OTA, first cut, same deck | 1.32 mV | | scratch ota_offset.sp |
| follower against replica | 0.69 mV | 1.0 mV | notes/shifter.md |
| mid-scale current | 0.54 % | | scratch mid_sigma.sp |

The OTA is over its budget as in the first cut. By hand from the operating point, the N mirrors
(w1 l9, 9 um2, gm/I 12) give about 0.7 mV each referred to the input, the pair 0.4 mV, the P
mirror 0.35 mV; larger mirrors lower the n2 pole below the loop's 1.3 MHz crossing.

## Open

- The zero-weight width at fast rests on the VPC's t_cmp (60 ns against 88 at typ); the row
  holds at fast only by 0.22 % FS (above), with sigma 0.62 to 0.99 % FS.
- bench/noise.sp holds the integrator's PHI1 low so that the sink runs to DUMP and counts its
  noise in bench/noise.py (MID_UNITS 13.75, 1.8 us); with the sink on SUM (11.8 units, 1.9 us)
  its noise is now in the spectrum too, so that bench counts it twice. Not rerun.
- The model (model/lusmac_neuron.sv, bench/characterise.py) counts the mid-scale charge over
  PHI1's 1.8 us; the sink now integrates over 1.9 us, which the solved lag absorbs at zero weights.
- OTA offset 1.38 mV against 1.2 mV.
