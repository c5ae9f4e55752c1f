Comparator offset from a slow differential ramp at 4 MHz

.include cells/comparator.spice

.param period=250n
.param ps_delay=20n
.param settle=0.5u
.param coarse_time={12*period}
.param fine_time={64*period}
.param ramp_start={settle}
.param fine_start={ramp_start + coarse_time}
.param fine_end={fine_start + fine_time}
.param ramp_end={fine_end + coarse_time}
.param stop_time={ramp_end + period}
.param first_fall={ps_delay + 115.25n}
.csparam period={period}
.csparam ramp_start={ramp_start}
.csparam first_fall={first_fall}
.csparam stop_time={stop_time}

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.6
rvcm vcm_source vcm_mid 25
lvcm vcm_mid vcm 1n
ibias ibias 0 10u

* CLOCK
vps ps_source 0 pulse(0 {vdd} {ps_delay} 0.5n 0.5n 114.5n {period})
rps ps_source ps 50

* INPUT
* The MDAC drives its bottom plates to the references during amplify, with either sign.
* Steps are 0.25 mV inside 8 mV of zero and 1 mV out to 20 mV.
vramp ramp 0 pwl(0 -20m {ramp_start} -20m {fine_start} -8m {fine_end} 8m {ramp_end} 20m)
vamplify amplify 0 pulse(0 1 {ps_delay + 125n} 0.5n 0.5n 114.5n {period})
vpolarity polarity 0 pulse(0 1 {ps_delay} 1n 1n 249n {2*period})
bsp sp_source 0 v = (1 - v(amplify))*(0.6 + v(ramp)/2) + v(amplify)*(0.08 + 0.64*v(polarity))
bsn sn_source 0 v = (1 - v(amplify))*(0.6 - v(ramp)/2) + v(amplify)*(0.72 - 0.64*v(polarity))
rsp sp_source sp 6k
rsn sn_source sn 6k
csp sp 0 0.43p
csn sn 0 0.43p

* DEVICE UNDER TEST
xdut vdd 0 sp sn vcm ibias ps d db comparator

* NEXT-STAGE LOAD
xdn d_load d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp d_load d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn db_load db 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp db_load db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cd d 0 10f
cdb db 0 10f

* DECISION WATCH
* A 20 ns filter keeps any sub-nanosecond glitch out of the flip search.
ewatch_d d_copy 0 d 0 1
rwatch_d d_copy d_slow 1k
cwatch_d d_slow 0 20p
ewatch_db db_copy 0 db 0 1
rwatch_db db_copy db_slow 1k
cwatch_db db_slow 0 20p

* The default truncation tolerance lets a whole latch decision pass in one step.
.options trtol=1

.control
set num_threads=1
save v(sp) v(sn) v(d_slow) v(db_slow)
tran 10n $&stop_time
let input = v(sp) - v(sn)

* FLIP ON THE RAMP
meas tran t_flip when v(d_slow)=v(db_slow) rise=1 from=$&ramp_start
let k_flip = floor((t_flip - first_fall)/period)
let t_after = first_fall + k_flip*period - 1n
let t_before = t_after - period
meas tran input_after find input at=$&t_after
meas tran input_before find input at=$&t_before
let offset = 500*(input_after + input_before)
echo "offset_mv = $&offset"
.endc

.end
