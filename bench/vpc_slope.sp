lusmac vpc slope bench
* VPC behind its sampling source (bias and shifter) with the 20 fF PY pin. VINT is held
* behind 500 ohm at VCM plus one offset a cycle during PHI1: a lead-in cycle, then points
* with VC0 - VREF near 20, 35, 135 and 255 mV (18 to 22 mV measured at the lowest). Held at
* DUMP, which settles up to 17 mV below VCM, the lowest point fell to -6 to 7 mV at five of
* the six crossings and gave no PY (notes/crossings.md). PHI2 of the last cycle stays high 1.4 us,
* so that its point is not clipped where the slope is low (slow corner)

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ib vdd ibias 200n
* the bias input's routing, as in the whole-neuron decks (bias_start.sp at ff, 1.08 V, 85 C
* stopped on "timestep too small" at IBIAS without it)
xcib ibias 0 cparasitic c=100f
xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias

* CLOCKS
* PHI2 high until 1 us; cycle n starts at 1 + 3n us: PHI1 0.1..1.9 us, PHI2 2.0..3.0 us.
* PHI1 is also high until 0.9 us: with PHI1 low at t = 0 the sampled node floats and the
* operating point at fast converged only by source stepping; tied to VS it needs none
vphi2 p2src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0
+ 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 9u 0 9.002u {vdd} 10u {vdd} 10.002u 0
+ 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0 15u 0 15.002u {vdd} 16.4u {vdd} 16.402u 0)
rphi2 p2src phi2 500
vphi1 p1src 0 pwl(0 {vdd} 0.9u {vdd} 0.902u 0 1.1u 0 1.102u {vdd} 2.9u {vdd} 2.902u 0
+ 4.1u 0 4.102u {vdd} 5.9u {vdd} 5.902u 0 7.1u 0 7.102u {vdd} 8.9u {vdd} 8.902u 0
+ 10.1u 0 10.102u {vdd} 11.9u {vdd} 11.902u 0 13.1u 0 13.102u {vdd} 14.9u {vdd} 14.902u 0)
rphi1 p1src phi1 500

* INPUT
vint vsrc vcm pwl(0 0 1.1u 0 1.102u 0.135 2.9u 0.135 2.902u 0
+ 4.1u 0 4.102u 0.020 5.9u 0.020 5.902u 0 7.1u 0 7.102u 0.035 8.9u 0.035 8.902u 0
+ 10.1u 0 10.102u 0.135 11.9u 0.135 11.902u 0 13.1u 0 13.102u 0.255 14.9u 0.255 14.902u 0)
rint vsrc vint 500

* BLOCKS
xshifter vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter
* the VPC has its own supply source so that its current can be read
vsupv vddv 0 {vdd}
xvpc vs vref phi1 phi2 py vbn ibias vbp vbpc vddv 0 lusmac_vpc
xload py 0 cparasitic c=20f

* MEASUREMENTS
* A failed measure keeps an old value, so each is preset to -1 and checked; the deck stops
* with exit code 2 if any printed figure lost its input, or if PY of a point did not rise
* with its own PHI2
.control
save v(xvpc.vc) v(vref) v(py) v(phi1) v(vdd) i(vsupv)
tran 1n 16.45u
let vd = v(xvpc.vc) - v(vref)
let pyl = v(py) / v(vdd)
let p1l = v(phi1) / v(vdd)

* SLOPE
* on the loaded node within the 250 mV discharge; two 40 mV windows compare the node's
* capacitance near the top and near the trip
let ta = -1
let tb = -1
let tc = -1
let te = -1
let tf = -1
let tg = -1
meas tran ta when vd=0.2 fall=1 from=14.9u
meas tran tb when vd=0.05 fall=1 from=14.9u
meas tran tc when vd=0.22 fall=1 from=14.9u
meas tran te when vd=0.18 fall=1 from=14.9u
meas tran tf when vd=0.055 fall=1 from=14.9u
meas tran tg when vd=0.015 fall=1 from=14.9u
if ta < 0 or tb < 0 or tc < 0 or te < 0 or tf < 0 or tg < 0
  echo "error: a slope measure failed"
  quit 2
end
let slope_mv_per_ns = 0.15 / (tb - ta) * 1e-6
let cvc_top_vs_bottom_pct = ((te - tc) / (tg - tf) - 1) * 100
print slope_mv_per_ns cvc_top_vs_bottom_pct

* POINT 15
let t1_15 = -1
let tx_15 = -1
let tr_15 = -1
let tq_15 = -1
let v10_15 = -1
meas tran t1_15 when p1l=0.5 fall=1 from=5.8u
meas tran tx_15 when vd=0 fall=1 from=5.8u
meas tran tr_15 when pyl=0.5 rise=1 from=5.8u
meas tran tq_15 when pyl=0.5 fall=1 from=5.8u
if t1_15 < 0
  echo "error: PHI1 edge of point 15 not found"
  quit 2
end
let t10_15 = t1_15 + 10n
meas tran v10_15 find vd at=t10_15
if tx_15 < t1_15 or tr_15 < t1_15 or tr_15 > t1_15 + 150n or tq_15 < tr_15 or v10_15 < 0
  echo "error: a measure of point 15 failed"
  quit 2
end
let vc0_15_mv = (v10_15 + 10n * slope_mv_per_ns * 1e6) * 1e3
let tcmp_15_ns = (tq_15 - tx_15) * 1e9
let py_15_ns = (tq_15 - tr_15) * 1e9
let pyz_15 = py_15_ns - vc0_15_mv / slope_mv_per_ns
print vc0_15_mv tcmp_15_ns py_15_ns

* POINT 30
let t1_30 = -1
let tx_30 = -1
let tr_30 = -1
let tq_30 = -1
let v10_30 = -1
meas tran t1_30 when p1l=0.5 fall=1 from=8.8u
meas tran tx_30 when vd=0 fall=1 from=8.8u
meas tran tr_30 when pyl=0.5 rise=1 from=8.8u
meas tran tq_30 when pyl=0.5 fall=1 from=8.8u
if t1_30 < 0
  echo "error: PHI1 edge of point 30 not found"
  quit 2
end
let t10_30 = t1_30 + 10n
meas tran v10_30 find vd at=t10_30
if tx_30 < t1_30 or tr_30 < t1_30 or tr_30 > t1_30 + 150n or tq_30 < tr_30 or v10_30 < 0
  echo "error: a measure of point 30 failed"
  quit 2
end
let vc0_30_mv = (v10_30 + 10n * slope_mv_per_ns * 1e6) * 1e3
let tcmp_30_ns = (tq_30 - tx_30) * 1e9
let py_30_ns = (tq_30 - tr_30) * 1e9
let pyz_30 = py_30_ns - vc0_30_mv / slope_mv_per_ns
print vc0_30_mv tcmp_30_ns py_30_ns

* POINT 130
let t1_130 = -1
let tx_130 = -1
let tr_130 = -1
let tq_130 = -1
let v10_130 = -1
meas tran t1_130 when p1l=0.5 fall=1 from=11.8u
meas tran tx_130 when vd=0 fall=1 from=11.8u
meas tran tr_130 when pyl=0.5 rise=1 from=11.8u
meas tran tq_130 when pyl=0.5 fall=1 from=11.8u
if t1_130 < 0
  echo "error: PHI1 edge of point 130 not found"
  quit 2
end
let t10_130 = t1_130 + 10n
meas tran v10_130 find vd at=t10_130
if tx_130 < t1_130 or tr_130 < t1_130 or tr_130 > t1_130 + 150n or tq_130 < tr_130 or v10_130 < 0
  echo "error: a measure of point 130 failed"
  quit 2
end
let vc0_130_mv = (v10_130 + 10n * slope_mv_per_ns * 1e6) * 1e3
let tcmp_130_ns = (tq_130 - tx_130) * 1e9
let py_130_ns = (tq_130 - tr_130) * 1e9
let pyz_130 = py_130_ns - vc0_130_mv / slope_mv_per_ns
print vc0_130_mv tcmp_130_ns py_130_ns

* POINT 250
let t1_250 = -1
let tx_250 = -1
let tr_250 = -1
let tq_250 = -1
let v10_250 = -1
meas tran t1_250 when p1l=0.5 fall=1 from=14.8u
meas tran tx_250 when vd=0 fall=1 from=14.8u
meas tran tr_250 when pyl=0.5 rise=1 from=14.8u
meas tran tq_250 when pyl=0.5 fall=1 from=14.8u
if t1_250 < 0
  echo "error: PHI1 edge of point 250 not found"
  quit 2
end
let t10_250 = t1_250 + 10n
meas tran v10_250 find vd at=t10_250
if tx_250 < t1_250 or tr_250 < t1_250 or tr_250 > t1_250 + 150n or tq_250 < tr_250 or v10_250 < 0
  echo "error: a measure of point 250 failed"
  quit 2
end
let vc0_250_mv = (v10_250 + 10n * slope_mv_per_ns * 1e6) * 1e3
let tcmp_250_ns = (tq_250 - tx_250) * 1e9
let py_250_ns = (tq_250 - tr_250) * 1e9
let pyz_250 = py_250_ns - vc0_250_mv / slope_mv_per_ns
print vc0_250_mv tcmp_250_ns py_250_ns

* SUMMARY
* PY at VC0 - VREF = 0 by the line through each point with the measured slope
let tmax = max(tcmp_15_ns, max(tcmp_30_ns, max(tcmp_130_ns, tcmp_250_ns)))
let tmin = min(tcmp_15_ns, min(tcmp_30_ns, min(tcmp_130_ns, tcmp_250_ns)))
let tcmp_spread_ns = tmax - tmin
let py_zero_ns = (pyz_15 + pyz_30 + pyz_130 + pyz_250) / 4
print tcmp_spread_ns py_zero_ns
* supply current of the VPC over the four points; I_D is drawn from VDD only while steered
* away from VC
let ivpc = -1
meas tran ivpc avg i(vsupv) from=4u to=16u
if ivpc > 0
  echo "error: VPC supply current has the wrong sign"
  quit 2
end
let vpc_vdd_ua = -ivpc * 1e6
print vpc_vdd_ua
.endc
.end
