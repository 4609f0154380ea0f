* Lusmac drift with fixed inputs (written by bench/stimulus.py from bench/vectors.py)

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 200n
xcib ibias 0 cparasitic c=100f

* CLOCKS, 500 ohm sources with 2 ns edges
* PHI1 is high with PHI2 for the first 50 ns, so that the sampled node does not float
* in the operating point
vphi1 phi1_s 0 pwl(0u {vdd} 0.049u {vdd} 0.051u 0 1.1u 0 1.102u {vdd} 2.9u {vdd} 2.902u 0 4.1u 0 4.102u {vdd} 5.9u {vdd} 5.902u 0 7.1u 0 7.102u {vdd} 8.9u {vdd} 8.902u 0 10.1u 0 10.102u {vdd} 11.9u {vdd} 11.902u 0 13.1u 0 13.102u {vdd} 14.9u {vdd} 14.902u 0 16.1u 0 16.102u {vdd} 17.9u {vdd} 17.902u 0 19.1u 0 19.102u {vdd} 20.9u {vdd} 20.902u 0 22.1u 0 22.102u {vdd} 23.9u {vdd} 23.902u 0 25.1u 0 25.102u {vdd} 26.9u {vdd} 26.902u 0 28.1u 0 28.102u {vdd} 29.9u {vdd} 29.902u 0 31.1u 0 31.102u {vdd} 32.9u {vdd} 32.902u 0 34.1u 0 34.102u {vdd} 35.9u {vdd} 35.902u 0 37.1u 0 37.102u {vdd} 38.9u {vdd} 38.902u 0 40.1u 0 40.102u {vdd} 41.9u {vdd} 41.902u 0 43.1u 0 43.102u {vdd} 44.9u {vdd} 44.902u 0 46.1u 0 46.102u {vdd} 47.9u {vdd} 47.902u 0 49.1u 0 49.102u {vdd} 50.9u {vdd} 50.902u 0 52.1u 0 52.102u {vdd} 53.9u {vdd} 53.902u 0 55.1u 0 55.102u {vdd} 56.9u {vdd} 56.902u 0 58.1u 0 58.102u {vdd} 59.9u {vdd} 59.902u 0 61.1u 0 61.102u {vdd} 62.9u {vdd} 62.902u 0 64.1u 0 64.102u {vdd} 65.9u {vdd} 65.902u 0 67.1u 0 67.102u {vdd} 68.9u {vdd} 68.902u 0 70.1u 0 70.102u {vdd} 71.9u {vdd} 71.902u 0 73.1u 0 73.102u {vdd} 74.9u {vdd} 74.902u 0 76.1u 0 76.102u {vdd} 77.9u {vdd} 77.902u 0 79.1u 0 79.102u {vdd} 80.9u {vdd} 80.902u 0 82.1u 0 82.102u {vdd} 83.9u {vdd} 83.902u 0 85.1u 0 85.102u {vdd} 86.9u {vdd} 86.902u 0 88.1u 0 88.102u {vdd} 89.9u {vdd} 89.902u 0 91.1u 0 91.102u {vdd} 92.9u {vdd} 92.902u 0 94.1u 0 94.102u {vdd} 95.9u {vdd} 95.902u 0 97.1u 0 97.102u {vdd} 98.9u {vdd} 98.902u 0)
rphi1 phi1_s phi1 500
vphi2 phi2_s 0 pulse({vdd} 0 1u 2n 2n 1.998u 3u)
rphi2 phi2_s phi2 500

* INPUT PULSES AND WEIGHTS
vpx0 px0_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 2.099u {vdd} 2.101u 0 4.299u 0 4.301u {vdd} 5.099u {vdd} 5.101u 0 7.299u 0 7.301u {vdd} 8.099u {vdd} 8.101u 0 10.299u 0 10.301u {vdd} 11.099u {vdd} 11.101u 0 13.299u 0 13.301u {vdd} 14.099u {vdd} 14.101u 0 16.299u 0 16.301u {vdd} 17.099u {vdd} 17.101u 0 19.299u 0 19.301u {vdd} 20.099u {vdd} 20.101u 0 22.299u 0 22.301u {vdd} 23.099u {vdd} 23.101u 0 25.299u 0 25.301u {vdd} 26.099u {vdd} 26.101u 0 28.299u 0 28.301u {vdd} 29.099u {vdd} 29.101u 0 31.299u 0 31.301u {vdd} 32.099u {vdd} 32.101u 0 34.299u 0 34.301u {vdd} 35.099u {vdd} 35.101u 0 37.299u 0 37.301u {vdd} 38.099u {vdd} 38.101u 0 40.299u 0 40.301u {vdd} 41.099u {vdd} 41.101u 0 43.299u 0 43.301u {vdd} 44.099u {vdd} 44.101u 0 46.299u 0 46.301u {vdd} 47.099u {vdd} 47.101u 0 49.299u 0 49.301u {vdd} 50.099u {vdd} 50.101u 0 52.299u 0 52.301u {vdd} 53.099u {vdd} 53.101u 0 55.299u 0 55.301u {vdd} 56.099u {vdd} 56.101u 0 58.299u 0 58.301u {vdd} 59.099u {vdd} 59.101u 0 61.299u 0 61.301u {vdd} 62.099u {vdd} 62.101u 0 64.299u 0 64.301u {vdd} 65.099u {vdd} 65.101u 0 67.299u 0 67.301u {vdd} 68.099u {vdd} 68.101u 0 70.299u 0 70.301u {vdd} 71.099u {vdd} 71.101u 0 73.299u 0 73.301u {vdd} 74.099u {vdd} 74.101u 0 76.299u 0 76.301u {vdd} 77.099u {vdd} 77.101u 0 79.299u 0 79.301u {vdd} 80.099u {vdd} 80.101u 0 82.299u 0 82.301u {vdd} 83.099u {vdd} 83.101u 0 85.299u 0 85.301u {vdd} 86.099u {vdd} 86.101u 0 88.299u 0 88.301u {vdd} 89.099u {vdd} 89.101u 0 91.299u 0 91.301u {vdd} 92.099u {vdd} 92.101u 0 94.299u 0 94.301u {vdd} 95.099u {vdd} 95.101u 0 97.299u 0 97.301u {vdd} 98.099u {vdd} 98.101u 0)
rpx0 px0_s px0 500
vpx1 px1_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 1.899u {vdd} 1.901u 0 4.299u 0 4.301u {vdd} 4.899u {vdd} 4.901u 0 7.299u 0 7.301u {vdd} 7.899u {vdd} 7.901u 0 10.299u 0 10.301u {vdd} 10.899u {vdd} 10.901u 0 13.299u 0 13.301u {vdd} 13.899u {vdd} 13.901u 0 16.299u 0 16.301u {vdd} 16.899u {vdd} 16.901u 0 19.299u 0 19.301u {vdd} 19.899u {vdd} 19.901u 0 22.299u 0 22.301u {vdd} 22.899u {vdd} 22.901u 0 25.299u 0 25.301u {vdd} 25.899u {vdd} 25.901u 0 28.299u 0 28.301u {vdd} 28.899u {vdd} 28.901u 0 31.299u 0 31.301u {vdd} 31.899u {vdd} 31.901u 0 34.299u 0 34.301u {vdd} 34.899u {vdd} 34.901u 0 37.299u 0 37.301u {vdd} 37.899u {vdd} 37.901u 0 40.299u 0 40.301u {vdd} 40.899u {vdd} 40.901u 0 43.299u 0 43.301u {vdd} 43.899u {vdd} 43.901u 0 46.299u 0 46.301u {vdd} 46.899u {vdd} 46.901u 0 49.299u 0 49.301u {vdd} 49.899u {vdd} 49.901u 0 52.299u 0 52.301u {vdd} 52.899u {vdd} 52.901u 0 55.299u 0 55.301u {vdd} 55.899u {vdd} 55.901u 0 58.299u 0 58.301u {vdd} 58.899u {vdd} 58.901u 0 61.299u 0 61.301u {vdd} 61.899u {vdd} 61.901u 0 64.299u 0 64.301u {vdd} 64.899u {vdd} 64.901u 0 67.299u 0 67.301u {vdd} 67.899u {vdd} 67.901u 0 70.299u 0 70.301u {vdd} 70.899u {vdd} 70.901u 0 73.299u 0 73.301u {vdd} 73.899u {vdd} 73.901u 0 76.299u 0 76.301u {vdd} 76.899u {vdd} 76.901u 0 79.299u 0 79.301u {vdd} 79.899u {vdd} 79.901u 0 82.299u 0 82.301u {vdd} 82.899u {vdd} 82.901u 0 85.299u 0 85.301u {vdd} 85.899u {vdd} 85.901u 0 88.299u 0 88.301u {vdd} 88.899u {vdd} 88.901u 0 91.299u 0 91.301u {vdd} 91.899u {vdd} 91.901u 0 94.299u 0 94.301u {vdd} 94.899u {vdd} 94.901u 0 97.299u 0 97.301u {vdd} 97.899u {vdd} 97.901u 0)
rpx1 px1_s px1 500
vpx2 px2_s 0 pwl(0u 0 1.299u 0 1.301u {vdd} 2.299u {vdd} 2.301u 0 4.299u 0 4.301u {vdd} 5.299u {vdd} 5.301u 0 7.299u 0 7.301u {vdd} 8.299u {vdd} 8.301u 0 10.299u 0 10.301u {vdd} 11.299u {vdd} 11.301u 0 13.299u 0 13.301u {vdd} 14.299u {vdd} 14.301u 0 16.299u 0 16.301u {vdd} 17.299u {vdd} 17.301u 0 19.299u 0 19.301u {vdd} 20.299u {vdd} 20.301u 0 22.299u 0 22.301u {vdd} 23.299u {vdd} 23.301u 0 25.299u 0 25.301u {vdd} 26.299u {vdd} 26.301u 0 28.299u 0 28.301u {vdd} 29.299u {vdd} 29.301u 0 31.299u 0 31.301u {vdd} 32.299u {vdd} 32.301u 0 34.299u 0 34.301u {vdd} 35.299u {vdd} 35.301u 0 37.299u 0 37.301u {vdd} 38.299u {vdd} 38.301u 0 40.299u 0 40.301u {vdd} 41.299u {vdd} 41.301u 0 43.299u 0 43.301u {vdd} 44.299u {vdd} 44.301u 0 46.299u 0 46.301u {vdd} 47.299u {vdd} 47.301u 0 49.299u 0 49.301u {vdd} 50.299u {vdd} 50.301u 0 52.299u 0 52.301u {vdd} 53.299u {vdd} 53.301u 0 55.299u 0 55.301u {vdd} 56.299u {vdd} 56.301u 0 58.299u 0 58.301u {vdd} 59.299u {vdd} 59.301u 0 61.299u 0 61.301u {vdd} 62.299u {vdd} 62.301u 0 64.299u 0 64.301u {vdd} 65.299u {vdd} 65.301u 0 67.299u 0 67.301u {vdd} 68.299u {vdd} 68.301u 0 70.299u 0 70.301u {vdd} 71.299u {vdd} 71.301u 0 73.299u 0 73.301u {vdd} 74.299u {vdd} 74.301u 0 76.299u 0 76.301u {vdd} 77.299u {vdd} 77.301u 0 79.299u 0 79.301u {vdd} 80.299u {vdd} 80.301u 0 82.299u 0 82.301u {vdd} 83.299u {vdd} 83.301u 0 85.299u 0 85.301u {vdd} 86.299u {vdd} 86.301u 0 88.299u 0 88.301u {vdd} 89.299u {vdd} 89.301u 0 91.299u 0 91.301u {vdd} 92.299u {vdd} 92.301u 0 94.299u 0 94.301u {vdd} 95.299u {vdd} 95.301u 0 97.299u 0 97.301u {vdd} 98.299u {vdd} 98.301u 0)
rpx2 px2_s px2 500
vw0_4 w0_4_s 0 pwl(0u 0)
rw0_4 w0_4_s w0_4 500
vw0_3 w0_3_s 0 pwl(0u 0)
rw0_3 w0_3_s w0_3 500
vw0_2 w0_2_s 0 pwl(0u {vdd})
rw0_2 w0_2_s w0_2 500
vw0_1 w0_1_s 0 pwl(0u {vdd})
rw0_1 w0_1_s w0_1 500
vw0_0 w0_0_s 0 pwl(0u {vdd})
rw0_0 w0_0_s w0_0 500
vw1_4 w1_4_s 0 pwl(0u {vdd})
rw1_4 w1_4_s w1_4 500
vw1_3 w1_3_s 0 pwl(0u {vdd})
rw1_3 w1_3_s w1_3 500
vw1_2 w1_2_s 0 pwl(0u 0)
rw1_2 w1_2_s w1_2 500
vw1_1 w1_1_s 0 pwl(0u {vdd})
rw1_1 w1_1_s w1_1 500
vw1_0 w1_0_s 0 pwl(0u {vdd})
rw1_0 w1_0_s w1_0 500
vw2_4 w2_4_s 0 pwl(0u 0)
rw2_4 w2_4_s w2_4 500
vw2_3 w2_3_s 0 pwl(0u 0)
rw2_3 w2_3_s w2_3 500
vw2_2 w2_2_s 0 pwl(0u 0)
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
save v(py) v(phi2)
tran 10n 100.1u
wrdata py.dat v(py) v(phi2)
.endc
.end
