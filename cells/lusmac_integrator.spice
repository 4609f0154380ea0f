.subckt lusmac_integrator SUM VINT VO VCM VCMC DUMP PHI1 PHI2 VBN VBNC VBP VBPC VDD VSS
* VO is the OTA's output, the drains of its output sink and source; the neuron ties it to
* VINT. Every feedback path runs through it, the one through the inverting input and the
* one through the compensation capacitor, VCM and the non-inverting input, so the loop
* bench breaks the loop there. VCMC is the return of the compensation capacitor; the
* neuron ties it to VCM
* OTA TAIL
* no cascode, the tail sits at VCM + Vsg (0.81 V at ss, 1.08 V), above the VBP-0.1 V
* limit of a cascoded P source. w1 l1 devices: 22 um2 of VBP gate against 256 um2 in
* unit bottoms, for about the same current. 22, not 23: the bias holds the unit bottoms
* saturated, so every P current runs 25 % above the reference's share at ff and 7 % below
* at ss, and with 23 the loop kept 59.7 deg at fast
XPT tail VBP VDD VDD sg13_lv_pmos w=1u l=1u m=22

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
XN3T VO VCN n3s VSS sg13_lv_nmos w=12u l=2u m=2
XN3B n3s n2 VSS VSS sg13_lv_nmos w=1u l=9u m=2

* N CROSS COPY
XN4T pd VCN n4s VSS sg13_lv_nmos w=12u l=2u
XN4B n4s n1 VSS VSS sg13_lv_nmos w=1u l=9u

* P MIRROR
* self-cascoded: both gates on pd; the narrow top leaves the bottom 0.2 V, so the
* source still sources at VINT 0.85 V at ss, 1.08 V (overload)
XP1T pd pd p1s VDD sg13_lv_pmos w=2u l=0.5u
XP1B p1s pd VDD VDD sg13_lv_pmos w=0.5u l=4u
XP2T VO pd p2s VDD sg13_lv_pmos w=2u l=0.5u m=2
XP2B p2s pd VDD VDD sg13_lv_pmos w=0.5u l=4u m=2

* CASCODE BIAS
* replica of one load stack at about half its current, from the tail's device, so VCN
* settles in well under a cycle; the bottom, gate on VCN, is sized for the loads' bottoms
* to get 0.18..0.23 V over the corners, enough to saturate them while the output cascode
* still sinks its full current at VINT = VCM
XPR0 VCN VBP VDD VDD sg13_lv_pmos w=1u l=1u m=6           ; 220 nA
XNRT VCN VCN nrs VSS sg13_lv_nmos w=6.5u l=2u
XNRB nrs VCN VSS VSS sg13_lv_nmos w=0.5u l=12u

* INTEGRATING CAPACITOR
XCI VINT SUM cap_cmim w=25.8u l=25.8u

* COMPENSATION
* 2.4 pF on SUM sets the loop's crossing near 1.2 MHz, a third of the n2 mirror pole.
* On VINT the same cap tripled the ramp lag and had to be slewed down at every reset
* (0.95 us from 0.8 V); on SUM it shares Cint's charge at reset and sees only the lag.
* Returned to VCM, not VSS: SUM follows VCM, so a VCM move between reset and sampling
* no longer draws 2.4 pF of charge through Cint (it made 3.7 mV of VINT per mV of VCM).
* But VCM has only its buffer and 2 pF, so near the crossing it follows SUM by about half
* through XCC, and the non-inverting input closes a second path round the loop. XRZ puts
* a zero at 2.7 MHz, which gives back more phase than that path takes; above it the loop
* gain levels at Gm times 25 kohm, under 0.75, until the mirror poles take it down
XCC SUM ccz cap_cmim w=40u l=40u
XRZ ccz VCMC VSS rppd w=0.5u l=48.1u                    ; 25 kohm

* RESET
* minimum switch: its channel charge is about 0.2 fC, 0.1 mV on Cint, so no dummy
XSW VINT PHI2 SUM VSS sg13_lv_nmos w=0.15u l=0.13u

* MID-SCALE SINK
* Nmid = 11.8 units of the unit's own devices, set from the zero-weight width at the three
* corners with 30 samples (notes/integrator.md). Each whole unit is four unit bottoms in
* series, m=4 at each position, under one unit cascode: 32 um2 at the unit's current
* density, each position its own instance for the kit's width term. A stack carries 0.96
* to 0.97 of a single unit at every corner because the bias holds every bottom at 0.10 to
* 0.14 V; at the bottoms' old Vds (VBN, 0.05 to 0.22 V) drain-induced lowering made it 0.92
* to 0.99. The quarter is one stack of four bottoms under four cascodes in series, so its
* cascode too runs at the unit's density. Whole units are set by adding or removing a group
* XNMnn, quarters by adding or removing a stack XNQn (0 to 3). XNQ3 is 0.6u wide, a fifth
* more than a quarter: the fine step, 0.2 % FS of zero-weight width per 0.1u; it leaves the
* device list, and so the mismatch draws of the 30 samples, as they were
XNM01K nmx VBNC m01d VSS sg13_lv_nmos w=0.5u l=2u
XNM01B4 m01d VBN m01c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM01B3 m01c VBN m01b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM01B2 m01b VBN m01a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM01B1 m01a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM02K nmx VBNC m02d VSS sg13_lv_nmos w=0.5u l=2u
XNM02B4 m02d VBN m02c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM02B3 m02c VBN m02b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM02B2 m02b VBN m02a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM02B1 m02a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM03K nmx VBNC m03d VSS sg13_lv_nmos w=0.5u l=2u
XNM03B4 m03d VBN m03c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM03B3 m03c VBN m03b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM03B2 m03b VBN m03a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM03B1 m03a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM04K nmx VBNC m04d VSS sg13_lv_nmos w=0.5u l=2u
XNM04B4 m04d VBN m04c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM04B3 m04c VBN m04b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM04B2 m04b VBN m04a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM04B1 m04a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM05K nmx VBNC m05d VSS sg13_lv_nmos w=0.5u l=2u
XNM05B4 m05d VBN m05c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM05B3 m05c VBN m05b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM05B2 m05b VBN m05a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM05B1 m05a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM06K nmx VBNC m06d VSS sg13_lv_nmos w=0.5u l=2u
XNM06B4 m06d VBN m06c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM06B3 m06c VBN m06b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM06B2 m06b VBN m06a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM06B1 m06a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM07K nmx VBNC m07d VSS sg13_lv_nmos w=0.5u l=2u
XNM07B4 m07d VBN m07c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM07B3 m07c VBN m07b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM07B2 m07b VBN m07a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM07B1 m07a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM08K nmx VBNC m08d VSS sg13_lv_nmos w=0.5u l=2u
XNM08B4 m08d VBN m08c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM08B3 m08c VBN m08b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM08B2 m08b VBN m08a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM08B1 m08a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM09K nmx VBNC m09d VSS sg13_lv_nmos w=0.5u l=2u
XNM09B4 m09d VBN m09c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM09B3 m09c VBN m09b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM09B2 m09b VBN m09a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM09B1 m09a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM10K nmx VBNC m10d VSS sg13_lv_nmos w=0.5u l=2u
XNM10B4 m10d VBN m10c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM10B3 m10c VBN m10b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM10B2 m10b VBN m10a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM10B1 m10a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM11K nmx VBNC m11d VSS sg13_lv_nmos w=0.5u l=2u
XNM11B4 m11d VBN m11c VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM11B3 m11c VBN m11b VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM11B2 m11b VBN m11a VSS sg13_lv_nmos w=0.5u l=4u m=4
XNM11B1 m11a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=4
XNQ1K4 nmx VBNC q1k3 VSS sg13_lv_nmos w=0.5u l=2u
XNQ1K3 q1k3 VBNC q1k2 VSS sg13_lv_nmos w=0.5u l=2u
XNQ1K2 q1k2 VBNC q1k1 VSS sg13_lv_nmos w=0.5u l=2u
XNQ1K1 q1k1 VBNC q1d VSS sg13_lv_nmos w=0.5u l=2u
XNQ1B4 q1d VBN q1c VSS sg13_lv_nmos w=0.5u l=4u
XNQ1B3 q1c VBN q1b VSS sg13_lv_nmos w=0.5u l=4u
XNQ1B2 q1b VBN q1a VSS sg13_lv_nmos w=0.5u l=4u
XNQ1B1 q1a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u
XNQ2K4 nmx VBNC q2k3 VSS sg13_lv_nmos w=0.5u l=2u
XNQ2K3 q2k3 VBNC q2k2 VSS sg13_lv_nmos w=0.5u l=2u
XNQ2K2 q2k2 VBNC q2k1 VSS sg13_lv_nmos w=0.5u l=2u
XNQ2K1 q2k1 VBNC q2d VSS sg13_lv_nmos w=0.5u l=2u
XNQ2B4 q2d VBN q2c VSS sg13_lv_nmos w=0.5u l=4u
XNQ2B3 q2c VBN q2b VSS sg13_lv_nmos w=0.5u l=4u
XNQ2B2 q2b VBN q2a VSS sg13_lv_nmos w=0.5u l=4u
XNQ2B1 q2a VBN VSS VSS sg13_lv_nmos w=0.5u l=4u
XNQ3K4 nmx VBNC q3k3 VSS sg13_lv_nmos w=0.6u l=2u
XNQ3K3 q3k3 VBNC q3k2 VSS sg13_lv_nmos w=0.6u l=2u
XNQ3K2 q3k2 VBNC q3k1 VSS sg13_lv_nmos w=0.6u l=2u
XNQ3K1 q3k1 VBNC q3d VSS sg13_lv_nmos w=0.6u l=2u
XNQ3B4 q3d VBN q3c VSS sg13_lv_nmos w=0.6u l=4u
XNQ3B3 q3c VBN q3b VSS sg13_lv_nmos w=0.6u l=4u
XNQ3B2 q3b VBN q3a VSS sg13_lv_nmos w=0.6u l=4u
XNQ3B1 q3a VBN VSS VSS sg13_lv_nmos w=0.6u l=4u

* MID-SCALE STEERING
* none: the sink stays on SUM through reset and integration, so SUM sits I/Gm below VCM
* both when the reset opens and at the sample, and its loads keep their charge. Steered on
* PHI1 it drew that charge from Cint after the reset, 13 mV at fast, which moved with
* cap_cmim through the discharge slope (notes/integrator.md). The switch stays, on, for the
* unit's drain conditions. PHI1 and DUMP are no longer used in this cell
XNS0 SUM VDD nmx VSS sg13_lv_nmos w=0.15u l=0.13u

* WIRING
XWS SUM VSS cparasitic c=20f
XWV VINT VSS cparasitic c=20f
.ends
