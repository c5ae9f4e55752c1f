Comparator offset from a successive-approximation search at 4 MHz

.include cells/comparator.spice

.param period=250n
.param ps_delay=20n
.param settle=0.5u
.param decisions=10
.param first_step=20.48m
.param first_fall={ps_delay + 115.25n}
.param first_decision={first_fall + settle}
.param stop_time={first_decision + (decisions - 1)*period + 35n}
.csparam period={period}
.csparam first_decision={first_decision}
.csparam decisions={decisions}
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

* SEARCH
* After each decision the level moves by half the previous step, down when d is high. The tested
* levels reach +-40.9 mV, and the last step is 0.08 mV. The step is taken 40 to 101 ns after the
* decision, while amplify holds the inputs.
vwindow window 0 pulse(0 1 {first_decision + 40n} 1n 1n 59n {period})
bsearch 0 level i = -1p*{first_step/60n}*v(window)*pow(0.5, floor((time - {first_decision})/{period}))*(v(d) - v(db))/{vdd}
cstate level 0 1p
rstate level 0 1t

* INPUT
* The MDAC drives its bottom plates to the references during amplify, with either sign.
vamplify amplify 0 pulse(0 1 {ps_delay + 125n} 0.5n 0.5n 114.5n {period})
vpolarity polarity 0 pulse(0 1 {ps_delay} 1n 1n 249n {2*period})
bsp sp_source 0 v = (1 - v(amplify))*(0.6 + v(level)/2) + v(amplify)*(0.08 + 0.64*v(polarity))
bsn sn_source 0 v = (1 - v(amplify))*(0.6 - v(level)/2) + v(amplify)*(0.72 - 0.64*v(polarity))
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

* The default truncation tolerance lets a whole latch decision pass in one step.
.options trtol=1

.control
set num_threads=1
save v(sp) v(sn) v(d) v(db)
tran 10n $&stop_time
let input = v(sp) - v(sn)
let decided = v(d) - v(db)

* LAST DECISION OF EACH SIGN
* A side that was never decided keeps a time past the run, so its measure fails and voids the run.
let t_low = 2*stop_time
let t_high = 2*stop_time
let k = 0
while k < decisions
  let t_decision = first_decision + k*period
  let t_read = t_decision + 30n
  meas tran margin find decided at=$&t_read
  if margin > 0
    let t_high = t_decision
  else
    let t_low = t_decision
  end
  let k = k + 1
end

* FLIP BRACKET
let t_below = t_low - 1n
let t_above = t_high - 1n
meas tran input_below find input at=$&t_below
meas tran input_above find input at=$&t_above
let offset = 500*(input_below + input_above)
echo "offset_mv = $&offset"
.endc

.end
