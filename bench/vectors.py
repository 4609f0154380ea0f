# Input vectors of the whole-neuron benches, shared by bench/stimulus.py (which writes the decks)
# and bench/post.py (which measures them). Each cycle is ((code0, code1, code2), (tx0, tx1, tx2) in ns).

# NEURON
# mixed three-synapse cycles; a negative overload (-48 code-us) is followed by +20 code-us, which
# is repeated after a mid-scale cycle, so the two widths show whether the VPC recovers
NEURON_LEAD_IN = ((5, -3, 7), (1000, 600, 400))
NEURON = [
    ((5, -3, 7), (1000, 600, 400)),        # +6.0, same as the lead-in
    ((0, 0, 0), (1000, 1000, 1000)),        # zero weights, pulses present
    ((-16, -16, -16), (1000, 1000, 1000)),  # -48, clips at 0
    ((15, 5, 0), (1000, 1000, 0)),          # +20 after the negative overload
    ((0, 0, 0), (0, 0, 0)),                 # mid-scale
    ((15, 5, 0), (1000, 1000, 0)),          # +20 after mid-scale
    ((-8, 4, -2), (750, 500, 1000)),        # -6.0
    ((12, -10, 3), (300, 800, 900)),        # -1.7
    ((-5, 9, 11), (200, 700, 500)),         # +10.8
    ((15, 15, 15), (1000, 1000, 1000)),     # +45, clips at full scale
    # near the bottom of the range: VC crosses VREF late in PHI1, when the mid-scale sink alone
    # brings VINT back after the negative pulses
    ((-6, -6, -8), (1000, 1000, 850)),      # -18.8, nominal 30 ns
    ((-6, -6, -8), (1000, 1000, 800)),      # -18.4, 40 ns
    ((-6, -6, -8), (1000, 1000, 750)),      # -18.0, 50 ns
    ((-6, -6, -8), (1000, 1000, 700)),      # -17.6, 60 ns
    ((-6, -6, -8), (1000, 1000, 650)),      # -17.2, 70 ns
    ((-6, -6, -8), (1000, 1000, 600)),      # -16.8, 80 ns
    # near the top
    ((12, 9, -2), (1000, 1000, 900)),       # +19.2, 980 ns
    ((15, 4, 1), (1000, 950, 1000)),        # +19.8, 995 ns
]
NEURON_RECOVERY = (4, 6)  # measured cycles compared for recovery from the negative overload

# ENDS
# the crossings' neuron bench (crossings/lusmac_crossings.toml): mid-scale without pulses, the
# positive full-scale code, and negative full-scale sums, whose error adds the zero-weight width's
# shift with the passives to the steeper negative side of the transfer at fast transistors
ENDS_LEAD_IN = ((0, 0, 0), (0, 0, 0))
ENDS = [
    ((0, 0, 0), (0, 0, 0)),             # mid-scale, 500 ns
    ((15, 0, 0), (1000, 0, 0)),         # +15, 875 ns
    ((-16, 0, 0), (1000, 0, 0)),        # -16, 100 ns
    ((-8, -8, 0), (1000, 1000, 0)),     # -16 on two synapses, 100 ns
    ((-16, 0, 0), (500, 0, 0)),         # -8, 300 ns
]

# MAC
# synapse 0 alone: every code at 1000 ns, then the full-scale codes at 125, 250 and 500 ns
MAC_LEAD_IN = ((0, 0, 0), (0, 0, 0))
MAC = [((code, 0, 0), (1000, 0, 0)) for code in range(-16, 16)]
MAC += [((code, 0, 0), (tx, 0, 0)) for tx in (125, 250, 500) for code in (15, -16)]
# the sequence runs as this many decks side by side, each after its own lead-in cycle
MAC_PARTS = 2

# ZERO WEIGHT
# one lead-in cycle, then the measured cycle, with every weight at zero and full input pulses.
# One measured cycle (for CI time): after one lead-in, zero-weight cycles that follow opposite
# overloads agree within 0.7 ns (scratch ripple deck at typ, notes/bias.md)
ZERO_VECTOR = ((0, 0, 0), (1000, 1000, 1000))
ZERO_CYCLES = 1
# integrator output, VCM, follower output, replica, sampled node: the split of each sample by block
ZERO_PROBES = ("v(xdut.vint)", "v(xdut.vcm)", "v(xdut.vs)", "v(xdut.vref)", "v(xdut.xvpc.vc)")

# DRIFT
# fixed inputs; three lead-in cycles, then thirty counted
DRIFT_VECTOR = ((7, -5, 3), (800, 600, 1000))
DRIFT_FIRST = 3
DRIFT_COUNT = 30

# POWER
# full-scale codes on all three synapses with 1 us pulses, both signs; averaged over four cycles
POWER = [((15, 15, 15), (1000, 1000, 1000))] * 2 + [((-16, -16, -16), (1000, 1000, 1000))] * 2

# START-UP
# the supply ramps over STARTUP_T0 with the clocks stopped, then the cycles run without a reset first
STARTUP_VECTOR = ((5, -3, 7), (1000, 600, 400))
STARTUP_T0 = 10e-6
STARTUP_CYCLES = 6
# the bias nets, compared one cycle after the ramp with the last cycle at the same phase
STARTUP_PROBES = ("v(ibias)", "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vbpc)", "v(xdut.vcm)", "v(xdut.dump)",
                  "v(xdut.xbias.vg)", "v(xdut.xint.vcn)")

# MODEL
# the real-number model against the transistors: one epoch of the four learning patterns, (1,1),
# (0,1), (1,0), (0,0), with PX0 the constant input at 1000 ns, at one fixed weight set; then two
# mixed cycles with partial widths and both signs inside the linear range. The characterisation
# uses none of these
MODEL_WEIGHTS = (-6, 4, 4)
MODEL = [(MODEL_WEIGHTS, (1000, 1000 * a, 1000 * b)) for a, b in ((1, 1), (0, 1), (1, 0), (0, 0))]
MODEL += [
    ((11, -7, 9), (900, 400, 700)),    # +13.4
    ((-14, 8, -5), (800, 600, 900)),   # -10.9
]
MODEL_LEARN = 4  # the first four are the learning patterns
MODEL_LEAD_IN = MODEL[0]
