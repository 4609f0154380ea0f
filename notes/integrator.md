# Integrator

Figures are from the schematic, ngspice 45; no mismatch unless a sample count is given.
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
- **The 800 nA tail loaded VBP with 256 um2.** Now 23 w1 l1 devices: 832 / 863 / 894 nA
  (scratch ota_dc.sp); with 22 devices Gm at fast was 20.6 uS, too close to 20.
- **Mid-scale sink too small.** Ten w0.5 l4 units (20 um2) gave 2.5 % of current sigma. Now 12
  groups of four unit bottoms in series, m=4 at each position under one unit cascode, and one
  quarter stack of four bottoms under four cascodes in series: 392 um2 at the unit's density,
  52 bottom instances. 30 samples (scratch mid_sigma.sp, gate lines from bench sources): 73.3 nA,
  sigma 0.40 nA = 0.54 %.

## Mid-scale ratio to the unit: not flat

Effective Nmid (sink current over one unit sink with its cascode and switch, drain 0.3 V),
scratch mid_dc.sp:

| | typ | slow | fast |
|---|---|---|---|
| whole group / unit | 0.958 | 0.918 | 0.989 |
| quarter stack / unit | 0.2396 | 0.2297 | 0.2433 |
| Nmid set 12.25, effective | 11.74 | 11.25 | 12.12 |

The stack's top node sits within 2 mV of the unit's bottom drain at every corner, so this is not
the cascode-density error of the first cut. Cause (scratch dibl.sp): in this kit a unit bottom's
current rises with its drain voltage even in weak inversion (6.25 to 6.92 nA from 0.15 to 0.3 V
at typ), while a stack's top segment sees only part of it. The stack ratio is then a function
of the bottoms' Vds alone: 0.958 / 0.954 / 0.962 at 0.15 V and 0.973 / 0.973 / 0.974 at 0.10 V
(typ / slow / fast). Our bottoms sit at Vds = VBN, which is 0.150 / 0.223 / 0.053 V. Attempts:

- unit-density cascode per group, as above: 0.958 / 0.918 / 0.989;
- cascode at 1/2 to 1/6 of the unit's density (scratch casc.sp): typ and slow up 0.4 to 0.9 %,
  fast up 8 to 14 %;
- series order k = 2, 4, 8 (scratch korder.sp): 0.971 / 0.943 / 0.992, 0.958 / 0.918 / 0.989,
  0.953 / 0.907 / 0.988.

A flat ratio needs every bottom held at one Vds over the corners (about 0.1 V), which is a change
to the N reference and to every block's bottoms, or area without stacks.

Setting Nmid: whole units by adding or removing a group XNMnn (a cascode and four m=4
positions), quarters by adding or removing a quarter stack XNQn (0 to 3). Each group is 0.958 of
a unit at typ, each quarter stack 0.240.

## Compensation capacitor returned to VCM

XCC (2.4 pF) went from SUM to VSS. SUM follows VCM, so any move of VCM between the end of reset
and the sample charged XCC through Cint: VINT - VCM moved by (1 + 2.4 / 1) times the VCM move,
3.7 mV per mV with the array's own capacitance, about 15 ns of PY per mV. The VCM buffer's
ripple and its start-up tail (notes/bias.md) came into PY that way. XCC now returns to VCM on a
port of its own (VCMC), so that ota_loop.sp can still open the loop at the input gate alone;
the neuron ties VCMC to VCM. Loop margins after the change, extracted array: 71.1 / 70.7 / 62.3
deg (typ / slow / fast).

## Measured

| figure | typ | slow | fast | deck |
|---|---|---|---|---|
| pm_deg | 65.1 | 66.2 | 61.8 | bench/ota_loop.sp |
| ugf_hz | 1.28 M | 1.32 M | 1.27 M | bench/ota_loop.sp |
| Gm (uS), VINT at 0.42 V | 23.7 | 26.5 | 21.7 | scratch ota_dc.sp |
| tail (nA) | 832 | 863 | 894 | scratch ota_dc.sp |
| VCN replica (nA) | 221 | | | scratch legs.sp |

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

- The mid-scale ratio over corners (above).
- OTA offset 1.38 mV against 1.2 mV.
- PM at fast is 61.8 deg.
