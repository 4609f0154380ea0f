# Integrator

## Design failures

- **Composite N cascodes (top gate on the diode node).** The top devices' gate area sat on n1/n2
  and held the mirror pole to 2-3 MHz. At ff, 85 C, the bottoms got 0.27 V, so the output top
  went into triode at VINT = 0.30 V and SUM moved 0.44 mV over the range.
  Fix: the tops run off their own gate line VCN from a 50 nA replica stack. That holds the
  bottoms at 0.18..0.23 V at every corner and takes the top gates off the signal nodes.
- **Strong-inversion N bottoms (w0.5 l12).** They need about 0.3 V to saturate (VA below 2 V at
  0.2 V), which leaves no room for the output stack at VINT = VCM.
  Fix: w1 l9 at gm/I 12. It saturates at about 0.18 V and gives 0.65 mV per mirror.
- **B = 3 at 280 nA per side.** At a fixed mirror pole, the mirror offset grows with (1 + B).
  Fix: B = 2 with 400 nA per side. Matching is 15-25 % better, at 2.05 uA in total.
- **Compensation on VINT (1.6 pF).** The ramp lag tripled (9 mV at 62.5 nA). At every reset
  the OTA also had to slew the cap from 0.8 V at 0.75 V/us: 0.93-0.98 us to 0.1 mV, which
  misses 0.9 us. With a weak-inversion pair, slew rate / loop bandwidth is fixed at about 2 n UT.
  Fix: 2.4 pF on SUM. Reset then shares the charge, and the lag is I/Gm.
  Cost: VCM moves reach VINT scaled by 1 + Csum/Cint (about 3.6). See "Open" below.
- **Bench follower on a cascoded P source.** VS = VINT + 0.35 V rose above the cascode's range.
  The source's gate charge then dragged VBP/VBPC, and VCM drifted 3 mV at ss.
  Fix: bottom units only, as in the shifter.
- **Loop break.** The loop (VINT, switch and Cint, SUM, XPA gate) lies entirely inside the
  cell, so the deck injects in series with the VCM pin and takes T = v(sum)/(v(vcmx) - v(sum)).
  On a scratch copy with the XPA gate brought out, Tian's double injection gives 4-6 deg more
  margin. The deck's figure is therefore the conservative one. Hand estimate at tt: the mirror
  poles (4.3 MHz at n2; 6.9 and 8.5 MHz on the cross path) cost 22 deg at 1.24 MHz, so
  PM is about 68 deg.

## Measured (Nmid = 10 as now in the cell; ngspice 45, schematic, no mismatch)

| figure | tt | ss | ff | deck |
|---|---|---|---|---|
| pm_deg | 65.4 | 66.9 | 61.9 | bench/ota_loop.sp |
| ugf_hz | 1.24 M | 1.22 M | 1.26 M | bench/ota_loop.sp |
| PM, Tian at the XPA gate | 69.7 | 70.8 | 67.9 | scratch copy with the gate as a port |
| Gm (uS) | 22.9 | 24.4 | 21.7 | scratch DC, VINT held at 0.42 V |
| SUM move, VINT 0.30..0.55 (mV) | 0.14 | 0.18 | 0.20 | scratch DC sweep |
| lag at 62.5 nA (mV) | 2.97 | 2.76 | 3.50 | scratch transient |
| own settling to 0.1 mV after inputs stop (us) | 0.48 | 0.46 | 0.49 | scratch transient, VCM pin on a DC source |
| error at end of PHI1, real bias (mV) | 0.70 | 0.82 | 0.72 | scratch transient, VCM from lusmac_bias |
| reset to 0.1 mV of VCM (us), from VINT (V) | 0.80 (0.89) | 0.78 (0.85) | 0.61 (0.98) | scratch transient |
| VINT at end of reset - VCM (mV) | 0.31 | 0.14 | 0.38 | scratch transient |
| supply current, cell (uA) | 2.07 | 2.03 | 2.33 | scratch OP, with the 62.5 nA mid-scale sink |

Offset, hand estimate from the kit's sigma(Vth) coefficients and the OP gm/I at tt (not simulated).
Input pair 0.40 mV, n2 mirror 0.65 mV, n1 mirror 0.74 mV, P mirror 0.49 mV: 1.17 mV in total,
not counting the cascodes. The quarter stack gives 0.24/0.23/0.28 of a unit at tt/ss/ff.

## Open

- With the real bias, VCM is still 0.3-0.4 mV off at the end of PHI1 after the OTA's tail
  kick. Times 1 + Csum/Cint, that leaves 0.7-0.8 mV on VINT - VCM. The loop alone settles
  to 0.05 mV.
- The figures above were taken with a 20u/0.5u follower as the VINT load; the shifter now has a
  50u/0.5u follower, and bench/ota_loop.sp loads VINT with the shifter cell itself.
