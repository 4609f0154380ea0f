lusmac integrator OTA loop gain, reset closed, in the whole neuron
* The loop is broken at the OTA's output VO, which every feedback path crosses: the one
* through the reset switch to the inverting input, and the one through the compensation
* capacitor, VCM and the non-inverting input. A break at the inverting input's gate misses
* the second: that path then closes inside the "open" circuit, with a loop gain above one at
* slow, and the margin read there means nothing. The integrator brings VO out on a port of
* its own, which the neuron ties to VINT; here vinj sits between them, and T is the return
* ratio of the output transconductor by Middlebrook's double injection, one AC run each:
*   voltage, vinj alone:      Tv = -v(vo) / v(vint)
*   current, iinj into VO:    Ti = -(1 + i(vinj)) / i(vinj)
*   T = (Tv Ti - 1) / (Tv + Ti + 2), positive for negative feedback
* It needs no ratio of the impedances on the two sides of the break. Everything else is
* lusmac_neuron as drawn (tests/test_ota_loop.py checks the wiring): its own bias drives VCM
* and the compensation capacitor's return, at the neuron's DC state with the reset closed
* (PHI2 high, PHI1 low) and zero codes.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 200n
xcib ibias 0 cparasitic c=100f

* CLOCKS AND PINS, 500 ohm sources as in the neuron decks
vphi2 phi2_s 0 {vdd}
rphi2 phi2_s phi2 500
vphi1 phi1_s 0 0
rphi1 phi1_s phi1 500
vlo lo 0 0
rpx0 lo px0 500
rpx1 lo px1 500
rpx2 lo px2 500
rw0_4 lo w0_4 500
rw0_3 lo w0_3 500
rw0_2 lo w0_2 500
rw0_1 lo w0_1 500
rw0_0 lo w0_0 500
rw1_4 lo w1_4 500
rw1_3 lo w1_3 500
rw1_2 lo w1_2 500
rw1_1 lo w1_1 500
rw1_0 lo w1_0 500
rw2_4 lo w2_4 500
rw2_3 lo w2_3 500
rw2_2 lo w2_2 500
rw2_1 lo w2_1 500
rw2_0 lo w2_0 500

* NEURON, WIRED AS lusmac_neuron BUT FOR THE BREAK AT VO
xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias
xdec0 px0 w0_4 w0_3 w0_2 w0_1 w0_0 s0_up4 s0_up3 s0_up2 s0_up1 s0_up0 s0_dn4 s0_dn3 s0_dn2 s0_dn1 s0_dn0 vdd 0 lusmac_decode
xdec1 px1 w1_4 w1_3 w1_2 w1_1 w1_0 s1_up4 s1_up3 s1_up2 s1_up1 s1_up0 s1_dn4 s1_dn3 s1_dn2 s1_dn1 s1_dn0 vdd 0 lusmac_decode
xdec2 px2 w2_4 w2_3 w2_2 w2_1 w2_0 s2_up4 s2_up3 s2_up2 s2_up1 s2_up0 s2_dn4 s2_dn3 s2_dn2 s2_dn1 s2_dn0 vdd 0 lusmac_decode
xarray sum dump
+ s0_up4 s0_up3 s0_up2 s0_up1 s0_up0 s0_dn4 s0_dn3 s0_dn2 s0_dn1 s0_dn0
+ s1_up4 s1_up3 s1_up2 s1_up1 s1_up0 s1_dn4 s1_dn3 s1_dn2 s1_dn1 s1_dn0
+ s2_up4 s2_up3 s2_up2 s2_up1 s2_up0 s2_dn4 s2_dn3 s2_dn2 s2_dn1 s2_dn0
+ vbn ibias vbp vbpc vdd 0 lusmac_array
xint sum vint vo vcm vcm dump phi1 phi2 vbn ibias vbp vbpc vdd 0 lusmac_integrator
xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter
xvpc vs vref phi1 phi2 py vbn ibias vbp vbpc vdd 0 lusmac_vpc
xcsum sum 0 cparasitic c=20f
xcdump dump 0 cparasitic c=20f
xcvint vint 0 cparasitic c=10f
xcvs vs 0 cparasitic c=15f
xcvref vref 0 cparasitic c=15f
xcvcm vcm 0 cparasitic c=30f
cpy py 0 20f

* BREAK
* AC only: no DC across the break and no DC current, so the operating point is the neuron's
vinj vint vo dc 0 ac 1
iinj 0 vo dc 0 ac 0

.control
* VOLTAGE, THEN CURRENT
ac dec 40 10 1g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1g
let tv = -ac1.v(vo)/ac1.v(vint)
let ti = -(1 + ac2.vinj#branch)/ac2.vinj#branch
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
* frequency, real and imaginary part of T, for the margin computed by bench/post.py
wrdata loop.dat loop

* LOW-FREQUENCY CHECK, AT 10 HZ
* large, real and positive below the dominant pole (near 1 kHz), or the OTA is out of its
* linear range or the break is reversed
if loop_mag[0] < 10
  echo "ota_loop: loop gain at 10 Hz below 10, OTA not in its linear range"
  quit 1
end
if abs(loop_deg[0]) > 30
  echo "ota_loop: loop phase at 10 Hz more than 30 deg from 0, not negative feedback"
  quit 1
end

* UNITY-GAIN CROSSING
let ugf_found = -1
meas ac ugf_found when loop_mag=1 fall=1
if ugf_found < 0
  echo "ota_loop: no unity-gain crossing found"
  quit 1
end
let phase_found = 1e9
meas ac phase_found find loop_deg at=ugf_found
if phase_found > 1e8
  echo "ota_loop: no phase at the unity-gain frequency"
  quit 1
end

* FIGURES
let margin = 180 + phase_found
let gain_db = 20*log10(loop_mag[0])
echo "gain_10hz_db = $&gain_db"
echo "pm_meas_deg = $&margin"
echo "ugf_meas_hz = $&ugf_found"
.endc
.end
