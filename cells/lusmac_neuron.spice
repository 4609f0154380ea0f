.subckt lusmac_neuron VDD VSS IBIAS PHI1 PHI2 PX0 PX1 PX2
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0 W2_4 W2_3 W2_2 W2_1 W2_0 PY
* The IBIAS pin is the N cascode gate line of every block.

* BIAS
XBIAS IBIAS VBN VBP VBPC VCM DUMP VDD VSS lusmac_bias

* SYNAPSES
XDEC0 PX0 W0_4 W0_3 W0_2 W0_1 W0_0 S0_UP4 S0_UP3 S0_UP2 S0_UP1 S0_UP0 S0_DN4 S0_DN3 S0_DN2 S0_DN1 S0_DN0 VDD VSS lusmac_decode
XDEC1 PX1 W1_4 W1_3 W1_2 W1_1 W1_0 S1_UP4 S1_UP3 S1_UP2 S1_UP1 S1_UP0 S1_DN4 S1_DN3 S1_DN2 S1_DN1 S1_DN0 VDD VSS lusmac_decode
XDEC2 PX2 W2_4 W2_3 W2_2 W2_1 W2_0 S2_UP4 S2_UP3 S2_UP2 S2_UP1 S2_UP0 S2_DN4 S2_DN3 S2_DN2 S2_DN1 S2_DN0 VDD VSS lusmac_decode
XARRAY SUM DUMP
+ S0_UP4 S0_UP3 S0_UP2 S0_UP1 S0_UP0 S0_DN4 S0_DN3 S0_DN2 S0_DN1 S0_DN0
+ S1_UP4 S1_UP3 S1_UP2 S1_UP1 S1_UP0 S1_DN4 S1_DN3 S1_DN2 S1_DN1 S1_DN0
+ S2_UP4 S2_UP3 S2_UP2 S2_UP1 S2_UP0 S2_DN4 S2_DN3 S2_DN2 S2_DN1 S2_DN0
+ VBN IBIAS VBP VBPC VDD VSS lusmac_array

* INTEGRATOR, SHIFTER, CONVERTER
XINT SUM VINT VINT VCM VCM DUMP PHI1 PHI2 VBN IBIAS VBP VBPC VDD VSS lusmac_integrator
XSHIFT VINT VCM VS VREF VBP VBPC VDD VSS lusmac_shifter
XVPC VS VREF PHI1 PHI2 PY VBN IBIAS VBP VBPC VDD VSS lusmac_vpc

* WIRE LOADS BETWEEN BLOCKS
XCSUM SUM VSS cparasitic c=20f
XCDUMP DUMP VSS cparasitic c=20f
XCVINT VINT VSS cparasitic c=10f
XCVS VS VSS cparasitic c=15f
XCVREF VREF VSS cparasitic c=15f
XCVCM VCM VSS cparasitic c=30f
.ends
