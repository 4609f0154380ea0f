lusmac VCM buffer loop gain, real loads
* The buffer is a flipped voltage follower inside lusmac_bias: XN8 (gate on VG) carries the
* error from VCM to the high-impedance node VY, and XN9 (gate on VY) closes the loop on VCM.
* Both nodes are inner, so the deck opens no wire: it injects a current at VY, then at VCM,
* and reduces the network to these two nodes. With Zij the voltage at node i per ampere
* injected at node j, the loop broken between VY and the gate of XN9, each side keeping
* its own load, is T = -Z12 Z21 / (Z11 Z22), positive for negative feedback, and
* 1 + T is zero at the closed-loop poles.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 200n
xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias

* CLOCKS
* reset closed (PHI2 high); the mid-scale sink is on SUM in every phase
vphi2 phi2s 0 {vdd}
rphi2 phi2s phi2 500
vphi1 phi1s 0 0
rphi1 phi1s phi1 500

* LOADS ON VCM AND DUMP, AS IN THE NEURON
* zero weights: every unit idle. The converter is left out: it loads neither VCM nor
* DUMP, only VS and VREF
vlo lo_s 0 0
rlo lo_s lo 500
xarray sum dump lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo vbn ibias vbp vbpc vdd 0 lusmac_array
xint sum vint vint vcm vcm dump phi1 phi2 vbn ibias vbp vbpc vdd 0 lusmac_integrator
xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter
xcsum sum 0 cparasitic c=20f
xcdump dump 0 cparasitic c=20f
xcvint vint 0 cparasitic c=10f
xcvs vs 0 cparasitic c=15f
xcvref vref 0 cparasitic c=15f
xcvcm vcm 0 cparasitic c=30f

* INJECTION
* AC only: no DC current, so the operating point is the circuit's own
iy 0 xbias.vy dc 0 ac 1
im 0 vcm dc 0 ac 0

.control
* node 1 = VY, node 2 = VCM
ac dec 40 1k 1g
alter iy acmag = 0
alter im acmag = 1
ac dec 40 1k 1g
let z11 = ac1.v(xbias.vy)
let z21 = ac1.v(vcm)
let z12 = ac2.v(xbias.vy)
let z22 = ac2.v(vcm)
let loop = -z12*z21/(z11*z22)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop.dat loop

* LOW-FREQUENCY CHECK
* the loop gain at 1 kHz must be large and real and positive (negative feedback)
if loop_mag[0] < 2
  echo "vcm_loop: loop gain at 1 kHz below 2, buffer not in its linear range"
  quit 1
end
if abs(loop_deg[0]) > 30
  echo "vcm_loop: loop phase at 1 kHz more than 30 deg from 0, not negative feedback"
  quit 1
end

* UNITY-GAIN CROSSING
let ugf_found = -1
meas ac ugf_found when loop_mag=1 fall=1
if ugf_found < 0
  echo "vcm_loop: no unity-gain crossing found"
  quit 1
end
let phase_found = 1e9
meas ac phase_found find loop_deg at=ugf_found
if phase_found > 1e8
  echo "vcm_loop: no phase at the unity-gain frequency"
  quit 1
end

* FIGURES
let margin = 180 + phase_found
let gain_db = 20*log10(loop_mag[0])
echo "gain_1khz_db = $&gain_db"
echo "pm_meas_deg = $&margin"
echo "ugf_meas_hz = $&ugf_found"
.endc
.end
