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
                                  DUMP <----+   mid-scale sink on PHI1          |    discharge while PY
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

All figures below come from the schematic (every block as transistors, estimated wire loads,
no layout drawn yet), in the sign-off run made by `.ci/run` on this commit
(`signoff run signoff/lusmac.toml`, ngspice 45, ihp-sg13g2 0.3.0). It ends SIGNOFF OPEN: every
miss is listed in `signoff/pending`. Corners: typical tt, 1.2 V, 27 C; slow ss, 1.08 V, 0 C;
fast ff, 1.32 V, 85 C.

| row | corner | figure | limit | status |
|---|---|---|---|---|
| function_typ, whole neuron against the nominal transfer | typ | 1.0 % FS | at most 3 | met |
| function, same vectors | typ / slow / fast | 1.0 / 6.3 / 2.4 % FS | at most 5 | missed at slow, pending |
| mac_error, one synapse, 38 points | typ / slow / fast | 9.2 / 9.3 / 2.1 % FS | at most 3 | missed, pending |
| zero_weight, 30 mismatch samples | typ | -5.6 % FS (mean - 3 sigma) | within 4 | missed, pending |
| drift, 30 cycles | fast | 0.34 % FS | at most 0.5 | met |
| power, full-scale codes | typ | 7.1 uW | at most 8 | met |
| stability, OTA loop with the reset closed | typ / slow / fast | 65.3 / 66.8 / 61.8 deg | at least 60 | met |
| startup, cycles after the supply ramp | typ / slow / fast | 4 / 5 / 4 | at most 2 | missed, pending |
| power_stretch | typ | 7.1 uW | at most 4 | stretch, missed |
| mac_error_stretch | typ / slow / fast | 9.2 / 9.3 / 2.1 % FS | at most 1.5 | stretch, missed |

The learning rows, the model agreement and the logic's rows have no bench yet: the real-number
model, the update logic and its flow are not written. mac_error and drift are asked on the
extracted array; the array is not drawn yet, so they are judged here on its schematic. The
planted fault (tests/faults/short_compensation.patch, the integrator's compensation capacitor
drawn at a tenth of its width) is caught by the stability row at every corner.

## Tools and commands

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and
pytest, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the open list,
`signoff/pending`.

    make neuron     # the whole neuron at typical: each PY width beside the nominal transfer
    make test       # pytest, then signoff run on every configuration in signoff/

`.ci/run` installs the Python packages, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; lusmac_neuron is the top, wiring only |
| bench/ | ngspice decks, the stimulus writer (stimulus.py, vectors.py) and the measurements (measure.py, post.py) |
| signoff/ | the locked limits, the configuration and the open list |
| tests/ | pytest for the measurements and the stimulus; tests/faults holds the planted fault |
| notes/ | design failures met, with cause and fix, and block figures |
| docs/ | the design review table |
