* Both noise decks: the two stages as adc_core connects them, held at DC levels. Every switch gate
* sits on a level through 50 Ohm. Each tie holds a node in DC only, through 1e12 H damped by a
* noiseless 1e12 Ohm.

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
xbias vdd 0 iota_a iota_b icmp_a icmp_b vtop low bias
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

* COMPARATORS
* Both track their inputs and hold their preamp gates as the auto-zero left them. In amplify the
* reference switches hold the bottom plates that comparator A taps.
xcomp_a vdd 0 sp_a sn_a vcm icmp_a high d_a db_a comparator
btie_gate_p_a tie_gate_p_a 0 v = v(xcomp_a.out_n)
ltie_gate_p_a tie_gate_p_a xcomp_a.gate_p 1e12
rtie_gate_p_a tie_gate_p_a xcomp_a.gate_p 1e12 noisy=0
btie_gate_n_a tie_gate_n_a 0 v = v(xcomp_a.out_p)
ltie_gate_n_a tie_gate_n_a xcomp_a.gate_n 1e12
rtie_gate_n_a tie_gate_n_a xcomp_a.gate_n 1e12 noisy=0
xcomp_b vdd 0 sp_b sn_b vcm icmp_b high d_b db_b comparator
btie_gate_p_b tie_gate_p_b 0 v = v(xcomp_b.out_n)
ltie_gate_p_b tie_gate_p_b xcomp_b.gate_p 1e12
rtie_gate_p_b tie_gate_p_b xcomp_b.gate_p 1e12 noisy=0
btie_gate_n_b tie_gate_n_b 0 v = v(xcomp_b.out_p)
ltie_gate_n_b tie_gate_n_b xcomp_b.gate_n 1e12
rtie_gate_n_b tie_gate_n_b xcomp_b.gate_n 1e12 noisy=0

* STAGE B
* Samples stage A's output: ps psd selin high, selaux zero dacp dacn low.
xb vdd 0 outp_a outn_a vcm vcm outp_b outn_b sp_b sn_b
+ vrefp vrefn vcm vtop iota_b high high high low low low low mdac
