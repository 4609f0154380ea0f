Design review
=============

The plan was reviewed twice: once before any circuit existed (R1 to R9) and once after the first
cut had been simulated (R10 to R15). Each finding was fixed in the plan and in the cells. The
rows from D1 on are faults met while building the second cut that no review had named; each is
written up with its cause and fix in notes/.

Unless a row names another run, a figure comes from the sign-off run of ``.ci/run`` on commit
996f506 (cells, benches and configuration unchanged since), in a fresh local clone with an empty HOME on 8 cores
(``signoff run signoff/lusmac.toml``, ngspice 45, ihp-sg13g2 0.3.0; run folder
build/signoff/lusmac). The synapse array is the extracted layout in every whole-neuron and loop
bench; the other blocks are schematic. Corners: typ tt 1.2 V 27 C, slow ss 1.08 V 0 C (wcs
passives), fast ff 1.32 V 85 C (bcs passives). Figures are typ / slow / fast unless marked.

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
     - rule-level test at G 24.5 ns, Tmid 500.5 and 499.8 ns (tests/test_rule.py on bench/rule.py); learn bench with both margins
     - rule copy: offset clock learns AND in 9 and OR in 4 epochs with 24.0 / 24.3 ns margins; aligned clock at Tmid 500.5 ns stops with (1,1) 0.5 ns above mid-scale, at 499.8 ns 0.2 ns below; over 2652 grid cases the offset clock needs at most 12 epochs with at least 7.0 ns. Learn bench (sign-off run of 573313b): AND 9 / 8 / 9 and OR 4 / 3 / 4 epochs, pins margins AND 2.23 / 1.77 / 2.04 and OR 2.33 / 1.83 / 2.21 % FS, model margins AND 2.43 / 1.84 / 1.76 and OR 2.37 / 1.79 / 2.19 % FS; model within 3.1 ns of the transistors on the learning patterns, model_agreement 0.49 / 0.39 / 0.45 % FS
   * - R2 mid-scale charge still ramping at the sampling edge
     - Tmid set from the plan's lag estimate misses mid-scale
     - high
     - Nmid from an end-to-end zero-weight run at the three corners; now 11.8 units
     - bench/neuron.sp, cycles 2 and 5 (zero weights)
     - zero-weight widths (cycles 2 and 5) 500.3 and 500.6 / 503.9 and 504.2 / 482.3 and 482.6 ns; function 1.07 / 1.47 / 2.12 % FS
   * - R3 sampled node's capacitance and the comparator delay set the absolute transfer
     - slope and t_cmp off their budget move every width
     - high
     - Cdc 0.96 pF with the comparator's share small, I_D = 44 stacked units, t_cmp inside the 100 ns gap (R10)
     - bench/vpc_slope.sp at each corner (notes/vpc.md)
     - slope 0.242 / 0.211 / 0.337 mV/ns; t_cmp 88.4 / 95.3 / 59.9 ns, within 0.4 ns from the lowest point (18 to 22 mV) to 250 mV (signoff sim vpc_slope on c480680 with this VPC, notes/vpc.md); within 0.4 ns at the six crossings (notes/crossings.md)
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
     - recovery_ns 0.0 / 0.0 / 1.9 ns (the +20 cycle after -48 against the same after mid-scale)
   * - R6 first cycle from an integrator never reset
     - the first cycle of every deck reads wrong
     - medium
     - PHI2 high first, PHI1 high with it for 50 ns, and a lead-in cycle in every deck
     - bench/neuron.sp lead_in_ns
     - lead_in_ns 4.2 / 3.3 / 3.5 ns, the lead-in against its repeat in cycle 1; the measured cycles use no lead-in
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
     - mac_error 0.58 / 0.62 / 0.48 % FS (stretch 1.5 met); code -16 at 1000 ns gives 102.5 / 109.1 / 78.0 ns, -15 gives 125.8 / 132.6 / 101.2 ns
   * - R11 the mid-scale sink and the discharge set the zero-weight spread
     - mean - 3 sigma -5.6 % FS over 30 samples
     - high
     - mid-scale sink as 11 groups of four unit bottoms in series (m=4 at each position) and three quarter stacks; discharge as 44 stacks of two unit bottoms, two at each position; the split per block printed by the bench
     - bench/zero.sp, 30 samples at each corner
     - zero_weight -2.81 to +2.46 / -2.79 to +3.18 / -3.78 to -0.04 % FS (mean -+ 3 sigma; sigma 0.88 / 0.99 / 0.62 % FS); at typ sigma by block 6.8 ns integrator, 3.5 follower, 5.4 comparator, 0.4 sample
   * - R12 bias lines settle over several cycles
     - start-up 4 to 5 cycles; function 6.3 % FS at slow
     - high
     - VG about 0.2 pF with DUMP's follower gate on its own RC; VBP from a single diode; large P sources as short devices; VCN replica 220 nA; the start-up measurement fails unless its last three cycles agree within 5 ns
     - bench/startup.sp at every corner, every bias net probed
     - startup 2 / 2 / 1 cycles; one cycle after the ramp VCM is 3.7 / 6.6 / 2.2 mV and DUMP 6.1 / 11.5 / 4.6 mV from their settled values, VBN within 0.02 mV; bench/bias_start.sp (scratch runs, notes/crossings.md) finds VG 1.24 / 1.63 / 0.79 % off its settled current one cycle after the ramp against the plan's 0.5 %: open (signoff/pending, bias_settling)
   * - R13 operating points by the transient fallback
     - mac.sp and drift.sp reached their operating point only by ngspice's transient fallback
     - high
     - PHI1 high with PHI2 for the first 50 ns, so that the sampled node does not float in the operating point
     - the notes of every signoff sim run at every corner
     - in the sign-off run only bench/ota_loop.sp at fast (and its planted-fault copy) holds ngspice's "Transient op started": with the reset closed and PHI1 low the held node VC has no DC path (open: signoff/pending, ota_loop_op); the MAC and zero-weight commands fail on it themselves
   * - R14 two follower loops without a stability figure
     - VCM buffer about 15 deg, DUMP anchor about 35 deg by hand
     - high
     - both compensated at their high node with a zero, level-shifted shunts; own rows vcm_stability and dump_stability
     - bench/vcm_loop.sp, bench/dump_loop.sp at each corner (extracted array)
     - VCM buffer 70.4 / 70.7 / 75.1 deg, DUMP anchor 71.9 / 73.5 / 72.7 deg; at five crossings 67.6 and 68.8 deg or more, at ff_wcs the DUMP anchor has no crossing (open: signoff/pending, dump_anchor_ff_wcs)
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
   * - D2 stacked unit bottoms short at slow
     - stack 0.918 of a unit: zero-weight width 19 ns short
     - medium
     - bottoms held at 0.10 to 0.14 V (IBIAS through 0.65 Mohm)
     - zero bench
     - stacks 0.969 / 0.967 / 0.971 (notes/integrator.md)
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
     - ran through; drift 0.0022 % FS (widths 636.2 to 636.3 ns over cycles 3 to 32)
   * - D8 a crossing late in PHI1 gives no PY
     - code -16 at 1000 ns: VC rises through VREF 0.3 us before PHI1 falls, the gain stage's 12.5 nA leaves ny half-way and the latch keeps Q low: 0 ns at slow and fast, mac_error 7.0 / 6.2 % FS
     - high
     - six more units on the gain stage in PHI1 only (notes/vpc.md); it costs about 4 ns of width and 3 ns of recovery at slow, mechanism not found
     - mac bench at each corner; scratch deck of that cycle at slow
     - see R10
   * - D9 the DUMP anchor under 60 deg at two crossings
     - all-sink state 58.9 deg at ff 1.08 V 0 C, 59.1 deg at ss 1.08 V 0 C with bcs passives
     - medium
     - the compensation zero's diode at twice its current (notes/bias.md)
     - bench/dump_loop.sp at the corners and the six crossings
     - 68.9 deg or more everywhere
   * - D10 CI over 30 minutes
     - the sign-off run took 47.8 minutes on 8 cores: drift's 33 serial cycles started after the 30 zero-weight samples, behind MAC benches that ran five ngspice each
     - high
     - KLU solver; the MAC parts and the zero-weight samples as commands at the lowest priority, the tool given 33 runs more than cores, both configurations and pytest side by side (notes/neuron.md)
     - .ci/run in a fresh clone
     - 24.2 minutes (1451 s)

   * - D11 a saturated epoch taken as learned
     - with every weight inverted (tests/faults/decode_ports_swapped.patch) the logic stepped every weight to +15, then moved nothing: AND counted as learned in 15 epochs with each pattern 50 % FS on the wrong side
     - medium
     - the learn bench also asks every pattern on its correct side on the model; a quiet epoch without that is reported as saturation, not learned (notes/learn.md)
     - learn bench under the planted fault
     - 31 epochs (not learned within 30) at every corner: the fault is caught by learn_and
   * - D12 CI over 30 minutes again
     - with the model, learn and flow benches the sign-off run of 573313b took 40.7 minutes on 8 cores (another worker's scratch runs shared the machine for part of it); the MAC parts, cut to two decks a corner, ran last alone
     - medium
     - command benches' ngspice at graded priorities, longest serial chains first (bench/parts.py)
     - .ci/run in a fresh clone
     - 37.1 minutes (2228 s) on f88ee7d; 26.7 minutes on bdd74d3 and 29.8 on 996f506, green, both configurations SIGNOFF PASS
   * - D13 the OTA loop bench read the forward gain
     - at the OTA's output 59.9 / 60.9 / 56.4 deg
     - high
     - break at VO by double injection; 25 kohm zero with the compensation capacitor
     - bench/ota_loop.sp, signoff sim on 7ad5856
     - 77.5 / 82.4 / 70.6 deg

   * - D14 ends 5.9 % FS off at ff_wcs
     - P unit 5.9 % above N at fast; mid-scale lag follows cap_cmim
     - high
     - cascoded VBP copy; mid-scale sink always on SUM
     - ends bench at the six crossings
     - P within 0.21 % of N (notes/bias.md); ends 3.27 % FS at ff_wcs, at most 2.49 elsewhere (make crossings on 5a0db18, notes/crossings.md)
   * - D15 a late crossing still gives no PY
     - codes (-6, -6, -8), nominal 30 to 80 ns: 0 ns up to 60 ns (70 at fast)
     - high
     - in PHI1, a lower clamp and a current-limited regeneration on nx; XN11's gate on VDD and XRB in two segments (timestep too small at IBIAS)
     - neuron bench, cycles 11 to 16
     - cycles 11 to 16 give 33.9 to 82.3 / 39.3 to 88.7 / 9.5 to 58.8 ns; function 1.07 / 1.47 / 2.12 % FS
   * - D16 zero_weight missed at slow and fast
     - 30 samples: -3.92 to +4.19 (slow), -4.75 to +0.44 (fast) % FS
     - high
     - discharge units as stacked bottoms (I_D sigma halved), Nmid 11.8
     - zero bench, 30 samples at each corner
     - -2.81 to +2.46 / -2.79 to +3.18 / -3.78 to -0.04 % FS, every seed converged (attempts in notes/integrator.md)

CI time
-------

``.ci/run`` in a fresh local clone with an empty HOME, 8 cores: 1789 s (29.8 minutes) on 996f506,
green, both configurations ending SIGNOFF PASS, with the spec check at 1718 s; 26.7 minutes on
bdd74d3. The table below is from the earlier run of D10 (1451 s in all, 24.2 minutes, before the
model, learn and flow benches), and was not remade. Wall seconds per simulated cycle of 3 us, from
the run folders' times. The drift, neuron,
start-up and power decks ran at normal priority with a core each; the MAC parts and the
zero-weight samples ran at the lowest priority in the cores left over, so their figures include
the wait.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated cycles a run
     - Wall seconds a run
     - Seconds a cycle
   * - drift (fast)
     - 1
     - 33.4
     - 1417
     - 42
   * - neuron
     - 3
     - 11.4
     - 411 to 443
     - 36 to 39
   * - startup (10 us ramp, 6 cycles)
     - 3
     - 9.4
     - 272 to 285
     - 29 to 30
   * - power
     - 1
     - 5.4
     - 173
     - 32
   * - mac (five parts side by side, lowest priority)
     - 3
     - 43 in five decks
     - 1327 to 1352
     - not a CPU figure
   * - zero (30 samples at once, lowest priority)
     - 30
     - 2.4
     - 787 to 822
     - not a CPU figure
   * - ota_loop, vcm_loop, dump_loop (AC)
     - 9
     - none
     - 1 to 32
     - none

Without contention, ``rusage all`` on the zero-weight deck at fast gave 71 s of analysis for 2.4
cycles (30 s a cycle) with KLU, 88 s with Sparse.
