.subckt bias vdd vss iota_a iota_b icmp_a icmp_b vtop pd

* BETA MULTIPLIER CORE
xp_mirror  vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide for low vsg at ss, 1.62 V
xp_diode   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn_unit    vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long L, 10 uA unit of every mirror
xn_quad1   vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ four units, K = 4
xn_quad2   vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_quad3   vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_quad4   vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr_degen   degen vss vss sky130_fd_pr__res_high_po w=1 l=21  $ 7.2 kOhm sets 10 uA at tt

* START-UP
* The sense inverter holds xn_kick on while vbn is low and pulls vbp down. Once the core runs it
* draws only the weak pull-up current (0.3 to 1 uA).
xp_weak_en weak_supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens in power-down
xp_weak    sense vss weak_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ very long for sub-uA pull-up
xn_sense   sense vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wins easily over xp_weak
xn_kick    vbp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off below 0.1 V of gate drive

* OUTPUT SINKS
* No cascodes: the comparator's diode leaves these drains at 0.32 V at ss and 1.62 V.
xn_ota_a1  iota_a vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit copies, 2 x 10 uA
xn_ota_a2  iota_a vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_ota_b1  iota_b vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_ota_b2  iota_b vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_cmp_a   icmp_a vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_cmp_b   icmp_b vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VTOP
* vref is 10 uA through a resistor of 3.3 times the core one. The follower runs at the density of
* the replica diode, so vtop sits near vref with under 2 kOhm of output resistance.
xp_top     vgate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ core copy, 10 uA
xn_replica vgate vgate vref vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide for gm, matches the follower
xr_top     vref vss vss sky130_fd_pr__res_high_po w=1 l=72  $ 24 kOhm for 0.25 V at tt
xn_follow1 vdd vgate vtop vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ two replica units at 20 uA
xn_follow2 vdd vgate vtop vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_sink1   vtop vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ unit copies, 2 x 10 uA
xn_sink2   vtop vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* POWER-DOWN
* The core is held at zero current, and the outputs are pulled to vdd so that the OTA and
* comparator mirrors turn off at once instead of drifting off over microseconds.
* The sense node is grounded too: with its pull-up cut it would float up on the leakage of
* xp_weak_en and turn xn_kick on against xp_off.
* The hold devices are long to keep their leakage off the bias at 125 C.
xpd_inv_n  pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_inv_p  pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_off     vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_off     vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_sense_off sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_top_off vgate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ follower off, vtop floats on its decoupling
xp_ota_a_off iota_a pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ota_b_off iota_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_cmp_a_off icmp_a pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_cmp_b_off icmp_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
