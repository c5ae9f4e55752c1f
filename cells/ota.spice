.subckt ota vdd vss inp inn outp outn cmfb ibias vbias

* BIAS
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 20 uA diode, long L for mirror accuracy
XMPR vbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ 10 uA, half of the diode
XMPF vfref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5.625 l=1 ad=1.63125 as=1.63125 pd=11.83 ps=11.83  $ 7.5 uA, three eighths of the diode
XRF vfref vss vss sky130_fd_pr__res_high_po_0p35 l=20  $ about 25 kOhm, puts the fold nodes near 0.2 V
XMNP vcasp vbias vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.5 ad=1.9575 as=1.9575 pd=14.08 ps=14.08  $ about 15 uA
XMPD vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 5x source density, leaves about 0.3 V on the sources

* SINK REPLICA
XMNRC vbias grep rrep vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ cascode density
XMNRS rrep vbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.75 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ sized for the current the sink carries at balance

* INPUT PAIR
XMPT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=195 l=1 ad=56.55 as=56.55 pd=390.58 ps=390.58  $ 13 diodes, 260 uA, for the gm that the fold noise is referred to
XMPIP foldn inp tail tail sky130_fd_pr__pfet_01v8 w=97.5 l=0.2 ad=28.275 as=28.275 pd=195.58 ps=195.58  $ short L for low threshold at 0.17 V input CM
XMPIN foldp inn tail tail sky130_fd_pr__pfet_01v8 w=97.5 l=0.2 ad=28.275 as=28.275 pd=195.58 ps=195.58  $ short L for low threshold at 0.17 V input CM

* FOLDED CASCODE
XMPSp srcp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=1 ad=6.525 as=6.525 pd=45.58 ps=45.58  $ 30 uA, so the sinks keep 160 uA
XMPCp outp vcasp srcp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ source density, 0.12 V saturation at the top of the swing
XMNCp outp gcasp foldp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt lowers the booster output, wide for low saturation
XMNSAp foldp vbias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.75 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ two thirds of the sink, fixed, long L for flicker noise
XMNSBp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ one third of the sink, CMFB, long L for flicker noise
XMPSn srcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=1 ad=6.525 as=6.525 pd=45.58 ps=45.58  $ 30 uA, so the sinks keep 160 uA
XMPCn outn vcasp srcn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ source density, 0.12 V saturation at the top of the swing
XMNCn outn gcasn foldn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt lowers the booster output, wide for low saturation
XMNSAn foldn vbias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.75 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ two thirds of the sink, fixed, long L for flicker noise
XMNSBn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ one third of the sink, CMFB, long L for flicker noise

* CASCODE BOOSTERS
* Each booster holds its fold node at vfref. The third one does the same for the sink replica,
* so vbias is the sink gate voltage that carries the balanced current at the real fold voltage.
XMBTp btp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 20 uA, the booster noise falls with its gm
XMBFp gcasp foldp btp btp sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ short L keeps the gate load off the fold node
XMBRp bdp vfref btp btp sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ short L keeps the gate load off the fold node
XMBDp bdp bdp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small gate area puts the mirror doublet above the crossing
XMBMp gcasp bdp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small gate area puts the mirror doublet above the crossing
XMBTn btn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 20 uA, the booster noise falls with its gm
XMBFn gcasn foldn btn btn sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ short L keeps the gate load off the fold node
XMBRn bdn vfref btn btn sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ short L keeps the gate load off the fold node
XMBDn bdn bdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small gate area puts the mirror doublet above the crossing
XMBMn gcasn bdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small gate area puts the mirror doublet above the crossing
XMBTr btr ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08  $ 5 uA
XMBFr grep rrep btr btr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long L for booster gain
XMBRr bdr vfref btr btr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long L for booster gain
XMBDr bdr bdr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L for booster gain
XMBMr grep bdr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L for booster gain

* BOOSTER COMPENSATION
* The boosters crossed over near their mirror doublet and the fold-node pole (23 to 40 deg of
* margin). Load capacitance on each booster output brings the crossing down. The replica loop is off
* the signal path, so it keeps its 5 uA and takes the larger load.
XCBp0 gcasp vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBp1 gcasp vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBp2 gcasp vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBp3 gcasp vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBp4 gcasp vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBp5 gcasp vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBp6 gcasp vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBp7 gcasp vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBn0 gcasn vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBn1 gcasn vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBn2 gcasn vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBn3 gcasn vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBn4 gcasn vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBn5 gcasn vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBn6 gcasn vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBn7 gcasn vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr0 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr1 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr2 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr3 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr4 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr5 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr6 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr7 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr8 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr9 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCBr10 grep vss sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52

.ends ota
