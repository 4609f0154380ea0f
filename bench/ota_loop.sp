lusmac integrator OTA loop gain, reset closed, real loads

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

* DEVICE UNDER TEST
* the loop (VINT, reset switch and Cint, SUM, inverting input) lies inside the cell, so vinj
* opens it at the non-inverting input, in series with VCM at a pure gate (the compensation
* capacitor returns to VCM itself, on its own port):
* T = v(sum) / (v(vcmx) - v(sum)). A break at the SUM-side gate reads 4-6 deg more margin.
vinj vcmx vcm dc 0 ac 1
xint sum vint vcmx vcm dump phi1 phi2 vbn ibias vbp vbpc vdd 0 lusmac_integrator

* SUM LOAD
* 48 synapse steering switches and their wiring
xcsum sum 0 cparasitic c=150f

* VINT LOAD
* the shifter itself, as in the neuron
xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter

.control
ac dec 40 1k 1g
let loop = v(sum)/(v(vcmx)-v(sum))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
* frequency, real and imaginary part of T, for a margin computed outside ngspice
wrdata loop.dat loop

* LOW-FREQUENCY CHECK
* a loop gain below 10 at 1 kHz means the OTA is not biased in its linear range
if loop_mag[0] < 10
  echo "ota_loop: loop gain at 1 kHz below 10, OTA not in its linear range"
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
echo "pm_meas_deg = $&margin"
echo "ugf_meas_hz = $&ugf_found"
.endc
.end
