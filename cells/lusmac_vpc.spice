.subckt lusmac_vpc VS VREF PHI1 PHI2 PY VBN VBNC VBP VBPC VDD VSS
* SAMPLING SWITCH
* VS spans 0.6..1.15 V, so both halves are needed; the sample is taken at PHI1 falling
XN0 VS PHI1 VC VSS sg13_lv_nmos w=1u l=0.13u
XP0 VS phi1b VC VDD sg13_lv_pmos w=2u l=0.13u
XN1 phi1b PHI1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 phi1b PHI1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* HOLD CAPACITOR
* sized with the comparator input and the wiring for 0.25 mV/ns from 44 units near
* VREF + 125 mV; the comparator input adds capacitance toward VREF, so the whole-neuron
* gain asked for 41 units
XCD VC VSS cap_cmim w=24.45u l=24.45u

* DISCHARGE
XN2 nd0 VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=41       ; 41 units = 256 nA, set from the whole-neuron gain
XN3 nd1 VBNC nd0 VSS sg13_lv_nmos w=0.5u l=2u m=41      ; cascode
XN4 VC pyi nd1 VSS sg13_lv_nmos w=0.15u l=0.13u         ; steering pair, minimum size for charge
XN5 VDD pyn nd1 VSS sg13_lv_nmos w=0.15u l=0.13u

* COMPARATOR
* VC on the diode side; nx rests near VDD while VC is above VREF and falls after the crossing
XN6 nt0 VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=80       ; tail, 80 units = 500 nA
XN7 ntail VBNC nt0 VSS sg13_lv_nmos w=0.5u l=2u m=80    ; cascode, ntail sits 0.14 V or more above VBN
XN8 nd VC ntail VSS sg13_lv_nmos w=10u l=8u ng=2        ; input pair, 80 um2 each: 0.62 mV sigma
XN9 nx VREF ntail VSS sg13_lv_nmos w=10u l=8u ng=2
* mirror: gm ratio 0.5 over 4.9 um2 gives 0.70 mV sigma; W/L 0.4 keeps XN8 saturated at
* slow, where a narrower mirror put it in triode and added 0.27 pF of Cgd on VC
XP2 nd nd VDD VDD sg13_lv_pmos w=1.4u l=3.5u
XP3 nx nd VDD VDD sg13_lv_pmos w=1.4u l=3.5u

* GAIN STAGE
* a small PMOS with 25 nA of load trips well before nx reaches the mirror's level
XP4 ny nx VDD VDD sg13_lv_pmos w=0.5u l=0.25u
XN10 ng0 VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4       ; 4 units = 25 nA
XN11 ny VBNC ng0 VSS sg13_lv_nmos w=0.5u l=2u m=4
XN12 above ny VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP5 above ny VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* PY LOGIC
* pyn = not (PHI2 and VC above VREF)
XN13 pyn PHI2 nn0 VSS sg13_lv_nmos w=0.3u l=0.13u
XN14 nn0 above VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP6 pyn PHI2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP7 pyn above VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN15 pyi pyn VSS VSS sg13_lv_nmos w=0.15u l=0.13u       ; steering drive
XP8 pyi pyn VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN16 PY pyn VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; output inverter for the 20 fF pin
XP9 PY pyn VDD VDD sg13_lv_pmos w=1u l=0.13u

* WIRING
XCV VC VSS cparasitic c=20f
XCN nd VSS cparasitic c=2f
XCX nx VSS cparasitic c=2f
XCY ny VSS cparasitic c=1f
.ends
