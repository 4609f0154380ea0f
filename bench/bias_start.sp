lusmac bias settling after a supply ramp, real loads, unreset start
* The supply ramps 0 to VDD in 10 us and the clocks start after it, as in startup.sp, so
* the integrator is never reset first. Each bias net is read one cycle after the ramp
* (12.99 us, near the end of the first reset) and nine cycles later at the same phase
* (39.99 us), which is taken as settled once the last cycle moves it by under a fifth of
* the tolerance. Gate lines are judged by the current error they make in their own
* reference device, VCM and DUMP by their voltage.

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 10u {vdd})
ib vdd ibias 200n
* the bias input's routing, as in the whole-neuron decks: without it this deck at ff, 1.08 V,
* 85 C stopped on "timestep too small" at IBIAS
xcib ibias 0 cparasitic c=100f
xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias

* CLOCKS, 500 ohm sources with 2 ns edges
vphi1 phi1_s 0 pulse(0 {vdd} 10.1u 2n 2n 1.798u 3u)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse(0 {vdd} 12u 2n 2n 0.998u 3u)
rphi2 phi2_s phi2 500

* SYNAPSE ARRAY
* zero weights: every unit idle, both halves steered to DUMP
vlo lo_s 0 0
rlo lo_s lo 500
xarray sum dump lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo vbn ibias vbp vbpc vdd 0 lusmac_array

* INTEGRATOR, SHIFTER, CONVERTER
xint sum vint vint vcm vcm dump phi1 phi2 vbn ibias vbp vbpc vdd 0 lusmac_integrator
xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter
xvpc vs vref phi1 phi2 py vbn ibias vbp vbpc vdd 0 lusmac_vpc
cpy py 0 20f

* WIRE LOADS BETWEEN BLOCKS, AS IN THE NEURON
xcsum sum 0 cparasitic c=20f
xcdump dump 0 cparasitic c=20f
xcvint vint 0 cparasitic c=10f
xcvs vs 0 cparasitic c=15f
xcvref vref 0 cparasitic c=15f
xcvcm vcm 0 cparasitic c=30f

* CURRENT PROBES
* a unit sink and a unit source, each with its drain on a bench source at 0.3 V
xpn0 pna vbn 0 0 sg13_lv_nmos w=0.5u l=4u
xpn1 pnd ibias pna 0 sg13_lv_nmos w=0.5u l=2u
vpn pns pnd 0
vpns pns 0 0.3
xpp0 ppa vbp vdd vdd sg13_lv_pmos w=0.5u l=4u
xpp1 ppd vbpc ppa vdd sg13_lv_pmos w=0.5u l=2u
vpp ppd pps 0
vpps pps 0 0.3

* GM/I PROBES
* isolated copies of the reference leg of each other gate line, cell for cell; after the
* transient each is set to the settled bias of its original and stepped by 1 mV, which
* gives the current error per volt of that leg. IBIAS: the N cascode replica on VBN. VBPC:
* the P cascode replica under VBP. VBPG: the followers' P diode. VG: the VCM leg, diode
* and resistor. VCN: the integrator's cascode replica, top and bottom.
xqc qcd qcd qcs 0 sg13_lv_nmos w=0.5u l=2u
vqcd qcd 0 0.3
vqcs qcs 0 0.15
xqp qpd qpd qps qpb sg13_lv_pmos w=0.5u l=2u
vqpd qpd 0 0.5
vqps qps 0 0.9
vqpb qpb 0 1.2
xqb qbd qbd qbs qbs sg13_lv_pmos w=1u l=4u
vqbd qbd 0 0.8
vqbs qbs 0 1.2
xqgt qgd qgd qg5 0 sg13_lv_nmos w=0.25u l=2u m=4
xqgb qg5 qgd qgr 0 sg13_lv_nmos w=1u l=2u m=4
xqgr qgr 0 0 rppd w=0.5u l=1442u
vqgd qgd 0 0.55
xqvt qvd qvd qvs 0 sg13_lv_nmos w=6.5u l=2u
xqvb qvs qvd 0 0 sg13_lv_nmos w=0.5u l=12u
vqvd qvd 0 0.35

.control
save v(vbn) v(ibias) v(vbp) v(vbpc) v(vcm) v(dump) v(vdd) i(vpn) i(vpp)
+ v(xbias.vg) v(xbias.vbpg) v(xbias.pcb) v(xint.vcn) i(vqcd) i(vqpd) i(vqbd) i(vqgd) i(vqvd)
tran 10n 40u

* READINGS
* a: one cycle after the ramp; b: eight cycles later; c: nine cycles later, taken as settled
meas tran in_a find i(vpn) at=12.99u
meas tran in_b find i(vpn) at=36.99u
meas tran in_c find i(vpn) at=39.99u
meas tran ip_a find i(vpp) at=12.99u
meas tran ip_b find i(vpp) at=36.99u
meas tran ip_c find i(vpp) at=39.99u
meas tran vnc_a find v(ibias) at=12.99u
meas tran vnc_b find v(ibias) at=36.99u
meas tran vnc_c find v(ibias) at=39.99u
meas tran vn_c find v(vbn) at=39.99u
meas tran vpc_a find v(vbpc) at=12.99u
meas tran vpc_b find v(vbpc) at=36.99u
meas tran vpc_c find v(vbpc) at=39.99u
meas tran vp_c find v(xbias.pcb) at=39.99u
meas tran vg_a find v(xbias.vg) at=12.99u
meas tran vg_b find v(xbias.vg) at=36.99u
meas tran vg_c find v(xbias.vg) at=39.99u
meas tran vv_a find v(xint.vcn) at=12.99u
meas tran vv_b find v(xint.vcn) at=36.99u
meas tran vv_c find v(xint.vcn) at=39.99u
meas tran vb_a find v(xbias.vbpg) at=12.99u
meas tran vb_b find v(xbias.vbpg) at=36.99u
meas tran vb_c find v(xbias.vbpg) at=39.99u
meas tran vcm_a find v(vcm) at=12.99u
meas tran vcm_b find v(vcm) at=36.99u
meas tran vcm_c find v(vcm) at=39.99u
meas tran dmp_a find v(dump) at=12.99u
meas tran dmp_b find v(dump) at=36.99u
meas tran dmp_c find v(dump) at=39.99u
meas tran vdd_c find v(vdd) at=39.99u
if abs(in_c) < 1n
  echo "bias_start: the unit sink probe reads under 1 nA, the bias did not start"
  quit 1
end
if abs(ip_c) < 1n
  echo "bias_start: the unit source probe reads under 1 nA, the bias did not start"
  quit 1
end

* CHANGES IN VOLTS
let d_nc = abs(vnc_a - vnc_c)
let d_pc = abs(vpc_a - vpc_c)
let d_g = abs(vg_a - vg_c)
let d_v = abs(vv_a - vv_c)
let d_b = abs(vb_a - vb_c)
let l_nc = abs(vnc_b - vnc_c)
let l_pc = abs(vpc_b - vpc_c)
let l_g = abs(vg_b - vg_c)
let l_v = abs(vv_b - vv_c)
let l_b = abs(vb_b - vb_c)
let vbn_err_pct = 100 * abs(in_a / in_c - 1)
let vbp_err_pct = 100 * abs(ip_a / ip_c - 1)
let l_i = 100 * max(abs(in_b / in_c - 1), abs(ip_b / ip_c - 1))
let vcm_err_mv = 1000 * abs(vcm_a - vcm_c)
let dump_err_mv = 1000 * abs(dmp_a - dmp_c)
let last_mv = 1000 * max(abs(vcm_b - vcm_c), abs(dmp_b - dmp_c))
set s_d_nc = "$&d_nc"
set s_d_pc = "$&d_pc"
set s_d_g = "$&d_g"
set s_d_v = "$&d_v"
set s_d_b = "$&d_b"
set s_l_nc = "$&l_nc"
set s_l_pc = "$&l_pc"
set s_l_g = "$&l_g"
set s_l_v = "$&l_v"
set s_l_b = "$&l_b"
set s_vbn = "$&vbn_err_pct"
set s_vbp = "$&vbp_err_pct"
set s_l_i = "$&l_i"
set s_vcm = "$&vcm_err_mv"
set s_dump = "$&dump_err_mv"
set s_last_mv = "$&last_mv"
let up1 = vnc_c + 1m
let up3 = vpc_c - 1m
let up5 = vg_c + 1m
let up7 = vv_c + 1m
let up9 = vb_c - 1m
let dn1 = vnc_c - 1m
let dn3 = vpc_c + 1m
let dn5 = vg_c - 1m
let dn7 = vv_c - 1m
let dn9 = vb_c + 1m
set s_up1 = "$&up1"
set s_up3 = "$&up3"
set s_up5 = "$&up5"
set s_up7 = "$&up7"
set s_up9 = "$&up9"
set s_dn1 = "$&dn1"
set s_dn3 = "$&dn3"
set s_dn5 = "$&dn5"
set s_dn7 = "$&dn7"
set s_dn9 = "$&dn9"

* GM/I OF THE GATE LINES
alter vqcs = $&vn_c
alter vqps = $&vp_c
alter vqpb = $&vdd_c
alter vqbs = $&vdd_c
alter vqcd = $s_up1
alter vqpd = $s_up3
alter vqgd = $s_up5
alter vqvd = $s_up7
alter vqbd = $s_up9
op
let iqc = abs(i(vqcd))
let iqp = abs(i(vqpd))
let iqg = abs(i(vqgd))
let iqv = abs(i(vqvd))
let iqb = abs(i(vqbd))
set s_iqc = "$&iqc"
set s_iqp = "$&iqp"
set s_iqg = "$&iqg"
set s_iqv = "$&iqv"
set s_iqb = "$&iqb"
alter vqcd = $s_dn1
alter vqpd = $s_dn3
alter vqgd = $s_dn5
alter vqvd = $s_dn7
alter vqbd = $s_dn9
op
let gc = ln($s_iqc / abs(i(vqcd))) / 2m
let gp = ln($s_iqp / abs(i(vqpd))) / 2m
let gg = ln($s_iqg / abs(i(vqgd))) / 2m
let gv = ln($s_iqv / abs(i(vqvd))) / 2m
let gb = ln($s_iqb / abs(i(vqbd))) / 2m

* FIGURES
* current error in percent of the settled value; VCM and DUMP in millivolts
let vbn_err_pct = $s_vbn
let vbp_err_pct = $s_vbp
let nc_err_pct = 100 * gc * $s_d_nc
let vbpc_err_pct = 100 * gp * $s_d_pc
let vg_err_pct = 100 * gg * $s_d_g
let vcn_err_pct = 100 * gv * $s_d_v
let vbpg_err_pct = 100 * gb * $s_d_b
let vcm_err_mv = $s_vcm
let dump_err_mv = $s_dump

* REFERENCE CHECK
* the last cycle must move each reading by under a fifth of its tolerance
let last_pct = max($s_l_i, 100 * max(gc * $s_l_nc, gp * $s_l_pc))
let last_pct = max(last_pct, 100 * max(gg * $s_l_g, gv * $s_l_v))
let last_pct = max(last_pct, 100 * gb * $s_l_b)
let last_mv = $s_last_mv
echo "gm_over_i_nc = $&gc"
echo "gm_over_i_vbpc = $&gp"
echo "gm_over_i_vg = $&gg"
echo "gm_over_i_vcn = $&gv"
echo "gm_over_i_vbpg = $&gb"
echo "last_cycle_pct = $&last_pct"
echo "last_cycle_mv = $&last_mv"
echo "vbn_err_pct = $&vbn_err_pct"
echo "vbp_err_pct = $&vbp_err_pct"
echo "vbpc_err_pct = $&vbpc_err_pct"
echo "nc_err_pct = $&nc_err_pct"
echo "vg_err_pct = $&vg_err_pct"
echo "vcn_err_pct = $&vcn_err_pct"
echo "vbpg_err_pct = $&vbpg_err_pct"
echo "vcm_err_mv = $&vcm_err_mv"
echo "dump_err_mv = $&dump_err_mv"
if last_pct > 0.1
  echo "bias_start: a gate line still moves nine cycles after the ramp, no settled reference"
  quit 1
end
if last_mv > 0.02
  echo "bias_start: VCM or DUMP still moves nine cycles after the ramp, no settled reference"
  quit 1
end
.endc
.end
