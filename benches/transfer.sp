stage transfer: adc_core with forced decisions, stage A sampling vin every period
.include cells/adc_core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrp_src vrp_s 0 0.72
rrp vrp_s vrp_l 25
lrp vrp_l vrefp 1n
vrn_src vrn_s 0 0.08
rrn vrn_s vrn_l 25
lrn vrn_l vrefn 1n
vcm_src vcm_s 0 0.6
rcm vcm_s vcm_l 25
lcm vcm_l vcm 1n

* CLOCKS
vp1_src p1_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 114.5n 250n)
rp1 p1_s p1 50
vp2_src p2_s 0 pulse(0 {vdd} 130n 0.5n 0.5n 114.5n 250n)
rp2 p2_s p2 50

* LOGIC LEVELS
vsel sel_in_src 0 0
rsel sel_in_src sel_in 50
vzero_a zero_a_src 0 0
rzero_a zero_a_src zero_a 50
vzero_b zero_b_src 0 0
rzero_b zero_b_src zero_b 50
vforce_a force_a_src 0 {vdd}
rforce_a force_a_src force_a 50
vpd pd_src 0 0
rpd pd_src pd 50

* INPUT AND FORCED DECISIONS
* Two warm-up periods, then six inputs of each decision sign, one a period. Stage A always takes
* force_val; stage B takes it where its residue stays in the swing. These sources are written by
* `python3 -m gilt_radix.blocks`, whose analysis reads the same points, and a test holds them equal.
vinp vinp_src 0 pwl(
+ 0 0.600000 385.00n 0.600000 390.00n 0.580000 635.00n 0.580000 640.00n 0.300000 885.00n 0.300000
+ 890.00n 0.644000 1135.00n 0.644000 1140.00n 0.364000 1385.00n 0.364000 1390.00n 0.708000 1635.00n 0.708000
+ 1640.00n 0.428000 1885.00n 0.428000 1890.00n 0.772000 2135.00n 0.772000 2140.00n 0.492000 2385.00n 0.492000
+ 2390.00n 0.836000 2635.00n 0.836000 2640.00n 0.556000 2885.00n 0.556000 2890.00n 0.900000 3135.00n 0.900000
+ 3140.00n 0.620000
+ )
rinp vinp_src vinp 100
vinn vinn_src 0 pwl(
+ 0 0.600000 385.00n 0.600000 390.00n 0.620000 635.00n 0.620000 640.00n 0.900000 885.00n 0.900000
+ 890.00n 0.556000 1135.00n 0.556000 1140.00n 0.836000 1385.00n 0.836000 1390.00n 0.492000 1635.00n 0.492000
+ 1640.00n 0.772000 1885.00n 0.772000 1890.00n 0.428000 2135.00n 0.428000 2140.00n 0.708000 2385.00n 0.708000
+ 2390.00n 0.364000 2635.00n 0.364000 2640.00n 0.644000 2885.00n 0.644000 2890.00n 0.300000 3135.00n 0.300000
+ 3140.00n 0.580000
+ )
rinn vinn_src vinn 100
vforce_b force_b_src 0 pwl(
+ 0 0 756.00n 0 756.50n {vdd} 1006.00n {vdd} 1006.50n 0 1256.00n 0
+ 1256.50n {vdd} 1506.00n {vdd} 1506.50n 0 1756.00n 0 1756.50n {vdd} 2256.00n {vdd}
+ 2256.50n 0 2506.00n 0 2506.50n {vdd} 2756.00n {vdd} 2756.50n 0 3006.00n 0
+ 3006.50n {vdd} 3256.00n {vdd} 3256.50n 0
+ )
rforce_b force_b_src force_b 50
vforce_val force_val_src 0 pwl(
+ 0 {vdd} 756.00n {vdd} 756.50n 0 1006.00n 0 1006.50n {vdd} 1256.00n {vdd}
+ 1256.50n 0 1506.00n 0 1506.50n {vdd} 1756.00n {vdd} 1756.50n 0 2006.00n 0
+ 2006.50n {vdd} 2256.00n {vdd} 2256.50n 0 2506.00n 0 2506.50n {vdd} 2756.00n {vdd}
+ 2756.50n 0 3006.00n 0 3006.50n {vdd} 3256.00n {vdd} 3256.50n 0
+ )
rforce_val force_val_src force_val 50

* CONVERTER
xcore vdd 0 vinp vinn vrefp vrefn vcm p1 p2 sel_in zero_a zero_b force_a force_b
+ force_val da dbq pd adc_core

* KLU is faster here, and the residues agree with SPARSE 1.3 within 1 uV.
.options klu reltol=1e-4 vntol=1e-7 abstol=1e-13
.save v(xcore.outp_a) v(xcore.outn_a) v(xcore.outp_b) v(xcore.outn_b)

.control
set num_threads=1
tran 10n 3620n
let residue_a = v(xcore.outp_a) - v(xcore.outn_a)
let residue_b = v(xcore.outp_b) - v(xcore.outn_b)
wrdata residues.txt residue_a residue_b
meas tran last_residue_a_v find residue_a at=3492n
.endc
.end
