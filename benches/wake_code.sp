wake_code: adc_core and its logic, codes of one DC level before and after 11 us of power-down
.include cells/adc_core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrp_src vrp_s 0 0.72
rrp vrp_s vrp_l 25
lrp vrp_l vrefp 1n
vrn_src vrn_s 0 0.08
rrn vrn_s vrn_l 25
lrn vrn_l vrefn 1n
vcm_src vcm_s 0 0.60
rcm vcm_s vcm_l 25
lcm vcm_l vcm 1n

* CLOCKS
* p1 rises at 5 ns under reset, so frame 0 starts at 255 ns. Frames 0 to 3 calibrate.
vp1_src p1_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 114.5n 250n)
rp1 p1_s p1 50
vp2_src p2_s 0 pulse(0 {vdd} 130n 0.5n 0.5n 114.5n 250n)
rp2 p2_s p2 50

* INPUT
* +0.30 V differential, near code 768, for the whole run
vinp_src vinp_s 0 0.75
rinp vinp_s vinp 100
vinn_src vinn_s 0 0.45
rinn vinn_s vinn 100

* POWER-DOWN
* pd rises inside frame 7, after three level frames, and falls 11 us later inside a p1 phase.
vpd_src pd_s 0 pwl(0 0 15.3u 0 15.3005u {vdd} 26.3u {vdd} 26.3005u 0)
rpd pd_s pd 50

* CONVERTER
xcore vdd 0 vinp vinn vrefp vrefn vcm p1 p2 sel_in zero_a zero_b force_a force_b force_val da dbq pd adc_core

* LOGIC
* The logic runs in Icarus, with the word on its trim pins in use from reset.
vrst_src rst_a 0 pwl(0 0 180n 0 180.5n {vdd})
vcal_src cal_a 0 0
ain [p1 rst_a pd cal_a da dbq] [d_p1 d_rst d_pd d_cal d_da d_dbq] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
alogic [d_p1 d_rst d_pd d_cal d_da d_dbq]
+ [d_sel d_zero_a d_zero_b d_force_a d_force_b d_force_val
+  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+  dec15 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0
+  kind2 kind1 kind0] logic
.model logic d_cosim simulation="ivlng" sim_args=["convert_logic"] delay=100p
aout [d_sel d_zero_a d_zero_b d_force_a d_force_b d_force_val]
+ [sel_in zero_a zero_b force_a force_b force_val] to_ctrl
.model to_ctrl dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)

.options klu

.save v(pd) v(da) v(dbq)

.control
set num_threads=1
set xtrtol=7
tran 10n 34.3u
eprvcd valid kind2 kind1 kind0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 dec15 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 > decisions.vcd
.endc
.end
