noise: stage A amplifying into stage B, the charge that B samples
.include cells/mdac.spice
.include cells/comparator.spice
.include cells/bias.spice
.include benches/noise_stages.spice

* STAGE A
* Amplifies with d1 = +1: dacp high, everything else low.
xa vdd 0 outp_b outn_b vinp vinn outp_a outn_a sp_a sn_a
+ vrefp vrefn vcm vtop iota_a low low low low low high low mdac

* AMPLIFY OPERATING POINT
* The top plates and the CMFB node hold charge only. They are tied in DC to the levels that the
* charge gives them at mid-scale: the OTA input sits 80 mV under vtop and follows C_F's share of
* the output.
btie_topp tie_topp 0 v = v(vtop) - 0.08 + 0.555556*(v(outp_a) - v(vcm))
ltie_topp tie_topp xa.topp 1e12
rtie_topp tie_topp xa.topp 1e12 noisy=0
btie_topn tie_topn 0 v = v(vtop) - 0.08 + 0.555556*(v(outn_a) - v(vcm))
ltie_topn tie_topn xa.topn 1e12
rtie_topn tie_topn xa.topn 1e12 noisy=0
btie_cmfb tie_cmfb 0 v = v(xa.vbias) + (v(outp_a) + v(outn_a))/2 - v(vcm)
ltie_cmfb tie_cmfb xa.cmfb 1e12
rtie_cmfb tie_cmfb xa.cmfb 1e12 noisy=0

* SAMPLED CHARGE
* Differential charge of stage B over C_S + C_F (16 and 20 units), as a voltage
eq1_b q1_b 0 xb.topp sp_b 0.444444
eq2_b q2_b q1_b xb.topp xb.fp 0.555556
eq3_b q3_b q2_b xb.topn sn_b -0.444444
eq4_b charge_b q3_b xb.topn xb.fn -0.555556

.control
set num_threads=1
op
let residue = v(outp_a) - v(outn_a)
echo "residue_v = $&residue"
* one summary point writes each generator's integrated noise, for the table by device group
noise v(charge_b) vinp_src dec 20 100 100g 1
echo "charge_noise_v = $&onoise_total"
print all > noise_generators.txt
noise v(outp_a, outn_a) vinp_src dec 20 100 100g
echo "output_noise_v = $&onoise_total"
.endc
.end
