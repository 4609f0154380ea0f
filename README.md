# Lusmac

Lusmac is a pulse-width-modulated neuron macro for IHP SG13G2 (sg13_lv MOS at 1.08 to 1.32 V,
0 to 85 C, cap_cmim and rppd). Three synapses multiply in time: each gates binary-weighted
current units, set by a static signed 5-bit weight pin, for the width of its input pulse, so
the charge is code x Iu x Tx. One integrator sums the charge, a source follower buffers it, and
a voltage-to-pulse converter turns it back into the width of the output pulse PY. Nothing
analog is stored, so nothing decays and nothing needs refresh.

```
 PX0,W0[4:0] --> decode --+                 +-------------- integrator ---------+
 PX1,W1[4:0] --> decode --+--> unit array --+ SUM --[OTA]-- VINT --> shifter --> VS --> VPC --> PY
 PX2,W2[4:0] --> decode --+    (3 x 16)     |   Cint = 1 pF, reset on PHI2      |    sample on PHI1,
                                  DUMP <----+   mid-scale sink, 11.8 units      |    discharge while PY
 IBIAS --> bias: VBN, VBP, VBPC, VCM, DUMP anchor                 VCM --> replica --> VREF
```

Transfer: PY = min(max(500 ns + 25 ns x sum(code x Tx / 1 us), 0), 1000 ns). Full scale (FS) is
1000 ns of PY. The clocks PHI1 and PHI2 are non-overlapping with a 3 us period.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | 200 nA sunk into the macro; the pin is the N cascode gate line |
| PHI1, PHI2 | in | PHI1 high 0.10 to 1.90 us (integrate, sample), PHI2 high 2.00 to 3.00 us (convert, reset) |
| PX0, PX1, PX2 | in | input pulses 0 to 1000 ns, rising at 0.30 us |
| W0_4..W0_0, W1_*, W2_* | in | two's complement weights, -16 to +15; change between PHI2 falling and PX rising |
| PY | out | output pulse from PHI2 rising, 0 to 1000 ns |

## Results

The figures below come from the sign-off run of `.ci/run` on commit 996f506, in a fresh local
clone with an empty HOME on 8 cores: 29.8 minutes in all, green, with `signoff run
signoff/lusmac.toml` and `signoff run signoff/lusmac_array.toml` both ending SIGNOFF PASS
(ngspice 45, ihp-sg13g2 0.3.0, Icarus 13). The datasheet (doc/datasheet.md) holds the same figures with its plots. The run column names the bench. The view is "extracted array" where the
synapse array is its extraction from the drawn layout (`make layout`) and the other blocks are
schematic: signoff uses the extraction in every bench that holds the array. Only the last line
SIGNOFF PASS signs off. Corners: typical tt, 1.2 V, 27 C; slow ss, 1.08 V, 0 C, wcs passives;
fast ff, 1.32 V, 85 C, bcs passives. The crossings of the ranges are in notes/crossings.md.

| row | corner | figure | limit | view | run |
|---|---|---|---|---|---|
| function_typ | typ | 1.07 % FS (worst of 18 cycles, unclipped nominal widths 30 to 995 ns) | at most 3 | extracted array | neuron |
| function | typ / slow / fast | 1.07 / 1.47 / 2.12 % FS (same cycles) | at most 5 | extracted array | neuron |
| mac_error | typ / slow / fast | 0.58 / 0.62 / 0.48 % FS | at most 3 | extracted array | mac |
| mac_error_stretch | typ / slow / fast | 0.58 / 0.62 / 0.48 % FS | at most 1.5 | extracted array | mac |
| zero_weight | typ / slow / fast | -2.81 to +2.46 / -2.79 to +3.18 / -3.78 to -0.04 % FS (mean -+ 3 sigma, 30 samples each) | within 4 | extracted array | zero |
| drift | fast | 0.0016 % FS | at most 0.5 | extracted array | drift |
| power | typ | 7.61 uW | at most 8 | extracted array | power |
| power_stretch | typ | 7.61 uW (missed) | at most 4 | extracted array | power |
| stability | typ / slow / fast | 77.5 / 82.2 / 70.9 deg | at least 60 | extracted array | ota_loop |
| vcm_stability | typ / slow / fast | 70.4 / 70.7 / 75.1 deg | at least 60 | extracted array | vcm_loop |
| dump_stability | typ / slow / fast | 71.9 / 73.5 / 72.7 deg | at least 60 | extracted array | dump_loop |
| startup | typ / slow / fast | 2 / 2 / 1 cycles after a 10 us ramp from 0 V with 200 nA from its start (a 50 ns ramp, or a bias current rising with the supply, takes longer: doc/datasheet.md) | at most 2 | extracted array | startup |
| model_agreement | typ / slow / fast | 0.74 / 0.64 / 0.68 % FS | at most 3 | model against extracted array | model |
| learn_and | typ / slow / fast | 9 / 9 / 8 epochs | at most 12 | model with the update logic | learn |
| learn_or | typ / slow / fast | 4 / 4 / 3 epochs | at most 12 | model with the update logic | learn |
| pins_and | typ / slow / fast | 2.20 / 1.81 / 1.61 % FS | at least 0.1 | extracted array | learn |
| pins_or | typ / slow / fast | 2.42 / 2.04 / 1.78 % FS | at least 0.1 | extracted array | learn |
| logic_bench | typ | 0 failures | 0 | RTL in Icarus | logic |
| logic_reset | typ | 0 unknown outputs | 0 | RTL in Icarus | reset |
| flow_slack_slow | typ | 0.307 ns | at least 0 | routed logic, slow Liberty, 5 % derate | flow |
| flow_slack_fast | typ | 0.100 ns | at least 0 | routed logic, fast Liberty, 5 % derate | flow |
| flow_routing | typ | 0 violations | 0 | routed logic | flow |

Planted faults, each caught in that run: tests/faults/short_compensation.patch (the integrator's
compensation capacitor at a tenth of its width) by the stability row (25.9 to 31.6 deg);
tests/faults/decode_ports_swapped.patch (the decode's port list with the source lines first, which
inverts every weight; the characterisation follows it into the model) by learn_and (not learned
within 30 epochs at any corner); tests/faults/no_saturation_low.patch (a weight stepped down at -16
wraps to +15) by logic_bench (8 failures); tests/faults/dn_track_slot.patch (a slip in the layout
script that lands each unit's DN track on its UP strap) is caught by LVS in
`signoff run signoff/lusmac_array.toml`, which also passes drc and pex on the array. Our own
rule script (layout/check_rules.py) prints the LU.b tie distance and the wide-line spaces of the
array's GDS; its worst figures are 2.76 um (limit 20) and 0.40 um (Metal3, limit 0.24).

## Tools and commands

The project needs ngspice, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 (the
model and the update logic), Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy, pytest, klayout and matplotlib, and `signoff`, the
project's sign-off tool. Only a run whose last line is SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the open list,
`signoff/pending`.

    make neuron     # the whole neuron at typical: each PY width beside the nominal transfer
    make layout     # draw the synapse array in Magic (build/layout) and run our rule script on it
    make coupling   # extract the array and print the coupling into the bias lines, SUM and DUMP
    make test       # pytest beside signoff run on every configuration in signoff/, then coupling
    make crossings  # block benches at the crossings of the ranges, outside CI (notes/crossings.md)
    make model      # the model's parameters measured at typical, then the model against the transistors
    make learn      # AND and OR learned by the model with the update logic at typical, then run as pins
    make flow       # the update logic through the stock OpenROAD flow, timed at slow and fast
    make noise         # PY width jitter at typical, estimated from .noise (notes/noise.md), outside CI
    make power-blocks  # average power of each block from its own supply, full-scale codes, outside CI

`.ci/run` installs the Python packages, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; lusmac_neuron is the top, wiring only |
| bench/ | ngspice decks, the stimulus writer (stimulus.py, vectors.py), the measurements (measure.py, post.py), the characteriser (characterise.py) and the command benches (parts, model, learn, logic, flow) with their SystemVerilog testbenches |
| model/ | the real-number SystemVerilog model of the neuron |
| rtl/ | the sign-delta weight-update logic |
| flow/ | the stock OpenROAD flow's configuration, constraints and timing script for the logic |
| signoff/ | the locked limits, the configuration and the open list |
| tests/ | pytest for the measurements, the stimulus, the logic, the model and the scripts; tests/faults holds the planted faults, tests/cases the inputs written here |
| notes/ | design failures met, with cause and fix, and block figures |
| doc/ | the datasheet (datasheet.md; its table by doc/datasheet.py, its plots by doc/plots.py, the model's linearity record by doc/linearity.py), the design review table and the picture of the drawn array |
| layout/ | the Magic script of the synapse array, our rule script, the coupling script and the plot |
| crossings/ | the configuration of the crossings runs |
