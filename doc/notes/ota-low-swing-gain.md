# OTA gain at the low end of the swing

## What failed
A plain folded cascode with a PMOS input pair was estimated by hand at about 58 dB of DC gain with
an output at 0.30 V, where the NMOS cascode and the NMOS sink share 0.30 V and both leave
saturation. The specification asks for 66 dB over the whole 1.2 Vpp differential swing at every
corner.

## Cause
The sink needs about 0.13 V and the cascode about 0.15 V at 75 uA, so at 0.30 V the cascode runs
with almost no margin and its output resistance collapses.

## Fix
Each NMOS cascode gets a small single-ended booster that holds its fold node at vfref, about
0.125 V (5 uA through a res_high_po). A third booster holds a 1/16 replica of the sink at the same
fold voltage, and the replica makes vbias for the CMFB, so the balanced current does not depend on
the fold voltage. The least gain over the swing is 78.3 dB at tt, 75.4 dB at ss and 71.6 dB at ff
(ota_gain, schematic). ff keeps the smallest margin, because the sink runs at about 0.13 V of
drain voltage at 125 C. The boosters are inside the amplify loop. Their local loops are taken by ota_loop, which
first found them short of margin (see the note on booster phase margin). The residue at ss is within 0.0003 mV of
its final value 100 ns into the amplify phase (mdac_settle, schematic).

## Later change
For lower sink flicker noise the sinks are now 0.75 um long, and vfref carries 7.5 uA, so the fold
nodes sit near 0.2 V. With 30 uA in each PMOS branch the cascodes need less voltage, and the least
gain over the swing rose (see the note on OTA noise).
