# Convert run time

## What failed
The first convert run at tt (26.6 us of 4 calibration and 9 level frames) took about 50 minutes of
CPU time, far above the 8 CPU-minute budget.

## Cause
ngspice caps its internal time step at the print step. With a print step of 0.5 ns every 250 ns
period cost at least 500 time points, although the circuit is quiet for most of each phase. Each
Newton iteration of the converter costs about 3 ms of device evaluation. A tighter relative
tolerance of 1e-4 doubled the number of time points again.

## Fix
The bench uses a print step of 10 ns and ngspice's default tolerances, so the step is set by the
clock edges and the settling. A 1.3 us slice went from 4,788 to 3,024 time points. About 300 of
the 400 points left in each period sit within 2 ns of the four clock edges, where the ctrl gates,
the comparators and the switch transients all move. Relaxing vntol, abstol or trtol gave no
further gain (scratch runs of the same deck at tt, schematic). A whole run now takes about
13.5 CPU minutes at tt (3,235 s of user time for `signoff sim ... convert --corner tt`, four runs
side by side) and about 19 minutes of wall time at ss beside seven other runs, which is still over
the budget.

The XSPICE devices had also lowered trtol to 1 for the whole circuit, and SPARSE 1.3 was the
solver. The bench now runs KLU with `set xtrtol=7`, which took a schematic run at tt from 1,001 to
409 CPU-s with the code values of the nine levels within 0.06 LSB of each other (signoff sim at tt,
both decks). With the drawn stage see the note on the extracted run time.
