# Size of the logic and the time of its flow

## Design
The 16 decision weights of a word change only when the word does, so we prepare them once and
each frame only adds or subtracts them.

- The word engine is one shift-and-add datapath: a chain weight, a 28-bit accumulator that also
  holds the remainder of a division, a factor register that shifts out inverse-radix bits or
  shifts in quotient bits, and a chain total. One 30-bit adder takes a term in the first cycle of
  each chain index, a product bit in the others, and the roundings. The divider makes one
  restoring step a cycle.
- A new word is prepared into a second register set (scale chain, one division, weight chain) and
  copied into use where a frame starts. Each weight is rounded to 2^-10 LSB, and its register is
  only as wide as the largest weight of any word, 211 bits a set. Inverse radices above 1/1.6 count
  as 1/1.6 in the code weights, which bounds those widths.
- The radix measurement runs the same chains with the 24-bit estimates, and a word change takes
  the datapath first. The measurement then starts its step again.
- Every register that changes rarely sits behind a clock gate (sky130_fd_sc_hd__dlclkp_1 in the
  netlist, a latch model in simulation), so in normal frames only the sequencer and the running
  sum are clocked. In power-down the sum stands still too.

| Item | p1 periods |
|---|---|
| preparation of a new word | 508, in use from the next frame start |
| radix and offset measurement after the last calibration frame | 8,923 |

gilt_radix/product.py follows the RTL: code weights rounded to 2^-10 LSB (WEIGHT_BITS) and inverse
radices limited to INVERSE_LIMIT in the scale, weight and offset chains. A converter with both
radices inside (1.6, 2) gets the same measured word as before, so tests/cases/trim_tt.json keeps
its word.

The convert run's top sets the logic's reset word to its trim word, because the first level frame
starts 33 periods after reset and a preparation takes 508. That run therefore checks the running
sum and the weights that the RTL computes for its reset value, and the preparation by the engine is
checked by the logic and trim benches.

## Power-down
pd passes two flip-flops. From the third p1 edge after it rises no frame starts, a frame in
progress or not yet presented is dropped, valid stays low, and the word engine and the running sum
stand still, so weight, cal_done and a prepared word are kept. The slots run on, so frames keep
their grid of 8 periods. A calibration that pd cuts starts again from A+ after pd falls, and a
measurement in progress resumes. Every clock of the logic except the synchronisers and the slots
stops in power-down, as the note "Logic clocks in power-down" describes. The logic bench holds pd
for 6 frames from inside a normal frame and for 4 frames from inside the calibration frames of a
request, checks that valid stays low and weight is unchanged, and checks every code after it
against the product code.

## What was tried
1. Shift-and-add at two bits a cycle with separate adders for terms, products and the divider, and
   full-width registers for radices down to 1: 44,700 um2 after synthesis (`synth` of the stock
   flow by hand).
2. One adder and one bit a cycle, widths for radices down to 1.6 (kept): 39,024 um2 after
   synthesis, the same way. The measurement then takes 8,923 periods of the 10,000 allowed.
3. The stock flow at 45 % utilisation and a density of 0.6, by hand on 2 cores: hold repair after
   the clock tree buffered 373 endpoints and raised the design area from 42,256 to 49,309 um2, and
   the detailed router started from 2,890 violations, mostly met1 shorts, with over 900 left in its
   fourth pass. It was stopped there. Most hold endpoints were the copy of the prepared weights
   into use, whose two gated clocks have their own skew, and the trim pins into the engine's word.
4. A hold exception on that copy, because the prepared weights stand still for a period before a
   frame start takes them, and a minimum input delay of 115 ns on the static and synchronised
   inputs, which change in p2 like the decisions (kept): 3 hold buffers after the clock tree.
5. 35 % and 0.5 with the stock clock buffers (run 1): 173 clkbuf_16 for the 27 gated clocks,
   3,956 um2 of clock buffers and 47 uW of the 101 uW in normal frames.
6. clkbuf_2 and clkbuf_4, at 30 % and 0.45 (run 2): 1,787 um2 of clock buffers and 0.079 mW. Each
   pass of the detailed router took about 85 CPU-s there as at 35 %, with a larger die.
7. The stock pin access instead of one access point a pin, at 35 %: 177 CPU-s against 58 for each
   pin access, and a slower first routing pass. Stopped after 7 minutes and not kept.
8. 35 % and 0.5 with the small clock buffers, and the sum held in power-down (kept, run 3). The
   detailed router needed four passes, stubborn-tile passes and two more detailed routings after
   antenna repair, 1,225 CPU-s in all for the flow.
9. A 20 % margin on the antenna ratios when global routing repairs them (kept, run 4): six diodes
   at global routing, one detailed routing after the antenna repair instead of two.
10. A 40 % margin (not kept): eleven diodes at global routing, still one detailed routing after the
    antenna repair, and the router needed more passes, 1,116 CPU-s for the flow in 660 s on 2 cores.

The area stays above the 30,000 um2 aimed at. The flip-flops alone are 857 cells and 20,278 um2:
two weight sets of 211 bits, the four calibration records (64), the estimates (48), the engine's
word (44), the weight output (44), the engine datapath (110) and the sequencer. With the tap cells
(1,769 um2) that leaves under 8,000 um2 for the adders, the read multiplexers of the weights, the
clock tree and the control. The flow's CPU time also stays above the 600 s aimed at: detailed
routing takes about 560 of it in run 4, in four full passes and a second routing after the
antenna repair.

## Figures
| Figure | Run 1 | Run 2 | Run 3 | Run 4 |
|---|---|---|---|---|
| cells (without fill and taps) | 4,556 | 4,697 | 4,571 | 4,577 |
| standard-cell area (um2) | 47,059 | 45,918 | 44,610 | 44,625 |
| power in normal frames (mW) | 0.101 | 0.0787 | 0.0707 | 0.0708 |
| power in power-down, p1 running (mW) | 0.0884 | 0.0664 | 0.0473 | 0.0474 |
| worst setup slack, slow and fast (ns) | 99.364 | 99.111 | 99.373 | 99.340 |
| worst hold slack, slow and fast (ns) | 0.100 | 0.100 | 0.096 | 0.114 |
| violations | 0 | 0 | 0 | 0 |
| flow wall time (s) | 509 | 846 | 717 | 565 |
| flow CPU time (s) | 825 | 841 | 1,225 | 862 |

Every run is `signoff sim signoff/gilt_radix.toml logic_flow --corner tt`, which prints these
figures. Run 1: RTL of e730054, 35 % and 0.5, stock clock buffers, 2 cores. Run 2: the same RTL
with the settings of item 6, 1 core. Run 3: RTL and flow/config.mk of 763151d, 2 cores; a first
attempt that shared them with a convert run gave the same figures in 817 s and 1,249 CPU-s. Run 4:
the same with the antenna margin of flow/pre_global_route.tcl, 2 cores. The power is
report_power at tt, 25 C and 1.8 V with the switching activity of the routed netlist in Icarus on
the kit's cell models (flow/power_bench.sv): 200 frames of random decisions once the measurement
of a calibration at radices 1.81 and 1.79 is done, and 200 frames' time with pd high and p1
running. The bench also checks that netlist's measured word against the product code.

The CI run of 44ba81f (`.ci/run` on a fresh clone, 8 cores) gave the figures of run 4 again, with
the flow at 422 s wall and 1,004 CPU-s on 8 threads beside the simulations, against 2,953 CPU-s
for the logic before (CI run of cb6fff9). The area goal of 30,000 um2 stays missed and stands in
signoff/pending.
