.include mdac.spice
.include comparator.spice
.include bias.spice
.include ctrl.spice

.subckt adc_core vdd vss vinp vinn vrefp vrefn vcm p1 p2 sel_in zero_a zero_b force_a force_b force_val da dbq pd

* BIAS AND CONTROL
xbias vdd vss iota_a iota_b icmp_a icmp_b vtop pd bias
xctrl vdd vss p1 p2 da db sel_in zero_a zero_b force_a force_b force_val dbq
+ ps_a psd_a selin_a selaux_a zero_sw_a dacp_a dacn_a
+ ps_b psd_b selin_b zero_sw_b dacp_b dacn_b pd ctrl

* STAGE A
* Samples vin on its aux input at k = 0 and stage B's output after that.
xmdac_a vdd vss outp_b outn_b vinp vinn outp_a outn_a sp_a sn_a vrefp vrefn vcm vtop iota_a
+ ps_a psd_a selin_a selaux_a zero_sw_a dacp_a dacn_a mdac
xcomp_a vdd vss sp_a sn_a vcm icmp_a ps_a da da_n comparator

* STAGE B
* Its aux input is unused: tied to vcm with its select held off.
xmdac_b vdd vss outp_a outn_a vcm vcm outp_b outn_b sp_b sn_b vrefp vrefn vcm vtop iota_b
+ ps_b psd_b selin_b vss zero_sw_b dacp_b dacn_b mdac
xcomp_b vdd vss sp_b sn_b vcm icmp_b ps_b db db_n comparator

* REFERENCE DECOUPLING
* 20 pF on each reference, drawn as 50 um squares
xdec_rp1 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_rp2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_rp3 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_rp4 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_rn1 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_rn2 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_rn3 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_rn4 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_cm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_cm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_cm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_cm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 10 pF on vtop: each top-plate reset pulls about 2 pF of charge from it
xdec_top1 vtop vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec_top2 vtop vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* WIRE LOADS
cw_outp_a outp_a vss 40f  $ wire, stage A to stage B and comparator
cw_outn_a outn_a vss 40f  $ wire
cw_outp_b outp_b vss 40f  $ wire
cw_outn_b outn_b vss 40f  $ wire
cw_vinp vinp vss 30f      $ wire from the pad ring
cw_vinn vinn vss 30f      $ wire
cw_da da vss 10f          $ wire
cw_db db vss 10f          $ wire

.ends adc_core
