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
and ff and on the three tt samples, schematic). The offset bench first
used a slow ramp in 0.25 mV steps, which cost 36 CPU-s a run and 90 runs in CI. It now searches by
successive approximation: after each decision the held input moves by half the last step, nine
decisions over plus and minus 20.4 mV with a last step of 0.08 mV, in 6 to 8 CPU-s a run. On the 30
tt samples the offsets agree with the ramp's within 0.15 mV (schematic, signoff sim at tt with both
benches).
