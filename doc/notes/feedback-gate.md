# Feedback gate opened before the next stage had sampled

## What failed
With the feedback gate of C_F driven by the amplify phase pa, the amplifying stage opened its loop
on the same edge at which the next stage ended its sampling phase. The next stage then sampled a
moving output, and its top plates were pushed below ground in the 10 ns gap and leaked charge. In
mdac_settle the worst step from one residue to the next missed the ideal 1.8 x r - 0.512 V by
2.1 mV at tt and -40 C, 4.7 mV at tt and 125 C, and 30.6 mV at ff and 125 C (schematic, scratch
runs of the first cut).

## Cause
The stage output only holds its value while C_F closes the loop. Once pa fell, the DAC switches
and the feedback gate opened together, so nothing held the output through the gap in which the
other stage's bottom-plate gates were still closed.

## Fix
The feedback gate is now driven by the complement of psd. It closes when the stage's own sampling
ends and opens only when its next sampling phase starts, so the residue stays held through the gap
until the other stage has opened its bottom plates. The mdac no longer takes pa, and ctrl keeps pa
only inside its DAC gating. The worst transfer error is now 0.19 mV at any corner
(mdac_settle, transfer_error_mv, schematic at tt, ss and ff, -40 and 125 C).
