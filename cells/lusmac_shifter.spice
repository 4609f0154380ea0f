.subckt lusmac_shifter VINT VCM VS VREF VBP VBPC VDD VSS
* FOLLOWER
* VS reaches VINT + |Vgs|, up to 1.15 V at overload: no room for the P cascode, so VBPC
* is unused. The source needs no unit ratio, only the replica's: w1 l2 devices give 64
* um2 against 224 um2 in unit bottoms, in four instances for the kit's width term
XP0A VS VBP VDD VDD sg13_lv_pmos w=1u l=2u m=8           ; 4 x 8 devices, 690 nA in all:
XP0B VS VBP VDD VDD sg13_lv_pmos w=1u l=2u m=8           ; slews 1.1 pF by 0.3 V in 0.48 us
XP0C VS VBP VDD VDD sg13_lv_pmos w=1u l=2u m=8
XP0D VS VBP VDD VDD sg13_lv_pmos w=1u l=2u m=8
XP1 VSS VINT VS VS sg13_lv_pmos w=5u l=0.5u m=10         ; own n-well on VS, W/L 100, 25 um2
* 5 um fingers: one 30 um wide finger models a Vth some 0.12 V higher

* REPLICA
* half the follower at its current density, gate on VCM; VREF is the zero of the VPC's
* comparison. VREF only carries the comparator's gate, so half the current serves; it
* saves 345 nA for 0.2 mV more offset sigma (0.54 to 0.74 mV, 30 samples)
XP2A VREF VBP VDD VDD sg13_lv_pmos w=1u l=2u m=8         ; 2 x 8 devices, 345 nA
XP2B VREF VBP VDD VDD sg13_lv_pmos w=1u l=2u m=8
XP3 VSS VCM VREF VREF sg13_lv_pmos w=5u l=0.5u m=5

* WIRING
XCS VS VSS cparasitic c=20f
XCR VREF VSS cparasitic c=20f
.ends
