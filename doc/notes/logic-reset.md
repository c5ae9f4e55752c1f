# Sequencer reset not seen under d_cosim

## What failed
In the first Icarus runs the sequencer never left the unknown state. Its reset is asynchronous on
the falling edge of rst_n, and a reset input that is low from time zero gives no falling edge, so
the reset branch never ran and every output stayed unknown.

## Cause
An input that starts low is never an event. This also holds for the bridge from ngspice into
d_cosim, which only passes changes.

## Fix
The convert testbench holds rst_n low across the first rising edge of p1, which runs the reset
branch, and releases it in the following p2. The reset state is slot 7 of an empty frame with a
calibration next, so the k = 0 controls of the first calibration frame are on the pins before
frame 0 starts.
