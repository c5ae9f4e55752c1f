* Differential two-pole loop for the probe tests, two halves joined by cx.
* In differential mode the first node holds c1 + 2 cx = 1.59155 pF, so T(s) is that of loop_single:
* 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 2 pi 1 MHz, p2 = 2 pi 1 GHz, phase margin 51.90 deg.
* In common mode it holds c1 alone, p1 = 2 pi 2.6904 MHz: unity at 1.495 GHz and a phase margin
* of 180 - atan(555.8) - atan(1.4954) = 33.87 deg.
.subckt loop_pair vss
.include loop_half.spice
xp tp ap vss loop_half
xn tn an vss loop_half
cx ap an 0.5p
.ends loop_pair
