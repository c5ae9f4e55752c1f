bias start-up from supply ramps of 1 us and 1 ms
.include cells/bias.spice

* FAST RAMP
* The loads are the ibias diodes of ota and comparator.
vfast supply_fast 0 pwl(0 0 1u {vdd})
xfast supply_fast 0 meter_fast ota_b_fast cmp_a_fast cmp_b_fast vtop_fast 0 bias
vmeter_fast load_fast meter_fast 0
xload_ota_a_fast load_fast load_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xload_ota_b_fast ota_b_fast ota_b_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xload_cmp_a_fast cmp_a_fast cmp_a_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp_b_fast cmp_b_fast cmp_b_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdecap_fast vtop_fast 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 10 pF held by adc_core

* SLOW RAMP
vslow supply_slow 0 pwl(0 0 1m {vdd})
xslow supply_slow 0 meter_slow ota_b_slow cmp_a_slow cmp_b_slow vtop_slow 0 bias
vmeter_slow load_slow meter_slow 0
xload_ota_a_slow load_slow load_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xload_ota_b_slow ota_b_slow ota_b_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xload_cmp_a_slow cmp_a_slow cmp_a_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp_b_slow cmp_b_slow cmp_b_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdecap_slow vtop_slow 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.control
set num_threads=1
save i(vmeter_fast) i(vmeter_slow)
tran 20n 1.02m 0 100n

* LAST TIME OUTSIDE 2 %
* The sample after the last one outside the band is taken, so the figure errs late by at most one step.
let final_fast = i(vmeter_fast)[length(time)-1]
let final_slow = i(vmeter_slow)[length(time)-1]
let outside_fast = abs(i(vmeter_fast) - final_fast) gt 0.02*abs(final_fast)
let outside_slow = abs(i(vmeter_slow) - final_slow) gt 0.02*abs(final_slow)
let index = vector(length(time))
let settled_fast = time[vecmax(index*outside_fast) + 1]
let settled_slow = time[vecmax(index*outside_slow) + 1]
let start_fast_us = 1e6*(settled_fast - 1u)
let start_slow_us = 1e6*(settled_slow - 1m)
if start_fast_us < 0
  let start_fast_us = 0
end
if start_slow_us < 0
  let start_slow_us = 0
end

* REPORT
let start_us = start_fast_us
if start_slow_us > start_fast_us
  let start_us = start_slow_us
end
let iota_ua = 1e6*final_fast
echo "iota_ua = $&iota_ua"
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "start_us = $&start_us"
.endc
.end
