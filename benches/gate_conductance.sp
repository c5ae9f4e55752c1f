Signal gate on-resistance over the residue swing

.include cells/insampler.spice
.include cells/comparator.spice

* SUPPLY AND GATE DRIVE
vsupply vdd 0 {vdd}
rgate_on on vdd 50
rgate_off onb 0 50

* GATES UNDER TEST
* The feedback gate of the mdac is an insampler instance too, so one cell covers both.
* Each sampling gate serves either C_S or C_F, about half of the 0.97 pF of a side.
xgate vdd 0 level level bp bn on onb insampler
vlevel level 0 0.6
vtest_p bp level 1m
vtest_n bn level 1m
xcomparator_gate vdd 0 level plate on onb comparator_gate
vtest_c plate level 1m

.control
set num_threads=1
dc vlevel 0.3 0.9 0.01
let r_p = 1m/abs(i(vtest_p))
let r_n = 1m/abs(i(vtest_n))
let r_insampler = max(vecmax(r_p), vecmax(r_n))/1000
let r_comparator = vecmax(1m/abs(i(vtest_c)))/1000
echo "r_insampler_kohm = $&r_insampler"
echo "r_comparator_kohm = $&r_comparator"
.endc

.end
