.subckt cmfb outp outn vcm vbias cmfb ph1 ph2 vss

* SENSE CAPACITORS
* Three units per side, a compromise between CM loop gain and output load.
XCCp0 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCCp1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCCp2 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCCn0 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCCn1 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCCn2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52

* REFRESH
XMOP outp ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ resets the output within a few ns
XMON outn ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ resets the output within a few ns
XMB cmfb ph2 vbias vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small to keep injection off the sink gates

.ends cmfb
