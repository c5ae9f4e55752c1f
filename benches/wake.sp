wake: adc_core converting, 10.5 us of power-down with both clocks running, then wake-up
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
* Period n starts when p1 rises at 5 ns + n * 250 ns. Frame f takes periods 8f + 1 to 8f + 8.
vp1_src p1_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 114.5n 250n)
rp1 p1_s p1 50
vp2_src p2_s 0 pulse(0 {vdd} 130n 0.5n 0.5n 114.5n 250n)
rp2 p2_s p2 50

* CONTROLS OF NORMAL FRAMES
* sel_in is low for the last period of each frame, as the logic drives it after p1 rises, so
* stage A samples vin in the first period of the next. The sources run on through power-down.
vsel_src sel_s 0 pulse({vdd} 0 5.6n 0.5n 0.5n 249.5n 2u)
rsel sel_s sel_in 50
vlow_src low_s 0 0
rzero_a low_s zero_a 50
rzero_b low_s zero_b 50
rforce_a low_s force_a 50
rforce_b low_s force_b 50
rforce_val low_s force_val 50

* POWER-DOWN
* pd rises and falls inside a p1 phase, as an asynchronous pin may.
vpd_src pd_s 0 pwl(0 0 4.3u 0 4.3005u {vdd} 14.8u {vdd} 14.8005u 0)
rpd pd_s pd 50

* INPUT
vinp_src vinp_s 0 0.70
rinp vinp_s vinp 100
vinn_src vinn_s 0 0.50
rinn vinn_s vinn 100

* CONVERTER
xcore vdd 0 vinp vinn vrefp vrefn vcm p1 p2 sel_in zero_a zero_b force_a force_b force_val da dbq pd adc_core

.options klu

.save i(vdd) v(xcore.outp_a) v(xcore.outn_a) v(xcore.outp_b) v(xcore.outn_b)
.save v(xcore.xbias.degen)

.control
set num_threads=1
tran 10n 26.8u

* PROBES
* The core current is read as the voltage across xr_degen, a labelled net of the drawn bias. The
* resistor is linear, so the voltage is within 2 % of its steady value exactly when the current is.
let bias = v(xcore.xbias.degen)
let cm_a = (v(xcore.outp_a) + v(xcore.outn_a))/2
let cm_b = (v(xcore.outp_b) + v(xcore.outn_b))/2
let pd_fall = 14.8u
let run_end = 26.8u

* POWER-DOWN CURRENT
let from_time = pd_fall - 5u
meas tran supply_pd avg i(vdd) from=$&from_time to=$&pd_fall
meas tran supply_run avg i(vdd) from=2.255u to=4.255u
let pd_current_ua = -1e6*supply_pd
let run_current_ua = -1e6*supply_run
echo "pd_current_ua = $&pd_current_ua"
echo "run_current_ua = $&run_current_ua"

* STEADY VALUES
* Taken in frame 1 (periods 9 to 16), the last whole frame before power-down, one for each period
* of the frame. A stage's output common mode is read at the end of its amplify phase: stage A at the
* end of p2, stage B at the end of p1.
meas tran bias_steady avg bias from=2.255u to=4.255u
let steady_a = vector(8)
let steady_b = vector(8)
let slot = 0
while slot < 8
  let at_a = 244n + (9 + slot)*250n
  let at_b = 119n + (9 + slot)*250n
  meas tran level_a find cm_a at=$&at_a
  meas tran level_b find cm_b at=$&at_b
  let steady_a[slot] = level_a
  let steady_b[slot] = level_b
  let slot = slot + 1
end

* BIAS CURRENT AFTER PD FALLS
* The sample after the last one outside 2 % is taken, so the figure errs late by one step at most.
let index = vector(length(time))
let outside = (abs(bias - bias_steady) gt 0.02*abs(bias_steady)) * (time gt pd_fall)
let last_out = vecmax(index*outside)
let bias_settled = pd_fall
if last_out > 0
  let bias_settled = time[last_out + 1]
end

* COMMON MODES AFTER PD FALLS
* A period is out while either stage is more than 5 mV from the steady value of its slot. The
* figure is the next reading of the stage that was out last, so it errs late by a period at most.
let cm_settled = pd_fall
let period = floor((pd_fall - 119n)/250n) + 1
let last_period = floor((run_end - 244n)/250n)
while period <= last_period
  let slot = period - 1 - 8*floor((period - 1)/8)
  let at_a = 244n + period*250n
  let at_b = 119n + period*250n
  meas tran level_a find cm_a at=$&at_a
  meas tran level_b find cm_b at=$&at_b
  if abs(level_b - steady_b[slot]) > 5m
    let cm_settled = at_b + 250n
  end
  if abs(level_a - steady_a[slot]) > 5m
    let cm_settled = at_a + 250n
  end
  let period = period + 1
end

* REPORT
* A wake-up still settling in the last frame of the run is not measured, and no figure is printed.
let wake = cm_settled
if bias_settled > wake
  let wake = bias_settled
end
let wake_us = 1e6*(wake - pd_fall)
let wake_bias_us = 1e6*(bias_settled - pd_fall)
let wake_cm_us = 1e6*(cm_settled - pd_fall)
let degen_mv = 1e3*bias_steady
echo "degen_mv = $&degen_mv"
echo "wake_bias_us = $&wake_bias_us"
echo "wake_cm_us = $&wake_cm_us"
if wake < run_end - 2u
  echo "wake_us = $&wake_us"
else
  echo "wake: still settling 2 us before the end of the run"
end
.endc
.end
