# Size of the logic and the time of its flow

## What was found
The routed logic has about 13,300 standard cells and 114,000 um2 of cell area, more than eight
times the drawn MDAC stage, and the flow reports 0.27 mW at tt against the 0.2 mW the plan
allowed. Every figure of the logic's rows is met. The stock OpenROAD flow on it took 1,036 s wall
and 4,107 CPU-s in the CI run of 637db15, the longest run of CI, and because the logic_flow bench
is the last one signoff starts, CI took 33 minutes on 8 cores against the 30 it may take.

## Cause
The word engine and the product code hold four parallel multipliers and a divider that makes four
quotient bits a period (synthesised alone with Yosys and the typical Liberty: word engine
63,900 um2, of which its two 26 x 24 multipliers are about 40,000; product code 35,000 um2, of
which its two 26 x 16 multipliers are about 26,700; sequencer 2,600 um2). In the flow, two steps
took most of the time: the routability-driven global placement, which iterated for about four
minutes at 50 % utilisation and a placement density of 0.65, and the detailed router, which
started from about 6,000 violations.

## What was tried
1. Weights in registers (not kept). The product code held the 16 code weights of the word in use
   in two rotating registers of 8 x 26 bits, written by the word engine during one whole frame
   after each new word, and only added; its multipliers were gone. It passed the cocotb bench
   (0 failures on every run), the trim bench and the planted logic fault, but a new word came into
   use up to 32 periods after the change instead of 23. Through the flow, by hand on 8 threads at
   35 % utilisation: 11,098 cells and 101,803 um2 against 13,562 and 115,757 for the kept logic
   with the same settings, 10.8 against 10.9 minutes of flow, and 0.381 mW against 0.274 mW,
   because the 416 added flip-flops clock every period and the vectorless estimate gives them its
   default activity. The flow was no faster and the power rose, so the multipliers stay.
2. Timing-driven placement off at 50 % (by hand, while a convert run shared the machine for half
   of it): global placement still took 3.1 minutes, in its routability iterations, and detailed
   routing 8.6 minutes; 76 CPU-minutes in all.
3. 35 % utilisation, placement density 0.5 and timing-driven placement off (kept): global placement
   49 s, detailed routing 5.4 minutes, the whole flow 10.9 minutes wall and 46 CPU-minutes by hand
   on 8 threads, against about 68 CPU-minutes before; zero violations, setup slack 106.8 ns, hold
   slack 0.103 ns. The die grows from 461 um to 551 um a side.
4. In CI (fresh clone of 053ed18) the flow with these settings took 917 s wall and 3,813 CPU-s,
   because it shares the machine with the convert runs for its first half. Global placement took
   4.1 minutes there against 0.8 by hand. OpenMP's threads spin while they wait at a barrier, and
   beside other processes the spinning takes the time. With eight busy loops beside it, global
   placement took 4.3 minutes and 987 CPU-s as installed and 1.3 minutes and 61 CPU-s with
   OMP_WAIT_POLICY=PASSIVE (by hand, to the end of placement). On an idle machine the whole flow
   with waiting threads asleep took 9.1 minutes and 36 CPU-minutes.

## Fix
The flow settings of attempt 3 in flow/config.mk, and OMP_WAIT_POLICY=PASSIVE in flow/run.sh.
The runs around the flow were also made to use the machine better:
- The model bench runs its 25 C and row-temperature block runs side by side, and the convert run
  starts its transistor run at once, beside the model's block runs, with a fixed word on the trim
  pins instead of the model's word, which was known only after them.
- `make check` lets signoff run twice as many runs at once as there are cores, so the flow starts
  halfway through the simulations (488 s into the spec checks of 9565eb8 against 862 s in
  4ff8f4c), and the project's own ngspice runs take a nice value of 10, so they give way to it.
  The flow still took 1,020 s there, because the simulations share the cores' hyperthreads.
- The block runs of one corner and temperature are made once in a signoff run and shared by the
  model and convert runs that need them (gilt_radix/blocks.py), which leaves 9 of the 15 sets of
  block runs.

In CI on a fresh clone of cb6fff9 the flow started 414 s into the spec checks and took 882 s and
2,953 CPU-s, and the whole of `.ci/run` took 1,462 s and 9,662 CPU-s on 8 cores.
