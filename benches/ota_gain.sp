OTA DC gain over the output swing, stage held in amplify

.include cells/mdac.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvcm vcm_src 0 0.6
rvcm vcm_src vcm_l 25
lvcm vcm_l vcm 1n
vvtop vtop_src 0 0.25
rvtop vtop_src vtop_l 25
lvtop vtop_l vtop 1n
* The residue is stepped through the reference inputs, 0.1 V of output per step.
vvrefp vrefp_src 0 pwl(0 0.775 1920n 0.775 1920.5n 0.7125 2320n 0.7125 2320.5n 0.65 2720n 0.65 2720.5n 0.5875 3120n 0.5875 3120.5n 0.525 3520n 0.525 3520.5n 0.4625 3920n 0.4625 3920.5n 0.4 4320n 0.4 4320.5n 0.3375 4720n 0.3375 4720.5n 0.275 5120n 0.275 5120.5n 0.2125 5520n 0.2125 5520.5n 0.15 5920n 0.15 5920.5n 0.0875 6320n 0.0875 6320.5n 0.025)
vvrefn vrefn_src 0 pwl(0 0.025 1920n 0.025 1920.5n 0.0875 2320n 0.0875 2320.5n 0.15 2720n 0.15 2720.5n 0.2125 3120n 0.2125 3120.5n 0.275 3520n 0.275 3520.5n 0.3375 3920n 0.3375 3920.5n 0.4 4320n 0.4 4320.5n 0.4625 4720n 0.4625 4720.5n 0.525 5120n 0.525 5120.5n 0.5875 5520n 0.5875 5520.5n 0.65 5920n 0.65 5920.5n 0.7125 6320n 0.7125 6320.5n 0.775)
rvrefp vrefp_src vrefp_l 25
lvrefp vrefp_l vrefp 1n
rvrefn vrefn_src vrefn_l 25
lvrefn vrefn_l vrefn 1n
* decoupling as placed in adc_core
cdec_vcm vcm 0 20p
cdec_vrefp vrefp 0 20p
cdec_vrefn vrefn 0 20p

* BIAS CURRENTS
iota_dut ibias_dut 0 20u
iota_load ibias_load 0 20u

* CONTROLS
vps ps_src 0 pwl(0 0 20n 0 20.5n {vdd} 135n {vdd} 135.5n 0 270n 0 270.5n {vdd} 385n {vdd} 385.5n 0 520n 0 520.5n {vdd} 635n {vdd} 635.5n 0 770n 0 770.5n {vdd} 885n {vdd} 885.5n 0 1020n 0 1020.5n {vdd} 1135n {vdd} 1135.5n 0 1270n 0 1270.5n {vdd} 1385n {vdd} 1385.5n 0)
rps ps_src ps 50
vpsd psd_src 0 pwl(0 0 20n 0 20.5n {vdd} 137n {vdd} 137.5n 0 270n 0 270.5n {vdd} 387n {vdd} 387.5n 0 520n 0 520.5n {vdd} 637n {vdd} 637.5n 0 770n 0 770.5n {vdd} 887n {vdd} 887.5n 0 1020n 0 1020.5n {vdd} 1137n {vdd} 1137.5n 0 1270n 0 1270.5n {vdd} 1387n {vdd} 1387.5n 0)
rpsd psd_src psd 50
vpa pa_src 0 pwl(0 0 145n 0 145.5n {vdd} 260n {vdd} 260.5n 0 395n 0 395.5n {vdd} 510n {vdd} 510.5n 0 645n 0 645.5n {vdd} 760n {vdd} 760.5n 0 895n 0 895.5n {vdd} 1010n {vdd} 1010.5n 0 1145n 0 1145.5n {vdd} 1260n {vdd} 1260.5n 0 1395n 0 1395.5n {vdd} 1510n {vdd} 1510.5n 0 1520n 0 1520.5n {vdd})
rpa pa_src pa 50
vhigh high_src 0 {vdd}
rhigh high_src high 50
vlow low_src 0 0
rlow low_src low 50

* STAGE UNDER TEST AND ITS LOAD
* The load is a second stage that samples the residue for the whole run.
xdut vdd 0 vcm vcm vcm vcm outp outn sp sn vrefp vrefn vcm vtop ibias_dut
+ ps psd low low psd pa low mdac
xload vdd 0 outp outn vcm vcm load_outp load_outn load_sp load_sn vrefp vrefn vcm vtop ibias_load
+ high high high low low low low mdac

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.save v(outp) v(outn) v(xdut.topp) v(xdut.topn)

.control
set num_threads=1
tran 0.2n 6730n 0 1n
let vod = v(outp) - v(outn)
let vid = v(xdut.topn) - v(xdut.topp)
meas tran vod_0 find vod at=1915n
meas tran vid_0 find vid at=1915n
meas tran vod_1 find vod at=2315n
meas tran vid_1 find vid at=2315n
meas tran vod_2 find vod at=2715n
meas tran vid_2 find vid at=2715n
meas tran vod_3 find vod at=3115n
meas tran vid_3 find vid at=3115n
meas tran vod_4 find vod at=3515n
meas tran vid_4 find vid at=3515n
meas tran vod_5 find vod at=3915n
meas tran vid_5 find vid at=3915n
meas tran vod_6 find vod at=4315n
meas tran vid_6 find vid at=4315n
meas tran vod_7 find vod at=4715n
meas tran vid_7 find vid at=4715n
meas tran vod_8 find vod at=5115n
meas tran vid_8 find vid at=5115n
meas tran vod_9 find vod at=5515n
meas tran vid_9 find vid at=5515n
meas tran vod_10 find vod at=5915n
meas tran vid_10 find vid at=5915n
meas tran vod_11 find vod at=6315n
meas tran vid_11 find vid at=6315n
meas tran vod_12 find vod at=6715n
meas tran vid_12 find vid at=6715n
let gain = 1e12
let gain = min(gain, abs((vod_1 - vod_0) / (vid_1 - vid_0)))
let gain = min(gain, abs((vod_2 - vod_1) / (vid_2 - vid_1)))
let gain = min(gain, abs((vod_3 - vod_2) / (vid_3 - vid_2)))
let gain = min(gain, abs((vod_4 - vod_3) / (vid_4 - vid_3)))
let gain = min(gain, abs((vod_5 - vod_4) / (vid_5 - vid_4)))
let gain = min(gain, abs((vod_6 - vod_5) / (vid_6 - vid_5)))
let gain = min(gain, abs((vod_7 - vod_6) / (vid_7 - vid_6)))
let gain = min(gain, abs((vod_8 - vod_7) / (vid_8 - vid_7)))
let gain = min(gain, abs((vod_9 - vod_8) / (vid_9 - vid_8)))
let gain = min(gain, abs((vod_10 - vod_9) / (vid_10 - vid_9)))
let gain = min(gain, abs((vod_11 - vod_10) / (vid_11 - vid_10)))
let gain = min(gain, abs((vod_12 - vod_11) / (vid_12 - vid_11)))
let gain_db = 20 * log10(gain)
let swing_low = vod_0
let swing_high = vod_12
echo "gain_db = $&gain_db"
echo "vod_first_v = $&swing_low"
echo "vod_last_v = $&swing_high"
.endc

.end
