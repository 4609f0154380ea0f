lusmac shifter operating point bench
* VINT held by the bench behind 500 ohm and swept through 0.55 V (normal top) and 0.80 V
* (overload); VS is loaded by the VPC it drives

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ib vdd ibias 200n
xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias

* INPUT
vint vsrc 0 dc 0.55
rint vsrc vint 500

* BLOCKS
xshifter vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
xvpc vs vref phi1 phi2 py vbn ibias vbp vbpc vdd 0 lusmac_vpc
xload py 0 cparasitic c=20f

.dc vint 0.540 0.810 0.005

* MEASUREMENTS
.meas dc vs_055 find v(vs) at=0.55
.meas dc vs_080 find v(vs) at=0.80
.meas dc vref_op find v(vref) at=0.55
.meas dc vs_lo find v(vs) at=0.545
.meas dc vs_hi find v(vs) at=0.555
.meas dc vgs_055 param='vs_055-0.55'
.meas dc vgs_080 param='vs_080-0.80'
.meas dc vsd_055 param='vdd-vs_055'
.meas dc vsd_080 param='vdd-vs_080'
.meas dc gain param='(vs_hi-vs_lo)/0.01'
.end
