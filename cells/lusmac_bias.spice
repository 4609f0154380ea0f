.subckt lusmac_bias IBIAS VBN VBP VBPC VCM DUMP VDD VSS
* N REFERENCE
* IBIAS enters at the N cascode gate line. Each stack is a diode on a diode, so every
* cascoded output copy holds its bottom device at exactly the reference's Vds = Vgs; a
* resistor-set drop would need Vgs above two saturation voltages, which fails at ff/85 C.
XN1 IBIAS IBIAS VBN VSS sg13_lv_nmos w=0.5u l=2u m=32   ; cascode replica, 32 units = 200 nA
XN0 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=32       ; unit bottom replica

* P REFERENCE
XN2 nna VBN VSS VSS sg13_lv_nmos w=0.5u l=4u m=32       ; N copy of 32 units feeds the P stack
XN3 VBPC IBIAS nna VSS sg13_lv_nmos w=0.5u l=2u m=32
XP1 VBPC VBPC VBP VDD sg13_lv_pmos w=0.5u l=2u m=32     ; P cascode replica
XP0 VBP VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=32       ; P unit bottom replica

* VCM
* 200 nA into 1.5 Mohm of rppd gives 0.30 V, within 10% over the resistor corners; the
* diode above it is the replica of both followers below
XP4 pca VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=32
XP5 VG VBPC pca VDD sg13_lv_pmos w=0.5u l=2u m=32
XN5 VG VG vcmr VSS sg13_lv_nmos w=1u l=2u m=2
XRC vcmr VSS VSS rppd w=0.5u l=2885u

* BIAS LINE DECOUPLING
* in weak inversion 1 mV on a gate line moves every copy by 3 %; the DUMP follower's gate
* carries DUMP's steering kicks onto VG, which took VCM 4 mV off within a cycle
XCG VG VSS cap_cmim w=36.5u l=36.5u               ; 2 pF, 0.4 us with the replica diode
XCBP VBP VDD cap_cmim w=25.8u l=25.8u             ; 1 pF
XCBN VBN VSS cap_cmim w=25.8u l=25.8u             ; 1 pF
XCBNC IBIAS VSS cap_cmim w=25.8u l=25.8u          ; 1 pF on the N cascode line

* VCM BUFFER
* the OTA pair and the shifter replica kick their gate line at every clock edge; on the
* 1.5 Mohm node alone VCM wandered 5 mV within a cycle (20 ns of PY), so the line is
* driven by a flipped voltage follower at the replica's current density
XP8 pva VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=32
XP9 VY VBPC pva VDD sg13_lv_pmos w=0.5u l=2u m=32
XN8 VY VG VCM VSS sg13_lv_nmos w=1u l=2u m=2
XN9 VCM VY VSS VSS sg13_lv_nmos w=0.3u l=16u
XCV VCM VSS cap_cmim w=36.5u l=36.5u                ; 2 pF: the OTA pair kicks VCM at every reset

* DUMP ANCHOR
* flipped voltage follower: XN6 is the replica at the same current density,
* 500 nA over 5 copies; XN7 takes whatever the idle units leave on DUMP, and the
* 500 nA bias lets DUMP source up to 48 units with XN6 still saturated
XP6 pfa VBP VDD VDD sg13_lv_pmos w=0.5u l=4u m=80
XP7 FY VBPC pfa VDD sg13_lv_pmos w=0.5u l=2u m=80
XN6 FY VG DUMP VSS sg13_lv_nmos w=1u l=2u m=5
XN7 DUMP FY VSS VSS sg13_lv_nmos w=0.3u l=16u     ; long, so FY sits high enough for XN6
* the follower is slow at these currents; the cap holds DUMP within 7 mV of the steering
* edges of sixteen units, where the follower alone let it jump 30 mV
XCD DUMP VSS cap_cmim w=18u l=18u                 ; 0.49 pF
.ends
