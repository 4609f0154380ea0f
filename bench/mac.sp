* Lusmac multiply-accumulate linearity, synapse 0 (written by bench/stimulus.py from bench/vectors.py)

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 200n

* CLOCKS, 500 ohm sources with 2 ns edges
vphi1 phi1_s 0 pulse(0 {vdd} 1.1u 2n 2n 1.798u 3u)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse({vdd} 0 1u 2n 2n 1.998u 3u)
rphi2 phi2_s phi2 500

* INPUT PULSES AND WEIGHTS
vpx0 px0_s 0 pwl(0u 0 4.299u 0 4.301u {vdd} 5.299u {vdd} 5.301u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0 16.299u 0 16.301u {vdd} 17.299u {vdd} 17.301u 0 19.299u 0 19.301u {vdd} 20.299u {vdd} 20.301u 0 22.299u 0 22.301u {vdd} 23.299u {vdd} 23.301u 0 25.299u 0 25.301u {vdd} 26.299u {vdd} 26.301u 0 28.299u 0 28.301u {vdd} 29.299u {vdd} 29.301u 0 31.299u 0 31.301u {vdd} 32.299u {vdd} 32.301u 0 34.299u 0 34.301u {vdd} 35.299u {vdd} 35.301u 0 37.299u 0 37.301u {vdd} 38.299u {vdd} 38.301u 0 40.299u 0 40.301u {vdd} 41.299u {vdd} 41.301u 0 43.299u 0 43.301u {vdd} 44.299u {vdd} 44.301u 0 46.299u 0 46.301u {vdd} 47.299u {vdd} 47.301u 0 49.299u 0 49.301u {vdd} 50.299u {vdd} 50.301u 0 52.299u 0 52.301u {vdd} 53.299u {vdd} 53.301u 0 55.299u 0 55.301u {vdd} 56.299u {vdd} 56.301u 0 58.299u 0 58.301u {vdd} 59.299u {vdd} 59.301u 0 61.299u 0 61.301u {vdd} 62.299u {vdd} 62.301u 0 64.299u 0 64.301u {vdd} 65.299u {vdd} 65.301u 0 67.299u 0 67.301u {vdd} 68.299u {vdd} 68.301u 0 70.299u 0 70.301u {vdd} 71.299u {vdd} 71.301u 0 73.299u 0 73.301u {vdd} 74.299u {vdd} 74.301u 0 76.299u 0 76.301u {vdd} 77.299u {vdd} 77.301u 0 79.299u 0 79.301u {vdd} 80.299u {vdd} 80.301u 0 82.299u 0 82.301u {vdd} 83.299u {vdd} 83.301u 0 85.299u 0 85.301u {vdd} 86.299u {vdd} 86.301u 0 88.299u 0 88.301u {vdd} 89.299u {vdd} 89.301u 0 91.299u 0 91.301u {vdd} 92.299u {vdd} 92.301u 0 94.299u 0 94.301u {vdd} 95.299u {vdd} 95.301u 0 97.299u 0 97.301u {vdd} 98.299u {vdd} 98.301u 0 100.299u 0 100.301u {vdd} 100.424u {vdd} 100.426u 0 103.299u 0 103.301u {vdd} 103.424u {vdd} 103.426u 0 106.299u 0 106.301u {vdd} 106.549u {vdd} 106.551u 0 109.299u 0 109.301u {vdd} 109.549u {vdd} 109.551u 0 112.299u 0 112.301u {vdd} 112.799u {vdd} 112.801u 0 115.299u 0 115.301u {vdd} 115.799u {vdd} 115.801u 0)
rpx0 px0_s px0 500
vpx1 px1_s 0 pwl(0u 0)
rpx1 px1_s px1 500
vpx2 px2_s 0 pwl(0u 0)
rpx2 px2_s px2 500
vw0_4 w0_4_s 0 pwl(0u 0 4.149u 0 4.151u {vdd} 52.149u {vdd} 52.151u 0 103.149u 0 103.151u {vdd} 106.149u {vdd} 106.151u 0 109.149u 0 109.151u {vdd} 112.149u {vdd} 112.151u 0 115.149u 0 115.151u {vdd})
rw0_4 w0_4_s w0_4 500
vw0_3 w0_3_s 0 pwl(0u 0 28.149u 0 28.151u {vdd} 52.149u {vdd} 52.151u 0 76.149u 0 76.151u {vdd} 103.149u {vdd} 103.151u 0 106.149u 0 106.151u {vdd} 109.149u {vdd} 109.151u 0 112.149u 0 112.151u {vdd} 115.149u {vdd} 115.151u 0)
rw0_3 w0_3_s w0_3 500
vw0_2 w0_2_s 0 pwl(0u 0 16.149u 0 16.151u {vdd} 28.149u {vdd} 28.151u 0 40.149u 0 40.151u {vdd} 52.149u {vdd} 52.151u 0 64.149u 0 64.151u {vdd} 76.149u {vdd} 76.151u 0 88.149u 0 88.151u {vdd} 103.149u {vdd} 103.151u 0 106.149u 0 106.151u {vdd} 109.149u {vdd} 109.151u 0 112.149u 0 112.151u {vdd} 115.149u {vdd} 115.151u 0)
rw0_2 w0_2_s w0_2 500
vw0_1 w0_1_s 0 pwl(0u 0 10.149u 0 10.151u {vdd} 16.149u {vdd} 16.151u 0 22.149u 0 22.151u {vdd} 28.149u {vdd} 28.151u 0 34.149u 0 34.151u {vdd} 40.149u {vdd} 40.151u 0 46.149u 0 46.151u {vdd} 52.149u {vdd} 52.151u 0 58.149u 0 58.151u {vdd} 64.149u {vdd} 64.151u 0 70.149u 0 70.151u {vdd} 76.149u {vdd} 76.151u 0 82.149u 0 82.151u {vdd} 88.149u {vdd} 88.151u 0 94.149u 0 94.151u {vdd} 103.149u {vdd} 103.151u 0 106.149u 0 106.151u {vdd} 109.149u {vdd} 109.151u 0 112.149u 0 112.151u {vdd} 115.149u {vdd} 115.151u 0)
rw0_1 w0_1_s w0_1 500
vw0_0 w0_0_s 0 pwl(0u 0 7.149u 0 7.151u {vdd} 10.149u {vdd} 10.151u 0 13.149u 0 13.151u {vdd} 16.149u {vdd} 16.151u 0 19.149u 0 19.151u {vdd} 22.149u {vdd} 22.151u 0 25.149u 0 25.151u {vdd} 28.149u {vdd} 28.151u 0 31.149u 0 31.151u {vdd} 34.149u {vdd} 34.151u 0 37.149u 0 37.151u {vdd} 40.149u {vdd} 40.151u 0 43.149u 0 43.151u {vdd} 46.149u {vdd} 46.151u 0 49.149u 0 49.151u {vdd} 52.149u {vdd} 52.151u 0 55.149u 0 55.151u {vdd} 58.149u {vdd} 58.151u 0 61.149u 0 61.151u {vdd} 64.149u {vdd} 64.151u 0 67.149u 0 67.151u {vdd} 70.149u {vdd} 70.151u 0 73.149u 0 73.151u {vdd} 76.149u {vdd} 76.151u 0 79.149u 0 79.151u {vdd} 82.149u {vdd} 82.151u 0 85.149u 0 85.151u {vdd} 88.149u {vdd} 88.151u 0 91.149u 0 91.151u {vdd} 94.149u {vdd} 94.151u 0 97.149u 0 97.151u {vdd} 103.149u {vdd} 103.151u 0 106.149u 0 106.151u {vdd} 109.149u {vdd} 109.151u 0 112.149u 0 112.151u {vdd} 115.149u {vdd} 115.151u 0)
rw0_0 w0_0_s w0_0 500
vw1_4 w1_4_s 0 pwl(0u 0)
rw1_4 w1_4_s w1_4 500
vw1_3 w1_3_s 0 pwl(0u 0)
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
tran 5n 118.1u
wrdata py.dat v(py) v(phi2)
.endc
.end
