# VPC

## Design failures

- **First comparator took 240 ns.** Mirror and gain stage were 1u x 10u PMOS: 150 fF each of gate,
  a mirror pole near 300 ns and a 0.5 V swing on nx before the gain stage tripped. Fix: small mirror
  (1.4u x 3.5u) and a small gain stage (0.5u x 0.25u at 25 nA) that trips close to VDD.
- **"Cascode" with its gate on VDD stayed in triode.** The diode node sits at VDD - 0.55 V, below
  VDD - Vgs of the cascode, so it shielded nothing. Removed.
- **Gate-tied cascode (gate on VC or VREF) put the input device in triode.** The short cascode
  needs as much Vgs as the long input device (higher Vth at short L in this kit), so the bottom
  device had Vds = 4 mV. Removed.
- **Tail without cascode drifted with corner.** Bottom units alone at Vds 0.35 V against the
  reference's 0.05..0.22 V gave +15 % (tt) to +45 % (ff) of tail current. Fix: cascoded tail;
  ntail sits 0.17 V or more above VBN at every corner.
- **Slope 22 % low at slow.** With a 0.7u x 3.5u mirror the input device was in triode at ss
  (Vds 0.07..0.13 V) and its Cgd to the diode node added 0.27 pF on VC (1.42 pF in all).
  Fix: mirror W/L 0.4 (1.4u x 3.5u); VC node 1.19 pF at ss, of which cap_cmim's +10 % is the rest.
- **VREF decoupling tried and dropped.** 200 fF on VREF changed t_cmp by 0.1 ns, so the kick on
  VREF is not what makes t_cmp long.
- **Current-sensing clamp on nx tried and dropped.** A PMOS from nx (gate on the diode node) into
  the gain-stage load gave 130..190 ns; not followed further.

## Not met

- **t_cmp**: 65..79 ns in the full bench, over the 50 ns budget of the plan; the spread over corners is 14.5 ns,
  over its 10 ns budget. With an ideal 0.25 mV/ns ramp on VC (a scratch deck, not kept, the
  0.7u mirror) it was 47..49 ns at tt and ss, 28..35 ns at ff. The cause is the integrating node nx:
  its 0.25..0.4 V travel from the rail to the gain stage's trip, at about 5 mV/ns, plus the mirror
  pole. The trip is a PMOS Vsg, which moves 0.2 V from ss to ff, and that sets the corner spread.
- **t_cmp over PY**: 71.7 ns at PY = 111 ns, 77.5 ns at PY = 972 ns (tt): 5.7 ns, over its 5 ns budget.
  PY = 50 ns was not run.
- Slope at ss and ff follows cap_cmim (+10 % / -10 %) and the comparator input; it matches
  the integrator's cap_cmim only in part.

## Offset (computed)

Input pair 80 um2 each: 1.414 x 3.9 / 8.94 = 0.62 mV. Mirror 4.9 um2, gm ratio about 0.5:
1.414 x 2.2 / 2.21 x 0.5 = 0.70 mV. Gain-stage offset is divided by the first stage's gain.
Total 0.94 mV sigma.

## Power (by design)

Comparator tail 500 nA, gain stage 25 nA (only while nx is low), I_D 275 nA always (to VC or VDD).

## Measured figures

bench/vpc_slope.sp, third cycle (PHI2 high 9..10 us), VINT = DUMP + 125 mV during PHI1:

| corner | slope_mv_per_ns | tcmp_ns | py_ns | py_start_ns |
|---|---|---|---|---|
| tt 27 C 1.2 V | 0.2505 | 77.6 | 576 | 0.42 |
| ss 0 C 1.08 V | 0.2302 | 79.3 | 602 | 0.72 |
| ff 85 C 1.32 V | 0.2881 | 64.8 | 547 | 0.27 |

At ff the operating point needed source stepping (gmin stepping failed); the transient ran.
Cdc = cap_cmim 24.45u x 24.45u; VC node with PHI1 high is 1.05 pF (tt), 1.19 pF (ss),
0.97 pF (ff) in a scratch AC deck, not kept, Cdc included; I_D is 275 nA at every corner
(same deck, DC).

The following attempt on the comparator was run on a copy and not adopted.

## Attempt: two-stage comparator with a clamp (not adopted)

Deck: a VPC-only transient (bias, shifter, VPC, 20 fF on PY; VINT held at DUMP + offset through
500 ohm during PHI1). t_cmp = PY fall minus the VC = VREF crossing; pyerr = PY - (VC0 - VREF) / (0.25 mV/ns),
VC0 = VC just before PHI2 rises. A one-cycle version (PHI2 rises at 2 us) and a version that
settles for 6 us more before the measured cycle were used; ss and ff use only the long one.
C(VC): scratch AC deck, VC brought out as a port and driven, PHI1 low, PHI2 high, 1 kHz.

Comparator: NMOS pair 8u x 5u (40 um2) with 1u x 4u PMOS diode loads (gain about 2.6, 400 nA);
second stage NMOS 2u x 2u with a 0.5u x 2u PMOS mirror (300 nA, cascoded tail); PMOS clamp
0.3u x 1u from nx into the second-stage tail node, gate on na; gain stage 0.5u x 0.25u at 12.5 nA.
Cdc went from 24.45u to 25.26u square (42 discharge units).

## Design failures

- **Diode-loaded preamplifier alone did not shorten t_cmp (77..78 ns, tt).** The second stage's
  output nx still sat at VDD before the crossing and had to fall 0.43 V to the gain stage's trip
  (0.75 V). The preamplifier also lags VC by about 20..25 ns (its diode nodes carry about 55 fF).
- **Clamp with its gate on VREF or ntail held nx below the trip: PY never rose.** Gate on na works.
- **Clamp into VSS doubled the second stage's current** (it takes most of the mirror output while
  VC is above VREF). Fix: the clamp's drain goes into the second-stage tail node.
- **Uncascoded second-stage tail carried 33 % more than its units** (ns0 at 0.66 V). Fix: cascode.
- **Wide short gain-stage PMOS (2u x 0.13u) or a 0.5u x 0.5u clamp failed at ff.** The clamp level
  (VDD minus a difference of two Vsg) is about 0.12..0.15 V below VDD at every corner, while the
  trip (VDD minus one Vsg) rises towards VDD at ff; ny then sat mid-rail, PY never rose, and the
  inverter drew 15..19 uA. Fix: gain stage 0.5u x 0.25u and clamp 0.3u x 1u. The margin at ff was
  not measured.
- **One-cycle ss deck started in a wrong operating point** (VCM = 0.001 V, VREF = 0.31 V) with the
  candidate VPC; a .nodeset from the original's operating point did not help. After 6 us more
  of settling, ss gave normal figures. Whether the bias has a second stable state was not checked.
- **Offset budget not met.** Input pair 0.87 mV; preamplifier loads 1.56 / 2.6 = 0.60 mV;
  second-stage pair 2.76 / 2.6 = 1.06 mV; second-stage mirror about 0.60 mV: 1.61 mV sigma
  (original 0.94 mV). A version sized for 1.3 mV (12u x 5u pair, 3u x 3u second stage, 1.5u x 4u
  loads, 1u x 2u mirror) gave t_cmp 74 ns at tt, so with this topology the speed comes from
  accepting a larger offset.

## Figures

t_cmp (ns), long deck unless marked:

| corner | VC0 - VREF | original | candidate |
|---|---|---|---|
| tt | 15 mV | 75.7 | 57.6 |
| tt | 65 mV | 76.3 (one cycle) | 57.9 |
| tt | 128 mV | 76.5 (one cycle) | 58.2 |
| tt | 229 mV | 76.8 (one cycle) | 58.6 |
| ss 0 C 1.08 V | 15 mV | 74.4 | 65.4 |
| ss | 64 mV | 76.4 | 65.7 |
| ff 85 C 1.32 V | 18 mV | not run | 38.8 |
| ff | 68 mV | 64.6 | 39.1 |
| ff | 233 mV | not run | 39.3 |

The original's one-cycle rows were run with 42 discharge units, its long-deck rows with 41
(the comparator is the same in both).

pyerr at tt (ns): original 92.2 / 100.4 / 100.4 / 94.2 (one cycle, spread 8.2); candidate
70.7 / 74.3 / 74.3 / 72.0 (spread 3.6). The 10 mV input setting gives 15 mV at VC0 (sampling and
steering offsets). VC starting 11..14 mV below VREF gave no PY pulse at tt and ff.

C(VC) at tt (pF):

| VC - VREF (mV) | 5 | 17 | 67 | 137 | 200 | 237 | 265 |
|---|---|---|---|---|---|---|---|
| original | 0.941 | 1.143 | 1.121 | 1.079 | 1.060 | 1.057 | 1.056 |
| candidate | 1.075 | 1.131 | 1.125 | 1.099 | 1.082 | 1.077 | 1.073 |

The spread from 5 to 265 mV fell from 19 % to 5.3 %; the 1 % goal is not met. The slope in the
first 20..40 ns of PHI2 at tt was 0.242 / 0.245 / 0.250 / 0.254 mV/ns for the four inputs.

Currents at tt (operating point, VC = VREF + 265 mV): preamplifier 402 nA, second stage 302 nA
(141 nA of it through the clamp), gain stage under 2 nA while ny is low (12.5 nA after the
crossing): 0.70 uA for the comparator (original 0.50 uA); I_D 264 nA.
