.subckt lusmac_bias IBIAS VBN VBP VBPC VCM DUMP VDD VSS
* N REFERENCE
* IBIAS enters at the N cascode gate line and drops 0.13 V across XRB onto the bottom
* diode, so every cascoded copy holds its bottom at 0.13 V less (its cascode's Vgs - VBN):
* 0.10 to 0.14 V at every corner, while VBN runs from 0.05 V (ff, 85 C) to 0.22 V (ss, 0 C).
* Saturated at ff, and low enough at ss that series stacks of bottoms keep their share
* (notes/bias.md). The diode stays at VBN, so the copies carry 0.98 / 0.93 / 1.25 of its
* current (typ / slow / fast); every transfer term is a ratio of copies.
* No decoupling on the unit lines: a kick Q on a line of capacitance C is still Q/C exp(-t
* gm/C) after t, which only falls with C while C is under t gm (20 pF on VBN for 3 us).
* The followers' line VBPG is the exception below: it feeds no unit, only the VCM and DUMP
* legs, and takes its N copy through a filter
* XRB in two segments, as a meander is drawn: as one 1250 um rppd at the IBIAS pin, where
* nothing else sets the node's DC, ngspice stopped on 'timestep too small' at IBIAS at some
* comparator decisions and in one mismatch sample's operating point (notes/bias.md)
XRB IBIAS nrb VSS rppd w=0.5u l=625u                    ; 0.65 Mohm in all
XRB2 nrb VBN VSS rppd w=0.5u l=625u
XN0 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=32       ; unit bottom replica, 200 nA

* P REFERENCE
* VBP is a single P diode, so it comes up once VDD covers one Vsg and the N copy; the
* cascode line has its own diode-on-diode stack, which needs two Vsg and comes up only near
* the end of the ramp at slow. Its bottom replica
* runs at the unit's density, so every cascoded P copy still holds its bottom at the
* reference's Vsd = Vsg. 300 nA on VBP: the first reset after an unreset start drops VS
* by 0.6 V, which kicks VBP by 20 % of current through the shifter's source drains
XN2 nna VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=48       ; N copy of 48 units = 300 nA
XN3 nnk IBIAS nna VSS sg13_lv_nmos w=0.5u l=2u m=48
* second cascode: XN3's drain at VCM like the units' cascodes', not at VBP, where its
* drain-induced lowering lifted the copy 0.8 % above the units at typ. The VCM leg's
* composite at its density, so its source sits at VCM; gate on VGD (VG behind the DUMP
* anchor's filter), so VBP's kicks at reset stay off VG
XN3KT VBP VGD nnj VSS sg13_lv_nmos w=0.25u l=2u m=3
XN3K nnj VGD nnk VSS sg13_lv_nmos w=1u l=2u m=3
XP0 VBP VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=48       ; P unit bottom replica
XN4 nnc VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8        ; N copy of 8 units = 50 nA
XN5C VBPC IBIAS nnc VSS sg13_lv_nmos w=0.5u l=2u m=8
XP1 VBPC VBPC pcb VDD sg13_lv_pmos w=0.5u l=2u m=8      ; P cascode replica
XP2 pcb pcb VDD VDD sg13_lv_pmos w=0.5u l=4u m=8        ; its bottom, at the unit's density

* P LINE OF THE FOLLOWERS
* VCM is 400 nA times 0.75 Mohm, so 0.03 % of current error is 0.1 mV. The VCM leg and the
* VCM buffer get their own light P line (86 um2) from an N copy, away from the shifter, whose
* source drains swing with VS and kick VBP at every reset. Its copies need no unit ratio,
* only each other's; l=4u for the output resistance of the followers' high nodes. The DUMP
* anchor's source runs from VBP (below), since DUMP need only stay near VCM
XN10 nnb vbnf VSS VSS sg13_lv_nmos w=0.5u l=4u m=16     ; 16 units = 100 nA
XN11 VBPG ibf nnb VSS sg13_lv_nmos w=0.5u l=2u m=16
XP10 VBPG VBPG VDD VDD sg13_lv_pmos w=1u l=4u m=3       ; each copy below carries 33 nA
* the copy's gates see VBN and IBIAS through 75 ns RCs, against the array's steering kicks
* on both lines: without them the zero-weight widths after +45 and -48 code-us differed by
* 8 ns (notes/bias.md); with 0.3 us RCs VCM settled too late after the ramp at slow
XRQ1 VBN vbnf VSS rppd w=0.5u l=481u                    ; 0.25 Mohm
XCQ1 vbnf VSS cap_cmim w=14.14u l=14.14u                ; 0.3 pF
XRQ2 IBIAS ibf VSS rppd w=0.5u l=481u                   ; 0.25 Mohm
XCQ2 ibf VSS cap_cmim w=14.14u l=14.14u                 ; 0.3 pF
* to VDD, so VBPG's Vsg holds through supply ripple and what kicks remain; 1 pF halved the
* ripple memory but added a slow tail after the ramp
XCPG VBPG VDD cap_cmim w=18.26u l=18.26u                ; 0.5 pF

* VCM
* 400 nA into 0.75 Mohm: VG sees about 0.2 pF of gates, wiring and resistor ends, so it
* settles with 0.2 us; at 200 nA into 1.5 Mohm the resistor's own ends doubled that and
* VCM was 1.4 mV off one cycle after the ramp at slow. The diode is the replica of both
* followers below: each is a self-cascoded pair, a quarter-width top over the bottom, for
* the output resistance at VY and FY
XP4 VG VBPG VDD VDD sg13_lv_pmos w=1u l=4u m=12         ; 400 nA
XN5T VG VG n5 VSS sg13_lv_nmos w=0.25u l=2u m=4
XN5 n5 VG vcmr VSS sg13_lv_nmos w=1u l=2u m=4
XRC vcmr VSS VSS rppd w=0.5u l=1442u                    ; 0.75 Mohm, VCM 0.30 V within 10 %

* VCM BUFFER
* flipped voltage follower at the replica's current density. The shunt XN9 takes its gate
* from VY through a P diode (XNL9 on a 4-unit sink), so VY sits a Vsg above XN9's gate and
* XN9 can be short and strong: loop gain up, and VCM holds the integrator's kicks through
* XCC with 2 pF instead of slewing. XCL9 bypasses the diode above the loop's crossing
XP8 VY VBPG VDD VDD sg13_lv_pmos w=1u l=4u m=6          ; 200 nA
XN8T VY VG n8 VSS sg13_lv_nmos w=0.25u l=2u m=2
XN8 n8 VG VCM VSS sg13_lv_nmos w=1u l=2u m=2
XNL9 G9 G9 VY VY sg13_lv_pmos w=0.3u l=8u               ; level shift, long for a low current
XCL9 VY G9 cap_cmim w=10u l=10u                         ; 0.15 pF bypass
XNS9 G9 VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4        ; 4 units = 25 nA
XN9 VCM G9 VSS VSS sg13_lv_nmos w=1u l=0.5u             ; shunt
* compensation at VY, with a zero from the diode-loaded node fy9 (1/gm of XNZ9 in series)
XCY VY fy9 cap_cmim w=17.32u l=17.32u                   ; 0.45 pF
XPZ9 fy9 VBPG VDD VDD sg13_lv_pmos w=0.5u l=4u
XNZ9 fy9 fy9 VSS VSS sg13_lv_nmos w=1u l=1u
XCV VCM VSS cap_cmim w=36.51u l=36.51u                  ; 2 pF against the kicks through XCC

* DUMP ANCHOR
* flipped voltage follower, level-shifted like the VCM buffer: XN6 runs at the replica's
* current density; XN7 takes whatever the units leave on DUMP, 200 to 780 nA from -16 to
* +15 on all three synapses, and 6 pF holds DUMP within 5 mV through the 300 nA steering
* steps (0.49 pF let it swing 60 mV). XN6 has its own gate line: its Cgs carries DUMP's
* kicks, which the RC keeps off VG and so off VCM
XRD VG VGD VSS rppd w=0.5u l=1923u                      ; 1 Mohm
XCGD VGD VSS cap_cmim w=14.14u l=14.14u                 ; 0.3 pF
XP6 FY VBP VDD VDD sg13_lv_pmos w=1u l=1u m=15          ; about 750 nA by W/L against the unit, not simulated alone
XN6T FY VGD n6 VSS sg13_lv_nmos w=0.25u l=2u m=5
XN6 n6 VGD DUMP VSS sg13_lv_nmos w=1u l=2u m=5
XND G7 G7 FY FY sg13_lv_pmos w=0.3u l=8u                ; level shift
XCL FY G7 cap_cmim w=10u l=10u                          ; 0.15 pF bypass
XNFS G7 VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4        ; 4 units = 25 nA
XN7 DUMP G7 VSS VSS sg13_lv_nmos w=1u l=0.5u            ; shunt
* compensation at FY, with a zero from the diode-loaded node fz
XCF FY fz cap_cmim w=17.32u l=17.32u                    ; 0.45 pF
* the zero's diode at about 50 nA (w1 l1): at half that (w0.5 l1) the all-sink state kept
* 58.9 deg at ff, 1.08 V, 0 C and 59.1 at ss with bcs passives; at a quarter, 46.8
XPZ fz VBP VDD VDD sg13_lv_pmos w=1u l=1u
XNZ fz fz VSS VSS sg13_lv_nmos w=1u l=1u
XCD DUMP VSS cap_cmim w=63.25u l=63.25u                 ; 6 pF
.ends
