convert: adc_core and its logic, 4 calibration frames and 9 DC levels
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
* p1 rises at 5 ns under reset (k = 14 of an empty frame), so frame 0 starts at 255 ns.
vp1_src p1_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 114.5n 250n)
rp1 p1_s p1 50
vp2_src p2_s 0 pulse(0 {vdd} 130n 0.5n 0.5n 114.5n 250n)
rp2 p2_s p2 50

* INPUT
* Frames 0 to 3 calibrate with vin held at +0.45 V, frames 4 to 12 convert one level each.
* A level is applied 500 ns after the previous frame has sampled.
vinp_src vinp_s 0 pwl
+ 0 0.82500 6755n 0.82500 6775n 0.30500 8755n 0.30500
+ 8775n 0.37875 10755n 0.37875 10775n 0.45250 12755n 0.45250
+ 12775n 0.52625 14755n 0.52625 14775n 0.60000 16755n 0.60000
+ 16775n 0.67375 18755n 0.67375 18775n 0.74750 20755n 0.74750
+ 20775n 0.82125 22755n 0.82125 22775n 0.89500
rinp vinp_s vinp 100
vinn_src vinn_s 0 pwl
+ 0 0.37500 6755n 0.37500 6775n 0.89500 8755n 0.89500
+ 8775n 0.82125 10755n 0.82125 10775n 0.74750 12755n 0.74750
+ 12775n 0.67375 14755n 0.67375 14775n 0.60000 16755n 0.60000
+ 16775n 0.52625 18755n 0.52625 18775n 0.45250 20755n 0.45250
+ 20775n 0.37875 22755n 0.37875 22775n 0.30500
rinn vinn_s vinn 100

* POWER-DOWN
vpd_src pd_s 0 0
rpd pd_s pd 50

* CONVERTER
xcore vdd 0 vinp vinn vrefp vrefn vcm p1 p2 sel_in zero_a zero_b force_a force_b force_val da dbq pd adc_core

* LOGIC
* The logic runs in Icarus. Reset is held across the first p1 edge and released in p2. The
* measurement needs more time than the run has, so the codes use the word on the trim pins, which
* convert_logic fixes when the run compiles it.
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

* KLU is faster than SPARSE 1.3 on this transient.
.options klu

.save v(vinp) v(vinn) v(vdd) i(vdd) v(da) v(dbq)
.save v(xcore.outp_a) v(xcore.outn_a) v(xcore.outp_b) v(xcore.outn_b)

.control
set num_threads=1
* The XSPICE devices would drop trtol to 1 for the whole circuit: keep the default of 7.
set xtrtol=7
* The print step also caps the internal step, so it is kept well above the edge steps.
tran 10n 27.1u

* levels as sampled at the end of k = 0 of each frame
let vin_diff = v(vinp) - v(vinn)
let frame = 0
while frame < 13
  let at_time = 365n + frame * 2u
  meas tran level find vin_diff at=$&at_time
  echo "$&frame $&level" >> levels.txt
  let frame = frame + 1
end

* supply power over the nine level frames
let supply_power = -v(vdd) * i(vdd)
meas tran mean_power avg supply_power from=8.255u to=26.255u
let power = mean_power * 1e3
echo "power_mw = $&power"

eprvcd valid kind2 kind1 kind0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 dec15 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 > decisions.vcd
.endc
.end
