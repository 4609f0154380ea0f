.subckt lusmac_array SUM DUMP
+ S0_UP4 S0_UP3 S0_UP2 S0_UP1 S0_UP0 S0_DN4 S0_DN3 S0_DN2 S0_DN1 S0_DN0
+ S1_UP4 S1_UP3 S1_UP2 S1_UP1 S1_UP0 S1_DN4 S1_DN3 S1_DN2 S1_DN1 S1_DN0
+ S2_UP4 S2_UP3 S2_UP2 S2_UP1 S2_UP0 S2_DN4 S2_DN3 S2_DN2 S2_DN1 S2_DN0
+ VBN VBNC VBP VBPC VDD VSS
* Every unit is its own instance, so each draws its own mismatch.

* SYNAPSE 0
XS0E SUM DUMP S0_UP4 S0_DN4 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G0 SUM DUMP S0_UP0 S0_DN0 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G1U0 SUM DUMP S0_UP1 S0_DN1 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G1U1 SUM DUMP S0_UP1 S0_DN1 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G2U0 SUM DUMP S0_UP2 S0_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G2U1 SUM DUMP S0_UP2 S0_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G2U2 SUM DUMP S0_UP2 S0_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G2U3 SUM DUMP S0_UP2 S0_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G3U0 SUM DUMP S0_UP3 S0_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G3U1 SUM DUMP S0_UP3 S0_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G3U2 SUM DUMP S0_UP3 S0_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G3U3 SUM DUMP S0_UP3 S0_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G3U4 SUM DUMP S0_UP3 S0_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G3U5 SUM DUMP S0_UP3 S0_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G3U6 SUM DUMP S0_UP3 S0_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS0G3U7 SUM DUMP S0_UP3 S0_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit

* SYNAPSE 1
XS1E SUM DUMP S1_UP4 S1_DN4 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G0 SUM DUMP S1_UP0 S1_DN0 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G1U0 SUM DUMP S1_UP1 S1_DN1 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G1U1 SUM DUMP S1_UP1 S1_DN1 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G2U0 SUM DUMP S1_UP2 S1_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G2U1 SUM DUMP S1_UP2 S1_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G2U2 SUM DUMP S1_UP2 S1_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G2U3 SUM DUMP S1_UP2 S1_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G3U0 SUM DUMP S1_UP3 S1_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G3U1 SUM DUMP S1_UP3 S1_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G3U2 SUM DUMP S1_UP3 S1_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G3U3 SUM DUMP S1_UP3 S1_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G3U4 SUM DUMP S1_UP3 S1_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G3U5 SUM DUMP S1_UP3 S1_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G3U6 SUM DUMP S1_UP3 S1_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS1G3U7 SUM DUMP S1_UP3 S1_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit

* SYNAPSE 2
XS2E SUM DUMP S2_UP4 S2_DN4 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G0 SUM DUMP S2_UP0 S2_DN0 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G1U0 SUM DUMP S2_UP1 S2_DN1 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G1U1 SUM DUMP S2_UP1 S2_DN1 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G2U0 SUM DUMP S2_UP2 S2_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G2U1 SUM DUMP S2_UP2 S2_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G2U2 SUM DUMP S2_UP2 S2_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G2U3 SUM DUMP S2_UP2 S2_DN2 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G3U0 SUM DUMP S2_UP3 S2_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G3U1 SUM DUMP S2_UP3 S2_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G3U2 SUM DUMP S2_UP3 S2_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G3U3 SUM DUMP S2_UP3 S2_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G3U4 SUM DUMP S2_UP3 S2_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G3U5 SUM DUMP S2_UP3 S2_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G3U6 SUM DUMP S2_UP3 S2_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit
XS2G3U7 SUM DUMP S2_UP3 S2_DN3 VBN VBNC VBP VBPC VDD VSS lusmac_unit

* The drawn array (layout/lusmac_array.tcl) carries the wiring, so this schematic has no
* estimated wire loads. Its dummy ring is drawn as shorted devices, which LVS drops, so the
* dummies are not in this schematic.
.ends
