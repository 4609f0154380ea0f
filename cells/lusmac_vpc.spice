.subckt lusmac_vpc VS VREF PHI1 PHI2 PY VBN VBNC VBP VBPC VDD VSS
* SAMPLING SWITCH
* VS spans 0.45..1.15 V over the corners, so both halves are needed; the sample is held
* from PHI1 falling
XN0 VS PHI1 VC VSS sg13_lv_nmos w=1u l=0.13u
XP0 VS phi1b VC VDD sg13_lv_pmos w=2u l=0.13u
XN1 phi1b PHI1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 phi1b PHI1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* HOLD CAPACITOR
* with the comparator input and the wiring the node is 1.09 pF at typical, so the 44
* stacked units (263 nA) give 0.242 mV/ns, 25 ns of PY per code with the integrator
XCD VC VSS cap_cmim w=25.25u l=25.25u

* DISCHARGE
* 44 units, each two unit bottoms in series, two at each position, under unit cascodes:
* four times a unit's gate area for half its current sigma (0.6 % for I_D against 1.2 %
* with single bottoms). The bias holds every bottom at 0.10 to 0.14 V, so a stack of two
* carries 0.976 to 0.982 of a single unit over the corners and 1.010 to 1.012 of the
* mid-scale sink's stacks of four (scratch DC deck, notes/vpc.md). 11 instances of 8 at
* each position, for the kit's width term
XNDA0 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA1 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA2 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA3 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA4 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA5 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA6 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA7 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA8 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA9 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDA10 nda VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB0 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB1 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB2 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB3 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB4 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB5 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB6 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB7 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB8 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB9 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDB10 ndt VBN nda VSS sg13_lv_nmos w=0.5u l=4u m=8
XNDC ndc VBNC ndt VSS sg13_lv_nmos w=0.5u l=2u m=44      ; unit cascodes
* The cascode drains would follow VC down the ramp and pull VBNC through their Cgd
* (VBN moved 0.9 mV, I_D 2 to 3 %, within one discharge); a second cascode on VREF holds ndc
XNK nsw VREF ndc VSS sg13_lv_nmos w=2u l=1u              ; ndc = VREF - 0.2 V
* steering: a PMOS stays in triode on the VC side at every VC, so nsw follows VC
XPS nsw disb VC VDD sg13_lv_pmos w=1u l=0.13u
XN5 VDD disb nsw VSS sg13_lv_nmos w=0.15u l=0.13u

* COMPARATOR
* VC on the diode side; the cascode of the tail is gated by VREF for the same reason as XNK
* The tail's bottoms sit on their own gate line behind an RC: at power-up VC starts at 0 and
* starves the tail until the first sample, and its 144 um2 of gate then kicked VBN by 4.5 %
* and moved VCM for cycles; the tail needs no unit ratio
XRT VBN vbnt VSS rppd w=0.5u l=970u                       ; 0.5 Mohm
XCT vbnt VSS cap_cmim w=11.5u l=11.5u                     ; 0.2 pF, 0.1 us
XN6 nt0 vbnt VSS VSS sg13_lv_nmos w=0.5u l=4u m=72        ; 72 units: 0.48 uA (Vds 0.26 V)
XNT ntail VREF nt0 VSS sg13_lv_nmos w=1u l=1u            ; nt0 = 0.24..0.28 V
XN8 nd VC ntail VSS sg13_lv_nmos w=14u l=5u ng=2          ; 70 um2 each: 0.66 mV of offset for the pair
XN9 nx VREF ntail VSS sg13_lv_nmos w=14u l=5u ng=2
* mirror: W/L 1.6 keeps XN8 saturated up to VC - VREF = 0.2 V at slow (1.08 V, VREF
* 0.66 V); 10 um2 each, 0.71 mV of offset for the two
XP2 nd nd VDD VDD sg13_lv_pmos w=4u l=2.5u
XP3 nx nd VDD VDD sg13_lv_pmos w=4u l=2.5u
* Clamp: while VC is above VREF it takes the surplus of XP3 over XN9 back into the tail,
* so XP3 stays saturated, XN8 carries half the tail at every VC (its Cgs bootstrap and
* the node's capacitance stay constant) and nx rests 0.1 V below VDD
XPC nx nd ntail VDD sg13_lv_pmos w=1.6u l=0.3u

* GAIN STAGE
* trips 0.15..0.36 V below VDD (fast..slow), under the clamped level of nx; a wider device
* (1.5u/0.2u, 0.11 V at fast) left ny half-way in PHI1 at fast, just under the clamp
XP4 ny nx VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XN10 ng0 VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=2         ; 2 units = 12.5 nA
* XN11, gate on VDD, only stacks the sink. On the cascode line VBNC (the IBIAS pin) ny's
* rail-to-rail swing at every decision kicked IBIAS through its Cgd, and ngspice stopped
* there on 'timestep too small' (notes/vpc.md)
XN11 ny VDD ng0 VSS sg13_lv_nmos w=0.5u l=1u            ; one device: half the drain on ny
* Six more units in PHI1 only make ny fall four times faster; the discharge and t_cmp do
* not see them. They sit on the tail's filtered line, so their drain's swing stays off VBN
XN25 ny PHI1 nk1 VSS sg13_lv_nmos w=0.15u l=0.13u
XN26 nk1 vbnt VSS VSS sg13_lv_nmos w=0.5u l=4u m=6        ; 6 units, about 40 nA

* LATE CROSSING
* The latch takes the answer as it stands at PHI1 falling. After negative input pulses the
* mid-scale sink alone brings VC up through VREF (about 70 mV/us), as late as 0.1 us before
* the edge; with nx down at the tail and ny near VDD the comparator needed 200 ns to answer
* and more to settle, so small widths came out as 0 (notes/vpc.md). Both aids act in PHI1
* only; the tail is a current source, so neither adds supply current.
* Lower clamp: a follower from VDD holds nx a few tens of mV under the gain stage's trip
* while ny says below, instead of letting it fall to the tail
XPLS nl phi1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u         ; PHI1 only
XNL nl ny nx VSS sg13_lv_nmos w=0.15u l=0.3u
* Regeneration: once ny falls, about 0.1 uA into nx drives it to the upper clamp, so t_cmp
* starts from the settled level. In PHI1 it holds an answer of above down to VC - VREF of
* -17 to -27 mV (measured on the series-switch version, notes/vpc.md). Harmless: a held
* 'above' with VC ending under VREF is discharged past VREF
* and cleared before PHI2 rises (no PY). Off while PHI2 is high too: in the reset preamble
* (both high) the operating point otherwise settled on 'above' or not at all.
* One switch, gated by rg = nand(abv, PHI1, not PHI2): switches in series left their inner
* nodes floating outside PHI1, ny's rise pumped them to 1.4 V, and the operating point with
* the reset closed fell back to a transient one at fast (notes/vpc.md)
XPR1 nr1 VSS VDD VDD sg13_lv_pmos w=0.15u l=20u           ; current limit
XPR2 nx rg nr1 VDD sg13_lv_pmos w=0.15u l=0.13u
XPR5 phi2b PHI2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPR6 phi2b PHI2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPR7 rg abv VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPR8 rg PHI1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPR9 rg phi2b VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPR10 rg abv nr3 VSS sg13_lv_nmos w=0.15u l=0.13u
XPR11 nr3 PHI1 nr4 VSS sg13_lv_nmos w=0.15u l=0.13u
XPR12 nr4 phi2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LOGIC
* Q = VC above VREF, latched low at the first crossing after PHI1 falls: Q = nor(nyr, Qb),
* Qb = nor(PHI1, Q), where nyr is ny through two inverters. The latch also opens the loop
* through the discharge at the operating point, where VC floats with PHI1 low. Fed from ny
* itself, the latch stopped the fast run on 'timestep too small' as it flipped
* ny falls slowly (about 50 nA) when VC goes above VREF in PHI1; the first inverter is long
* and narrow to keep its crowbar current small (a minimum one cost 0.05 uA on average)
XN23 abv ny VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XP16 abv ny VDD VDD sg13_lv_pmos w=0.15u l=1u
XN24 nyr abv VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP17 nyr abv VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN12 q nyr VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN13 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP5 nq0 nyr VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP6 q qb nq0 VDD sg13_lv_pmos w=0.3u l=0.13u
XN14 qb PHI1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN15 qb q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP7 nq1 PHI1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP8 qb q nq1 VDD sg13_lv_pmos w=0.3u l=0.13u
* dis = Q and not PHI1 = nor(Qb, PHI1)
XN16 dis qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN17 dis PHI1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP9 nd0 PHI1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP10 dis qb nd0 VDD sg13_lv_pmos w=0.3u l=0.13u
XN19 disb dis VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP12 disb dis VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* PY = PHI2 and Q
XN20 pyn PHI2 nn0 VSS sg13_lv_nmos w=0.3u l=0.13u
XN21 nn0 q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP13 pyn PHI2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP14 pyn q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN22 PY pyn VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; output inverter for the 20 fF pin
XP15 PY pyn VDD VDD sg13_lv_pmos w=1u l=0.13u

* WIRING
XCV VC VSS cparasitic c=20f
XCN nd VSS cparasitic c=2f
XCX nx VSS cparasitic c=1f
XCY ny VSS cparasitic c=1f
XCQ q VSS cparasitic c=0.5f
XCQB qb VSS cparasitic c=0.5f
XCDS dis VSS cparasitic c=0.5f
XCDB disb VSS cparasitic c=0.5f
XCPN pyn VSS cparasitic c=0.5f
.ends
