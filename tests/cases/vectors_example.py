NEURON = [
    ((4, 0, 0), (1000, 0, 0)),  # 4 code-us
    ((-2, 1, 0), (1000, 500, 0)),  # -1.5 code-us
    ((0, 0, 0), (0, 0, 0)),
    ((20, 20, 20), (1000, 1000, 1000)),  # overload, clips to full scale
    ((0, 0, 0), (0, 0, 0)),  # repeats the third, after the overload
]
NEURON_LEAD_IN = ((4, 0, 0), (1000, 0, 0))
NEURON_RECOVERY = (5, 3)

# mid-scale, +4 and -16 code-us
ENDS = [((0, 0, 0), (0, 0, 0)), ((4, 0, 0), (1000, 0, 0)), ((-16, 0, 0), (1000, 0, 0))]
ENDS_LEAD_IN = ((0, 0, 0), (0, 0, 0))

# code x tx from 0 to 2 code-us
MAC = [((code, 0, 0), (500, 0, 0)) for code in range(5)]
MAC_LEAD_IN = ((0, 0, 0), (0, 0, 0))
MAC_PARTS = 2

ZERO_CYCLES = 3
ZERO_VECTOR = ((0, 0, 0), (1000, 1000, 1000))
ZERO_PROBES = ("v(xdut.vint)", "v(xdut.vcm)", "v(xdut.vs)", "v(xdut.vref)", "v(xdut.xvpc.vc)")
DRIFT_FIRST = 1
DRIFT_COUNT = 4
STARTUP_CYCLES = 6
STARTUP_T0 = 1e-6
STARTUP_PROBES = ("v(vbn)", "v(xdut.xbias.vg)")
