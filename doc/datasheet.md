# Lusmac datasheet

Lusmac is a pulse-width-modulated neuron macro for IHP SG13G2. Each of its three synapses gates
binary-weighted current units for the width Tx of its input pulse, so that the charge it adds
is code x Iu x Tx. An integrator sums the charge on Cint, a source follower buffers it, and a
voltage-to-pulse converter turns it into the width of the output pulse PY:

PY = min(max(500 ns + 25 ns x sum(code x Tx / 1 us), 0), 1000 ns)

Full scale (FS) is 1000 ns of PY. Each weight is a static signed 5-bit pin, so nothing analog is
stored and nothing needs refresh. Offsets are untrimmed. The macro uses sg13_lv MOS, cap_cmim and
rppd only.

Every figure below names the run that made it and its view. "Extracted array" means that the
synapse array is its extraction from the drawn layout (`make layout`) and every other block is its
schematic with estimated wire loads. "Model" is the real-number SystemVerilog model.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | bias current, 200 nA sunk into the macro; the pin is the N cascode gate line |
| PHI1 | in | integrate and sample, high 0.10 to 1.90 us of each cycle |
| PHI2 | in | convert and reset, high 2.00 to 3.00 us of each cycle |
| PX0, PX1, PX2 | in | input pulses, rising at 0.30 us, width Tx 0 to 1000 ns; PX0 is the constant input when learning |
| W0_4..W0_0, W1_4..W1_0, W2_4..W2_0 | in | weights, two's complement, -16 to +15, most significant bit first |
| PY | out | output pulse from PHI2 rising, width 0 to 1000 ns |

A positive code sinks current from the integrator's input, so it lengthens PY. Code 0 steers no
unit and adds neither current nor unit mismatch.

## Timing

The cycle is 3.0 us long. Times are from the cycle's start.

| event | time | note |
|---|---|---|
| PHI1 rises | 0.10 us | the integrator integrates and the converter tracks VS |
| weights may change | from PHI2 falling (0.00 us) to PX rising (0.30 us) | the benches change them at 0.15 us |
| PX rises | 0.30 us | no pulse when Tx = 0 |
| PX falls | 0.30 us + Tx, by 1.30 us | Tx up to 1000 ns |
| PHI1 falls | 1.90 us | VS is sampled; the discharge starts, 100 ns ahead of PHI2 |
| PHI2 rises | 2.00 us | PY rises; the integrator is reset |
| PY falls | 2.00 us + PY | PY up to 1000 ns |
| PHI2 falls | 3.00 us | end of the cycle |

PHI1 and PHI2 must not overlap. The benches start with PHI2 high, so that the integrator is in
reset, and run one lead-in cycle before the first measured one. After a 10 us supply ramp from 0 V,
with the 200 nA bias current applied from the start of the ramp, PY settles within 0.5 % FS in at
most two cycles (row startup, bench/startup.sp). A faster ramp, or a bias current that rises with
the supply, fails that row: after a 50 ns ramp PY had not settled within six cycles at typ and
slow and took three at fast; with the bias current rising with the supply over the 10 us ramp it
took three cycles at typ, had not settled within six at slow and took one at fast (scratch copies
of bench/startup.sp on the cells of 48b3ff0, synapse array extracted). The update logic's 20 MHz
clock has its edges 12.5 ns off the PHI edges.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V | |
| temperature | 0 | 27 | 85 | C | |
| IBIAS | | 200 | | nA | sunk into the macro, counted in its power |
| clock period | | 3.0 | | us | PHI1 and PHI2 |
| input source | | 500 | | ohm | every digital input, with 2 ns edges, in every bench |
| PY load | | 20 | | fF | |
| Tx | 0 | | 1000 | ns | |

The sign-off corners are below. The crossings of the ranges (for example slow devices at 1.32 V
and 0 C) were run outside the sign-off, and are recorded in notes/crossings.md.

| corner | devices | VDD | temperature | passives |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | 0 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

## Figures at the corners

These are the rows of the specification and the project's own rows, as `signoff run
signoff/lusmac.toml` judges them; each row's definition is its `about` text in
signoff/lusmac.limits.toml or signoff/lusmac.toml. Only a run that ends in SIGNOFF PASS is signed
off.

<!-- figures: written by doc/datasheet.py from a run's spec/values.csv; edit the script, not the table -->
Figures from the sign-off run of commit 996f506 (spec/values.csv). A blank corner is one that the row is not held at; 'from the sign-off run' marks a row whose bench has no figure in this run.

| row | limit | unit | typ | slow | fast | view | bench |
|---|---|---|---|---|---|---|---|
| mac_error | at most 3 | % FS | 0.582 | 0.623 | 0.479 | extracted array | mac |
| zero_weight | -4 to 4 | % FS | -2.81 / +2.46 (3sigma of 30 samples) | -2.79 / +3.18 (3sigma of 30 samples) | -3.78 / -0.0351 (3sigma of 30 samples) | extracted array | zero |
| drift | at most 0.5 | % FS |  |  | 0.00157 | extracted array | drift |
| learn_and | at most 12 | epochs | 9 | 9 | 8 | model with the update logic | learn |
| learn_or | at most 12 | epochs | 4 | 4 | 3 | model with the update logic | learn |
| pins_and | at least 0.1 | % FS | 2.20 | 1.81 | 1.61 | extracted array | learn |
| pins_or | at least 0.1 | % FS | 2.42 | 2.04 | 1.78 | extracted array | learn |
| power | at most 8 | uW | 7.61 |  |  | extracted array | power |
| model_agreement | at most 3 | % FS | 0.741 | 0.635 | 0.677 | model against the extracted array | model |
| function_typ | at most 3 | % FS | 1.07 |  |  | extracted array | neuron |
| function | at most 5 | % FS | 1.07 | 1.47 | 2.12 | extracted array | neuron |
| stability | at least 60 | deg | 77.5 | 82.2 | 70.9 | extracted array | ota_loop |
| startup | at most 2 | cycles | 2 | 2 | 1 | extracted array | startup |
| logic_bench | at most 0 | failures | 0 |  |  | logic (RTL) | logic |
| logic_reset | at most 0 | outputs | 0 |  |  | logic (RTL) | reset |
| flow_slack_slow | at least 0 | ns | 0.307 |  |  | routed logic | flow |
| flow_slack_fast | at least 0 | ns | 0.100 |  |  | routed logic | flow |
| flow_routing | at most 0 | violations | 0 |  |  | routed logic | flow |
| power_stretch | at most 4 | uW | 7.61 (missed) |  |  | extracted array | power |
| mac_error_stretch | at most 1.5 | % FS | 0.582 | 0.623 | 0.479 | extracted array | mac |
| vcm_stability | at least 60 | deg | 70.4 | 70.7 | 75.1 | extracted array | vcm_loop |
| dump_stability | at least 60 | deg | 71.9 | 73.5 | 72.7 | extracted array | dump_loop |
<!-- end of figures -->

function_typ and function are the worst error against the nominal transfer over the neuron bench's
18 measured cycles (bench/vectors.py), whose nominal widths run from 0 to 1000 ns; the unclipped
ones lie between 30 and 995 ns, with six cycles at nominal 30 to 80 ns and two at 980 and 995 ns.

## Transfer and linearity

The plots in this section and the next are written by doc/plots.py from the sign-off run of commit
996f506 (its run folder build/signoff/lusmac), and name that run in their titles.

![transfer](transfer.png)

The transfer at the three corners, from the mac bench (synapse 0 alone) and the neuron bench (three
synapses at once, with overloads at both ends), against the nominal line above.

![MAC residual](mac_residual.png)

The distance of each MAC point from the best-fit line of PY on code x Tx, which the mac_error row
takes (bench/measure.py).

The full linearity record, every code of all three synapses at every corner, is too long for CI and
comes from the model: doc/linearity.md, written by doc/linearity.py from the parameter files that
bench/characterise.py measured in the model bench of the same run. The model agrees with the
transistors within 0.74 / 0.64 / 0.68 % FS at typ / slow / fast (row model_agreement).

| corner | slope, each synapse (ns per code at 1 us) | largest residual from the best-fit line (% FS) | view |
|---|---|---|---|
| typ | 24.89 | 0.002 | model |
| slow | 24.74 | 0.004 | model |
| fast | 25.17 | 0.012 | model |

Without mismatch the three synapses measure alike to 0.01 nA a code.

## Mismatch

![zero weight](zero_weight.png)

The zero-weight width of the 30 fixed-seed mismatch samples at each corner (zero bench), with
the row's limit of 4 % FS on mean plus and minus three sigma. The comparator's delay is shorter at
fast (60 ns against 88 at typ and 95 at slow, notes/vpc.md), so the fast samples sit about 20 ns
lower; the margin to the limit is smallest there.

## Learning

The model with the update logic learns AND and OR from zero weights. The weights learned are
then applied as pins to the transistors (rows pins_and and pins_or).

| figure | AND | OR | view |
|---|---|---|---|
| epochs to learn, typ / slow / fast | 9 / 9 / 8 | 4 / 4 / 3 | model with the update logic |
| learned weights W0, W1, W2, typ / slow / fast | -4 3 2 / -4 3 2 / -3 3 2 | -1 2 2 / -1 2 2 / 0 2 2 | model with the update logic |
| margin on the model, typ / slow / fast (% FS) | 2.44 / 2.07 / 1.77 | 2.45 / 2.07 / 1.76 | model |
| margin on the pins, typ / slow / fast (% FS) | 2.20 / 1.81 / 1.61 | 2.42 / 2.04 / 1.78 | extracted array |

An epoch counts when some weight moved in it; the quiet epoch that ends learning is not counted.
On the learning patterns the model's PY lies within 3.3 ns of the transistors' (learn bench, same
run). The rule with a 20 MHz clock 12.5 ns off the PHI edges learned both functions in every
case of a grid of G 22 to 28 ns, Tmid 480 to 520 ns and PY delays of 1 to 6 ns, with at least 7 ns
on each side (bench/rule.py, tests/test_rule.py).

![learning](learning.png)

The weights and each pattern's PY per epoch at typ.

## Update logic

rtl/lusmac_learn.sv steps the weights by the one-sided sign-delta rule. It counts the fall of PY
and of the desired pulse DY from PHI2 rising on both edges of the 20 MHz clock (25 ns steps) and,
after PHI2 falls, moves each active weight by one code toward its target, saturating at -16 and
+15. DY is 525 ns for target 1 and 475 ns for target 0.

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz, edges 12.5 ns off the PHI edges |
| rst_n | in | asynchronous reset, active low; released through two flip-flops |
| phi2, px0, px1, px2, py, dy | in | synchronised in two flip-flops on each clock edge |
| w0, w1, w2 [4:0] | out | the weight registers, to the W pins |
| moved | out | some weight moved at the last PHI2 fall |

Through the kit's stock OpenROAD flow (flow/, rows flow_*) it is 261 cells with 53 flip-flops on
a core of 11380 um2, routed with no violation. Its worst slack with a 5 % derate is 0.307 ns at the
slow corner and 0.100 ns at the fast corner, both hold; setup has 9.6 ns on the 10 ns input bound.

## Power by block

`make power-blocks` at typical (bench/power_blocks.sp, extracted array, run on commit a9feef1, whose
cells have changed since: the bias, the mid-scale sink and the converter; not rerun): the
stimulus of the power row (full-scale codes on all three synapses, +15 twice then -16 twice, 1 us
pulses), averaged over the four cycles after the lead-in, with each block on a supply of its own.

| block | power (uW) | share |
|---|---|---|
| bias | 2.00 | 25 % |
| decodes (three) | 0.27 | 3 % |
| synapse array | 0.46 | 6 % |
| integrator | 2.81 | 36 % |
| shifter | 1.24 | 16 % |
| converter (VPC) | 0.88 | 11 % |
| bias input (200 nA at VDD) | 0.24 | 3 % |
| sum | 7.89 | |

The sum agreed with the power row's figure of that time, 7.89 uW in the sign-off run of commit 573313b; the row now reads 7.61 uW (sign-off run of commit 996f506). Each
decode takes 0.09 uW. The clock and input drivers are the bench's and are not counted, as in the row.

## Noise (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the rows above
see no noise. The jitter of PY is estimated by `make noise` from small-signal noise at the operating
points that the cycle passes through (bench/noise.sp, bench/noise.py; typical, extracted array, run
on commit a9feef1). The method and its limits are in notes/noise.md. The cells have changed since
that run (the mid-scale sink is now on SUM, 11.8 units over 1.9 us, and bench/noise.sp would count
its noise twice); the estimate was not rerun (signoff/pending, noise_estimate).

| contribution | at the sampled node (uV rms) | PY (ns rms) |
|---|---|---|
| sampled node: OTA at its noise gain of 3.86, follower, sampling switch | 420 | 1.68 |
| noise left on the compensation capacitor and Cint as the reset opens | 388 | 1.55 |
| VCM, which moves between the reset, the sample and the comparator's trip | 811 | 3.24 |
| comparator, input-referred over its 1.23 MHz bandwidth | 162 | 0.65 |
| mid-scale sink's current noise over PHI1 (1.8 us) | | 0.62 |
| discharge current's noise over 600 ns (mid-scale PY) | | 0.58 |
| total, zero weights | | 4.1 |

The total is 0.41 % FS rms at s = 0.25 mV/ns. kT/C of the 1.1 pF sampled node is 61 uV (0.25 ns),
and is part of the first line. A weight of +15 at Tx = 1 us adds 0.48 ns of its units' own noise.
The estimate counts noise from 1 kHz. Counted only above 84 kHz, below which the reset cancels part
of the slow noise, it is 4.08 ns. VCM's own noise dominates, because the held sample keeps the VCM
of the sampling edge while VREF follows VCM to the comparator's trip.

## Layout

![array](lusmac_array.png)

The synapse array, 48 units in a common-centroid placement with dummies, drawn in Magic by
layout/lusmac_array.tcl (notes/layout.md). Only the array is drawn.
