# Comparator decisions lost to the time step

## What failed
With ngspice's default truncation tolerance (trtol = 7) the first comp_offset runs gave wrong
answers: the simulator stepped over whole latch decisions.

## Cause
The time step grows through the quiet part of each period, and the default tolerance let it stay
large across the short regeneration of the latch, so a decision was not resolved as the circuit
would resolve it.

## Fix
The offset bench sets `.options trtol=1`. The convert bench keeps the default: there a wrong
decision near the threshold is absorbed by the redundancy of the next stage, and the calibrated
codes lie within 0.04 LSB of their best-fit lines in every convert run made (signoff sim at tt, ss
and ff and on the three tt samples, schematic). The offset ramp rises in
steps of 0.25 mV within 8 mV of zero, and a down ramp flipped in the same step as the up ramp, so
the bench takes the up ramp alone.
