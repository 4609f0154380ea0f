lusmac DUMP anchor loop gain, real loads, three load states
* The anchor is a flipped voltage follower inside lusmac_bias: XN6 (gate on VGD) carries the
* error from DUMP to the high-impedance node FY, and XN7 (gate on FY) closes the loop on
* DUMP. Both nodes are inner, so the deck opens no wire: it injects a current at FY, then
* at DUMP, and reduces the network to these two nodes. With Zij the voltage at node i per
* ampere injected at node j, the loop broken between FY and the gate of XN7, each side
* keeping its own load, is T = -Z12 Z21 / (Z11 Z22), positive for negative feedback.
* XN7 carries the anchor's bias plus whatever the units leave on DUMP, so its gm and the
* loop follow the codes. Three states, each a DC state with the integrator in reset:
*   idle:   zero weights
*   sink:   +15 on all three synapses, 45 unit sinks on SUM, 48 sources still on DUMP
*   source: -16 on all three synapses, 48 unit sources on SUM, 48 sinks still on DUMP
* The mid-scale sink is on SUM in every state, as in every phase.
* pm_deg and ugf_hz are those of the state with the least margin; loop.dat holds its T.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 200n
xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias

* CLOCKS
vphi2 phi2s 0 {vdd}
rphi2 phi2s phi2 500
vphi1 phi1s 0 0
rphi1 phi1s phi1 500

* STEERING
* UP3..UP0 of each synapse on vup, DN4..DN0 on vdn; the extra sink UP4 is never used
vup up_s 0 0
rup up_s up 500
vdn dn_s 0 0
rdn dn_s dn 500
vlo lo_s 0 0
rlo lo_s lo 500
xarray sum dump lo up up up up dn dn dn dn dn lo up up up up dn dn dn dn dn
+ lo up up up up dn dn dn dn dn vbn ibias vbp vbpc vdd 0 lusmac_array

* INTEGRATOR AND SHIFTER
* the converter is left out: it loads neither VCM nor DUMP, only VS and VREF
xint sum vint vint vcm vcm dump phi1 phi2 vbn ibias vbp vbpc vdd 0 lusmac_integrator
xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter

* WIRE LOADS BETWEEN BLOCKS, AS IN THE NEURON
xcsum sum 0 cparasitic c=20f
xcdump dump 0 cparasitic c=20f
xcvint vint 0 cparasitic c=10f
xcvs vs 0 cparasitic c=15f
xcvref vref 0 cparasitic c=15f
xcvcm vcm 0 cparasitic c=30f

* INJECTION
* AC only: no DC current, so the operating point is the circuit's own
iy 0 xbias.fy dc 0 ac 1
im 0 dump dc 0 ac 0

.control
* the supply's value, for the steering levels
op
let vhi = v(vdd)
set s_vhi = "$&vhi"

* IDLE
* node 1 = FY, node 2 = DUMP
ac dec 40 1k 1g
alter iy acmag = 0
alter im acmag = 1
ac dec 40 1k 1g
let loop = -ac2.v(xbias.fy)*ac1.v(dump)/(ac1.v(xbias.fy)*ac2.v(dump))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
let lf_mag = loop_mag[0]
let lf_deg = loop_deg[0]
let ugf = -1
meas ac ugf when loop_mag=1 fall=1
let ph = 1e9
meas ac ph find loop_deg at=ugf
let pm = 180 + ph
set s_lf_idle = "$&lf_mag"
set s_lfd_idle = "$&lf_deg"
set s_ugf_idle = "$&ugf"
set s_pm_idle = "$&pm"

* SINK
alter vup = $s_vhi
alter vphi1 = $s_vhi
alter iy acmag = 1
alter im acmag = 0
ac dec 40 1k 1g
alter iy acmag = 0
alter im acmag = 1
ac dec 40 1k 1g
let loop = -ac4.v(xbias.fy)*ac3.v(dump)/(ac3.v(xbias.fy)*ac4.v(dump))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
let lf_mag = loop_mag[0]
let lf_deg = loop_deg[0]
let ugf = -1
meas ac ugf when loop_mag=1 fall=1
let ph = 1e9
meas ac ph find loop_deg at=ugf
let pm = 180 + ph
set s_lf_sink = "$&lf_mag"
set s_lfd_sink = "$&lf_deg"
set s_ugf_sink = "$&ugf"
set s_pm_sink = "$&pm"

* SOURCE
alter vup = 0
alter vdn = $s_vhi
alter iy acmag = 1
alter im acmag = 0
ac dec 40 1k 1g
alter iy acmag = 0
alter im acmag = 1
ac dec 40 1k 1g
let loop = -ac6.v(xbias.fy)*ac5.v(dump)/(ac5.v(xbias.fy)*ac6.v(dump))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
let lf_mag = loop_mag[0]
let lf_deg = loop_deg[0]
let ugf = -1
meas ac ugf when loop_mag=1 fall=1
let ph = 1e9
meas ac ph find loop_deg at=ugf
let pm = 180 + ph
set s_lf_source = "$&lf_mag"
set s_lfd_source = "$&lf_deg"
set s_ugf_source = "$&ugf"
set s_pm_source = "$&pm"

* LOW-FREQUENCY GAINS
echo "gain_idle_1khz = $s_lf_idle"
echo "gain_sink_1khz = $s_lf_sink"
echo "gain_source_1khz = $s_lf_source"

* CHECKS
* in each state the loop gain at 1 kHz must be large, real and positive, and cross unity
let bad = 0
if $s_lf_idle < 2
  echo "dump_loop: idle, loop gain at 1 kHz below 2"
  let bad = 1
end
if $s_lf_sink < 2
  echo "dump_loop: sink, loop gain at 1 kHz below 2"
  let bad = 1
end
if $s_lf_source < 2
  echo "dump_loop: source, loop gain at 1 kHz below 2"
  let bad = 1
end
if abs($s_lfd_idle) > 30
  echo "dump_loop: idle, loop phase at 1 kHz more than 30 deg from 0"
  let bad = 1
end
if abs($s_lfd_sink) > 30
  echo "dump_loop: sink, loop phase at 1 kHz more than 30 deg from 0"
  let bad = 1
end
if abs($s_lfd_source) > 30
  echo "dump_loop: source, loop phase at 1 kHz more than 30 deg from 0"
  let bad = 1
end
if $s_ugf_idle < 0
  echo "dump_loop: idle, no unity-gain crossing found"
  let bad = 1
end
if $s_ugf_sink < 0
  echo "dump_loop: sink, no unity-gain crossing found"
  let bad = 1
end
if $s_ugf_source < 0
  echo "dump_loop: source, no unity-gain crossing found"
  let bad = 1
end
if $s_pm_idle > 1e8
  echo "dump_loop: idle, no phase at the unity-gain frequency"
  let bad = 1
end
if $s_pm_sink > 1e8
  echo "dump_loop: sink, no phase at the unity-gain frequency"
  let bad = 1
end
if $s_pm_source > 1e8
  echo "dump_loop: source, no phase at the unity-gain frequency"
  let bad = 1
end
if bad > 0
  quit 1
end

* WORST STATE
let pm_deg = $s_pm_idle
let ugf_hz = $s_ugf_idle
let worst = 0
if $s_pm_sink < pm_deg
  let pm_deg = $s_pm_sink
  let ugf_hz = $s_ugf_sink
  let worst = 1
end
if $s_pm_source < pm_deg
  let pm_deg = $s_pm_source
  let ugf_hz = $s_ugf_source
  let worst = 2
end
if worst = 0
  let loop = -ac2.v(xbias.fy)*ac1.v(dump)/(ac1.v(xbias.fy)*ac2.v(dump))
end
if worst = 1
  let loop = -ac4.v(xbias.fy)*ac3.v(dump)/(ac3.v(xbias.fy)*ac4.v(dump))
end
if worst = 2
  let loop = -ac6.v(xbias.fy)*ac5.v(dump)/(ac5.v(xbias.fy)*ac6.v(dump))
end
wrdata loop.dat loop

* FIGURES
echo "pm_idle_deg = $s_pm_idle"
echo "pm_sink_deg = $s_pm_sink"
echo "pm_source_deg = $s_pm_source"
echo "ugf_idle_hz = $s_ugf_idle"
echo "ugf_sink_hz = $s_ugf_sink"
echo "ugf_source_hz = $s_ugf_source"
echo "worst_state = $&worst"
echo "pm_meas_deg = $&pm_deg"
echo "ugf_meas_hz = $&ugf_hz"
.endc
.end
