# Model and its characterisation

model/lusmac_neuron.sv computes PY = a_f (dV - V_lag) / s + t_cmp - head start, clipped to PHI2,
with dV = (charge of the synapses + mid-scale sink x PHI1) / Cint clipped to VINT's swing.
bench/characterise.py measures every parameter at the corner that signoff hands it, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and writes the parameter file. bench/model.py (the `model`
command bench) runs the characterisation and the compared whole-neuron deck side by side, then
the model in Icarus (bench/model_tb.sv) on the same vectors. The model file itself is unchanged
from main.

## Parameters and how each is measured

| parameter | deck | how |
|---|---|---|
| current table | table: bias, the three decodes and the array | W pins stepped through every code of each synapse (Gray order, 2 ns edges, 1 us holds), PX high, SUM and DUMP held through 500 ohm at the bias block's VCM from a first operating point; the SUM source's current at the end of each hold, less the idle array's; each hold read twice and checked settled |
| mid_na | integrator: bias, integrator, shifter on VINT | DC, SUM held at VCM through 500 ohm, PHI1 high, reset open: the source's current, plus the idle array's current from the table deck |
| swing_min_mv, swing_max_mv | integrator | DC, SUM held 50 mV above and below VCM: VINT - VCM with the OTA railed as in an overload |
| cint_pf | ramp: bias, integrator, shifter | transient, reset released, PHI1 high with no input: mid_na over the slope of VINT from 0.9 to 1.7 us after PHI1 rises |
| gain_follower | shifter: bias, shifter, VPC tracking | DC sweep of VINT - VCM from 0 to 300 mV; least-squares slope of VS - VREF within 75 mV of the chain's VINT - VCM at zero weights |
| slope_mv_per_ns | vpc: bias, shifter, VPC | transient, one discharge from VC - VREF = 255 mV; chord of VC - VREF between the chain's zero-weight start level -+ 75 mV |
| tcmp_ns | vpc | VC crossing VREF to PY falling |
| head_start_ns | zero | PHI1 falling to PHI2 rising at the neuron's pins, 50 % points |
| lag_mv | zero: whole neuron, lead-in and one cycle at zero weights, pulses present | solved so that the model gives the measured zero-weight width (Tmid) |

The slope and the follower gain are taken about the levels that the chain reaches at zero
weights, because the model's incremental gain there is what the lag solve does not absorb. The
discharge slope is 4 % lower near VREF than near the top (typ, vpc deck: 0.2508 mV/ns at
200..240 mV, 0.2396 at 5..20 mV); over the compared range the chord stays within 1.3 ns of the
block's own discharge times.

## Figures

Bench model, `signoff sim signoff/lusmac.toml model --corner C --samples 0`, runs
build/scratch/model-typ, model-slow, model-fast on commit 9c939d5 (cells as on main). View: the
extracted array, the other blocks schematic. Compared vectors: bench/vectors.py MODEL (the four learning patterns at (-6, 4, 4),
then (11, -7, 9) at 900/400/700 ns and (-14, 8, -5) at 800/600/900 ns).

| figure | typ | slow | fast |
|---|---|---|---|
| agree_pct (% FS) | 0.49 | 0.39 | 0.45 |
| learn_agree_pct (% FS) | 0.42 | 0.39 | 0.45 |
| model - transistors, learning patterns (ns) | -4.2 / -4.0 / -3.3 / -2.6 | -3.5 / -3.9 / -2.7 / -1.5 | -3.8 / -4.5 / -4.3 / -2.4 |
| model - transistors, mixed (ns) | -3.6 / -4.9 | +0.4 / -2.6 | +0.7 / -2.4 |
| zero-weight width Tmid (ns) | 501.44 | 482.06 | 498.17 |
| cint_pf | 1.0046 | 1.1046 | 0.9035 |
| mid_na | 82.31 | 78.65 | 91.05 |
| current, code +15 / -16 (nA, synapse 0) | 93.73 / -100.78 | 93.48 / -100.32 | 100.78 / -113.72 |
| gain_follower | 0.9975 | 0.9967 | 0.9976 |
| slope_mv_per_ns | 0.2493 | 0.2275 | 0.2939 |
| tcmp_ns | 83.12 | 90.54 | 53.87 |
| lag_mv | 17.94 | 15.97 | 21.04 |
| head_start_ns | 100.00 | 100.00 | 100.00 |
| swing_min_mv / swing_max_mv | -281.9 / 858.4 | -309.9 / 719.0 | -277.8 / 954.1 |

A negative difference is a model width shorter than the transistors'. At fast the table's source
units carry 5.8 % more than its sink units (7.11 against 6.72 nA a unit, codes -16 and +15), 0.8 %
at typ and 0.6 % at slow; the model carries this in its table.

## CPU

CPU seconds: ngspice's analysis time per run (it leaves out reading the netlist and models,
about a second each), from the same runs. A whole-neuron cycle costs about 40 s here (the zero
deck's two cycles 76 to 80 s).

| part | typ | slow | fast |
|---|---|---|---|
| zero (lead-in + 1 cycle) | 79.6 | 75.7 | 78.2 |
| table | 64.0 | 72.9 | 60.4 |
| integrator, shifter, vpc, ramp | 7.5 | 10.7 | 7.0 |
| characterisation in all | 151.1 | 159.4 | 145.6 |
| compared deck (lead-in + 6 cycles) | 317.2, after a first run that stopped 6.55 us into 22.1 (not measured; the bench took 2 minutes longer than at slow and fast) | 299.5 | 311.9 |
| model in Icarus | under 1 s | under 1 s | under 1 s |

The table deck costs one and a half to two cycles, more than the few seconds of a block deck: 96 codes each
flip a group of units, and every flip costs about 40 Newton iterations of the decode and array.

## Design failures

- **The current table as DC points took 365 s at typical.** A `.control` loop of operating
  points with `alter` took 365 s, and a DC sweep of an index driving the pins through behavioural
  sources 281 s, with gmin stepping at 90 of its 98 points: each step that flips a group fails
  Newton from the last solution, and the fallback restarts from scratch (about 300 iterations of
  6 ms). More Newton iterations, fewer gmin steps, other solvers or a
  larger rshunt did not help (scratch decks, typ). Holding SUM from the VCM node made each
  fallback three times as long, since the VCM buffer's loop had to converge too. Fix: SUM and
  DUMP held at VCM's operating-point value, and the codes stepped in a transient with the
  truncation error check off (trtol 1e6, 0.25 us largest step), read at the end of 1 us holds:
  within 0.02 nA of the DC points at typical, 60 to 73 s.
- **0.25 us ramps on the weight pins stopped on "timestep too small" at slow** (trouble with node
  IBIAS, 75 ns into a ramp, at any step down to 3e-19 s; with trtol 7 as well). 2 ns edges, as
  the whole-neuron decks use, ran at all three corners and agree within 2e-4 nA with the same
  deck at trtol 7 (slow).
- **Holds at slow still moved 0.03 % at their end** after a group of 8 P sources was steered, the
  same with trtol 7, so it is the circuit's own settling. The settled check allows 0.1 % and 5 pA.
- **The compared whole-neuron deck stops on "timestep too small" at typical** (node IBIAS, 6.554 us
  into the run, PY falling in the second (1,1) cycle), every time with the 10 ns step, whatever
  the stop time. The same deck runs through with 9 ns, 5 ns or chgtol 1e-15. The comparator was
  switching (ny rising, the first inverter's output falling) when Newton stopped converging at
  every step size. Fix in the bench, not the cause: a whole-neuron deck (or the table deck) that
  stops so runs once more with its step changed (10 to 9 ns, 0.25 to 0.2 us) and the bench says
  so. It costs the first run's CPU, about a third of the deck at typ. The cause is not found; any
  long whole-neuron deck may meet it.

## What the model leaves out

The model is 1.5 to 4.9 ns short of the transistors on most vectors. We split typical by block
with probes on VINT, VS, VREF and VC (scratch decks of the same cells, extracted array, not
kept), each against the zero-weight cycle:

| vector | VINT: transistors - model (mV) | of which steering charge (mV) | VPC stage: width - dVC0 / s (ns) |
|---|---|---|---|
| (-6, 4, 4), 1000/1000/1000 | +1.03 | +1.13 | -1.0 |
| (-6, 4, 4), 1000/0/1000 | +0.60 | +0.60 | +1.6 |
| (-6, 4, 4), 1000/1000/0 | +0.42 | +0.60 | +1.6 |
| (-6, 4, 4), 1000/0/0 | -0.09 | +0.08 | +3.2 |
| (11, -7, 9), 900/400/700 | +1.85 | +2.71 | -3.3 |
| (-14, 8, -5), 800/600/900 | +1.85 | +1.29 | -3.2 |

- **Steering charge.** Each input pulse that steers units carries a charge into the integrator
  on top of current x width: a block deck (bias, decodes, array, SUM held at VCM through 500
  ohm, 250 ns pulses of +15 and -16 on each synapse, trtol 1) gave +0.132 fC per sink unit and
  +0.0125 fC per source unit and pulse, the same on the three synapses within 1 %, and
  +0.54 fC for +4 at both 250 and 1000 ns. That is +2.1 ns of PY per +4 pulse and +8 ns per +15
  pulse, four times the 2 ns that the architecture's budget allows at 125 ns. A MAC bench run at typ
  (scratch, /tmp/lusmac/s7/R_mac, not kept; err_pct 0.77 % FS as in README.md) shows the same:
  code +15 at 125 ns is 7.6 ns longer than the codes at 1000 ns with the same charge.
- **The VPC stage in the chain** differs by -3.3 to +3.2 ns from what the VPC deck's own discharge
  times between the same start levels give (those stay within 1.3 ns of the model's chord).
- **The first cycle after the reset preamble** is 7 to 10 ns short of the next (lead-in); the
  next is within 0.65 ns of later zero-weight cycles (typ), so the zero deck's one measured
  cycle serves for Tmid.

Adding the steering charge alone (per unit and pulse, as measured) brought the learning patterns
within 2.3 ns at all three corners but moved (11, -7, 9) to +7.3 / +11.2 / +10.9 ns (typ / slow /
fast), past 1 % FS, because the other two residuals then no longer offset it. We kept the model
as it is; with the row met at every corner within 1 % FS, the next step is a steering-charge term
together with a second slope point for the VPC, measured on their own decks.

## Tests

tests/test_characterise.py checks each measurement on signals with known answers (slopes, delays
and the head start against factors of two and moved edges, the table's holds and its Gray order,
the clip levels' order, settledness) and the whole characterisation through a stand-in for
ngspice: known parameters, a retry on a too-small step, a failed run, a missing or garbled output
and a slope twice too large each stop it. tests/test_model.py runs the model in Icarus on
tests/cases/nominal.params (code +8 at 1000 ns gives 700 ns, -16 gives 100 ns, sums past +20
code-us clip at 1000 ns, the SystemVerilog against the same equations in Python) and checks
that a missing or garbled parameter or vector file stops it.
