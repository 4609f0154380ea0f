.subckt lusmac_unit SUM DUMP UP DN VBN VBNC VBP VBPC VDD VSS
* N SINK
XN0 na VBN VSS VSS sg13_lv_nmos w=0.5u l=4u       ; 6.25 nA deep in weak inversion, 2 um2
XN1 nx VBNC na VSS sg13_lv_nmos w=0.5u l=2u       ; cascode, holds na at the reference's Vds
XN2 SUM UP nx VSS sg13_lv_nmos w=0.15u l=0.13u    ; steering pair, minimum size for charge
XN3 DUMP upb nx VSS sg13_lv_nmos w=0.15u l=0.13u

* P SOURCE
XP0 pa VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
XP1 px VBPC pa VDD sg13_lv_pmos w=0.5u l=2u
* px sits one switch Vsg above SUM, so the P pair is wider than the N pair
XP2 SUM dnb px VDD sg13_lv_pmos w=0.5u l=0.13u
XP3 DUMP DN px VDD sg13_lv_pmos w=0.5u l=0.13u

* LOCAL INVERTERS
XN4 upb UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP4 upb UP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN5 dnb DN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP5 dnb DN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
