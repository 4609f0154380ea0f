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
