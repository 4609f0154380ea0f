# Shifter

## Design failures

- **A single wide finger models a high Vth.** A 30 um x 0.6 um follower in one finger needed
  |Vgs| = 0.47 V at ss, 0 C for 0.6 uA; the same W/L as 5 um fingers (m=6) needed 0.36 V.
  Cause: the model's width dependence for very wide single fingers. Fix: 5 um fingers, m=10.
- **|Vgs| over 0.35 V at slow with W/L 50.** 5u/0.6u x 6 gave 0.356 V at ss, 0 C. Fix: W/L 100
  (5u/0.5u x 10, 25 um2), 0.343 V at 0.7 uA.
- **Recharge too slow at 0.6 uA.** The follower cuts off when VC has to rise, so the P source alone
  slews Cdc: 0.6 uA needs 0.55 us for 0.3 V on 1.1 pF. Fix: 112 units (700 nA), 0.47 us by
  I/C (computed, not simulated as a step).
- **Overload at slow collapses the source.** At VINT = 0.80 V, ss, VS sits 3 mV below VDD: the P
  source is out of saturation. Not fixed: VS is then some 0.41 V above VREF, past the 0.25 V
  full scale, so PY is clipped anyway. At VINT = 0.55 V it keeps 0.187 V of Vsd.

## Offset (computed)

Follower against replica, 25 um2 each: 1.414 x 2.2 / 5 = 0.62 mV. P sources, 112 units of 2 um2
each: sigma(Vth) 0.147 mV, gm/I about 15/V, ratio 0.22 %, times n UT about 33 mV: 0.07 mV each,
0.10 mV for the pair. Total 0.63 mV sigma.

## Measured figures

bench/shifter_op.sp (VINT behind 500 ohm, VS loaded by lusmac_vpc with PHI1 high):

| corner | vgs_055 | vgs_080 | vsd_055 | vsd_080 | VS at 0.55 | VREF | gain |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.2 V | 0.272 | 0.271 | 0.378 | 0.129 | 0.822 | 0.566 | 0.9978 |
| ss 0 C 1.08 V | 0.343 | 0.277 | 0.187 | 0.003 | 0.893 | 0.663 | 0.9968 |
| ff 85 C 1.32 V | 0.166 | 0.165 | 0.604 | 0.355 | 0.716 | 0.466 | 0.9979 |

A scratch AC deck, not kept (1 pF cap_cmim + 80 fF on VS, VINT = 0.55 V):
input capacitance on VINT 22 fF (tt), 22 fF (ss), 22 fF (ff); -3 dB at 2.74 / 2.74 / 2.79 MHz,
so tau is 58 ns at each corner with the cap corner included.
