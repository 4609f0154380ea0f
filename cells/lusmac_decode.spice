.subckt lusmac_decode PX W4 W3 W2 W1 W0 UP4 UP3 UP2 UP1 UP0 DN4 DN3 DN2 DN1 DN0 VDD VSS
* Positive codes steer the sinks of groups W[3:0]; negative codes steer the sources of
* groups ~W[3:0] plus the extra unit, so -1 steers one unit and -16 all sixteen.
* Gates are minimum size: each output drives one to eight unit inverters.

* WEIGHT COMPLEMENTS
XIW4 w4b W4 VDD VSS lusmac_decode_inv
XIW3 w3b W3 VDD VSS lusmac_decode_inv
XIW2 w2b W2 VDD VSS lusmac_decode_inv
XIW1 w1b W1 VDD VSS lusmac_decode_inv
XIW0 w0b W0 VDD VSS lusmac_decode_inv

* PULSE GATED BY SIGN
XGP pos PX w4b VDD VSS lusmac_decode_and
XGN neg PX W4 VDD VSS lusmac_decode_and

* SINK GROUPS
XU3 UP3 pos W3 VDD VSS lusmac_decode_and
XU2 UP2 pos W2 VDD VSS lusmac_decode_and
XU1 UP1 pos W1 VDD VSS lusmac_decode_and
XU0 UP0 pos W0 VDD VSS lusmac_decode_and
* the extra unit's sink is never used; tied low through a gate, not a wire to the rail
XU4 UP4 VDD VDD VSS lusmac_decode_inv

* SOURCE GROUPS
XD3 DN3 neg w3b VDD VSS lusmac_decode_and
XD2 DN2 neg w2b VDD VSS lusmac_decode_and
XD1 DN1 neg w1b VDD VSS lusmac_decode_and
XD0 DN0 neg w0b VDD VSS lusmac_decode_and
XD4 DN4 neg VDD VDD VSS lusmac_decode_and

* WIRING (estimated; the decode is not drawn): each group line runs about 40 um on Metal2 from
* the decode to the array's edge, where the extraction takes over; pos and neg each fan out to
* five gates
XCU4 UP4 VSS cparasitic c=4f
XCU3 UP3 VSS cparasitic c=4f
XCU2 UP2 VSS cparasitic c=4f
XCU1 UP1 VSS cparasitic c=4f
XCU0 UP0 VSS cparasitic c=4f
XCD4 DN4 VSS cparasitic c=4f
XCD3 DN3 VSS cparasitic c=4f
XCD2 DN2 VSS cparasitic c=4f
XCD1 DN1 VSS cparasitic c=4f
XCD0 DN0 VSS cparasitic c=4f
XCPOS pos VSS cparasitic c=2f
XCNEG neg VSS cparasitic c=2f
.ends

.subckt lusmac_decode_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCY Y VSS cparasitic c=1f                      ; wiring to the gates it feeds
.ends

.subckt lusmac_decode_and Y A B VDD VSS
XNA n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB yb B n1 VSS sg13_lv_nmos w=0.3u l=0.13u
XPA yb A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPB yb B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN Y yb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP Y yb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCN1 n1 VSS cparasitic c=0.2f                  ; wiring inside the gate
XCYB yb VSS cparasitic c=0.5f
.ends
