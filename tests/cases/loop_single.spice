* Two-pole loop of transconductors and RC for the probe tests.
* T(s) = 1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 2 pi 1 MHz and p2 = 2 pi 1 GHz, where C2 and cin
* together set p2. Unity gain at 786.2 MHz, phase margin 180 - atan(786.2) - atan(0.7862) = 51.90 deg.
.subckt loop_single vss
g1 a vss t vss 1m
r1 a vss 100k
c1 a vss 1.59155p
g2 vss t a vss 1m
r2 t vss 10k
c2 t vss 10f
cin t vss 5.9155f
.ends loop_single
