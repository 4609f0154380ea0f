# Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so no row of
the sign-off sees noise. `make noise` estimates the jitter of PY at typical from .noise at fixed
operating points (bench/noise.sp, combined by bench/noise.py; configuration bench/datasheet.toml,
extracted array, other blocks schematic). It is an estimate and is quoted as one.

## Method

The deck holds two copies of the chain. In the first, the integrator is in its integrating state
(reset open) and the converter tracks VS (its PHI1 high). A noiseless 1 GH inductor in series with
a 136 mV source across Cint sets VINT at DC, at the zero-weight level of the sampling edge, and is
open above 5 Hz. The integrator's own PHI1 pin is held low, so that the mid-scale sink runs to DUMP
and its noise is counted below. The same chain then runs with the reset closed. In the second copy
the comparator is held at its trip point (found by a DC sweep of VS against VREF), with VS from a
bench source referred to VCM, and one array unit's sink is read across a noiseless 1 Mohm.

The width jitter is the noise of VC(sample) - VREF(trip) divided by s, plus the current noise that
the clocked windows integrate. Each part is counted as independent of the others:

| part | how it is counted |
|---|---|
| sampled node | noise of VC at the sample, less VCM's share, from 1 kHz up |
| reset | the OTA's noise at SUM with the reset closed, times the compensation's share of the noise gain (2.86), and the noise across Cint, as the reset opens |
| VCM | VCM's noise through its measured transfers to VC and VREF, taken at the reset (1.9 us before the sample), the sample and the trip (0.6 us after it) |
| comparator | output noise at its first stage over the gain at 1 kHz, so its input noise within its bandwidth |
| mid-scale sink | 13.75 units of the measured unit noise, integrated on Cint over PHI1 (1.8 us) |
| discharge | 44 units of it over the 600 ns from the sample to the trip of a mid-scale PY |

kT/C of the sampled node is inside the first part, since the sampling switch's channel noise is
in the deck. The OTA's slow noise is counted in full at the sample and again at the reset, where
the reset in fact cancels part of it, so the first two parts lean high below about 84 kHz.
Counted from 84 kHz instead of 1 kHz the total moves from 4.11 to 4.08 ns, so this matters little.
The bench current and the supply are ideal and noiseless.

## Findings

Typical, extracted array, run on commit a9feef1 (build/noise):

| figure | value |
|---|---|
| integrator noise gain, from the OTA's non-inverting input to VINT | 3.86 |
| VCM's residual on the sampled node against VREF at low frequency | 0.46 |
| comparator gain to its first stage, and bandwidth | 39.0, 1.23 MHz |
| unit current, and its noise against 2qI at 100 kHz | 6.25 nA, 0.98 |
| sampled node | 420 uV, 1.68 ns |
| reset | 388 uV, 1.55 ns |
| VCM | 811 uV, 3.24 ns |
| comparator | 162 uV, 0.65 ns |
| mid-scale sink | 0.62 ns |
| discharge | 0.58 ns |
| total | 4.11 ns rms (0.41 % FS) |

- VCM's noise dominates. VCM is 400 nA into 0.75 Mohm from the light VBPG line, and its buffer
  copies VG, so its noise is 1.0 to 1.2 uV/sqrt(Hz) from 10 kHz to 100 kHz and still 0.26 at
  1 MHz, above the buffer's crossing near 350 kHz (636 uV over the band). The held sample keeps VCM of the
  sampling edge, while VREF follows VCM to the trip 0.6 us later, so the noise between 100 kHz and
  a few MHz passes. On the sampled node itself VCM enters again through SUM's capacitance to
  ground (0.46 of it), which the reset cancels only at low frequency.
- At the comparator's input, its own mirror and pair give about 60 % of the noise power, and the
  replica with its VBP line about 40 % (scratch copy of the deck with ngspice's noise summary of
  each device, typical).
- At about 0.4 % FS rms the jitter is of the order of the drift row's 0.5 % FS limit over 30
  cycles, which the transient judges without noise, and of the margins that learned weights keep
  from mid-scale. Not mended in this cut.

rppd resistors make thermal noise in .noise on this kit: a 0.245 Mohm rppd (w 0.5 um, l 481 um)
gave 63.6 nV/sqrt(Hz), which is 4kTR of its 244 kohm at 27 C (scratch deck, typical). KLU gives no .noise output
at all: ngspice stops after the operating point with exit code 1 and no message. The configuration
selects klu, so bench/noise.sp sets `.option sparse`, which overrides it (the run log names the
Sparse solver).
