lusmac average power by block, full-scale codes
* The stimulus of bench/power.sp (vectors.POWER: lead-in and four cycles, +15 twice then -16
* twice on all three synapses, 1 us pulses); tests/test_power_blocks.py checks that the two decks
* drive the same sources. Each block has a supply source of its own, and the bench current
* has its own, so that their sum is the power row's figure.

* SUPPLIES
vsbias vdd_bias 0 {vdd}
vsdec0 vdd_dec0 0 {vdd}
vsdec1 vdd_dec1 0 {vdd}
vsdec2 vdd_dec2 0 {vdd}
vsarray vdd_array 0 {vdd}
vsint vdd_int 0 {vdd}
vsshift vdd_shift 0 {vdd}
vsvpc vdd_vpc 0 {vdd}
vsib vdd_ib 0 {vdd}

* BIAS INPUT
ib vdd_ib ibias 200n
xcib ibias 0 cparasitic c=100f

* CLOCKS, 500 ohm sources with 2 ns edges
* PHI1 is high with PHI2 for the first 50 ns, so that the sampled node does not float
* in the operating point
vphi1 phi1_s 0 pwl(0u {vdd} 0.049u {vdd} 0.051u 0 1.1u 0 1.102u {vdd} 2.9u {vdd} 2.902u 0 4.1u 0 4.102u {vdd} 5.9u {vdd} 5.902u 0 7.1u 0 7.102u {vdd} 8.9u {vdd} 8.902u 0 10.1u 0 10.102u {vdd} 11.9u {vdd} 11.902u 0 13.1u 0 13.102u {vdd} 14.9u {vdd} 14.902u 0)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse({vdd} 0 1u 2n 2n 1.998u 3u)
rphi2 phi2_s phi2 500

* INPUT PULSES AND WEIGHTS
vpx0 px0_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 2.299u {vdd} 2.301u 0 4.299u 0 4.301u {vdd} 5.299u {vdd} 5.301u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0)
rpx0 px0_s px0 500
vpx1 px1_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 2.299u {vdd} 2.301u 0 4.299u 0 4.301u {vdd} 5.299u {vdd} 5.301u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0)
rpx1 px1_s px1 500
vpx2 px2_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 2.299u {vdd} 2.301u 0 4.299u 0 4.301u {vdd} 5.299u {vdd} 5.301u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0)
rpx2 px2_s px2 500
vw0_4 w0_4_s 0 pwl(0u 0 10.149u 0 10.151u {vdd})
rw0_4 w0_4_s w0_4 500
vw0_3 w0_3_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw0_3 w0_3_s w0_3 500
vw0_2 w0_2_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw0_2 w0_2_s w0_2 500
vw0_1 w0_1_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw0_1 w0_1_s w0_1 500
vw0_0 w0_0_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw0_0 w0_0_s w0_0 500
vw1_4 w1_4_s 0 pwl(0u 0 10.149u 0 10.151u {vdd})
rw1_4 w1_4_s w1_4 500
vw1_3 w1_3_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw1_3 w1_3_s w1_3 500
vw1_2 w1_2_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw1_2 w1_2_s w1_2 500
vw1_1 w1_1_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw1_1 w1_1_s w1_1 500
vw1_0 w1_0_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw1_0 w1_0_s w1_0 500
vw2_4 w2_4_s 0 pwl(0u 0 10.149u 0 10.151u {vdd})
rw2_4 w2_4_s w2_4 500
vw2_3 w2_3_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw2_3 w2_3_s w2_3 500
vw2_2 w2_2_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw2_2 w2_2_s w2_2 500
vw2_1 w2_1_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw2_1 w2_1_s w2_1 500
vw2_0 w2_0_s 0 pwl(0u {vdd} 10.149u {vdd} 10.151u 0)
rw2_0 w2_0_s w2_0 500

* NEURON
* wired as cells/lusmac_neuron.spice, each block on its own supply
xbias ibias vbn vbp vbpc vcm dump vdd_bias 0 lusmac_bias
xdec0 px0 w0_4 w0_3 w0_2 w0_1 w0_0 s0_up4 s0_up3 s0_up2 s0_up1 s0_up0 s0_dn4 s0_dn3 s0_dn2 s0_dn1 s0_dn0 vdd_dec0 0 lusmac_decode
xdec1 px1 w1_4 w1_3 w1_2 w1_1 w1_0 s1_up4 s1_up3 s1_up2 s1_up1 s1_up0 s1_dn4 s1_dn3 s1_dn2 s1_dn1 s1_dn0 vdd_dec1 0 lusmac_decode
xdec2 px2 w2_4 w2_3 w2_2 w2_1 w2_0 s2_up4 s2_up3 s2_up2 s2_up1 s2_up0 s2_dn4 s2_dn3 s2_dn2 s2_dn1 s2_dn0 vdd_dec2 0 lusmac_decode
xarray sum dump
+ s0_up4 s0_up3 s0_up2 s0_up1 s0_up0 s0_dn4 s0_dn3 s0_dn2 s0_dn1 s0_dn0
+ s1_up4 s1_up3 s1_up2 s1_up1 s1_up0 s1_dn4 s1_dn3 s1_dn2 s1_dn1 s1_dn0
+ s2_up4 s2_up3 s2_up2 s2_up1 s2_up0 s2_dn4 s2_dn3 s2_dn2 s2_dn1 s2_dn0
+ vbn ibias vbp vbpc vdd_array 0 lusmac_array
xint sum vint vint vcm vcm dump phi1 phi2 vbn ibias vbp vbpc vdd_int 0 lusmac_integrator
xshift vint vcm vs vref vbp vbpc vdd_shift 0 lusmac_shifter
xvpc vs vref phi1 phi2 py vbn ibias vbp vbpc vdd_vpc 0 lusmac_vpc
cpy py 0 20f

* WIRE LOADS BETWEEN BLOCKS
xcsum sum 0 cparasitic c=20f
xcdump dump 0 cparasitic c=20f
xcvint vint 0 cparasitic c=10f
xcvs vs 0 cparasitic c=15f
xcvref vref 0 cparasitic c=15f
xcvcm vcm 0 cparasitic c=30f

* MEASUREMENTS
* each block's supply over the four cycles after the lead-in, as bench/power.sp; a failed
* measure keeps an old value, so each is preset and checked
.control
save v(py) v(vdd_bias) i(vsbias) v(vdd_dec0) i(vsdec0) v(vdd_dec1) i(vsdec1) v(vdd_dec2) i(vsdec2) v(vdd_array) i(vsarray) v(vdd_int) i(vsint) v(vdd_shift) i(vsshift) v(vdd_vpc) i(vsvpc) v(vdd_ib) i(vsib)
tran 10n 16.1u
let bias_p = -v(vdd_bias) * i(vsbias) * 1e6
let bias_uw = -1e9
meas tran bias_uw avg bias_p from=4u to=16u
let decode0_p = -v(vdd_dec0) * i(vsdec0) * 1e6
let decode0_uw = -1e9
meas tran decode0_uw avg decode0_p from=4u to=16u
let decode1_p = -v(vdd_dec1) * i(vsdec1) * 1e6
let decode1_uw = -1e9
meas tran decode1_uw avg decode1_p from=4u to=16u
let decode2_p = -v(vdd_dec2) * i(vsdec2) * 1e6
let decode2_uw = -1e9
meas tran decode2_uw avg decode2_p from=4u to=16u
let array_p = -v(vdd_array) * i(vsarray) * 1e6
let array_uw = -1e9
meas tran array_uw avg array_p from=4u to=16u
let integrator_p = -v(vdd_int) * i(vsint) * 1e6
let integrator_uw = -1e9
meas tran integrator_uw avg integrator_p from=4u to=16u
let shifter_p = -v(vdd_shift) * i(vsshift) * 1e6
let shifter_uw = -1e9
meas tran shifter_uw avg shifter_p from=4u to=16u
let vpc_p = -v(vdd_vpc) * i(vsvpc) * 1e6
let vpc_uw = -1e9
meas tran vpc_uw avg vpc_p from=4u to=16u
let ibias_p = -v(vdd_ib) * i(vsib) * 1e6
let ibias_uw = -1e9
meas tran ibias_uw avg ibias_p from=4u to=16u
if bias_uw < -1e8 or decode0_uw < -1e8 or decode1_uw < -1e8 or decode2_uw < -1e8 or array_uw < -1e8 or integrator_uw < -1e8 or shifter_uw < -1e8 or vpc_uw < -1e8 or ibias_uw < -1e8
  echo "error: a power measure failed"
  quit 2
end
let decodes_uw = decode0_uw + decode1_uw + decode2_uw
let sum_uw = bias_uw + decodes_uw + array_uw + integrator_uw + shifter_uw + vpc_uw + ibias_uw
print decodes_uw sum_uw
.endc
.end
