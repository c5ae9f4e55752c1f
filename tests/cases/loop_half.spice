.subckt loop_half t a vss
g1 a vss t vss 1m
r1 a vss 100k
c1 a vss 0.59155p
g2 vss t a vss 1m
r2 t vss 10k
c2 t vss 10f
cin t vss 5.9155f
.ends loop_half
