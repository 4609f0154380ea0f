.subckt lusmac_integrator SUM VINT VCM DUMP PHI1 PHI2 VBN VBNC VBP VBPC VDD VSS
* OTA TAIL
* 128 P units = 800 nA; no cascode, the tail sits at VCM + Vsg (0.81 V at ss, 1.08 V),
* above the VBP-0.1 V limit of a cascoded P source
XPT tail VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=128

* INPUT PAIR
* weak inversion at 400 nA each for gm/I near 28; 60 um2 each for 0.4 mV pair sigma.
* Bulk on VDD keeps the gate's bulk capacitance off the tail, which kicks VCM
XPA n1 SUM tail VDD sg13_lv_pmos w=30u l=2u
XPB n2 VCM tail VDD sg13_lv_pmos w=30u l=2u

* N LOADS
* low-voltage cascode mirrors: the bottoms hold the input current at gm/I 12 and 9 um2,
* a compromise between matching (0.7 mV per mirror) and the mirror pole (4 MHz at n2);
* the cascode gates sit on VCN so their gate area does not load n1 and n2
XN1T n1 VCN n1s VSS sg13_lv_nmos w=12u l=2u
XN1B n1s n1 VSS VSS sg13_lv_nmos w=1u l=9u
XN2T n2 VCN n2s VSS sg13_lv_nmos w=12u l=2u
XN2B n2s n2 VSS VSS sg13_lv_nmos w=1u l=9u

* N OUTPUT SINK
* 2 x n2, so Gm = 2 gm of one input device
XN3T VINT VCN n3s VSS sg13_lv_nmos w=12u l=2u m=2
XN3B n3s n2 VSS VSS sg13_lv_nmos w=1u l=9u m=2

* N CROSS COPY
XN4T pd VCN n4s VSS sg13_lv_nmos w=12u l=2u
XN4B n4s n1 VSS VSS sg13_lv_nmos w=1u l=9u

* P MIRROR
* self-cascoded: both gates on pd; the narrow top leaves the bottom 0.2 V, so the
* source still sources at VINT 0.85 V at ss, 1.08 V (overload)
XP1T pd pd p1s VDD sg13_lv_pmos w=2u l=0.5u
XP1B p1s pd VDD VDD sg13_lv_pmos w=0.5u l=4u
XP2T VINT pd p2s VDD sg13_lv_pmos w=2u l=0.5u m=2
XP2B p2s pd VDD VDD sg13_lv_pmos w=0.5u l=4u m=2

* CASCODE BIAS
* replica of one load stack at 1/8 of its current: the top is 1/8 as wide; the bottom is
* 60 um instead of the density-matched 72 um, which gives the loads' bottoms 0.18..0.23 V
* over the corners, enough to saturate them while the output cascode still sinks its
* full current at VINT = VCM
XPR0 pr VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=8
XPR1 VCN VBPC pr VDD sg13_lv_pmos w=0.5u l=2u m=8
XNRT VCN VCN nrs VSS sg13_lv_nmos w=1.5u l=2u
XNRB nrs VCN VSS VSS sg13_lv_nmos w=0.5u l=60u

* INTEGRATING CAPACITOR
XCI VINT SUM cap_cmim w=25.8u l=25.8u

* COMPENSATION
* 2.4 pF on SUM sets the reset-mode loop to 1.25 MHz, a third of the n2 mirror pole.
* On VINT the same cap tripled the ramp lag and had to be slewed down at every reset
* (0.95 us from 0.8 V); on SUM it shares Cint's charge at reset and sees only the lag
XCC SUM VSS cap_cmim w=40u l=40u

* RESET
* minimum switch: its channel charge is about 0.2 fC, 0.1 mV on Cint, so no dummy
XSW VINT PHI2 SUM VSS sg13_lv_nmos w=0.15u l=0.13u

* MID-SCALE SINK
* Nmid = m of XNM0/XNM1 + (m of the XNQ stack)/4. The XNQ stack is four unit bottoms in
* series, a quarter unit per m. Set whole units on XNM0 and XNM1 together, quarters on
* XNQ0..XNQ4 together (m >= 1). Now 9 + 4/4 = 10 units = 62.5 nA, set from the whole-neuron
* zero-weight width at typical.
XNM0 nm0 VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=9
XNM1 nmx VBNC nm0 VSS sg13_lv_nmos w=0.5u l=2u m=9
XNQ0 nq1 VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNQ1 nq2 VBN nq1 VSS sg13_lv_nmos w=0.5u l=4u m=4
XNQ2 nq3 VBN nq2 VSS sg13_lv_nmos w=0.5u l=4u m=4
XNQ3 nq4 VBN nq3 VSS sg13_lv_nmos w=0.5u l=4u m=4
XNQ4 nmx VBNC nq4 VSS sg13_lv_nmos w=0.5u l=2u m=4

* MID-SCALE STEERING
XNM2 SUM PHI1 nmx VSS sg13_lv_nmos w=0.15u l=0.13u
XNM3 DUMP phi1b nmx VSS sg13_lv_nmos w=0.15u l=0.13u
XNM4 phi1b PHI1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNM5 phi1b PHI1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* WIRING
XWS SUM VSS cparasitic c=20f
XWV VINT VSS cparasitic c=20f
.ends
