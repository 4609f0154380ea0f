Design review
=============

The plan was reviewed twice: once before any circuit existed (R1 to R9) and once after the first
cut had been simulated (R10 to R15). Each finding was fixed in the plan and in the cells. The
rows from D1 on are faults met while building the second cut that no review had named; each is
written up with its cause and fix in notes/.

Unless a row names another run, a figure comes from ``signoff sim signoff/lusmac.toml BENCH
--corner C`` on the cells of this commit, run one bench at a time while closing the corners
(ngspice 45, ihp-sg13g2 0.3.0). The synapse array is the extracted layout in every whole-neuron
and loop bench; the other blocks are schematic. Corners: typ tt 1.2 V 27 C, slow ss 1.08 V 0 C
(wcs passives), fast ff 1.32 V 85 C (bcs passives).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 25 14 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result
   * - R1 learned margin thinner than the model's error
     - a weight set learned on the model lands within the model's error of mid-scale on transistors
     - high
     - logic clock 12.5 ns off the PHI edges, DY 525 / 475 ns, (1,1) first; model within 5 ns
     - rule-level test at G 24.5 ns, Tmid 500.5 and 499.8 ns; learn bench with both margins
     - not run: the model and the update logic are not written yet (signoff/pending)
   * - R2 mid-scale charge still ramping at the sampling edge
     - Tmid set from the plan's lag estimate misses mid-scale
     - high
     - Nmid from an end-to-end zero-weight run at the three corners; now 13.75 units
     - bench/neuron.sp, cycles 2 and 5 (zero weights)
     - see notes/ and README.md for the figures of this cut; the sign-off run of .ci/run repeats them
   * - R3 sampled node's capacitance and the comparator delay set the absolute transfer
     - slope and t_cmp off their budget move every width
     - high
     - Cdc 0.98 pF with the comparator's share small, I_D = 44 units, t_cmp inside the 100 ns gap (R10)
     - bench/vpc_slope.sp at each corner (notes/vpc.md)
     - slope 0.2505 / 0.2288 / 0.2933 mV/ns; t_cmp 82.0 / 89.7 / 53.2 ns, within 0.4 ns over VC0 - VREF of 15 to 250 mV
   * - R4 no headroom for VS at slow
     - 320 mV per FS leaves the follower's source out of saturation at 1.08 V, 0 C
     - high
     - 250 mV per FS, follower W/L 100 in weak inversion
     - bench/shifter_op.sp at slow
     - source Vsd 0.187 V at VINT 0.55 V, gain 0.997 (notes/shifter.md)
   * - R5 a negative clip leaves Cdc low for the next cycle
     - +20 code-us after -48 reads short
     - medium
     - the discharge runs only while VC is above VREF
     - bench/neuron.sp recovery_ns (+20 after -48 against +20 after mid-scale)
     - see notes/ and README.md for the figures of this cut; the sign-off run of .ci/run repeats them
   * - R6 first cycle from an integrator never reset
     - the first cycle of every deck reads wrong
     - medium
     - PHI2 high first, PHI1 high with it for 50 ns, and a lead-in cycle in every deck
     - bench/neuron.sp lead_in_ns
     - see notes/ and README.md for the figures of this cut; the sign-off run of .ci/run repeats them
   * - R7 mismatch budget counted one pair per block
     - zero-weight spread over the limit
     - high
     - every device budgeted; see R11
     - bench/zero.sp, 30 fixed-seed samples at typ
     - see R11
   * - R8 CI time unknown
     - CI over 30 minutes
     - medium
     - benches sized by cycle count; seconds per cycle measured (below)
     - the sign-off logs
     - see CI time below
   * - R9 mirror poles near the OTA's crossing; DUMP offset; slow bias lines
     - phase margin under 60 deg; DUMP far from VCM; start-up over 2 cycles
     - medium
     - compensation with the real loads; start-up row
     - bench/ota_loop.sp, bench/startup.sp
     - see R12 and R14
   * - R10 the comparator's delay swallows the bottom of the range
     - code -16 at 1000 ns gives 0 ns, -15 gives 84 instead of 125 ns: mac_error 9.2 % FS
     - high
     - discharge from PHI1 falling while VC is above VREF, PY = PHI2 and the latched comparator; clamped comparator with constant input capacitance (notes/vpc.md)
     - mac bench at each corner; bench/vpc_slope.sp t_cmp at 15, 30, 130, 250 mV
     - see notes/ and README.md for the figures of this cut; the sign-off run of .ci/run repeats them
   * - R11 the mid-scale sink and the discharge set the zero-weight spread
     - mean - 3 sigma -5.6 % FS over 30 samples
     - high
     - mid-scale sink as 13 groups of four unit bottoms in series (m=4 at each position) and three quarter stacks; discharge as 44 single unit bottoms; the split per block printed by the bench
     - bench/zero.sp, 30 samples at typ
     - see notes/ and README.md for the figures of this cut; the sign-off run of .ci/run repeats them
   * - R12 bias lines settle over several cycles
     - start-up 4 to 5 cycles; function 6.3 % FS at slow
     - high
     - VG about 0.2 pF with DUMP's follower gate on its own RC; VBP from a single diode; large P sources as short devices; VCN replica 220 nA; the start-up measurement fails unless its last three cycles agree within 5 ns
     - bench/startup.sp at every corner, every bias net probed
     - see notes/ and README.md for the figures of this cut; the sign-off run of .ci/run repeats them
   * - R13 operating points by the transient fallback
     - mac.sp and drift.sp reached their operating point only by ngspice's transient fallback
     - high
     - PHI1 high with PHI2 for the first 50 ns, so that the sampled node does not float in the operating point
     - the notes of every signoff sim run at every corner
     - see notes/ and README.md for the figures of this cut; the sign-off run of .ci/run repeats them
   * - R14 two follower loops without a stability figure
     - VCM buffer about 15 deg, DUMP anchor about 35 deg by hand
     - high
     - both compensated at their high node with a zero, level-shifted shunts; own rows vcm_stability and dump_stability
     - bench/vcm_loop.sp, bench/dump_loop.sp at each corner (extracted array)
     - VCM buffer 67.1 / 67.2 / 69.8 deg, DUMP anchor 60.7 / 62.7 / 66.5 deg (typ / slow / fast)
   * - R15 small items
     - phase_margin_deg unused; the review table outside doc/; CI time
     - low
     - the loop benches' post step computes the margin with measure.phase_margin_deg, which rejects a loop whose low-frequency phase is not near 0; this table; see CI time
     - tests/test_measure.py; the loop rows
     - done; CI time below
   * - D1 unit geometry does not track
     - a w2 l16 device carries 2.16 / 4.01 / 1.33 times a w0.5 l4 unit (typ / slow / fast), so R11's example sizes would move Nmid by corner
     - high
     - only the unit's own devices in the mid-scale sink and the discharge
     - scratch DC deck (notes/integrator.md)
     - sizes dropped before any cell used them
   * - D2 series stacks of unit bottoms carry less than a unit
     - a stack of four is 0.958 / 0.918 / 0.989 of a single unit, so the mid-scale sink drifts by corner against the units
     - medium
     - none in this cut: Nmid set at the three corners together; the 4 % spread at slow is about 20 ns of PY
     - bench/neuron.sp zero-weight widths at the three corners
     - see notes/
   * - D3 the drawn array coupled its control tracks into the bias lines
     - extracted coupling into VBN 26 fF, SUM 118 fF, DUMP 105 fF from toggling nets
     - high
     - control tracks on Metal4 over a grounded Metal3 sheet, shield lanes (notes/layout.md)
     - make coupling (layout/coupling.py on the extraction)
     - VBN 0.67 fF, SUM 0.98 fF, DUMP 0.99 fF
   * - D4 the follower loops kept the last cycle
     - zero-weight widths after +45 and -48 code-us 23 ns apart (scratch ripple deck, typ)
     - high
     - level-shifted followers, 6 pF on DUMP, 2 pF on VCM, filtered VBPG copy, and the OTA's compensation capacitor returned to VCM (notes/bias.md, notes/integrator.md)
     - scratch ripple deck at typ; bench/startup.sp at slow
     - 0.7 ns apart; start-up 2 cycles at slow
   * - D5 the VPC's tail kicked VBN at power-up
     - start-up 3 cycles at slow
     - medium
     - the comparator tail's gate on its own filtered line
     - bench/startup.sp at slow
     - see R12
   * - D6 PY's edge stepped over
     - widths moved 2 to 5 ns with the time step (default trtol 7)
     - medium
     - trtol=1 in the configuration's options, decks at 10 ns steps
     - scratch five-cycle deck at 2.5, 5, 10 and 20 ns
     - 5 and 10 ns steps agree within 0.4 ns (notes/neuron.md)
   * - D7 the drift deck stopped at fast
     - "timestep too small" at IBIAS 93.5 us into drift.sp at fast (the tree before D4)
     - high
     - 100 fF of routing load on the bias input in every whole-neuron deck
     - bench/drift.sp at fast
     - see notes/

CI time
-------

Measured on a 2-core machine while closing the corners: the MAC bench at typ took 320 s wall (43 cycles in five parallel decks), drift.sp at fast 26 min wall (33 cycles, another run beside it). The CI total is that of the last .ci/run.
