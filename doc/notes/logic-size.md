# Size of the logic and the time of its flow

## Design
The 16 decision weights of a word change only when the word does, so the logic now prepares them
once and each frame only adds or subtracts them.

- The word engine is one shift-and-add datapath: a chain weight, a 28-bit accumulator that also
  holds the remainder of a division, a factor register that shifts out inverse-radix bits or
  shifts in quotient bits, and a chain total. One 30-bit adder takes a term in the first cycle of
  each chain index, a product bit in the others, and the roundings. The divider makes one
  restoring step a cycle.
- A new word is prepared into a second register set (scale chain, one division, weight chain) and
  copied into use where a frame starts. Each weight is rounded to 2^-10 LSB and its register is
  only as wide as the largest weight of any word, 211 bits a set. Inverse radices above 1/1.6 count
  as 1/1.6 in the code weights, which bounds those widths.
- The radix measurement runs the same chains with the 24-bit estimates.
- Every register that changes rarely sits behind a clock gate (sky130_fd_sc_hd__dlclkp_1 in the
  netlist, a latch model in simulation), so in normal frames only the sequencer and the running
  sum are clocked.

| Item | p1 periods |
|---|---|
| preparation of a new word | 508, in use from the next frame start |
| radix and offset measurement after the last calibration frame | 8,923 |

gilt_radix/product.py follows the RTL: code weights rounded to 2^-10 LSB (WEIGHT_BITS) and inverse
radices limited to INVERSE_LIMIT in the scale, weight and offset chains. The measured word of a
converter with radices inside (1.6, 2) is the same as before, so tests/cases/trim_tt.json keeps its
word.

## What was tried
1. Shift-and-add at two bits a cycle with an adder for terms, one for products and one for the
   divider, and full-width registers for radices down to 1. Yosys and ABC in the stock flow gave
   44,700 um2 before placement (`make synth` of the flow by hand).
2. One adder and one bit a cycle, widths for radices down to 1.6 (kept): 39,024 um2 after
   synthesis, by hand the same way. The measurement takes 8,923 periods, within the 10,000 allowed.
3. The stock flow at 45 % utilisation and a density of 0.6 (by hand on 2 cores): hold repair after
   the clock tree put 373 endpoints right with buffers and raised the design area from 42,256 to
   49,309 um2, and the detailed router started from 2,890 violations, mostly met1 shorts. It was
   stopped in routing after 9 minutes. Most of the hold endpoints were the copy of the prepared
   weights into use, where the two gated clocks have their own skew, and the trim pins into the
   engine's word register.
4. A hold exception on that copy (the prepared weights stand still for a period before a frame
   start takes them) and a minimum input delay of 115 ns on the static and synchronised inputs,
   which change in p2 like the decisions (kept): 3 hold buffers.
5. 35 % and 0.5 with the stock clock buffers (run 1 below): 173 clock buffers of clkbuf_16 for the
   27 gated clocks, 3,956 um2, and 47 uW of the 101 uW in normal frames.
6. clkbuf_2 and clkbuf_4 for the tree, at 30 % and 0.45 (run 2 below).

The code no longer multiplies in every period, but the area stays above the 30,000 um2 aimed at.
The registers alone are 857 flip-flops and 20,278 um2 in run 1: two weight sets of 211 bits, the
four calibration records (64), the estimates (48), the engine's word (44), the weight output (44),
the engine datapath (110) and the sequencer. Tap cells add 1,847 um2.

## Figures
| Figure | Run 1 | Run 2 |
|---|---|---|
| cells (without fill and taps) | 4,556 | |
| standard-cell area (um2) | 47,059 | |
| power in normal frames (mW) | 0.101 | |
| power in power-down, p1 running (mW) | 0.0884 | |
| worst setup and hold slack, slow and fast, 5 % derate (ns) | 99.364, 0.100 | |
| violations | 0 | |
| flow, wall and CPU (s) | 509, 825 | |

Run 1: `signoff sim signoff/gilt_radix.toml logic_flow --corner tt` on 2 cores, RTL of e730054 with
35 % and 0.5. Run 2: the same on 1 core with the clock buffers and utilisation of 6. The power is
report_power at tt, 25 C and 1.8 V with the switching activity of the routed netlist in Icarus on
the kit's cell models (flow/power_bench.sv): 200 frames of random decisions once the measurement
of a calibration at radices 1.81 and 1.79 is done, and 200 frames' time with pd high and p1
running. Detailed routing took 557 of the 825 CPU-s of run 1.
