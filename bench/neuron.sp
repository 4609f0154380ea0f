* Lusmac whole neuron, mixed vectors (written by bench/stimulus.py from bench/vectors.py)

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 200n
xcib ibias 0 cparasitic c=100f

* CLOCKS, 500 ohm sources with 2 ns edges
* PHI1 is high with PHI2 for the first 50 ns, so that the sampled node does not float
* in the operating point
vphi1 phi1_s 0 pwl(0u {vdd} 0.049u {vdd} 0.051u 0 1.1u 0 1.102u {vdd} 2.9u {vdd} 2.902u 0 4.1u 0 4.102u {vdd} 5.9u {vdd} 5.902u 0 7.1u 0 7.102u {vdd} 8.9u {vdd} 8.902u 0 10.1u 0 10.102u {vdd} 11.9u {vdd} 11.902u 0 13.1u 0 13.102u {vdd} 14.9u {vdd} 14.902u 0 16.1u 0 16.102u {vdd} 17.9u {vdd} 17.902u 0 19.1u 0 19.102u {vdd} 20.9u {vdd} 20.902u 0 22.1u 0 22.102u {vdd} 23.9u {vdd} 23.902u 0 25.1u 0 25.102u {vdd} 26.9u {vdd} 26.902u 0 28.1u 0 28.102u {vdd} 29.9u {vdd} 29.902u 0 31.1u 0 31.102u {vdd} 32.9u {vdd} 32.902u 0 34.1u 0 34.102u {vdd} 35.9u {vdd} 35.902u 0 37.1u 0 37.102u {vdd} 38.9u {vdd} 38.902u 0 40.1u 0 40.102u {vdd} 41.9u {vdd} 41.902u 0 43.1u 0 43.102u {vdd} 44.9u {vdd} 44.902u 0 46.1u 0 46.102u {vdd} 47.9u {vdd} 47.902u 0 49.1u 0 49.102u {vdd} 50.9u {vdd} 50.902u 0 52.1u 0 52.102u {vdd} 53.9u {vdd} 53.902u 0 55.1u 0 55.102u {vdd} 56.9u {vdd} 56.902u 0)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse({vdd} 0 1u 2n 2n 1.998u 3u)
rphi2 phi2_s phi2 500

* INPUT PULSES AND WEIGHTS
vpx0 px0_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 2.299u {vdd} 2.301u 0 4.299u 0 4.301u {vdd} 5.299u {vdd} 5.301u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0 19.299u 0 19.301u {vdd} 20.299u {vdd} 20.301u 0 22.299u 0 22.301u {vdd} 23.049u {vdd} 23.051u 0 25.299u 0 25.301u {vdd} 25.599u {vdd} 25.601u 0 28.299u 0 28.301u {vdd} 28.499u {vdd} 28.501u 0 31.299u 0 31.301u {vdd} 32.299u {vdd} 32.301u 0 34.299u 0 34.301u {vdd} 35.299u {vdd} 35.301u 0 37.299u 0 37.301u {vdd} 38.299u {vdd} 38.301u 0 40.299u 0 40.301u {vdd} 41.299u {vdd} 41.301u 0 43.299u 0 43.301u {vdd} 44.299u {vdd} 44.301u 0 46.299u 0 46.301u {vdd} 47.299u {vdd} 47.301u 0 49.299u 0 49.301u {vdd} 50.299u {vdd} 50.301u 0 52.299u 0 52.301u {vdd} 53.299u {vdd} 53.301u 0 55.299u 0 55.301u {vdd} 56.299u {vdd} 56.301u 0)
rpx0 px0_s px0 500
vpx1 px1_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 1.899u {vdd} 1.901u 0 4.299u 0 4.301u {vdd} 4.899u {vdd} 4.901u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0 19.299u 0 19.301u {vdd} 20.299u {vdd} 20.301u 0 22.299u 0 22.301u {vdd} 22.799u {vdd} 22.801u 0 25.299u 0 25.301u {vdd} 26.099u {vdd} 26.101u 0 28.299u 0 28.301u {vdd} 28.999u {vdd} 29.001u 0 31.299u 0 31.301u {vdd} 32.299u {vdd} 32.301u 0 34.299u 0 34.301u {vdd} 35.299u {vdd} 35.301u 0 37.299u 0 37.301u {vdd} 38.299u {vdd} 38.301u 0 40.299u 0 40.301u {vdd} 41.299u {vdd} 41.301u 0 43.299u 0 43.301u {vdd} 44.299u {vdd} 44.301u 0 46.299u 0 46.301u {vdd} 47.299u {vdd} 47.301u 0 49.299u 0 49.301u {vdd} 50.299u {vdd} 50.301u 0 52.299u 0 52.301u {vdd} 53.299u {vdd} 53.301u 0 55.299u 0 55.301u {vdd} 56.249u {vdd} 56.251u 0)
rpx1 px1_s px1 500
vpx2 px2_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 1.699u {vdd} 1.701u 0 4.299u 0 4.301u {vdd} 4.699u {vdd} 4.701u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 22.299u 0 22.301u {vdd} 23.299u {vdd} 23.301u 0 25.299u 0 25.301u {vdd} 26.199u {vdd} 26.201u 0 28.299u 0 28.301u {vdd} 28.799u {vdd} 28.801u 0 31.299u 0 31.301u {vdd} 32.299u {vdd} 32.301u 0 34.299u 0 34.301u {vdd} 35.149u {vdd} 35.151u 0 37.299u 0 37.301u {vdd} 38.099u {vdd} 38.101u 0 40.299u 0 40.301u {vdd} 41.049u {vdd} 41.051u 0 43.299u 0 43.301u {vdd} 43.999u {vdd} 44.001u 0 46.299u 0 46.301u {vdd} 46.949u {vdd} 46.951u 0 49.299u 0 49.301u {vdd} 49.899u {vdd} 49.901u 0 52.299u 0 52.301u {vdd} 53.199u {vdd} 53.201u 0 55.299u 0 55.301u {vdd} 56.299u {vdd} 56.301u 0)
rpx2 px2_s px2 500
vw0_4 w0_4_s 0 pwl(0u 0 10.149u 0 10.151u {vdd} 13.149u {vdd} 13.151u 0 22.149u 0 22.151u {vdd} 25.149u {vdd} 25.151u 0 28.149u 0 28.151u {vdd} 31.149u {vdd} 31.151u 0 34.149u 0 34.151u {vdd} 52.149u {vdd} 52.151u 0)
rw0_4 w0_4_s w0_4 500
vw0_3 w0_3_s 0 pwl(0u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0 19.149u 0 19.151u {vdd})
rw0_3 w0_3_s w0_3 500
vw0_2 w0_2_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0 19.149u 0 19.151u {vdd} 22.149u {vdd} 22.151u 0 25.149u 0 25.151u {vdd} 28.149u {vdd} 28.151u 0 31.149u 0 31.151u {vdd} 34.149u {vdd} 34.151u 0 52.149u 0 52.151u {vdd})
rw0_2 w0_2_s w0_2 500
vw0_1 w0_1_s 0 pwl(0u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0 19.149u 0 19.151u {vdd} 22.149u {vdd} 22.151u 0 28.149u 0 28.151u {vdd} 52.149u {vdd} 52.151u 0 55.149u 0 55.151u {vdd})
rw0_1 w0_1_s w0_1 500
vw0_0 w0_0_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0 19.149u 0 19.151u {vdd} 22.149u {vdd} 22.151u 0 28.149u 0 28.151u {vdd} 34.149u {vdd} 34.151u 0 55.149u 0 55.151u {vdd})
rw0_0 w0_0_s w0_0 500
vw1_4 w1_4_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 10.149u 0 10.151u {vdd} 13.149u {vdd} 13.151u 0 25.149u 0 25.151u {vdd} 28.149u {vdd} 28.151u 0 34.149u 0 34.151u {vdd} 52.149u {vdd} 52.151u 0)
rw1_4 w1_4_s w1_4 500
vw1_3 w1_3_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 28.149u 0 28.151u {vdd} 55.149u {vdd} 55.151u 0)
rw1_3 w1_3_s w1_3 500
vw1_2 w1_2_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0 19.149u 0 19.151u {vdd} 28.149u {vdd} 28.151u 0 31.149u 0 31.151u {vdd} 34.149u {vdd} 34.151u 0 55.149u 0 55.151u {vdd})
rw1_2 w1_2_s w1_2 500
vw1_1 w1_1_s 0 pwl(0u 0 25.149u 0 25.151u {vdd} 28.149u {vdd} 28.151u 0 31.149u 0 31.151u {vdd} 52.149u {vdd} 52.151u 0)
rw1_1 w1_1_s w1_1 500
vw1_0 w1_0_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0 19.149u 0 19.151u {vdd} 22.149u {vdd} 22.151u 0 28.149u 0 28.151u {vdd} 34.149u {vdd} 34.151u 0 52.149u 0 52.151u {vdd} 55.149u {vdd} 55.151u 0)
rw1_0 w1_0_s w1_0 500
vw2_4 w2_4_s 0 pwl(0u 0 10.149u 0 10.151u {vdd} 13.149u {vdd} 13.151u 0 22.149u 0 22.151u {vdd} 25.149u {vdd} 25.151u 0 34.149u 0 34.151u {vdd} 55.149u {vdd} 55.151u 0)
rw2_4 w2_4_s w2_4 500
vw2_3 w2_3_s 0 pwl(0u 0 22.149u 0 22.151u {vdd} 25.149u {vdd} 25.151u 0 28.149u 0 28.151u {vdd} 55.149u {vdd} 55.151u 0)
rw2_3 w2_3_s w2_3 500
vw2_2 w2_2_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 22.149u 0 22.151u {vdd} 25.149u {vdd} 25.151u 0 31.149u 0 31.151u {vdd} 34.149u {vdd} 34.151u 0 52.149u 0 52.151u {vdd} 55.149u {vdd} 55.151u 0)
rw2_2 w2_2_s w2_2 500
vw2_1 w2_1_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 22.149u 0 22.151u {vdd} 34.149u {vdd} 34.151u 0 52.149u 0 52.151u {vdd} 55.149u {vdd} 55.151u 0)
rw2_1 w2_1_s w2_1 500
vw2_0 w2_0_s 0 pwl(0u {vdd} 7.149u {vdd} 7.151u 0 25.149u 0 25.151u {vdd} 34.149u {vdd} 34.151u 0 55.149u 0 55.151u {vdd})
rw2_0 w2_0_s w2_0 500

* NEURON
.include ../cells/lusmac_neuron.spice
xdut vdd 0 ibias phi1 phi2 px0 px1 px2 w0_4 w0_3 w0_2 w0_1 w0_0 w1_4 w1_3 w1_2 w1_1 w1_0 w2_4 w2_3 w2_2 w2_1 w2_0 py lusmac_neuron
cpy py 0 20f

.control
save v(py) v(phi2)
tran 10n 58.1u
wrdata py.dat v(py) v(phi2)
.endc
.end
