# Co-simulation time reversal in the convert run

## What failed
The first CI run with the extracted stage voided the convert run at ss: ngspice printed
"Error: time reversal (1.2755396e-05->1.275530515e-05) in Icarus Shim VPI!" three times at a p1
rising edge, and signoff voids a run on any ngspice error.

## Cause
The sequencer runs in Icarus under d_cosim. With `xtrtol=7` ngspice takes longer steps, and it
rejected one that had already passed an input event to Icarus. It then went back by 0.09 ns,
behind the time that Icarus had reached. The shim reports every reversal longer than one tick of
the Verilog time precision, which was 1 ps.

## Fix
The sequencer's time precision is 1 ns (`timescale 1ns / 1ns`). It has no delays of its own and
acts only on p1 rising, so its outputs may move by up to 1 ns, which every control absorbs
because it passes a latch that is transparent in the other phase. A step back shorter than a
tick is then not a reversal. The six convert runs of CI then ran clean (see the README for the
run).
