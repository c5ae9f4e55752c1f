Two MDAC stages in a loop, settling of a full-scale residue after one of opposite sign

.include cells/mdac.spice
.include cells/comparator.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvcm vcm_src 0 0.6
rvcm vcm_src vcm_l 25
lvcm vcm_l vcm 1n
vvrefp vrefp_src 0 0.72
rvrefp vrefp_src vrefp_l 25
lvrefp vrefp_l vrefp 1n
vvrefn vrefn_src 0 0.08
rvrefn vrefn_src vrefn_l 25
lvrefn vrefn_l vrefn 1n
vvtop vtop_src 0 0.25
rvtop vtop_src vtop_l 25
lvtop vtop_l vtop 1n
* decoupling as placed in adc_core
cdec_vcm vcm 0 20p
cdec_vrefp vrefp 0 20p
cdec_vrefn vrefn 0 20p

* BIAS CURRENTS
iota_a ibias_a 0 20u
iota_b ibias_b 0 20u
icmp_a icmp_a 0 10u
icmp_b icmp_b 0 10u

* INPUT
* The input steps sign while stage A holds its first stretched amplify phase.
vin_p vinp_src 0 pwl(0 0.3835 2895n 0.3835 2896n 0.8165)
vin_n vinn_src 0 pwl(0 0.8165 2895n 0.8165 2896n 0.3835)
rin_p vinp_src vinp 100
rin_n vinn_src vinn 100

* STAGE CONTROLS
* Eight periods with both stages sampling vcm, then two forced chains. With vin = -0.433 V and
* every decision -1, stage A makes r1 = -0.27 V, stage B r2 = +0.03 V and stage A r3 = +0.57 V,
* starting from the opposite sign held on the capacitors of stage B. The mirrored chain follows.
* The last amplify phase of each chain is stretched to 2 us for the final value.
vps_a ps_a_src 0 pwl(0 0 20n 0 20.5n {vdd} 135n {vdd} 135.5n 0 270n 0 270.5n {vdd} 385n {vdd} 385.5n 0 520n 0 520.5n {vdd} 635n {vdd} 635.5n 0 770n 0 770.5n {vdd} 885n {vdd} 885.5n 0 1020n 0 1020.5n {vdd} 1135n {vdd} 1135.5n 0 1270n 0 1270.5n {vdd} 1385n {vdd} 1385.5n 0 1520n 0 1520.5n {vdd} 1635n {vdd} 1635.5n 0 1770n 0 1770.5n {vdd} 1885n {vdd} 1885.5n 0 2020n 0 2020.5n {vdd} 2135n {vdd} 2135.5n 0 2270n 0 2270.5n {vdd} 2385n {vdd} 2385.5n 0 4405n 0 4405.5n {vdd} 4520n {vdd} 4520.5n 0 4655n 0 4655.5n {vdd} 4770n {vdd} 4770.5n 0)
rps_a ps_a_src ps_a 50
vpsd_a psd_a_src 0 pwl(0 0 20n 0 20.5n {vdd} 137n {vdd} 137.5n 0 270n 0 270.5n {vdd} 387n {vdd} 387.5n 0 520n 0 520.5n {vdd} 637n {vdd} 637.5n 0 770n 0 770.5n {vdd} 887n {vdd} 887.5n 0 1020n 0 1020.5n {vdd} 1137n {vdd} 1137.5n 0 1270n 0 1270.5n {vdd} 1387n {vdd} 1387.5n 0 1520n 0 1520.5n {vdd} 1637n {vdd} 1637.5n 0 1770n 0 1770.5n {vdd} 1887n {vdd} 1887.5n 0 2020n 0 2020.5n {vdd} 2137n {vdd} 2137.5n 0 2270n 0 2270.5n {vdd} 2387n {vdd} 2387.5n 0 4405n 0 4405.5n {vdd} 4522n {vdd} 4522.5n 0 4655n 0 4655.5n {vdd} 4772n {vdd} 4772.5n 0)
rpsd_a psd_a_src psd_a 50
vselin_a selin_a_src 0 pwl(0 0 2270n 0 2270.5n {vdd} 2387n {vdd} 2387.5n 0 4655n 0 4655.5n {vdd} 4772n {vdd} 4772.5n 0)
rselin_a selin_a_src selin_a 50
vselaux_a selaux_a_src 0 pwl(0 0 2020n 0 2020.5n {vdd} 2137n {vdd} 2137.5n 0 4405n 0 4405.5n {vdd} 4522n {vdd} 4522.5n 0)
rselaux_a selaux_a_src selaux_a 50
vzero_a zero_a_src 0 pwl(0 0 20n 0 20.5n {vdd} 137n {vdd} 137.5n 0 270n 0 270.5n {vdd} 387n {vdd} 387.5n 0 520n 0 520.5n {vdd} 637n {vdd} 637.5n 0 770n 0 770.5n {vdd} 887n {vdd} 887.5n 0 1020n 0 1020.5n {vdd} 1137n {vdd} 1137.5n 0 1270n 0 1270.5n {vdd} 1387n {vdd} 1387.5n 0 1520n 0 1520.5n {vdd} 1637n {vdd} 1637.5n 0 1770n 0 1770.5n {vdd} 1887n {vdd} 1887.5n 0)
rzero_a zero_a_src zero_a 50
vdacp_a dacp_a_src 0 pwl(0 0 145n 0 145.5n {vdd} 260n {vdd} 260.5n 0 395n 0 395.5n {vdd} 510n {vdd} 510.5n 0 645n 0 645.5n {vdd} 760n {vdd} 760.5n 0 895n 0 895.5n {vdd} 1010n {vdd} 1010.5n 0 1145n 0 1145.5n {vdd} 1260n {vdd} 1260.5n 0 1395n 0 1395.5n {vdd} 1510n {vdd} 1510.5n 0 1645n 0 1645.5n {vdd} 1760n {vdd} 1760.5n 0 1895n 0 1895.5n {vdd} 2010n {vdd} 2010.5n 0 4530n 0 4530.5n {vdd} 4645n {vdd} 4645.5n 0 4780n 0 4780.5n {vdd} 6780n {vdd} 6780.5n 0)
rdacp_a dacp_a_src dacp_a 50
vdacn_a dacn_a_src 0 pwl(0 0 2145n 0 2145.5n {vdd} 2260n {vdd} 2260.5n 0 2395n 0 2395.5n {vdd} 4395n {vdd} 4395.5n 0)
rdacn_a dacn_a_src dacn_a 50
vps_b ps_b_src 0 pwl(0 0 145n 0 145.5n {vdd} 260n {vdd} 260.5n 0 395n 0 395.5n {vdd} 510n {vdd} 510.5n 0 645n 0 645.5n {vdd} 760n {vdd} 760.5n 0 895n 0 895.5n {vdd} 1010n {vdd} 1010.5n 0 1145n 0 1145.5n {vdd} 1260n {vdd} 1260.5n 0 1395n 0 1395.5n {vdd} 1510n {vdd} 1510.5n 0 1645n 0 1645.5n {vdd} 1760n {vdd} 1760.5n 0 1895n 0 1895.5n {vdd} 2010n {vdd} 2010.5n 0 2145n 0 2145.5n {vdd} 2260n {vdd} 2260.5n 0 2395n 0 2395.5n {vdd} 4395n {vdd} 4395.5n 0 4530n 0 4530.5n {vdd} 4645n {vdd} 4645.5n 0 4780n 0 4780.5n {vdd} 6780n {vdd} 6780.5n 0)
rps_b ps_b_src ps_b 50
vpsd_b psd_b_src 0 pwl(0 0 145n 0 145.5n {vdd} 262n {vdd} 262.5n 0 395n 0 395.5n {vdd} 512n {vdd} 512.5n 0 645n 0 645.5n {vdd} 762n {vdd} 762.5n 0 895n 0 895.5n {vdd} 1012n {vdd} 1012.5n 0 1145n 0 1145.5n {vdd} 1262n {vdd} 1262.5n 0 1395n 0 1395.5n {vdd} 1512n {vdd} 1512.5n 0 1645n 0 1645.5n {vdd} 1762n {vdd} 1762.5n 0 1895n 0 1895.5n {vdd} 2012n {vdd} 2012.5n 0 2145n 0 2145.5n {vdd} 2262n {vdd} 2262.5n 0 2395n 0 2395.5n {vdd} 4397n {vdd} 4397.5n 0 4530n 0 4530.5n {vdd} 4647n {vdd} 4647.5n 0 4780n 0 4780.5n {vdd} 6782n {vdd} 6782.5n 0)
rpsd_b psd_b_src psd_b 50
vselin_b selin_b_src 0 pwl(0 0 2145n 0 2145.5n {vdd} 2262n {vdd} 2262.5n 0 2395n 0 2395.5n {vdd} 4397n {vdd} 4397.5n 0 4530n 0 4530.5n {vdd} 4647n {vdd} 4647.5n 0 4780n 0 4780.5n {vdd} 6782n {vdd} 6782.5n 0)
rselin_b selin_b_src selin_b 50
vselaux_b selaux_b_src 0 0
rselaux_b selaux_b_src selaux_b 50
vzero_b zero_b_src 0 pwl(0 0 145n 0 145.5n {vdd} 262n {vdd} 262.5n 0 395n 0 395.5n {vdd} 512n {vdd} 512.5n 0 645n 0 645.5n {vdd} 762n {vdd} 762.5n 0 895n 0 895.5n {vdd} 1012n {vdd} 1012.5n 0 1145n 0 1145.5n {vdd} 1262n {vdd} 1262.5n 0 1395n 0 1395.5n {vdd} 1512n {vdd} 1512.5n 0 1645n 0 1645.5n {vdd} 1762n {vdd} 1762.5n 0 1895n 0 1895.5n {vdd} 2012n {vdd} 2012.5n 0)
rzero_b zero_b_src zero_b 50
vdacp_b dacp_b_src 0 pwl(0 0 20n 0 20.5n {vdd} 135n {vdd} 135.5n 0 270n 0 270.5n {vdd} 385n {vdd} 385.5n 0 520n 0 520.5n {vdd} 635n {vdd} 635.5n 0 770n 0 770.5n {vdd} 885n {vdd} 885.5n 0 1020n 0 1020.5n {vdd} 1135n {vdd} 1135.5n 0 1270n 0 1270.5n {vdd} 1385n {vdd} 1385.5n 0 1520n 0 1520.5n {vdd} 1635n {vdd} 1635.5n 0 1770n 0 1770.5n {vdd} 1885n {vdd} 1885.5n 0 4405n 0 4405.5n {vdd} 4520n {vdd} 4520.5n 0 4655n 0 4655.5n {vdd} 4770n {vdd} 4770.5n 0)
rdacp_b dacp_b_src dacp_b 50
vdacn_b dacn_b_src 0 pwl(0 0 2020n 0 2020.5n {vdd} 2135n {vdd} 2135.5n 0 2270n 0 2270.5n {vdd} 2385n {vdd} 2385.5n 0)
rdacn_b dacn_b_src dacn_b 50

* STAGES
xstage_a vdd 0 outp_b outn_b vinp vinn outp_a outn_a sp_a sn_a vrefp vrefn vcm vtop ibias_a
+ ps_a psd_a selin_a selaux_a zero_a dacp_a dacn_a mdac
xstage_b vdd 0 outp_a outn_a vcm vcm outp_b outn_b sp_b sn_b vrefp vrefn vcm vtop ibias_b
+ ps_b psd_b selin_b selaux_b zero_b dacp_b dacn_b mdac
xcomp_a vdd 0 sp_a sn_a vcm icmp_a ps_a d_a db_a comparator
xcomp_b vdd 0 sp_b sn_b vcm icmp_b ps_b d_b db_b comparator

.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.save v(outp_a) v(outn_a) v(outp_b) v(outn_b)

.control
set num_threads=1
tran 0.1n 6810n 0 0.5n
let residue = v(outp_a) - v(outn_a)
meas tran early_0 find residue at=2495n
meas tran final_0 find residue at=4390n
let distance_0 = abs(residue - final_0)
meas tran inside_0 when distance_0=0.6m fall=last from=2395n to=4390n
let settle_0 = 1e9 * inside_0 - 2395
meas tran early_1 find residue at=4880n
meas tran final_1 find residue at=6775n
let distance_1 = abs(residue - final_1)
meas tran inside_1 when distance_1=0.6m fall=last from=4780n to=6775n
let settle_1 = 1e9 * inside_1 - 4780
let residue_b = v(outp_b) - v(outn_b)
meas tran first_0 find residue at=2255n
meas tran second_0 find residue_b at=2380n
let hop_b_0 = abs(second_0 - (1.8 * first_0 + 0.512))
let hop_a_0 = abs(final_0 - (1.8 * second_0 + 0.512))
meas tran first_1 find residue at=4640n
meas tran second_1 find residue_b at=4765n
let hop_b_1 = abs(second_1 - (1.8 * first_1 - 0.512))
let hop_a_1 = abs(final_1 - (1.8 * second_1 - 0.512))
let transfer_error_mv = 1000 * max(max(hop_b_0, hop_a_0), max(hop_b_1, hop_a_1))
let error_mv = 1000 * max(abs(early_0 - final_0), abs(early_1 - final_1))
let settle_ns = max(settle_0, settle_1)
let residue_pos = final_0
let residue_neg = final_1
echo "error_mv = $&error_mv"
echo "settle_ns = $&settle_ns"
echo "transfer_error_mv = $&transfer_error_mv"
echo "residue_pos_v = $&residue_pos"
echo "residue_neg_v = $&residue_neg"
.endc

.end
