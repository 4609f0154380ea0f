* Lusmac start-up after a supply ramp, no reset first (written by bench/stimulus.py from bench/vectors.py)

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 10u {vdd})
ib vdd ibias 200n
xcib ibias 0 cparasitic c=100f

* CLOCKS, 500 ohm sources with 2 ns edges
vphi1 phi1_s 0 pulse(0 {vdd} 10.1u 2n 2n 1.798u 3u)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse(0 {vdd} 12u 2n 2n 0.998u 3u)
rphi2 phi2_s phi2 500

* INPUT PULSES AND WEIGHTS
vpx0 px0_s 0 pwl(0u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0 16.299u 0 16.301u {vdd} 17.299u {vdd} 17.301u 0 19.299u 0 19.301u {vdd} 20.299u {vdd} 20.301u 0 22.299u 0 22.301u {vdd} 23.299u {vdd} 23.301u 0 25.299u 0 25.301u {vdd} 26.299u {vdd} 26.301u 0)
rpx0 px0_s px0 500
vpx1 px1_s 0 pwl(0u 0 10.299u 0 10.301u {vdd} 10.899u {vdd} 10.901u 0 13.299u 0 13.301u {vdd} 13.899u {vdd} 13.901u 0 16.299u 0 16.301u {vdd} 16.899u {vdd} 16.901u 0 19.299u 0 19.301u {vdd} 19.899u {vdd} 19.901u 0 22.299u 0 22.301u {vdd} 22.899u {vdd} 22.901u 0 25.299u 0 25.301u {vdd} 25.899u {vdd} 25.901u 0)
rpx1 px1_s px1 500
vpx2 px2_s 0 pwl(0u 0 10.299u 0 10.301u {vdd} 10.699u {vdd} 10.701u 0 13.299u 0 13.301u {vdd} 13.699u {vdd} 13.701u 0 16.299u 0 16.301u {vdd} 16.699u {vdd} 16.701u 0 19.299u 0 19.301u {vdd} 19.699u {vdd} 19.701u 0 22.299u 0 22.301u {vdd} 22.699u {vdd} 22.701u 0 25.299u 0 25.301u {vdd} 25.699u {vdd} 25.701u 0)
rpx2 px2_s px2 500
vw0_4 w0_4_s 0 pwl(0u 0)
rw0_4 w0_4_s w0_4 500
vw0_3 w0_3_s 0 pwl(0u 0)
rw0_3 w0_3_s w0_3 500
vw0_2 w0_2_s 0 pwl(0u {vdd})
rw0_2 w0_2_s w0_2 500
vw0_1 w0_1_s 0 pwl(0u 0)
rw0_1 w0_1_s w0_1 500
vw0_0 w0_0_s 0 pwl(0u {vdd})
rw0_0 w0_0_s w0_0 500
vw1_4 w1_4_s 0 pwl(0u {vdd})
rw1_4 w1_4_s w1_4 500
vw1_3 w1_3_s 0 pwl(0u {vdd})
rw1_3 w1_3_s w1_3 500
vw1_2 w1_2_s 0 pwl(0u {vdd})
rw1_2 w1_2_s w1_2 500
vw1_1 w1_1_s 0 pwl(0u 0)
rw1_1 w1_1_s w1_1 500
vw1_0 w1_0_s 0 pwl(0u {vdd})
rw1_0 w1_0_s w1_0 500
vw2_4 w2_4_s 0 pwl(0u 0)
rw2_4 w2_4_s w2_4 500
vw2_3 w2_3_s 0 pwl(0u 0)
rw2_3 w2_3_s w2_3 500
vw2_2 w2_2_s 0 pwl(0u {vdd})
rw2_2 w2_2_s w2_2 500
vw2_1 w2_1_s 0 pwl(0u {vdd})
rw2_1 w2_1_s w2_1 500
vw2_0 w2_0_s 0 pwl(0u {vdd})
rw2_0 w2_0_s w2_0 500

* NEURON
.include ../cells/lusmac_neuron.spice
xdut vdd 0 ibias phi1 phi2 px0 px1 px2 w0_4 w0_3 w0_2 w0_1 w0_0 w1_4 w1_3 w1_2 w1_1 w1_0 w2_4 w2_3 w2_2 w2_1 w2_0 py lusmac_neuron
cpy py 0 20f

.control
save v(py) v(phi2) v(ibias) v(xdut.vbn) v(xdut.vbp) v(xdut.vbpc) v(xdut.vcm) v(xdut.dump) v(xdut.xbias.vg) v(xdut.xint.vcn)
tran 10n 28.1u
wrdata py.dat v(py) v(phi2)
wrdata probes.dat v(ibias) v(xdut.vbn) v(xdut.vbp) v(xdut.vbpc) v(xdut.vcm) v(xdut.dump) v(xdut.xbias.vg) v(xdut.xint.vcn)
.endc
.end
