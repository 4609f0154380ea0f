# Whole neuron

## Design failures

- **Zero-weight width 49 ns long with Nmid = 12.** The plan's estimate of the lag left out the
  comparator delay (about 76 ns at typical) and the OTA's offset. Fix: Nmid = 10 units, from the
  whole-neuron zero-weight width at typical (neuron.sp).
- **Gain 7 % low with 44 discharge units.** The VPC's slope was set near VREF + 125 mV, but the
  comparator's input capacitance rises as VC approaches VREF (1.06 pF at VREF + 240 mV, 1.15 pF at
  VREF + 20 mV, small-signal, typical), so the average slope is lower than the one measured at one
  point. Fix: 41 discharge units, from the whole-neuron gain at typical. The bend itself is left,
  and is the main MAC residual together with the comparator's dead zone below.
- **PY collapses below about 100 ns.** PY = t_cmp + (VC - VREF)/s only once VC starts well above
  the comparator's trip; with t_cmp = 76 ns a start a few mV above VREF trips early or not at
  all, so code -16 at 1000 ns (nominal 100 ns) gives 0 and -15 gives 84 instead of 125 ns. This
  is what misses the MAC row. Not fixed yet: it needs a faster comparator.
- **Average power read as 'failed'.** A `.meas ... param=` on the supply current was evaluated a
  second time after the control block's transient and failed. Fix: the power is averaged in the
  control block from v(vdd) x i(vdd).
- **A MAC run stopped on 'timestep too small' at the IBIAS node** (typical, 117 us into the run,
  during a PY edge; the same cells had run through with 42 discharge units). The same deck ran
  through with `rshunt=1e12` added to the gear options, and also with the trapezoidal method.
  Fix: the configuration's spice options carry `rshunt=1e12` (1 Tohm from every node, 0.3 pA at
  0.3 V, far below the 6.25 nA unit).
- **The first cycles at the slow corner are off.** At slow the lead-in cycle misses its repeat by
  290 ns and the first measured cycles by up to 50 ns, while the later ones agree; the start-up
  row misses at every corner. The slow node has not been found yet (a 2 pF to 0.5 pF change on the
  VCM replica's gate made no difference at slow). Open, in signoff/pending.

- **Widths moved with the time step.** A five-cycle whole-neuron scratch deck at typical gave
  widths 2 to 5 ns apart between `tran 5n`, `10n` and `2.5n`. PY's falling edge, which the
  comparator makes, was taken in one step of 5 ns: with ngspice's default trtol of 7 the
  truncation error check let it through, and the width came from a straight line across that
  step. Fix: trtol=1 in the configuration's options. Steps of 5 and 10 ns then agree within
  0.4 ns, and 20 ns within 0.7 ns; the decks use 10 ns. The run costs about a third more.

- **Zero-weight width 52 to 66 ns short after the second cut's blocks.** With the VPC's
  discharge from PHI1 falling and the new bias, neuron.sp gave zero-weight widths of 447.8 /
  433.5 / 440.8 ns (typ / slow / fast, Nmid 12.25, extracted array), while the gain was 24.3 to
  26.6 ns per code-us. Fix: Nmid 13.75 (one unit and two quarter stacks more; a unit is about 36
  ns of PY). Figures after it are in README.md.

- **A zero-weight seed at slow without an operating point (not reproduced).** A sign-off run at
  slow reported 29 of 30 samples, one seed's operating point found only by ngspice's transient
  fallback (which bench/parts.py rejects). On the cells of 44d39a8 the same bench (`signoff sim
  ... zero --corner slow --samples 30`, run /tmp/lusmac/tmid/Z0_slow) converged at all 30 seeds,
  each by dynamic gmin stepping, and so did an operating-point-only deck of each (plain Newton
  fails on every seed, and on the bias block alone, from the all-zero start). The operating point
  puts the comparator at its own decision point: PHI1 and PHI2 are both high, so VC = VS, which
  the reset holds at VREF plus the follower's and OTA's offsets: VC - VREF -7.3 to +2.6 mV over
  the 30 seeds, against a trip near +0.6 mV. A sweep of one seed's replica input by 5 to 50 uV
  steps across the trip (scratch, /tmp/lusmac/tmid/opx) converged at every step, with ny anywhere
  from 0 to 1.03 V. After the bias and mid-scale changes (notes/bias.md, notes/integrator.md) the
  bench converged at all 90 samples at typ, slow and fast (runs Z1_typ, Z1_slow, Z1_fast). The
  failing seed's cause was not found.

## The two far zero-weight samples of the first cut

We ran the first cut's zero.sp again with the same 30 seeds at typical (signoff sim, schematic),
saving VINT, VCM, VS, VREF and VC, and split the width of cycle 2 by block. The run reproduced the
first sign-off figures (mean 493.8 ns, sigma 16.5 ns, lowest 444.2 and 451.8 ns).

| part (first cut, typ) | mean | sigma | in ns of PY at 0.237 mV/ns |
|---|---|---|---|
| VINT - VCM at PHI1 rising (OTA offset after reset) | 0.09 mV | 1.35 mV | 5.7 |
| charge over PHI1 (mid-scale sink, 10.25 units) | 98.7 mV | 3.53 mV | 14.9 |
| follower against replica | -3.71 mV | 0.88 mV | 3.7 |
| PY width | 493.8 ns | 16.5 ns | |

The mid-scale charge correlates with the width (r = 0.70). The two far samples are its low tail.
Sample 23 (444.2 ns) drew 89.9 mV of mid-scale charge, 2.5 sigma low. Sample 21 (451.8 ns) drew
91.6 mV (2.0 sigma low) and had a follower offset 1.5 sigma low as well. Two draws beyond 2 sigma in
30 are not unusual, so no fault beyond the small mid-scale sink was found. Its 3.6 % is more than
the 2.6 % that the threshold term of its one nine-unit instance (m=9) gives. The rest was not split
further: the width term, drawn once for that instance, the cascode's share and the quarter stack.

## Start-up condition

The row startup holds under bench/startup.sp's own condition: a 10 us supply ramp from 0 V, the
200 nA bias current applied from the start of the ramp, clocks from the end of the ramp. Two
scratch copies of that deck on the cells of 48b3ff0 (`signoff sim` with a scratch configuration,
runs /tmp/lusmac/lead/r_*, not kept; widths of cycles 0 to 5 read with bench/post.py's reader and
measure.startup_cycles), in ns:

| deck | typ | slow | fast |
|---|---|---|---|
| 50 ns ramp, clocks from 50 ns | 0 / 1000.1 / 622.0 / 645.5 / 654.4 / 654.8: not settled in six | 0 / 0 / 1000.1 / 588.1 / 653.5 / 657.1: not settled in six | 0 / 906.4 / 623.0 / 635.8 / 636.7 / 636.7: 3 cycles |
| 10 us ramp, bias current rising with it from 0 | 0 / 906.5 / 575.5 / 650.2 / 654.7 / 654.8: 3 cycles | 1000.1 / 933.1 / 1000.1 / 619.1 / 648.2 / 656.7: not settled in six | 1000.1 / 640.8 / 636.7 / 636.6 / 636.7 / 636.7: 1 cycle |

'Not settled in six' means the last three widths spread more than 5 ns, which the measurement
refuses. Both conditions fail the row; the datasheet (Timing) and README name the condition.

## CI time

- **The sign-off run took 47.8 minutes on 8 cores** (`.ci/run` in a fresh local clone, empty
  HOME, 2868 s in all, 2792 s of them in the spec check of signoff/lusmac.toml). The tool starts
  its runs in the order of the rows, eight at a time: the three MAC benches and the 30
  zero-weight samples first, the drift deck (33 cycles, one serial run) only after 1142 s, and
  that deck then ran alone for its last 20 minutes. Each MAC bench counts as one run but starts
  five ngspice, so 20 processes shared the 8 cores for the first 18 minutes. Where the time goes,
  from `rusage all` on the zero-weight deck at fast (two cycles, 7.1 us, scratch): 88 s of
  analysis, 72 s of it loading the matrix (the PSP devices' evaluation), 11 s factoring it;
  1597 accepted and 376 rejected time points. Fixes: the KLU solver (71 s, the same deck; a MAC
  deck's first two cycles at slow gave the same widths within 10 ps) and the MAC parts at a
  lower priority (bench/parts.py), so that the runs the tool counts, drift among them, take the
  cores first and the parts fill what is left.
- **Second try: still 37.6 minutes** (the same kind of run on the commit with those fixes, while
  scratch decks ran beside it). Drift still waited 8.5 minutes for the 30 zero-weight samples,
  and then needed about 26 minutes of CPU on its own: 47 s a cycle at fast, against 30 s for a
  zero-weight cycle, because every PX edge with units switching costs about 90 time points
  (steps down to 10 ps around each such edge; wire loads on the decode's nodes left the count
  unchanged). Looser tolerances
  were measured on the zero-weight deck at fast and rejected: trtol 2 or 3 moved the widths by
  2.5 to 8 ns, chgtol 1e-13 by 1.6 to 6 ns, the trapezoidal method by 1.4 to 7.5 ns, while trtol 0.5,
  chgtol 1e-15 or reltol 1e-5 all stayed within 0.4 ns of the configured options (scratch runs
  in /tmp/lusmac/s7, not kept). A 20 or 40 ns step limit in place of 10 ns kept the widths
  within 0.2 ns but saved only 6 to 11 % of the iterations. Fix: the zero-weight samples became
  a command bench too (`bench/parts.py zero`, the same deck), run at the lowest priority with
  the MAC parts, and the Makefile gives the tool 33 runs more than cores, for those 33 runs, so
  that drift starts at once and keeps a core to itself. The two configurations and pytest run
  side by side. Result: 24.2 minutes (1451 s) for `.ci/run` in a fresh clone, drift alone on a
  core for 1417 s (per-bench times in doc/design_review.rst).
