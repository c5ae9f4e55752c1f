Stage A amplifying into stage B, noise of the sampled charge by device

.include cells/mdac.spice
.include cells/comparator.spice
.include cells/bias.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvrefp vrefp_src 0 0.72
rvrefp vrefp_src vrefp_l 25
lvrefp vrefp_l vrefp 1n
vvrefn vrefn_src 0 0.08
rvrefn vrefn_src vrefn_l 25
lvrefn vrefn_l vrefn 1n
vvcm vcm_src 0 0.6
rvcm vcm_src vcm_l 25
lvcm vcm_l vcm 1n
* decoupling as placed in adc_core
xdec_vrefp0 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vrefp1 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vrefp2 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vrefp3 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vrefn0 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vrefn1 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vrefn2 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vrefn3 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vcm0 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vcm3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* BIAS
xbias vdd 0 iota_a iota_b icmp_a icmp_b vtop bias
xdec_vtop0 vtop 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_vtop1 vtop 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* INPUT AND CONTROL LEVELS
vinp_src vinp_s 0 0.6 ac 1
rinp vinp_s vinp 100
vinn_src vinn_s 0 0.6
rinn vinn_s vinn 100
vhigh high_s 0 {vdd}
rhigh high_s high 50
vlow low_s 0 0
rlow low_s low 50

* STAGES
* Stage A amplifies with dacp high, stage B samples it. Both comparators track and hold their
* preamp gates as the auto-zero left them.
xa vdd 0 outp_b outn_b vinp vinn outp_a outn_a sp_a sn_a vrefp vrefn vcm vtop iota_a
+ low low low low low high low mdac
xb vdd 0 outp_a outn_a vcm vcm outp_b outn_b sp_b sn_b vrefp vrefn vcm vtop iota_b
+ high high high low low low low mdac
xcomp_a vdd 0 sp_a sn_a vcm icmp_a high d_a db_a comparator
xcomp_b vdd 0 sp_b sn_b vcm icmp_b high d_b db_b comparator

* HELD NODES
* Nodes that hold charge only are tied in DC through 1e12 H, damped by a noiseless 1e12 Ohm, to
* the levels that charge gives them for a mid-scale residue. Above 1 Hz each tie is only the
* noiseless resistor.
btie_gate_pa tie_gate_pa 0 v = v(xcomp_a.out_n)
ltie_gate_pa tie_gate_pa xcomp_a.gate_p 1e12
rtie_gate_pa tie_gate_pa xcomp_a.gate_p 1e12 noisy=0
btie_gate_na tie_gate_na 0 v = v(xcomp_a.out_p)
ltie_gate_na tie_gate_na xcomp_a.gate_n 1e12
rtie_gate_na tie_gate_na xcomp_a.gate_n 1e12 noisy=0
btie_gate_pb tie_gate_pb 0 v = v(xcomp_b.out_n)
ltie_gate_pb tie_gate_pb xcomp_b.gate_p 1e12
rtie_gate_pb tie_gate_pb xcomp_b.gate_p 1e12 noisy=0
btie_gate_nb tie_gate_nb 0 v = v(xcomp_b.out_p)
ltie_gate_nb tie_gate_nb xcomp_b.gate_n 1e12
rtie_gate_nb tie_gate_nb xcomp_b.gate_n 1e12 noisy=0
* top plates 0.08 V under vtop, moved by C_F's share of the output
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
* charge of stage B over C_S + C_F, 16 and 20 units
eq1 q1 0 xb.topp sp_b 0.444444
eq2 q2 q1 xb.topp xb.fp 0.555556
eq3 q3 q2 xb.topn sn_b -0.444444
eq4 charge q3 xb.topn xb.fn -0.555556

.control
set num_threads=1
op
let residue = v(outp_a) - v(outn_a)
echo "residue_v = $&residue"
* one summary point writes every generator's integrated noise into the noise2 plot
noise v(charge) vinp_src dec 20 100 100g 1
let total_uv = 1e6 * onoise_total
echo "charge_noise_uv = $&total_uv"
print all > noise_generators.txt
.endc

.end
