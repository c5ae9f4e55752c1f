# One cal_start pulse gave two calibrations

## What failed
A cal_start pulse of 600 ns started two calibration sequences of four frames each, one after the
other, where one was asked for. This was seen in a scratch Icarus testbench of the sequencer with
ideal stages and ctrl's latches in behavioural form. That testbench is not part of the project,
and the logic's own self-checking bench is later work.

## Cause
The request was set whenever the synchronised cal_start was high. The edge that schedules the
calibration cleared it, but the pulse was still high at the next edge and set it again.

## Fix
cal_start passes two flip-flops, because it comes from outside the p1 domain, and the request is
set on the rising edge of the synchronised signal only. A pulse of any length now asks once, and
one that rises on the scheduling edge is served by the calibration that edge starts. The same
scratch testbench then gave one calibration for a 600 ns and for a 5 us pulse, and the records of
the normal frames were unchanged.
