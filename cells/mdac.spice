.subckt mdac vdd vss inp inn auxp auxn outp outn sp sn vrefp vrefn vcm vtop ibias ps psd selin selaux zero dacp dacn

.include ota.spice
.include cmfb.spice
.include insampler.spice

* CONTROL COMPLEMENTS
XMINSELIN selin_b selin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load is two or three PMOS gates
XMIPSELIN selin_b selin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS for equal edges
XMINSELAUX selaux_b selaux vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load is two or three PMOS gates
XMIPSELAUX selaux_b selaux vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS for equal edges
XMINPSD psd_b psd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load is two or three PMOS gates
XMIPPSD psd_b psd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS for equal edges

* AMPLIFIER
Xota vdd vss topn topp outp outn cmfb ibias vbias ota
* Both refresh phases are ps, so the sense capacitors hold vcm - vbias when ps falls.
Xcmfb outp outn vcm vbias cmfb ps ps vss cmfb

* SAMPLING CAPACITORS
* 16 units of 27 fF per side against 20 in C_F set the gain of 1.80.
XCSp0 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp1 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp2 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp3 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp4 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp5 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp6 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp7 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp8 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp9 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp10 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp11 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp12 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp13 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp14 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSp15 topp sp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn0 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn1 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn2 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn3 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn4 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn5 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn6 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn7 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn8 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn9 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn10 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn11 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn12 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn13 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn14 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCSn15 topn sn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52

* FEEDBACK CAPACITORS
XCFp0 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp1 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp2 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp3 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp4 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp5 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp6 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp7 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp8 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp9 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp10 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp11 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp12 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp13 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp14 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp15 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp16 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp17 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp18 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFp19 topp fp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn0 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn1 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn2 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn3 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn4 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn5 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn6 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn7 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn8 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn9 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn10 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn11 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn12 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn13 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn14 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn15 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn16 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn17 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn18 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
XCFn19 topn fn sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52

* INPUT GATES
Xinss vdd vss inp inn sp sn selin selin_b insampler
Xinsf vdd vss inp inn fp fn selin selin_b insampler
Xauxs vdd vss auxp auxn sp sn selaux selaux_b insampler
Xauxf vdd vss auxp auxn fp fn selaux selaux_b insampler

* FEEDBACK GATE
* The gate closes when psd falls instead of following pa, so the stage holds its residue in the
* gap after amplify until the next stage has opened its bottom plates.
* An insampler serves as the gate (5.5 kOhm at 0.90 V at ss).
Xfb vdd vss outp outn fp fn psd_b psd insampler

* TOP PLATE RESET
XMTP topp ps vtop vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low level, small for low injection
XMTN topn ps vtop vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low level, small for low injection

* ZERO SWITCHES
XMZSP sp zero vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the output reset
XMZSN sn zero vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the output reset
XMZFP fp zero vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the output reset
XMZFN fn zero vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the output reset

* REFERENCE SWITCHES
XMDPP sp dacp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ C_S follows the reference in a few ns
XMDPN sn dacp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ C_S follows the reference in a few ns
XMDNP sp dacn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ C_S follows the reference in a few ns
XMDNN sn dacn vrefp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ C_S follows the reference in a few ns

.ends mdac
