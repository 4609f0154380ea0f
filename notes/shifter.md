# Shifter

Figures are from the schematic, ngspice 45; no mismatch unless a sample count is given.
"Scratch" decks were run from a run folder and are not kept.

## Design failures

- **A single wide finger models a high Vth.** A 30 um x 0.6 um follower in one finger needed
  |Vgs| = 0.47 V at ss, 0 C for 0.6 uA; the same W/L as 5 um fingers needed 0.36 V.
  Fix: 5 um fingers.
- **|Vgs| over 0.35 V at slow with W/L 50.** Fix: W/L 100 (5u/0.5u x 10, 25 um2).
- **Recharge too slow at 0.6 uA.** The follower cuts off when VC has to rise, so the P source alone
  slews Cdc. Fix: about 700 nA (0.47 us for 0.3 V on 1.1 pF, by I/C, not simulated as a step).
- **224 unit P gates on VBP.** The two sources of 112 unit bottoms were 448 um2 of VBP's gate
  load and held VBP over several cycles after the ramp (notes/bias.md). The sources need no unit
  ratio, only each other's.
- **w1 l1 sources doubled the offset.** 19 w1 l1 devices (19 um2) per side gave 1.13 mV of
  follower-against-replica sigma (30 samples, scratch fol_offset.sp, typ), about 0.9 mV of
  it from the sources by difference from the pair's computed 0.62 mV. Fix: w1 l2, 32 devices
  in four instances of m=8 (64 um2): 0.54 mV.
- **A full-size replica for a gate load.** VREF only drives the comparator and its cascode gates,
  so the replica is now half the follower at the same current density (5 fingers, 16 source
  devices, 345 nA). Saves 0.41 uW (bench/power.sp, typ: 7.76 to 7.33 uW at that step) for
  0.54 to 0.74 mV of offset sigma (same 30 samples); the systematic VS - VREF at VINT = VCM is
  under 0.001 mV at every corner (scratch fol_offset.sp without mismatch).
- **Overload at slow collapses the source.** At VINT = 0.80 V, ss, VS sits 3 mV below VDD. Not
  fixed: VS is then some 0.41 V above VREF, past the 0.25 V full scale, so PY is clipped anyway.

## Measured

bench/shifter_op.sp (VINT behind 500 ohm, VS loaded by the snapshot VPC with PHI1 high; the VPC
in the tree at the end of this work gave the same figures to 0.1 mV):

| corner | vgs_055 | vgs_080 | vsd_055 | vsd_080 | VS at 0.55 | VREF | gain |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.2 V | 0.271 | 0.270 | 0.379 | 0.130 | 0.821 | 0.566 | 0.9973 |
| ss 0 C 1.08 V | 0.345 | 0.277 | 0.185 | 0.003 | 0.895 | 0.663 | 0.9956 |
| ff 85 C 1.32 V | 0.162 | 0.161 | 0.608 | 0.359 | 0.712 | 0.467 | 0.9977 |

The gain fell from 0.9978 / 0.9968 / 0.9979 with the unit-bottom sources: the w1 l2 source's
current moves more with VS. Source currents (scratch legs.sp, operating point): follower 690 /
733 / 720 nA, replica 345 / 366 / 360 nA at typ / slow / fast.

## Offset split (30 samples, fixed seeds, typ)

| part | sigma | budget | deck |
|---|---|---|---|
| follower against replica, final cells | 0.69 mV | 1.0 mV | scratch fol_offset.sp |
| same, first cut | 0.83 mV | | scratch fol_offset.sp |
| OTA in unity feedback | 1.38 mV | 1.2 mV | notes/integrator.md |

fol_offset.sp ties VINT to VCM and reads VS - VREF, sources included; VS carries a 1 pF cap_cmim
and VREF 100 fF in place of the VPC. The 0.69 and 0.74 mV for the same cells come from draws
that moved with the bias cell's devices (0.74 mV with the bias of that step).
