.subckt lusmac_bias IBIAS VBN VBP VBPC VCM DUMP VDD VSS
* N REFERENCE
* IBIAS enters at the N cascode gate line. Each stack is a diode on a diode, so every
* cascoded output copy holds its bottom device at exactly the reference's Vds = Vgs; a
* resistor-set drop would need Vgs above two saturation voltages, which fails at ff/85 C.
* No decoupling on any gate line: a kick Q on a line of capacitance C is still Q/C exp(-t
* gm/C) after t, which only falls with C while C is under t gm (20 pF on VBN for 3 us)
XN1 IBIAS IBIAS VBN VSS sg13_lv_nmos w=0.5u l=2u m=32   ; cascode replica, 32 units = 200 nA
XN0 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=32       ; unit bottom replica

* P REFERENCE
* VBP is a single P diode, so it comes up once VDD covers one Vsg and the N copy; the
* cascode line has its own diode-on-diode stack, which needs two Vsg and comes up only near
* the end of the ramp at slow. Its bottom replica
* runs at the unit's density, so every cascoded P copy still holds its bottom at the
* reference's Vsd = Vsg. 300 nA on VBP: the first reset after an unreset start drops VS
* by 0.6 V, which kicks VBP by 20 % of current through the shifter's source drains
XN2 nna VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=48       ; N copy of 48 units = 300 nA
XN3 VBP IBIAS nna VSS sg13_lv_nmos w=0.5u l=2u m=48
XP0 VBP VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=48       ; P unit bottom replica
XN4 nnc VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=8        ; N copy of 8 units = 50 nA
XN5C VBPC IBIAS nnc VSS sg13_lv_nmos w=0.5u l=2u m=8
XP1 VBPC VBPC pcb VDD sg13_lv_pmos w=0.5u l=2u m=8      ; P cascode replica
XP2 pcb pcb VDD VDD sg13_lv_pmos w=0.5u l=4u m=8        ; its bottom, at the unit's density

* P LINE OF THE FOLLOWERS
* VCM is 400 nA times 0.75 Mohm, so 0.03 % of current error is 0.1 mV. The VCM and DUMP
* legs get their own light P line (144 um2) from an N copy, away from the shifter, whose
* source drains swing with VS and kick VBP at every reset. Its copies need no unit ratio,
* only each other's; l=4u for the output resistance of the followers' high nodes
XN10 nnb VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=16      ; 16 units = 100 nA
XN11 VBPG IBIAS nnb VSS sg13_lv_nmos w=0.5u l=2u m=16
XP10 VBPG VBPG VDD VDD sg13_lv_pmos w=1u l=4u m=3       ; each copy below carries 33 nA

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
* flipped voltage follower at the replica's current density
XP8 VY VBPG VDD VDD sg13_lv_pmos w=1u l=4u m=6          ; 200 nA
XN8T VY VG n8 VSS sg13_lv_nmos w=0.25u l=2u m=2
XN8 n8 VG VCM VSS sg13_lv_nmos w=1u l=2u m=2
XN9 VCM VY VSS VSS sg13_lv_nmos w=0.3u l=24u            ; long, so VY sits 0.15 V above VCM at ff
XCY VY VSS cap_cmim w=17.3u l=17.3u                     ; compensation, 0.45 pF
XCV VCM VSS cap_cmim w=20u l=20u                        ; 0.6 pF against the OTA's kicks

* DUMP ANCHOR
* flipped voltage follower: XN6 runs at the replica's current density; XN7 takes whatever
* the units leave on DUMP, 200 to 780 nA from -16 to +15 on all three synapses.
* XN6 has its own gate line: its Cgs carries DUMP's steering kicks, which the RC keeps
* off VG and so off VCM
XRD VG VGD VSS rppd w=0.5u l=970u                       ; 0.5 Mohm
XCGD VGD VSS cap_cmim w=5.8u l=5.8u                     ; 50 fF
XP6 FY VBPG VDD VDD sg13_lv_pmos w=1u l=4u m=15         ; 500 nA
XN6T FY VGD n6 VSS sg13_lv_nmos w=0.25u l=2u m=5
XN6 n6 VGD DUMP VSS sg13_lv_nmos w=1u l=2u m=5
XN7 DUMP FY VSS VSS sg13_lv_nmos w=0.3u l=24u           ; long, so FY sits 0.15 V above DUMP at ff
XCF FY VSS cap_cmim w=16.3u l=16.3u                     ; compensation, 0.4 pF
XCD DUMP VSS cap_cmim w=18u l=18u                       ; 0.49 pF against the steering edges
.ends
