# gilt-radix

gilt-radix is a 10-bit, 500 kS/s fully differential algorithmic ADC hard macro for SKY130, for the
low-IF baseband of a narrowband receiver. Two 1-bit MDAC stages of gain 1.80 pass the residue back
and forth, one decision every half period of a 4 MHz clock, 16 decisions in a 2 us conversion. The
gain is below 2, so a wrong comparator decision stays inside the conversion window. Finite OTA gain
and capacitor mismatch change only the radix of each stage. In calibration mode the converter
forces each stage's decision with zero input and digitizes the residue, which measures the two
radices, and the output code is the sum of the decisions weighted by products of those radices.
The two stage-A calibration frames also give the converter's offset, which the product code
subtracts.

```
                 vinp, vinn (aux input of stage A)
                        |
             +----------v----------+   outp_a, outn_a   +---------------------+
             |  mdac A             |------------------->|  mdac B             |
             |  samples in p1      |<-------------------|  samples in p2      |
             |  amplifies in p2    |   outp_b, outn_b   |  amplifies in p1    |
             +--+---------------+--+                    +--+---------------+--+
          sp_a, sn_a      controls                   sp_b, sn_b      controls
                |               ^                          |               ^
         +------v------+        |                   +------v------+        |
         | comparator A|        |                   | comparator B|        |
         +------+------+        |                   +------+------+        |
                | da            |                          | db            |
             +--v---------------+--------------------------v---------------+--+
             |  ctrl: phase buffers, psd delay, control latches, DAC steering, |
             |        db flip-flop (dbq)                                       |
             +--^------------------------------------------+-------------------+
                | sel_in zero_a zero_b force_a force_b force_val   | da, dbq
             +--+----------------------------------------------v---+
             |  logic (SystemVerilog): sequencer, radix measurement, product code|
             +------------------------------------------------------------------+
   bias: constant-gm core with start-up, iota_a iota_b icmp_a icmp_b, vtop
   references vrefp 0.72 V, vrefn 0.08 V, vcm 0.60 V with 20 pF of MIM each
```

## Pins of adc_core

| Pin | Direction | Level or timing |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vinp, vinn | analog in | 0.60 V common mode, 1.2 Vpp differential full scale |
| vrefp, vrefn, vcm | analog in | 0.72 V, 0.08 V, 0.60 V, each with 20 pF of MIM inside |
| p1, p2 | in | 4 MHz non-overlapping phases, 115 ns high, 10 ns gaps |
| sel_in, zero_a, force_b | in, from the logic | act in p1, through latches transparent in p2 |
| zero_b, force_a, force_val | in, from the logic | act in p2 (force_val also in p1), through latches |
| da | out, to the logic | decision of stage A, held from p1 falling for a period |
| dbq | out, to the logic | decision of stage B, captured on p2 rising |
| pd | in | power-down, active high, 1.8 V CMOS; asynchronous |

The logic runs on p1 rising. A frame has 16 half periods (k = 0 to 15). Controls that act in a p2
half period are written at the p1 rising edge just before it, and controls that act in p1 are
written one period ahead, so the k = 0 controls of a frame are written at k = 14 of the frame
before. A reset leaves
the sequencer ready for a calibration frame, and every reset calibrates (four forced frames: A +1,
A -1, B +1, B -1) before normal frames start. A rising edge of cal_start asks for one more.

## Layout of the MDAC stage

One MDAC stage is drawn by a Python klayout.db script, `layout/mdac.py`, with the OTA and its
CMFB switches at the bottom, the row of signal switches above them, and the capacitor array on top.
The stage is 68.21 um by 210.72 um (14,373 um2). `make layout` writes `build/layout/mdac.gds`,
which is not committed.

![MDAC stage](doc/mdac_layout.png)

- The 72 signal units of 27 fF (C_S 16 and C_F 20 a side) and the CMFB's 6 sense units sit in a
  9 x 9 array with a ring of 40 dummy units on vss. Columns run P N N P C N P P N, each column the
  mirror of its partner with p and n swapped, so every group has its centroid at the array centre.
  The script checks that on every run.
- The OTA's input pair is a cross-coupled quad with dummy fingers, and the two halves of the folded
  cascode are mirrored about the stage's axis. The 27 booster compensation units lie over the PMOS
  rows.
- topp and topn come down from the array on mirrored met5 columns over a met4 vss sheet, which
  keeps the aux inputs off the summing nodes (see the note on top-plate coupling).
- Every port and every net that a bench probes or splits is labelled on metal in the top cell.

`layout/devices.py` holds the MOSFET, via-stack, MIM and resistor functions. Every route is
explicit: the OTA's channel tracks and riser offsets and the switch row's risers and jogs are stated
in tables, and the n half of each block takes the mirror of the p half's entries. The picture is
made by `make plots` (`layout/plot.py`) from the built GDS.

signoff/mdac.toml judges the drawn stage alone: zero DRC errors in the kit's KLayout deck and in
Magic's rules, an LVS match, and ota_dc_gain on the extracted stage at every corner. Magic's netlist
has every finger as a device. The stage is simulated everywhere with the project's own extraction
(`make extracted`), in which `layout/merge_fingers.py` merges equal parallel fingers into one
device with m and mult set to their count and keeps every wire capacitor (see the note on the
extracted run time). signoff checks that this netlist matches the schematic.

## Error model

`gilt_radix/model.py` carries the converter's equations. Each amplify phase makes
final = (g x - d D + e)(1 + k final^2) from the stage's gain g, DAC step D, output offset e and gain
change over the swing k, and the output settles from two thirds of the value the loading stage still
holds by the factor exp(-T/tau). Stage A's first sample also takes a small share of stage B's output.
Each sample adds the noise of the stage referred to its input, drawn from a seeded generator, and
a decision is +1 where the sample is above the comparator threshold. The calibration frames force
the first decision of a stage with zero input, as the logic does.

Every parameter comes from ngspice runs that the bench makes itself at its own corner, in its own
run folder, on the extracted stage and the schematic comparator, bias and ctrl. Each block run is
a plain deck under `benches/`, which `gilt_radix/blocks.py` fills in with the corner's header at the
temperature it needs, and each can be run alone with `signoff sim signoff/gilt_radix.toml NAME`,
NAME being the deck's name:

| Block run | Deck | What it gives |
|---|---|---|
| transfer: adc_core with forced decisions, vin stepped over the swing | transfer.sp | gain, DAC step, offset and gain over the swing of each stage, the coupling into stage A, settling |
| comparator: the successive-approximation offset search | comp_offset.sp | comparator threshold |
| .noise of the stage held in its sampling and its amplify configuration | noise_sample.sp, noise_amplify.sp, both on noise_stages.spice | kT/C and OTA noise, and the noise factor over plain kT/C |

The input and forced-decision sources of transfer.sp are written by `python3 -m gilt_radix.blocks`
from the points that the analysis reads, and a test holds the deck to them. The ota_noise bench runs
noise_amplify.sp again and groups the noise of every device by its role in the stage
(`gilt_radix/noise_table.py`, see the note on the OTA noise).

ngspice has no periodic noise analysis, so the noise figures are estimates from .noise, and the
bench prints that beside them. The model bench characterizes the blocks at 25 C and at the row's
temperature, trims at 25 C exactly as production does (the word the logic measures from the model's
four calibration frames), and with that word takes INL and DNL from a ramp of 64 hits a code inside
full scale and SNDR from a 4096-point coherent sine at -0.5 dBFS. The linearity and spectrum code is
in `gilt_radix/linearity.py` and `gilt_radix/spectrum.py`, with tests that an ideal ramp gives zero
INL, that a doubled weight and a swapped bit order are caught, that a truncated record fails, that a
sine with a known noise level gives its SNDR, and that garbled input fails.

The convert bench runs the same block simulations at its corner before the transistor conversion,
then the model on the same nine levels. Both sides decode with the nominal radix 1.8 and without
offset removal or line fit, so the agreement figure holds the model to the radix and offset errors
that calibration would hide. It is judged on the nominal runs, because a block deck draws other
mismatch than adc_core at the same seed. A mismatch sample of the convert run skips the model.

## Logic

The logic is synthesisable SystemVerilog in `rtl/`: the frame sequencer, the word engine (radix
measurement and the preparation of each new word) and the product code, under the top
`gilt_radix_logic`. It runs on p1 rising.

The 16 decision weights of a word change only when the word does, so the word engine prepares them
once and each frame only adds or subtracts them. The engine is one shift-and-add datapath with a
single 30-bit adder: it multiplies one bit a period and its restoring divider makes one quotient bit
a period. A new word (trim applied, use_trim changed, measurement done) is prepared into a second
register set, each weight rounded to 2^-10 LSB, and copied into use where a frame starts, so no code
mixes two words. Inverse radices above 1/1.6 count as 1/1.6 in the weights, which bounds the
register widths (211 bits a set). Registers that change rarely sit behind clock gates, so in normal
frames only the sequencer and the running sum are clocked.

| Item | p1 periods |
|---|---|
| preparation of a new word | 508, in use from the next frame start |
| radix and offset measurement after the last calibration frame | 8,923 |
| code latency | the code comes with the frame's record, at slot 1 of the next frame |

The measurement iterates the two radices from 1.8 for 12 passes in fixed point (Q0.24 inverses),
rounds them to the 16-bit fields of the weight word and measures the offset with them, on the same
engine. A word change takes the engine first, and the measurement then repeats its current step.
`gilt_radix/product.py` is the bit-true Python of the same arithmetic, and every code that the
project reports is computed with it.

pd passes two flip-flops and acts from the third p1 edge. That edge drops a frame in progress or
not yet presented, sets the six controls low and makes a cut calibration ask again. From the next
edge every clock of the logic stops behind one clock gate, except the pd and cal_start
synchronisers and the 3-bit slot counter, so the weight word, cal_done and a prepared word are kept
and valid stays low. When pd falls the first frame starts 1 to 8 periods after the first edge that
sees it low, and a cut calibration starts again from A+. A calibration request in power-down
clocks the logic for one edge, so it is kept.

The cocotb bench (`tests/logic/`, run by the logic_sim bench) drives the RTL with decisions from the
error model on six parameter sets (stage gains 1.78 to 1.82, DAC steps within 1 %, offsets of 15 mV,
comparator thresholds of 25 mV), a run of random decisions and trim words, and pd pulses inside
normal and calibration frames, and checks the weight word and every code against the product code.
It also checks that a forced frame samples vcm at k = 0. A reset test in Icarus, with a pd pulse,
counts outputs that are unknown after reset. In the convert run the logic runs whole under d_cosim
with a fixed word on its trim pins (radices 1.802 and 1.797, offset +0.75 LSB, so that every field
reaches the codes) and pd held low through the same pin as adc_core's, and the bench fails if one
of its codes differs from the product code of its record under that word. The word is fixed so that the transistor run starts at once, beside the
model's block runs. The first level frame starts 33 periods after reset, before a preparation could
end, so the convert run's top gives the logic that word as its reset word (the RESET_WORD parameter,
whose weights are computed at elaboration). The preparation by the engine is checked by the cocotb
and trim benches. A part reset with use_trim high uses the nominal word for its first 64 frames.

`flow/run.sh` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd) on the logic
with the slow and fast corners and a 5 % derate, and the logic_flow bench reads its reports. The
logic's power is report_power at tt with the switching activity of the routed netlist simulated in
Icarus on the kit's cell models (`flow/power_bench.sv`): 200 frames of random decisions after a
calibration and its measurement, and 200 frames' time with pd high and p1 running. That bench also
checks the routed netlist's measured word against the product code.

## Production trim

The converter is trimmed once, at 25 C (`doc/trim.md`):

1. Reset the logic with use_trim low. Every reset calibrates first.
2. Wait for cal_done and read weight[43:0].
3. Drive that word on trim[43:0] and hold use_trim high from then on.

`make trim` runs the model bench at one corner (TRIM_CORNER, default tt, and TRIM_TEMP, default
125), which writes the model's 25 C calibration frames, the word that the bit-true product code
measures from them and level records at TRIM_TEMP, and then plays them to the RTL in Icarus. The
word read from the logic must equal the model's word, and every code under the trim pins must equal
the product code. The INL rows are judged with exactly this word.

## Power-down

pd (active high) stops the converter while both 4 MHz clocks keep running. It may change at any
time, because ctrl and the logic take it as it comes.

| Block | In power-down |
|---|---|
| bias | vbp pulled to vdd and vbn to vss, the start-up's weak pull-up cut from its supply and its sense node grounded, the vtop follower's gate grounded, and the four current outputs pulled to vdd, so the OTAs and comparators carry no current |
| ctrl | p1 and p2 enter through NAND gates with pd, so every phase output rests low and no latch clock or buffer switches; every switch is open except the feedback gates, and the DAC drivers are off |
| comparator | no change: its clock rests low and its preamplifier has no tail current |
| logic | starts no frame and holds valid low; the weight word, the trim and the measured word are kept; a frame or calibration frame that pd cuts is dropped, and a cut calibration starts again from A+ |

When pd falls the start-up restarts the bias, and the logic starts frames again at the next frame
boundary. The wake bench (`benches/wake.sp`, adc_core without the logic, its controls from sources)
converts normal frames, holds pd high for 10.5 us and measures the supply current over the last
5 us of power-down from the transient, and the time from pd falling until the bias current is within
2 % and both stages' output common modes within 5 mV of their values before power-down. Its rows
(pd_current at most 1 uA at tt, wake at most 10 us at every corner) are our own, in
signoff/gilt_radix.toml. The wake_code bench (`make wake-code`, outside CI) runs adc_core with the
logic under d_cosim through 11 us of power-down and compares the first code that the logic marks
valid after pd falls with the last one before it. See the note on power-down.

## Results

Every row, with the figure, the run that made it and where it comes from. Each figure is from the
CI run of commit 44ba81f (`.ci/run` on a fresh clone with an empty HOME, see Run time), the logic's
from the CI run of 587807d, whose other figures equal those of 44ba81f, and
`signoff sim signoff/gilt_radix.toml BENCH --corner C` makes it again. "Extracted" means the drawn
MDAC stages with their wire capacitances, fingers merged as above. The comparators, the bias and
ctrl are schematics with junction areas and estimated wire loads, so the converter's rows mix both,
and signoff labels them schematic. "Model" figures come from the error model with parameters from
ngspice runs at the same corner. Mismatch rows use signoff's fixed seeds.

| Row | Limit | Figure | Corner | From | Run | State |
|---|---|---|---|---|---|---|
| ota_dc_gain | at least 66 dB | 83.90 / 79.92 / 78.01 dB | tt / ss / ff | extracted | ota_gain, in both configurations | met |
| mdac_settling | at most 0.6 mV | 0.136 mV at -40 C, 0.0935 mV at 125 C | ss, 1.62 V | extracted stages, schematic comparators | mdac_settle | met |
| comparator_offset | within 25 mV at 3 sigma | -4.06 / +4.06, -2.88 / +2.83, -7.67 / +7.88 mV | tt / ss / ff, 30 samples | schematic | comp_offset | met |
| inl_over_temperature | at most 2 LSB | 0.152 / 0.177 / 0.156 LSB at -40 C, 0.176 / 0.162 / 0.160 LSB at 125 C | tt / ss / ff, each trimmed at 25 C | model | model | met |
| sndr | at least 58 dB | 60.53 dB | ss, 125 C | model | model | met |
| power | at most 4 mW | 1.80 mW | tt | extracted stages, other blocks schematic | convert | met |
| conversion_typical | at most 1 LSB | 0.1065 LSB (samples 0.0492 to 0.1065) | tt, 3 samples | extracted stages, other blocks schematic | convert | met |
| conversion_corners | at most 1 LSB | 0.0978 / 0.1034 / 0.0816 LSB | tt / ss / ff | extracted stages, other blocks schematic | convert | met |
| model_agreement | at most 1 LSB RMS | 0.0903 / 0.0831 / 0.1646 LSB | tt / ss / ff | model against extracted stages | convert | met |
| ota_phase_margin | at least 60 deg | 81.20 / 79.92 / 75.90 deg | tt / ss / ff | extracted | ota_loop | met |
| cmfb_phase_margin | at least 45 deg | 86.13 / 89.62 / 81.91 deg | tt / ss / ff | extracted | ota_loop | met |
| booster_phase_margin | at least 45 deg | 62.68 / 63.31 / 63.48 deg | tt / ss / ff | extracted | ota_loop | met |
| bias_startup | at most 5 us | 0 / 0.0072 / 0.0064 us | tt / ss / ff | schematic | bias_startup | met |
| logic_bench | 0 failures | 0 | tt | RTL | logic_sim | met |
| logic_reset | 0 unknown outputs | 0 | tt | RTL | logic_sim | met |
| logic_violations | 0 | 0 | slow and fast | flow | logic_flow | met |
| logic_setup_slack | at least 0 ns | 99.485 ns | slow and fast, 5 % derate | flow | logic_flow | met |
| logic_hold_slack | at least 0 ns | 0.098 ns | slow and fast, 5 % derate | flow | logic_flow | met |
| sndr_stretch | at least 60 dB (stretch) | 60.53 dB | ss, 125 C | model | model | met |
| inl_stretch | at most 1 LSB (stretch) | 0.177 LSB | -40 and 125 C | model | model | met |
| pd_current (own row) | at most 1 uA | 0.0207 uA (11.5 uA at ff, 125 C, not a row) | tt | extracted stages, other blocks schematic | wake | met |
| wake (own row) | at most 10 us | 0.569 / 0.694 / 0.569 us | tt / ss / ff | extracted stages, other blocks schematic | wake | met |
| logic area (own stretch row and goal) | at most 30,000 um2 | 45,442 um2 (4,617 cells) | tt | flow | logic_flow | missed, in signoff/pending |

The drawn stage alone (signoff/mdac.toml) passes DRC in both decks, LVS and the extraction check,
and gives the same ota_dc_gain figures; its run ends in SIGNOFF PASS. signoff/gilt_radix.toml ends
in SIGNOFF OPEN: every row passes, and the goal on the logic's area is missed and stands in
signoff/pending. The four planted faults are caught: no_startup fails bias_startup (999 us at tt
and ss, 21.7 us at ff), ota_current (each OTA bias sink sized at three units) fails sndr with
36.80 dB at ss and 125 C, logic_weight_order (every weight prepared with stage A's inverse radix)
fails logic_bench with 7,730 failed checks, and input_via (signoff/mdac.toml) fails LVS.

The quieter OTA meets the SNDR stretch row with 0.53 dB to spare at ss and 125 C. Its thermal noise
referred to the input is 165 uV there (270 uV before), and the sampled noise is 3.9 times plain
kT/C (12.9 before). The boosters were the largest noise term, not the sinks: the note on the OTA
noise has the .noise table by device group before and after. The price is 0.08 mW at tt and the
settling of a full-scale step at ss and -40 C, 0.136 mV against 0.061 mV before, because the input
pair now carries more current than a PMOS branch and a fold node rises until its booster saturates
during slewing (see the note on settling after slewing).

Other figures of the same runs: the convert runs measure radices of 1.8010 and 1.8004 at tt, 1.8005
and 1.8005 at ss, 1.8009 and 1.8008 at ff, and the model predicts them within 0.0006. The offsets
measured by the calibration are 0 LSB at tt and ss, -0.25 LSB at ff and +3.75, -2.50 and +0.75 LSB
on the three tt samples. Every run codes the -0.59 V level as 8 and the +0.59 V level as 1015 after
the offset is removed, and in every run the logic's codes equal the product code of their records
under the word on its trim pins. adc_core draws 1.04 mW at ss and 3.33 mW at ff in the same runs.
The logic's power is not in these figures, because it runs under d_cosim. The flow reports
0.0785 mW for it at tt with the switching activity of normal frames, and 0.0086 mW with pd high and
p1 running (see the note on the logic in power-down). The model gives 60.38 dB at tt and 125 C and 60.32 dB at ff and 125 C.

ota_loop takes the loop gain of the stage in amplify, loaded by a second stage that samples and by
a comparator, with Tian's probe at the gates of the input pair, of the CMFB sinks and of each
cascode, at plus and minus full-scale residue and mid-scale. Each figure above is the worst of the
three residues. The same bench gives 51.90 degrees on a test loop whose margin is 51.90 degrees by
hand (tests/test_loopgain.py).

### Run time

`.ci/run` on a fresh clone of 44ba81f with an empty HOME took 972 s wall (16.2 minutes) and
6,776 CPU-s on 8 cores (`/usr/bin/time` around it). Each bench makes every simulation it reads in
its own run folder. signoff does not report CPU time by bench, so the table gives the CPU time of
one run, measured by hand with `/usr/bin/time signoff sim signoff/gilt_radix.toml BENCH` at the
corner named on the tree of 44ba81f or its merged parts, times the runs that CI makes. The
logic_flow figure is its own print in the CI run. The runs by hand had the machine to themselves
or nearly, so the estimates add up to less than the CI run measured.

| Bench | One run (CPU-s) | Runs in CI | CPU-s in CI, estimate |
|---|---|---|---|
| convert, nominal, with the model's block runs | 337 (tt) | 3 | 1,011 |
| convert, mismatch sample, no model | 240 (tt, from a run of the nominal and two samples, 816 CPU-s) | 3 | 720 |
| model, block runs at 25 C and at the row's temperature | 206 (ss, 125 C) | 6, and 1 for the fault ota_current | 1,442 |
| logic_flow | 1,364 (CI of 587807d) | 1 | 1,364 |
| wake | 152 / 179 / 133 (tt / ss / ff, on the stage before the quieter OTA) | 3 | 464 |
| comp_offset | 4.7 (tt, nominal) | 90 | 423 |
| ota_gain | 45.8 (tt) | 3 in each configuration | 275 |
| mdac_settle | 127.8 (ss, -40 C) | 2 | 256 |
| ota_loop | 52.5 (tt) | 3 | 158 |
| logic_sim | 67 | 1, and 1 for the fault logic_weight_order | 134 |
| bias_startup | 6.9 (tt) | 3, and 3 for the fault no_startup | 41 |
| DRC, LVS and extraction of the stage, its LVS fault, the builds and pytest | | | about 100 |
| sum of the estimates | | | 6,390 |

The model's block runs take 125 to 151 CPU-s at one temperature in CI (the block_cpu_s figures of
the model bench). Each of the six model runs and three nominal convert runs now makes its own sets,
15 sets where the shared folder of the earlier runs made 9, which costs about 800 CPU-s more. The
CPU time of CI still fell from 8,880 CPU-s (fresh clone of 1892a22) to 6,776 and then 7,315 with
the logic's clocks stopped in power-down, because the smaller logic's flow takes 1,004 to 1,364
CPU-s instead of 2,953. On 2 cores (`taskset -c 0,1`) CI took 3,516 s, 59 minutes of the 120 that
CI allows.

Other runs of `.ci/run`:

| What | Figure | Run |
|---|---|---|
| `.ci/run` on 8 cores | 1,011 s wall (16.8 min), 7,204 CPU-s, the figures of 587807d | fresh clone of 75f9747, empty HOME |
| `.ci/run` on 6 cores (`taskset -c 2-7`, beside the 2-core run below) | 1,300 s wall (21.7 min), 7,315 CPU-s, the same figures but the logic's (logic clocks stopped in power-down) | fresh clone of 587807d, empty HOME |
| `.ci/run` on 2 cores (`taskset -c 0,1`) | 3,516 s wall (58.6 min), 6,932 CPU-s, the same figures | fresh clone of c866b6a, empty HOME |
| `.ci/run` on 8 cores | 1,026 s wall (17.1 min), 7,214 CPU-s, the same figures and the logic_area row | fresh clone of c866b6a, empty HOME |
| `.ci/run` on 8 cores | 1,356 s wall (22.6 min), 8,880 CPU-s | fresh clone of 1892a22, empty HOME |
| `.ci/run` on 8 cores | 1,462 s wall (24.4 min), 9,662 CPU-s | fresh clone of cb6fff9, empty HOME |
| `.ci/run` on 8 cores | 2,003 s wall (33 min), 12,068 CPU-s | fresh clone of 637db15, empty HOME |

signoff starts the runs in the order of the specification's rows, and the logic's rows come near
the end. `make check` therefore lets signoff run twice as many runs at once as there are cores, and
our own ngspice runs take a nice value of 10, so the flow gets the cores it asks for. In the run of
44ba81f the spec checks of signoff/gilt_radix.toml took 856 s and its faults 93 s after them. The
flow bench states a 60-minute limit (`minutes = 60`), for a 2-core machine.

The convert bench runs KLU with `set xtrtol=7`. Against the first converter's deck (SPARSE 1.3, trtol 1
from the XSPICE devices) a schematic run at tt took 409 CPU-s instead of 1,001, and the code values of
the nine levels agreed within 0.06 LSB: two end levels took other decision paths, which the
redundancy brings to values 0.058 LSB apart (signoff sim at tt, both decks, schematic). The comparator
offset bench now searches by successive approximation in 6 to 8 CPU-s a run instead of 36. The two
configurations run side by side in `make check`, so the drawn stage's checks overlap the convert
runs. signoff chooses the order of the runs within a configuration, and no setting of the project
changes it.

The gate_conductance bench has no row, so `signoff run` leaves it out. It is a design review run,
made with `signoff sim signoff/gilt_radix.toml gate_conductance --corner ss`, and its figures are
in the design review notes. So are the crossing runs (`make crossings`).

## Use

The sign-off tool `signoff` is needed. It is the project's sign-off, and only a run whose last line
reads SIGNOFF PASS is signed off. `signoff/pending` lists what is not met or not built yet, and a
whole run ends with SIGNOFF OPEN while a row of it fails. Every binding row is met. The list now
holds the blocks that are not drawn yet (comparator, bias, ctrl and the whole core), whose locked
limits files no configuration includes yet, and the goal on the logic's area while it is missed.

| Command | What it does |
|---|---|
| `make rtl` | Compiles the logic with Icarus into `build/rtl/logic` |
| `make layout` | Draws the MDAC stage into `build/layout/mdac.gds` |
| `make extracted` | Extracts it with Magic through signoff and merges its fingers into `build/merged/mdac.spice` |
| `make convert` | The typical conversion: the model's block runs, calibration at transistor level, the table of levels, codes and errors, and the model's agreement |
| `make trim` | The production trim at TRIM_CORNER and TRIM_TEMP: the model's 25 C calibration frames through the RTL, its weight word applied on the trim pins |
| `make flow` | The logic through the stock OpenROAD flow into `build/flow`, as the logic_flow bench runs it |
| `make check` | The test command: builds the RTL and the stage, runs `signoff run` whole on each configuration in `signoff/` side by side, then the pytest tests |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, outside CI |
| `make threshold-shift` | Both comparator thresholds moved by +47 mV and by -47 mV, in patched copies of the project |
| `make offset-readback` | The comparator offset search on known offsets of +30 mV and -30 mV placed in series with its input, in patched copies |
| `make wake-code` | adc_core with the logic through 11 us of power-down at tt: the first valid code after it against the last one before it |
| `make plots` | The layout picture and the datasheet's curves in `doc/`, the curves from the model runs of the last whole signoff run |
| `.ci/run` | What CI runs: installs the pip packages, prints `signoff/pending`, then `make check` |

The tools come with the machine: ngspice 45 with d_cosim and Icarus, Icarus Verilog 13, KLayout
with its Python module (`$PYTHON_EXE`), Magic and Netgen (run by signoff), OpenROAD-flow-scripts in
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and signoff. `.ci/run` installs numpy, scipy,
matplotlib, cocotb and pytest with pip.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One block a file: ota, cmfb, insampler, mdac, comparator, bias, ctrl and adc_core |
| `layout/` | The klayout.db script of the MDAC stage and its blocks, the finger merge and the picture script |
| `rtl/` | The logic: sequencer, word engine, product code and the top gilt_radix_logic |
| `flow/` | The stock OpenROAD flow's configuration, constraints and report script for the logic |
| `benches/` | ngspice testbenches (the model's block runs and the wake bench among them), the convert, model, ota_loop, wake_code, logic_sim and logic_flow commands, the trim procedure, the datasheet curves and the crossing corners |
| `gilt_radix/` | The error model and the filling of its block decks, the bit-true product code, radix iteration, code error, INL, DNL and SNDR, decision records, netlist splitting, loop gain, the noise table by device group and the flow's report reader |
| `signoff/` | The configurations, the locked limits and the pending list |
| `tests/` | pytest tests, the cocotb bench and reset test of the logic in `tests/logic/`, the threshold-shift and offset read-back runs, and the planted faults and test inputs in `tests/cases/` |
| `doc/` | The datasheet, the trim procedure, the design review table, the notes on design failures and the plots |
