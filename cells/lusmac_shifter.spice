.subckt lusmac_shifter VINT VCM VS VREF VBP VBPC VDD VSS
* FOLLOWER
* VS reaches VINT + |Vgs|, up to 1.15 V at overload: no room for the P cascode, so VBPC
* is unused and the source is the bottom unit alone
XP0 VS VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=112        ; 112 units = 700 nA: slews 1.1 pF by 0.3 V in 0.47 us
XP1 VSS VINT VS VS sg13_lv_pmos w=5u l=0.5u m=10         ; own n-well on VS, W/L 100, 25 um2
* 5 um fingers: one 30 um wide finger models a Vth some 0.12 V higher

* REPLICA
* same devices, gate on VCM; VREF is the zero of the VPC's comparison
XP2 VREF VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=112
XP3 VSS VCM VREF VREF sg13_lv_pmos w=5u l=0.5u m=10

* WIRING
XCS VS VSS cparasitic c=20f
XCR VREF VSS cparasitic c=20f
.ends
