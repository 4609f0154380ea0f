lusmac vpc slope bench
* VPC loaded by its sampling source (bias and shifter) and a 20 fF PY pin; VINT is held
* 125 mV above DUMP (a follower copy of VCM) during PHI1, at DUMP during PHI2

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ib vdd ibias 200n
xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias

* CLOCKS
* PHI2 high until 1 us, then cycles of 3 us from T0 = 1 us
vphi2 p2src 0 pulse({vdd} 0 1u 2n 2n 1.998u 3u)
rphi2 p2src phi2 500
vphi1 p1src 0 pulse(0 {vdd} 1.1u 2n 2n 1.798u 3u)
rphi1 p1src phi1 500

* INPUT
vint vsrc dump pulse(0 0.125 1.1u 2n 2n 1.798u 3u)
rint vsrc vint 500

* BLOCKS
xshifter vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter
xvpc vs vref phi1 phi2 py vbn ibias vbp vbpc vdd 0 lusmac_vpc
xload py 0 cparasitic c=20f

.option method=gear reltol=1e-4
.tran 1n 10u
.save v(vc) v(xvpc.vc) v(vref) v(py) v(phi2) v(vs)

* MEASUREMENTS (third cycle, PHI2 high 9..10 us)
* PY must still be high at 9.3 us, or the slope window below would see a stopped VC
.meas tran py_after_window when v(py)='vdd/2' fall=1 from=9.3u
.meas tran vc_a find v(xvpc.vc) at=9.1u
.meas tran vc_b find v(xvpc.vc) at=9.3u
.meas tran slope_mv_per_ns param='(vc_a-vc_b)/0.2u*1e-6'
.meas tran t_phi2 when v(phi2)='vdd/2' rise=1 from=8.9u
.meas tran t_py_rise when v(py)='vdd/2' rise=1 from=8.9u
.meas tran t_py_fall when v(py)='vdd/2' fall=1 from=8.9u
.meas tran t_cross when v(xvpc.vc)=v(vref) fall=1 from=9.0u
.meas tran tcmp_ns param='(t_py_fall-t_cross)*1e9'
.meas tran py_ns param='(t_py_fall-t_py_rise)*1e9'
.meas tran py_start_ns param='(t_py_rise-t_phi2)*1e9'
.end
