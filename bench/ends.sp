* Lusmac whole neuron, mid-scale and full-scale sums (written by bench/stimulus.py from bench/vectors.py)

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 200n
xcib ibias 0 cparasitic c=100f

* CLOCKS, 500 ohm sources with 2 ns edges
* PHI1 is high with PHI2 for the first 50 ns, so that the sampled node does not float
* in the operating point
vphi1 phi1_s 0 pwl(0u {vdd} 0.049u {vdd} 0.051u 0 1.1u 0 1.102u {vdd} 2.9u {vdd} 2.902u 0 4.1u 0 4.102u {vdd} 5.9u {vdd} 5.902u 0 7.1u 0 7.102u {vdd} 8.9u {vdd} 8.902u 0 10.1u 0 10.102u {vdd} 11.9u {vdd} 11.902u 0 13.1u 0 13.102u {vdd} 14.9u {vdd} 14.902u 0 16.1u 0 16.102u {vdd} 17.9u {vdd} 17.902u 0)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse({vdd} 0 1u 2n 2n 1.998u 3u)
rphi2 phi2_s phi2 500

* INPUT PULSES AND WEIGHTS
vpx0 px0_s 0 pwl(0u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0 16.299u 0 16.301u {vdd} 16.799u {vdd} 16.801u 0)
rpx0 px0_s px0 500
vpx1 px1_s 0 pwl(0u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0)
rpx1 px1_s px1 500
vpx2 px2_s 0 pwl(0u 0)
rpx2 px2_s px2 500
vw0_4 w0_4_s 0 pwl(0u 0 10.149u 0 10.151u {vdd})
rw0_4 w0_4_s w0_4 500
vw0_3 w0_3_s 0 pwl(0u 0 7.149u 0 7.151u {vdd} 10.149u {vdd} 10.151u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0)
rw0_3 w0_3_s w0_3 500
vw0_2 w0_2_s 0 pwl(0u 0 7.149u 0 7.151u {vdd} 10.149u {vdd} 10.151u 0)
rw0_2 w0_2_s w0_2 500
vw0_1 w0_1_s 0 pwl(0u 0 7.149u 0 7.151u {vdd} 10.149u {vdd} 10.151u 0)
rw0_1 w0_1_s w0_1 500
vw0_0 w0_0_s 0 pwl(0u 0 7.149u 0 7.151u {vdd} 10.149u {vdd} 10.151u 0)
rw0_0 w0_0_s w0_0 500
vw1_4 w1_4_s 0 pwl(0u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0)
rw1_4 w1_4_s w1_4 500
vw1_3 w1_3_s 0 pwl(0u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0)
rw1_3 w1_3_s w1_3 500
vw1_2 w1_2_s 0 pwl(0u 0)
rw1_2 w1_2_s w1_2 500
vw1_1 w1_1_s 0 pwl(0u 0)
rw1_1 w1_1_s w1_1 500
vw1_0 w1_0_s 0 pwl(0u 0)
rw1_0 w1_0_s w1_0 500
vw2_4 w2_4_s 0 pwl(0u 0)
rw2_4 w2_4_s w2_4 500
vw2_3 w2_3_s 0 pwl(0u 0)
rw2_3 w2_3_s w2_3 500
vw2_2 w2_2_s 0 pwl(0u 0)
rw2_2 w2_2_s w2_2 500
vw2_1 w2_1_s 0 pwl(0u 0)
rw2_1 w2_1_s w2_1 500
vw2_0 w2_0_s 0 pwl(0u 0)
rw2_0 w2_0_s w2_0 500

* NEURON
.include ../cells/lusmac_neuron.spice
xdut vdd 0 ibias phi1 phi2 px0 px1 px2 w0_4 w0_3 w0_2 w0_1 w0_0 w1_4 w1_3 w1_2 w1_1 w1_0 w2_4 w2_3 w2_2 w2_1 w2_0 py lusmac_neuron
cpy py 0 20f

.control
save v(py) v(phi2)
tran 10n 19.1u
wrdata py.dat v(py) v(phi2)
.endc
.end
