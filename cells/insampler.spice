.subckt insampler vdd vss inp inn bp bn on onb

XMNP bp on inp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ long lvt keeps overdrive at 0.90 V, 5.5 kOhm there at ss with the PMOS
XMPP bp onb inp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ shortest L for the lowest threshold
XMNN bn on inn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ long lvt keeps overdrive at 0.90 V, 5.5 kOhm there at ss with the PMOS
XMPN bn onb inn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ shortest L for the lowest threshold

.ends insampler
