# Weight registers written all at once in Icarus

## What was found
After the first preparation of a new word every code in the logic bench was wrong. The weights in
the registers of the prepared word were 190977 and 59905 where the word engine had produced 348972,
190977, 12038 and so on (a tracing testbench on the RTL in Icarus, trim 0x8c191023ff8).

## Cause
Each weight register has its own clock gate inside a generate loop, and the gate's enable was
written in the port connection as `weight_write && weight_index == k`. Icarus evaluated that
expression as unknown, so every gate latched x and every register took every weight that the
engine wrote. Yosys and slang read the same code correctly.

## Fix
The enable is a named signal in the loop, compared with a localparam copy of the loop index
(`INDEX`), and the port gets only the signal. The calibration record gates in the top level follow
the same pattern. The logic bench passes since, and the planted weight fault is caught by it.
