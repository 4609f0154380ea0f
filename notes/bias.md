# Bias

## Design failures

- **Resistor-set cascode drop broke at ff, 85 C.** The first reference stacked a 32-unit cascode
  on a 32-unit bottom with an rppd drop between their gates, the usual wide-swing scheme. In this
  kit the unit bottom (w0.5 l4 at 6.25 nA) needs only 0.05 V of Vgs at ff, 85 C, less than the two
  saturation voltages the scheme needs, and the reference leg ran 32 % high while its copies did
  not. Fix: each reference is a diode on a diode (cascode replica over bottom replica), so every
  cascoded copy holds its bottom at exactly the reference's Vds = Vgs. N and P unit currents are
  then 6.25 nA within 1 % at tt, ss/0 C and ff/0 C, and 6.7 / 7.0 nA at ff, 85 C (operating point
  of a scratch deck). rppd now sets VCM only.
- **A plain diode reference fed the P side 42 % high.** An uncascoded N copy at Vds = 0.87 V
  against the diode's 0.15 V. Fix: the P reference is fed by a cascoded N copy, like the units.
- **VCM wandered 5 mV within a cycle.** Two causes, found on probes of the whole neuron at
  typical: the DUMP follower's gate line VG carried DUMP's steering kicks into the VCM leg, and
  in weak inversion half a millivolt on VBP moves every copy by 1.5 %. Fix: VCM is driven by its
  own flipped voltage follower with 2 pF, VG has 2 pF, VBP, VBN and the N cascode line 1 pF each.
  VCM then holds within 1.5 mV, except for 2 mV for about 0.3 us after each reset edge.
- **DUMP jumped 30 mV at the steering edges of sixteen units.** The follower is slow at these
  currents. Fix: 0.49 pF on DUMP, 7 mV left (synapse-only scratch deck at typical).
- **Start-up is slow at slow.** The decoupling caps charge from 200 nA legs; the start-up row
  is missed at the slow corner (see signoff/pending).

## Currents (by design)

IBIAS 200 nA, P reference 200 nA, VCM leg 200 nA, VCM buffer 200 nA, DUMP anchor 500 nA.
