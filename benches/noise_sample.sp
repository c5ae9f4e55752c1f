noise: stage A sampling vin, the charge that it holds
.include cells/mdac.spice
.include cells/comparator.spice
.include cells/bias.spice
.include benches/noise_stages.spice

* STAGE A
* Samples vin on its aux input: ps psd selaux high, selin zero dacp dacn low.
xa vdd 0 outp_b outn_b vinp vinn outp_a outn_a sp_a sn_a
+ vrefp vrefn vcm vtop iota_a high high low high low low low mdac

* SAMPLED CHARGE
* Differential charge of stage A over C_S + C_F (16 and 20 units), as a voltage
eq1_a q1_a 0 xa.topp sp_a 0.444444
eq2_a q2_a q1_a xa.topp xa.fp 0.555556
eq3_a q3_a q2_a xa.topn sn_a -0.444444
eq4_a charge_a q3_a xa.topn xa.fn -0.555556

.control
set num_threads=1
op
let residue = v(outp_a) - v(outn_a)
echo "residue_v = $&residue"
noise v(charge_a) vinp_src dec 20 100 100g
echo "charge_noise_v = $&onoise_total"
.endc
.end
