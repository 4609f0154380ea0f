# Design review: findings, tests and results

The plan was reviewed before any circuit existed; each finding below was fixed in the plan, and
this table records the test or run that covers it and what that run gave. Figures are from the
schematic (estimated wire loads, no layout), from the sign-off run of .ci/run named in README.md,
except the vpc_slope and shifter_op figures, which come from `signoff sim` of the same cells
at each corner (no row uses those benches).

| finding | severity | fix | test or run | result |
|---|---|---|---|---|
| R1 learned margin thinner than the model's error | high | logic clock 12.5 ns off the PHI edges, DY 525/475 ns, (1,1) first, model within 5 ns of the transistors | rule-level test at G 24.5 ns, Tmid 500.5 and 499.8 ns; learn bench printing both margins | not run: the model and the update logic are not written yet |
| R2 mid-scale charge still ramping at the sampling edge | high | Tmid written with V_lag and t_cmp; Nmid from an end-to-end zero-weight run; follower 0.7 uA, OTA Gm 22 uS | neuron.sp cycle 5 (zero weights, no pulses) at the three corners | Nmid = 10 units (the plan's estimate was 12); zero-weight width at typical, slow and fast: 503.2, 486.0 and 523.6 ns; the plan's 10 ns at every corner is met at typical only |
| R3 sampled node's extra capacitance and the comparator delay set the absolute transfer | high | Cdc = 1 pF, I_D set from the measured slope, t_cmp budget | bench/vpc_slope.sp at each corner; neuron.sp at sums 0 and +20 | slope 0.238 / 0.212 / 0.276 mV/ns (typical / slow / fast, 41 discharge units) near VREF + 125 mV, following cap_cmim's corners as Cint does; t_cmp 77.0 / 78.9 / 64.5 ns, over the plan's 50 ns and its 10 ns spread; neuron.sp at sum 0 gives 503.2 ns and at +20 clips at 1000 ns (typical) |
| R4 no headroom for VS at slow, 1.08 V, 0 C | high | 250 mV per FS, follower W/L 100 in weak inversion | bench/shifter_op.sp at slow with VINT held at 0.55 and 0.80 V | |Vgs| 0.343 V and source Vsd 0.187 V at VINT = 0.55 V, gain 0.997; at the 0.80 V overload the source has 3 mV left, where VS is already 0.42 V above VREF and PY clips |
| R5 a negative clip leaves Cdc low for the next cycle | medium | discharge runs only while PY is high | neuron.sp: +20 code-us after -48 against +20 after mid-scale (recovery_ns) | recovery_ns 8.7 at typical, over the plan's 5 ns; 0.01 ns at slow and fast, where both cycles clip at 1000 ns and so say little |
| R6 first cycle starts from an integrator never reset | medium | PHI2 high first and one unmeasured lead-in cycle in every deck; drift counts after three | neuron.sp lead-in against the same vector in cycle 1 (lead_in_ns); drift.sp 30 cycles | lead_in_ns 57.3 / 299 / 11.3 ns (typical / slow / fast), so the lead-in is needed; drift.sp keeps 30 consecutive cycles within 3.4 ns at fast (659.6 to 662.9 ns) |
| R7 mismatch budget counted one pair per block | high | every device budgeted, loads at low gm/I | zero.sp, 30 fixed-seed samples at typical | mean -0.62 % FS and sigma 1.65 % FS, so -5.6 % FS at mean - 3 sigma against the limit of 4 %: missed, in signoff/pending; the mid-scale and discharge units dominate (notes/neuron.md) |
| R8 CI time unknown | medium | benches sized by cycle count; seconds per cycle measured | the sign-off run's logs | 15 s per simulated cycle for neuron.sp at typical and 18 s for mac.sp at slow, with eight runs in parallel; the whole .ci/run took 16 minutes on 8 cores, of which the transistor rows took 884 s |
| R9 mirror poles near the OTA's unity gain; DUMP offset; slow bias lines at power-up | medium | compensation with the real loads; DUMP within 30 mV; start-up row | ota_loop.sp at each corner; a synapse-only scratch deck for DUMP; startup.sp | phase margin 65.3 / 66.8 / 61.8 deg (typical / slow / fast) with the real loads; DUMP within 7 mV of its rest at the steering edges of sixteen units; start-up takes 4 to 5 cycles, missed, in signoff/pending |

## Not run yet

The per-block offset runs that split the zero-weight sigma (OTA in unity feedback, comparator
trip point) were not run. The rule-level learning test (R1) waits for the model and the logic.
The block benches at the specification's crossings were not run (signoff/pending, crossings).
