# Update logic

`rtl/lusmac_learn.sv` steps the three weights by the one-sided sign-delta rule. Figures below
name the command that made them. The logic and learn figures come from Icarus 13 on the RTL with
the real-number model (`model/lusmac_neuron.sv`, `tests/cases/nominal.params`), the flow figures
from the routed layout of the logic, and the rule figures from `bench/rule.py` (no simulation).

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | 20 MHz, rising at 12.5 + 50k ns, so both edges sit 12.5 ns off the PHI edges |
| rst_n | in | active low; clears the weights and every register at once, released on a rising edge |
| phi2 | in | PHI2 of the neuron |
| px0, px1, px2 | in | the input pulses |
| py | in | the neuron's output |
| dy | in | desired PY, 525 ns from PHI2 rising for target 1, 475 ns for target 0 |
| w0, w1, w2 [4:0] | out | weights, two's complement, -16 to +15, straight from registers |
| moved | out | some weight moved at the last PHI2 fall; held until the next |

## Design

- Synchronisers of two flip-flops. PHI2, PY and DY are sampled on both clock edges, PX on rising
  edges only. A PX that rises at 0.30 us meets the rising edge at 312.5 ns, so any PX longer than
  12.5 ns is seen. The falling-edge flip-flops are rising-edge cells behind a clock inverter
  after synthesis, and the half-period paths into the rising-edge registers are timed as such.
- Each rising edge adds one rising-edge sample and the falling-edge sample after it. The count
  of samples with PY high while PHI2 is high is PY's end in 25 ns steps (samples at 12.5 + 25k ns
  from PHI2 rising). A PY that never rises counts 0. One still high at PHI2's fall counts 40, as if
  it ended there. DY likewise.
- Target 1 is a DY count above 20 (DY still high at 512.5 ns). Target 1 steps every active weight
  up while the PY count is below DY's. Target 0 steps down while it is above.
- PHI2's fall is seen about 112 ns after it. The weights step on that edge, well before PX rises
  at 0.30 us.
- Reset is asynchronous on assertion, so the W pins go to zero without a clock. It is released
  through two flip-flops. The first PHI2 fall after reset ends a cycle seen only in part and steps
  nothing.
- A PY that rises more than 12.5 ns after PHI2 would lose its first sample and count one short.
  The model's PY has no delay.

## Benches

| command | what | cycles |
|---|---|---|
| `python3 bench/logic.py logic` | self-checking, against a reference in event times in the bench | 692 of 3 us |
| `python3 bench/logic.py reset` | every register unknown before reset, none unknown after | 2.4 cycles |
| `python3 bench/logic.py learn --task and` | model and logic learning from zero weights | 45 (AND), 25 (OR) |
| `python3 bench/flow.py` | `flow/run.sh`, then OpenSTA on the routed design at each corner | none |

The logic bench runs 1 lead-in cycle, directed up, down and none steps, PY ending 0.5 to 1.5 ns
either side of the edge at which DY's end is seen, DY that never falls or never rises, short PX pulses, 36 cycles against each
saturation, reset while PHI2 is high and while PX is high, 24 learning epochs of AND and OR on the
model, 300 random cycles on the model and 200 with PY from the bench. It fails when any of up,
down, none, held at +15, held at -16 or two resets was not reached. Its PY ends are whole
nanoseconds, so no fall meets a clock edge. The reset test reads the register names from Yosys's
elaboration of the RTL (18 names, 53 flip-flops), so a new register is checked too.

## Figures

| figure | value | run |
|---|---|---|
| logic.failures | 0 of 692 checked cycles (187 up, 179 down, 292 none, 66 held at +15, 15 at -16) | `signoff sim signoff/lusmac.toml logic --corner typ --out build/scratch/logic` |
| reset.unknowns | 0 over 18 registers and 4 outputs | `signoff sim signoff/lusmac.toml reset --corner typ --out build/scratch/reset` |
| flow.slack_slow_ns | 0.307 (hold; setup 9.635 on the input bound, 22.43 register to register) | `signoff sim signoff/lusmac.toml flow --corner typ --out build/scratch/flow` |
| flow.slack_fast_ns | 0.100 (hold; setup 9.850) | same run |
| flow.violations | 0 (0 routing, 0 antenna) | same run |
| cells | 261 cells, 53 flip-flops, 4654 um2 after synthesis, 5187 um2 routed; core 11380 um2, die 20410 um2 | same run |
| learn AND | 9 epochs that moved, weights -4 3 2, PY 525 / 450 / 475 / 400 ns, margin 2.5 % FS | `python3 bench/logic.py learn --task and` |
| learn OR | 4 epochs that moved, weights -1 2 2, PY 575 / 525 / 525 / 475 ns, margin 2.5 % FS | `python3 bench/logic.py learn --task or` |

Slack is from OpenSTA in openroad on 6_final.odb with 6_final.spef (OpenRCX on the routed layout,
the platform's one set of rules for both corners), one Liberty corner a session: the kit's
sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, 5 % derate early and late on
cells and nets, clocks propagated. The flow took 101 s of wall time and 118 s user plus 15 s
system CPU on 2 threads. The learn epochs and weights equal those of `bench/rule.py` at G 25 ns,
Tmid 500 ns and no PY delay.

## Planted fault

`tests/faults/no_saturation_low.patch` drops the saturation of the down step, so a weight at -16
wraps to +15. On a patched copy the logic bench gives failures = 8, all in the cycles against the
-16 end (signoff's faults check, its run of this fault alone, and `python3 bench/logic.py logic`
on the copy by hand).

## Rule-level check (R1)

`bench/rule.py`: PY = clip(Tmid + G x sum(code x Tx) / 1000, 0, 1000) ns, PY delay d, each fall
seen at the first clock edge at or after it. Epochs count those that moved. Grid: G 22 to 28 ns
by 0.5, Tmid 480 to 520 ns by 2.5, d 1 to 6 ns by 1, AND and OR (2652 cases).

| clock | cases learned | most epochs | least margin | cases over 12 epochs or under 7 ns |
|---|---|---|---|---|
| 12.5 ns off the PHI edges | 2652 | 12 (AND), 7 (OR) | 7.00 ns | 0 |
| on the PHI edges | 2652 | 14 (AND), 8 (OR) | -5.50 ns | 435 (AND), 413 (OR) |

The review's cases at G 24.5 ns, each with d 1 to 6 ns:

| clock | Tmid | AND | OR |
|---|---|---|---|
| offset | 500.5 | 9 epochs, margin 24.0 ns | 4 epochs, 24.0 ns |
| offset | 499.8 | 9 epochs, 24.3 ns | 4 epochs, 24.3 ns |
| aligned | 500.5 | 11 epochs, (1,1) at 500.5 ns, margin 0.5 ns | 5 epochs, 0.5 ns |
| aligned | 499.8 | 11 epochs, (1,1) at 499.8 ns, margin -0.2 ns | 5 epochs, -0.2 ns |

With aligned clocks DY's falls at 525 and 475 ns land on clock edges, so a PY ending anywhere in
the 25 ns below DY is seen at DY's edge and nothing moves. At Tmid 499.8 ns AND stops with (1,1)
0.2 ns on the wrong side. We count a fall on an edge as seen at that edge; counted the other way
the aligned clock would move the thin cases to the next edge instead. The review's "or needs 13
epochs" does not appear at these two cases in our copy (11 epochs).

## Design failures

- **Bench cycles off the clock grid.** The first logic bench released reset with a blocking
  delay of 30 ns before the first cycle, so every PHI edge sat 30 ns late and DY's falls moved
  against the samples (692 mismatches). Fix: reset released in a forked branch.
- **A bench PY left high.** Model cycles passed a PY width of 0 to the bench's own PY driver,
  whose negative delay left it high into the next bench cycle. Fix: model cycles drive no bench PY.
- **Icarus 13 and $isunknown.** `$isunknown({w0, w1, w2, moved})` gave 1 with every bit known,
  so every check failed. Fix: one $isunknown a signal.
- **Taken out as unreachable.** A falling-edge PX sample cannot change a result while PX rises
  at 0.30 us, and saturating sample counts cannot while PHI2 lasts 1000 ns (a copy without the
  saturation passed the logic bench). Both were taken out; the counts hold 63 samples, so PHI2
  up to 1.5 us.
