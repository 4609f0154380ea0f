# Learning AND and OR

The learn bench (bench/learn.py) runs at every corner. It measures the model's parameters with
bench/characterise.py, then runs the model and the update logic together in Icarus
(bench/learn_tb.sv) to learn AND and then OR, each from zero weights, with PX0 as the constant
input. The weights learned are applied as pins to the transistor neuron at the same corner, in
two decks side by side (lead-in and the four patterns each), and the bench prints the margin of
each set on the transistors beside the model's own.

- An epoch is the four patterns, (1,1) first. The epoch count is the number of epochs in which
  some weight moved; the quiet epoch that ends learning is not counted (bench/learn_tb.sv).
- A task is learned when an epoch moves nothing and every pattern lies on its correct side of
  mid-scale on the model. A task not learned within 30 epochs prints 31 epochs and no pins margin,
  because there are no learned weights to apply.
- The margin is the worst signed distance of PY from 500 ns over the four patterns, positive on
  the correct side, in % FS.

## Failures met

- **Learned by saturation.** With the planted decode fault (tests/faults/decode_ports_swapped.patch,
  every weight inverted) the logic stepped every weight to +15 and then moved nothing, because every
  step was stopped by saturation. The testbench took that quiet epoch as learned: AND "learned" in
  15 epochs with every pattern 50 % FS on the wrong side (scratch run at typ). The bench now also
  asks that every pattern lies on its correct side on the model; a quiet epoch without that is
  reported as saturation and the task as not learned. The rule is unchanged: a quiet epoch
  reached by the rule itself always leaves each pattern at least one 25 ns step from DY.
- **Icarus 12.** Debian's Icarus 12 does not compile the model's parameter reader (its loop
  uses continue). The machine's Icarus 13 on PATH does; .ci/run checks the version.
