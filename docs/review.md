# Design review: findings, tests and results

The plan was reviewed before any circuit existed; each finding below was fixed in the plan, and
this table records the test or run that covers it and what that run gave. Figures are from the
schematic (estimated wire loads, no layout), from the sign-off run named in README.md unless a
note is named.

| finding | severity | fix | test or run | result |
|---|---|---|---|---|
| R1 learned margin thinner than the model's error | high | logic clock 12.5 ns off the PHI edges, DY 525/475 ns, (1,1) first, model within 5 ns of the transistors | rule-level test at G 24.5 ns, Tmid 500.5 and 499.8 ns; learn bench printing both margins | not run: the model and the update logic are not written yet |
| R2 mid-scale charge still ramping at the sampling edge | high | Tmid written with V_lag and t_cmp; Nmid from an end-to-end zero-weight run; follower 0.7 uA, OTA Gm 22 uS | neuron.sp cycle 5 (zero weights, no pulses) at the three corners | Nmid = 10 units (the plan's estimate was 12); zero-weight width RESULT_R2 |
| R3 sampled node's extra capacitance and the comparator delay set the absolute transfer | high | Cdc = 1 pF, I_D set from the measured slope, t_cmp budget | bench/vpc_slope.sp at each corner; neuron.sp at sums 0 and +20 | RESULT_R3 |
| R4 no headroom for VS at slow, 1.08 V, 0 C | high | 250 mV per FS, follower W/L 100 in weak inversion | bench/shifter_op.sp at slow with VINT held at 0.55 and 0.80 V | RESULT_R4 |
| R5 a negative clip leaves Cdc low for the next cycle | medium | discharge runs only while PY is high | neuron.sp: +20 code-us after -48 against +20 after mid-scale (recovery_ns) | RESULT_R5 |
| R6 first cycle starts from an integrator never reset | medium | PHI2 high first and one unmeasured lead-in cycle in every deck; drift counts after three | neuron.sp lead-in against the same vector in cycle 1 (lead_in_ns); drift.sp 30 cycles | RESULT_R6 |
| R7 mismatch budget counted one pair per block | high | every device budgeted, loads at low gm/I | zero.sp, 30 fixed-seed samples at typical | RESULT_R7 |
| R8 CI time unknown | medium | benches sized by cycle count; seconds per cycle measured | the sign-off run's logs | RESULT_R8 |
| R9 mirror poles near the OTA's unity gain; DUMP offset; slow bias lines at power-up | medium | compensation with the real loads; DUMP within 30 mV; start-up row | ota_loop.sp at each corner; a synapse-only scratch deck for DUMP; startup.sp | RESULT_R9 |

## Not run yet

The per-block offset runs that split the zero-weight sigma (OTA in unity feedback, comparator
trip point) were not run. The rule-level learning test (R1) waits for the model and the logic.
The block benches at the specification's crossings were not run (signoff/pending, crossings).
