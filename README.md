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

## Layout

Every block is drawn by its own short Python klayout.db script in `layout/`, on the device, via and
MIM functions of `layout/devices.py`, with every placement and route stated in the script. `make
layout` writes each block's GDS into `build/layout/`, which is not committed, and `make plots` draws
the pictures in `doc/`.

### The analog core

![Analog core](doc/adc_core_layout.png)

`layout/adc_core.py` places the blocks of cells/adc_core.spice. The core is 410.00 um by
355.63 um (145,806 um2).

- Stage A (mirrored) and stage B face each other across a gap of 273.58 um, each with its port edge
  to the gap. Their port rows run on into the gap on met4. The outputs cross to the other stage's
  inputs on four met4 tracks under the bands, the shared lines (vrefp, vrefn, vcm, vtop) run across
  the gap from stage to stage, and stage B's aux inputs rest on vcm and its aux select on vss.
- ctrl lies under the port bands, its stage A pins under stage A's control rows and its stage B
  pins under stage B's. Each comparator stands over the bands beside its stage, its sense pins
  down: sp and sn leave the stage on their rows and run under the comparator, ps climbs beside it
  to its top. The bias sits between the comparators with iota, icmp and vtop routed alike to both
  sides.
- The decoupling is one block a net above the stages: 4 x 50 um MIM units on vrefp, vcm and vrefn
  (20 pF each) and 2 on vtop (10 pF), under a met5 sheet each. Each block feeds its line in the gap
  through a met4 jog in the top channel and a met3 drop beside the comparators.
- vss and vdd are met5 buses under the stages and over the comparators, joined by met3 trunks at the
  gap's sides. Every block's met3 straps reach a bus.
- The outputs of the stages (outp_a and the others) are labelled on their crossing tracks, for the
  benches that probe them.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| vrefp, vcm, vrefn | top, over their decoupling blocks | met5 | x 0.7 to 103.7, 120.1 to 223.1, 307.0 to 410.0 |
| vss, vdd | left | met5 | y 1.0 to 5.0, 7.0 to 11.0 |
| vinp, vinn | left, under stage A | met4 | y 12.6, 14.0 |
| da, force_val, force_a, zero_a, sel_in, p1, pd, p2, zero_b, force_b, dbq | bottom | met3 | x 115.0, 137.9, 145.2, 168.3, 175.6, 201.2, 204.8, 207.6, 230.3, 246.5, 286.1 |

| Block | Size (um) | Area (um2) | Count |
|---|---|---|---|
| MDAC stage | 68.21 x 229.12 | 15,629 | 2 |
| comparator | 50.00 x 89.89 | 4,495 | 2 |
| bias | 70.95 x 45.98 | 3,262 | 1 |
| ctrl | 173.93 x 11.91 | 2,072 | 1 |
| decoupling, 2 x 2 units (vrefp, vcm, vrefn) | 103.70 x 103.00 | 10,681 | 3 |
| decoupling, 1 x 2 units (vtop) | 51.70 x 103.00 | 5,325 | 1 |

signoff/adc_core.toml lists adc_core alone, so signoff extracts it flat and whole. Its schematic is
cells/adc_core.spice without the estimated wire loads, which the drawing replaces (`make
extracted` writes it into `build/schematic/`). The core is simulated on the project's own
extraction with equal fingers merged, which signoff checks against the schematic.

The abstract `lef/adc_core.lef` is Magic's `lef write` of the built GDS (`make lef`, with
`layout/lef.tcl`), committed, and the configuration holds it equal to a fresh one. signoff's lef
check judges it: its size, each pin on its own net's metal, all other metal under OBS. Every pin
touches the boundary, and its pins are the ports of `cells/adc_core.v` (tests/test_core_view.py).

`cells/adc_core.v` is a Verilog view of the core for digital simulation: its ports are the
schematic's, and behind them two ideal stages of gain 1.8 and their comparators follow p1 and p2,
the control latches and power-down as ctrl does. vinp, vinn and the references are real-valued
inputs in volts. A cocotb test (tests/test_core_view.py) runs the logic against it: after reset's
calibration, and again once the measured word is in use, seven DC levels from -0.57 to +0.58 V
convert to codes within 1 LSB of the ideal line.

### MDAC stage

![MDAC stage](doc/mdac_layout.png)

`layout/mdac.py` draws one stage with the OTA and its CMFB switches at the bottom, the row of signal
switches above them and the capacitor array on top. It is 68.21 um by 229.12 um (15,629 um2).

- The 72 signal units of 27 fF (C_S 16 and C_F 20 a side) and the CMFB's 6 sense units sit in a
  9 x 9 array with a ring of 40 dummy units on vss. Columns run P N N P C N P P N, each column the
  mirror of its partner with p and n swapped, so every group has its centroid at the array centre.
  The script checks that on every run.
- The OTA's input pair is a cross-coupled quad with dummy fingers, and the two halves of the folded
  cascode are mirrored about the stage's axis. The 27 booster compensation units lie over the PMOS
  rows.
- topp and topn come down from the array on mirrored met5 columns over a met4 vss sheet, which
  keeps the aux inputs off the summing nodes (see the note on top-plate coupling).
- Every port leaves the stage on a met4 row of the port band at the bottom of channel 1, at a
  0.8 um pitch to the stage's left edge, with vss rows between the outputs, the other stage's
  inputs, the rest and the controls. sp and sn leave channel 2 on two more rows (see the note on
  drawing the core).

signoff/mdac.toml judges the drawn stage alone: zero DRC errors in the kit's KLayout deck and in
Magic's rules, an LVS match, and ota_dc_gain on the extracted stage at every corner.

### Comparator, bias and ctrl

- `layout/comparator.py` (50.00 x 89.89 um): the preamplifier pair as a common-centroid quad with
  dummy end fingers, its two load resistors side by side between dummies, the latch pairs and the
  input switches mirrored about the axis, the two coupling capacitors side by side. Mirrored
  terminals take mirrored wires, which keeps the offset of the wiring near 0.7 mV (see the note on
  the comparator's wiring offset). signoff/comparator.toml runs comp_offset on it with 30 samples
  at every corner.
- `layout/bias.py` (70.95 x 45.98 um): the 13 NMOS mirror units in one row with a dummy at each
  end, the unit in the middle of the K = 4 quad, the PMOS pair side by side, the resistors as a
  stack with dummies. signoff/bias.toml runs bias_startup on it.
- `layout/ctrl.py` (173.93 x 11.91 um): 148 devices in one row of 42 static gates with shared rails,
  drawn by a small gate function, one met2 riser a terminal and one met3 track a net. Its DRC and
  LVS are judged inside the whole core.

In signoff/gilt_radix.toml every leaf is extracted: the stage and the comparator with their equal
fingers merged (`make extracted`), the bias and ctrl as Magic writes them. Only the wires between
the blocks stay estimates there (cells/adc_core.spice). `layout/merge_fingers.py` merges equal
parallel fingers into one device with m and mult set to their count and keeps every wire
capacitor (see the note on the extracted run time), and signoff checks that each such netlist
matches the schematic.

## Error model

`gilt_radix/model.py` carries the converter's equations. Each amplify phase makes
final = (g x - d D + e)(1 + k final^2) from the stage's gain g, DAC step D, output offset e and gain
change over the swing k, and the output settles from two thirds of the value the loading stage still
holds by the factor exp(-T/tau). Stage A's first sample also takes a small share of stage B's output.
Each sample adds the noise of the stage referred to its input, drawn from a seeded generator, and
a decision is +1 where the sample is above the comparator threshold. The calibration frames force
the first decision of a stage with zero input, as the logic does.

Every parameter comes from ngspice runs that the bench makes itself at its own corner, in its own
run folder, on the extracted stage, comparator, bias and ctrl. Each block run is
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
CI run of commit a4b3b4e (`.ci/run` on a fresh clone with an empty HOME, see Run time), and
`signoff sim signoff/CONFIG.toml BENCH --corner C` makes it again. Every block is drawn and
extracted. "Leaves extracted" means signoff/gilt_radix.toml: the stages and the comparators with
their fingers merged, the bias and ctrl as Magic extracts them, and only the wires between the
blocks estimated in cells/adc_core.spice. "Whole core extracted" means signoff/adc_core.toml: the
drawn core extracted flat, its top-level wires included. "Model" figures come from the error model
with parameters from ngspice runs on the extracted leaves at the same corner. Mismatch rows use
signoff's fixed seeds.

| Row | Limit | Figure | Corner | From | Run | State |
|---|---|---|---|---|---|---|
| ota_dc_gain | at least 66 dB | 83.93 / 79.92 / 78.05 dB | tt / ss / ff | extracted stage, ideal 20 uA bias | ota_gain, in gilt_radix and mdac | met |
| mdac_settling | at most 0.6 mV | 0.1061 mV at -40 C, 0.0609 mV at 125 C | ss, 1.62 V | leaves extracted, ideal 20 uA bias and 0.25 V vtop | mdac_settle | met |
| comparator_offset | within 25 mV at 3 sigma | -6.28 / +8.03, -3.64 / +5.85, -14.13 / +12.06 mV | tt / ss / ff, 30 samples | extracted comparator (Magic's netlist), ideal 10 uA bias | comp_offset in signoff/comparator.toml | met |
| comparator_offset | within 25 mV at 3 sigma | -6.02 / +7.88, -3.68 / +5.93, -12.50 / +10.28 mV | tt / ss / ff, 30 samples | extracted comparator, fingers merged, ideal 10 uA bias | comp_offset in gilt_radix | met |
| inl_over_temperature | at most 2 LSB | 0.132 / 0.155 / 0.147 LSB at -40 C, 0.156 / 0.165 / 0.147 LSB at 125 C | tt / ss / ff, each trimmed at 25 C | model | model | met |
| sndr | at least 58 dB | 60.55 dB | ss, 125 C | model | model | met |
| power | at most 4 mW | 1.80 mW | tt | leaves extracted | convert | met |
| conversion_typical | at most 1 LSB | 0.0965 LSB (samples 0.0363 to 0.0965) | tt, 3 samples | leaves extracted | convert | met |
| conversion_corners | at most 1 LSB | 0.1027 / 0.0988 / 0.0906 LSB | tt / ss / ff | leaves extracted | convert | met |
| conversion_corners | at most 1 LSB | 0.1286 / 0.1280 LSB | tt / ss | whole core extracted | convert in signoff/adc_core.toml | met |
| model_agreement | at most 1 LSB RMS | 0.0613 / 0.1243 / 0.2136 LSB | tt / ss / ff | model against leaves extracted | convert | met |
| ota_phase_margin | at least 60 deg | 81.22 / 79.78 / 75.95 deg | tt / ss / ff | extracted stage, ideal 20 uA bias | ota_loop | met |
| cmfb_phase_margin | at least 45 deg | 86.20 / 89.65 / 82.04 deg | tt / ss / ff | extracted stage, ideal 20 uA bias | ota_loop | met |
| booster_phase_margin | at least 45 deg | 62.69 / 63.31 / 63.49 deg | tt / ss / ff | extracted stage, ideal 20 uA bias | ota_loop | met |
| bias_startup | at most 5 us | 0.0144 / 0.0487 / 0.0079 us | tt / ss / ff | extracted bias | bias_startup, in gilt_radix and bias | met |
| logic_bench | 0 failures | 0 | tt | RTL | logic_sim | met |
| logic_reset | 0 unknown outputs | 0 | tt | RTL | logic_sim | met |
| logic_violations | 0 | 0 | slow and fast | flow | logic_flow | met |
| logic_setup_slack | at least 0 ns | 99.485 ns | slow and fast, 5 % derate | flow | logic_flow | met |
| logic_hold_slack | at least 0 ns | 0.098 ns | slow and fast, 5 % derate | flow | logic_flow | met |
| sndr_stretch | at least 60 dB (stretch) | 60.55 dB | ss, 125 C | model | model | met |
| inl_stretch | at most 1 LSB (stretch) | 0.165 LSB | -40 and 125 C | model | model | met |
| pd_current (own row) | at most 1 uA | 0.0209 uA (0.0148 uA at ss, 10.6 uA at ff and 125 C, not rows) | tt | leaves extracted | wake | met |
| wake (own row) | at most 10 us | 0.569 / 0.569 / 0.569 us | tt / ss / ff | leaves extracted | wake | met |
| logic area (own stretch row and goal) | at most 30,000 um2 | 45,442 um2 (4,617 cells) | tt | flow | logic_flow | missed, in signoff/pending |

signoff/mdac.toml, signoff/comparator.toml, signoff/bias.toml and signoff/adc_core.toml end in
SIGNOFF PASS: each drawn block passes DRC in both decks, LVS and the extraction check, the core's
abstract passes the lef check and equals a fresh one. signoff/gilt_radix.toml ends in SIGNOFF
OPEN: every row passes, and the goal on the logic's area is missed and stands in
signoff/pending. The four planted faults are caught: no_startup (the start-up device left out of
the drawn bias) fails bias_startup with 999.01 us at tt and ss, ota_current (each OTA bias sink
drawn as three units) fails sndr with 37.71 dB at ss and 125 C, logic_weight_order fails
logic_bench with 7,408 failed checks, and input_via (signoff/mdac.toml) fails LVS.

The drawn comparator's offset spreads more than the schematic's (-14.13 / +12.06 mV at ff against
-7.67 / +7.88 mV, both at an ideal 10 uA bias), from per-finger mismatch and its wiring, and keeps
10.9 mV to the limit at that bias (see the notes on the comparator's layout). Its wiring was drawn
mirror for mirror, which brought the offset of the nominal comparator from 4.41 mV on a first
layout to 0.67 mV.

Other figures of the same runs: the convert runs on the leaves measure radices of 1.8009 and
1.8007 at tt, 1.8010 and 1.8008 at ss, 1.8008 and 1.8011 at ff; the whole core 1.8018 and 1.8004
at tt and 1.8008 and 1.8008 at ss. The offsets measured by the calibration are 0 LSB at tt and ss,
+0.25 LSB at ff and +2.50, +1.00 and -7.50 LSB on the three tt samples. Every run, the whole core's
too, codes the -0.59 V level as 8 and the +0.59 V level as 1015 after the offset is removed, and in
every run the logic's codes equal the product code of their records under the word on its trim
pins. adc_core draws 1.04 mW at ss and 3.34 mW at ff on the leaves, and the whole extracted core
1.80 mW at tt and 1.04 mW at ss. The logic's power is not in these figures, because it runs under
d_cosim. The flow reports 0.0785 mW for it at tt with the switching activity of normal frames, and
0.0086 mW with pd high and p1 running (see the note on the logic in power-down). The model gives
60.37 dB at tt and 125 C and 60.12 dB at ff and 125 C, and 164 uV of thermal noise referred to the
input at ss and 125 C.

ota_loop takes the loop gain of the stage in amplify, loaded by a second stage that samples and by
a comparator, with Tian's probe at the gates of the input pair, of the CMFB sinks and of each
cascode, at plus and minus full-scale residue and mid-scale. Each figure above is the worst of the
three residues. The same bench gives 51.90 degrees on a test loop whose margin is 51.90 degrees by
hand (tests/test_loopgain.py).

### Run time

`.ci/run` on a fresh clone of d7bdbdc with an empty HOME took 692 s wall (11.5 minutes) and
4,981 CPU-s on 8 cores with the machine to itself (`/usr/bin/time` around it), and 3,033 s
(50.6 minutes) and 5,994 CPU-s on 2 cores (`taskset -c 0,1`, commit 44d3746), each with the
figures of a4b3b4e above. The CPU time of the same work varies with the load on the machine: the
model's block runs at ss and 125 C took 84 CPU-s in the 8-core run of d7bdbdc and 140 in the run of
a4b3b4e, which shared its cores with other runs of ours and took 1,647 s and 9,088 CPU-s on 6
cores. Each bench makes every simulation it reads in its own run folder. signoff does not report CPU time by bench, so the table gives the CPU time of one run,
measured by hand with `/usr/bin/time signoff sim signoff/CONFIG.toml BENCH` at the corner named on
the drawn leaves, times the runs that CI makes. The logic_flow figure is its own print in the CI
run of a4b3b4e (791 CPU-s in that of d7bdbdc). The runs by hand shared the machine with other
runs, so the estimates add up to more than the later CI runs measured.

| Bench | One run (CPU-s) | Runs in CI | CPU-s in CI, estimate |
|---|---|---|---|
| convert, nominal, with the model's block runs, leaves extracted | 438 (tt, comparator merged) | 3 | 1,314 |
| convert, mismatch sample, no model | 300 (tt, estimate: 240 on the schematic leaves and 60 for the extracted ones) | 3 | 900 |
| model, block runs at 25 C and at the row's temperature | 307 (tt, 125 C) | 6, and 1 for the fault ota_current | 2,149 |
| logic_flow | 1,248 (CI of a4b3b4e) | 1 | 1,248 |
| wake | 217 (tt) | 3 | 651 |
| adc_core, whole core extracted: DRC, LVS, extraction check, lef and two convert runs | 581 (`signoff run -j 2 signoff/adc_core.toml`) | 1 | 581 |
| comp_offset in gilt_radix | 4.9 (tt, nominal) | 90 | 441 |
| signoff/comparator.toml: DRC, LVS and comp_offset | 400 (`signoff run -j 2`) | 1 | 400 |
| mdac_settle | 178 (ss, mean of -40 and 125 C) | 2 | 356 |
| ota_gain | 45.8 (tt) | 3 in each of gilt_radix and mdac | 275 |
| ota_loop | 52.5 (tt) | 3 | 158 |
| logic_sim | 67 | 1, and 1 for the fault logic_weight_order | 134 |
| bias_startup | 14.9 (tt) | 3, and 3 for the fault no_startup | 89 |
| signoff/bias.toml: DRC, LVS and bias_startup | 37 | 1 | 37 |
| builds and extractions, DRC and LVS of the stage and its LVS fault, pytest | | | about 300 |
| sum of the estimates | | | 9,033 |

The new configurations take about 1,020 CPU-s by the estimates above (adc_core 581, comparator
400, bias 37), and the drawn leaves cost more in signoff/gilt_radix.toml too, most of it in the
convert and model runs, whose netlists grew: one
convert run took 397 CPU-s with ctrl a schematic, 406 with ctrl extracted, 489 with the
comparators extracted as Magic writes them and 438 with their fingers merged (runs by hand at tt).
A conversion on the whole extracted core costs less than one on the leaves, because it makes no
model block runs.

Other runs of `.ci/run`:

| What | Figure | Run |
|---|---|---|
| `.ci/run` on 8 cores | 692 s wall (11.5 min), 4,981 CPU-s, the figures above | fresh clone of d7bdbdc, empty HOME |
| `.ci/run` on 6 cores (`taskset -c 2-7`, beside the 2-core run of 44d3746) | 1,023 s wall (17.0 min), 5,735 CPU-s, the figures above | fresh clone of d7bdbdc, empty HOME |
| `.ci/run` on 2 cores (`taskset -c 0,1`) | 3,033 s wall (50.6 min), 5,994 CPU-s, the figures above | fresh clone of 44d3746, empty HOME |
| `.ci/run` on 6 cores (`taskset -c 2-7`, beside the 2-core run of the same commit) | 1,175 s wall (19.6 min), 6,615 CPU-s, the figures above | fresh clone of 44d3746, empty HOME |
| `.ci/run` on 6 cores (`taskset -c 2-7`, beside the 2-core run of the same commit and runs by hand) | 1,647 s wall (27.5 min), 9,088 CPU-s, the figures above | fresh clone of a4b3b4e, empty HOME |
| `.ci/run` on 2 cores (`taskset -c 0,1`) | 4,990 s wall (83.2 min), 9,062 CPU-s, SIGNOFF FAIL: the convert run at ss passed its 30 minutes (see the note on the 2-core time-out); convert and model now state 60 | fresh clone of a4b3b4e, empty HOME |
| `.ci/run` on 8 cores | 999 s wall (16.7 min), 6,772 CPU-s, schematic leaves | fresh clone of da737ba, empty HOME |
| `.ci/run` on 8 cores | 1,011 s wall (16.8 min), 7,204 CPU-s, schematic leaves | fresh clone of 75f9747, empty HOME |
| `.ci/run` on 2 cores (`taskset -c 0,1`) | 3,516 s wall (58.6 min), 6,932 CPU-s, schematic leaves | fresh clone of c866b6a, empty HOME |
| `.ci/run` on 8 cores | 1,356 s wall (22.6 min), 8,880 CPU-s | fresh clone of 1892a22, empty HOME |
| `.ci/run` on 8 cores | 2,003 s wall (33 min), 12,068 CPU-s | fresh clone of 637db15, empty HOME |

signoff starts the runs in the order of the specification's rows, and the logic's rows come near
the end. `make check` therefore lets signoff run twice as many runs at once as there are cores, and
our own ngspice runs take a nice value of 10, so the flow gets the cores it asks for. The five
configurations start together, so the whole core's two long conversions run from the start. In the
run of a4b3b4e the faults of signoff/gilt_radix.toml took 99 s after its spec checks. The flow
bench and the whole core's convert runs state a 60-minute limit (`minutes = 60`), for a 2-core
machine.

The convert bench runs KLU with `set xtrtol=7`. Against the first converter's deck (SPARSE 1.3, trtol 1
from the XSPICE devices) a schematic run at tt took 409 CPU-s instead of 1,001, and the code values of
the nine levels agreed within 0.06 LSB: two end levels took other decision paths, which the
redundancy brings to values 0.058 LSB apart (signoff sim at tt, both decks, schematic). The comparator
offset bench now searches by successive approximation in 5 to 8 CPU-s a run instead of 36. The
configurations run side by side in `make check`, so the drawn blocks' checks overlap the convert
runs. signoff chooses the order of the runs within a configuration, and no setting of the project
changes it.

The gate_conductance bench has no row, so `signoff run` leaves it out. It is a design review run,
made with `signoff sim signoff/gilt_radix.toml gate_conductance --corner ss`, and its figures are
in the design review notes. So are the crossing runs (`make crossings`).

## Use

The sign-off tool `signoff` is needed. It is the project's sign-off, and only a run whose last line
reads SIGNOFF PASS is signed off. `signoff/pending` lists what is not met or not built yet, and a
whole run ends with SIGNOFF OPEN while a row of it fails. Every binding row is met. The list now
holds only the goal on the logic's area, which is missed.

| Command | What it does |
|---|---|
| `make rtl` | Compiles the logic with Icarus into `build/rtl/logic` |
| `make layout` | Draws every block and the whole core into `build/layout/` |
| `make leaves` | Draws every block and extracts the stage and the comparator with Magic through signoff, their fingers merged into `build/merged/`: what signoff/gilt_radix.toml simulates |
| `make extracted` | `make leaves`, and the whole core extracted flat and merged, with its schematic without the wire loads written into `build/schematic/` |
| `make lef` | Writes the core's abstract with Magic into `build/lef/adc_core.lef`; `lef/adc_core.lef` is the committed copy |
| `make convert` | The typical conversion: the model's block runs, calibration at transistor level, the table of levels, codes and errors, and the model's agreement |
| `make trim` | The production trim at TRIM_CORNER and TRIM_TEMP: the model's 25 C calibration frames through the RTL, its weight word applied on the trim pins |
| `make flow` | The logic through the stock OpenROAD flow into `build/flow`, as the logic_flow bench runs it |
| `make check` | The test command: builds the RTL, the layouts, the extractions and the abstract, runs `signoff run` whole on each configuration in `signoff/` side by side, then the pytest tests |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, outside CI |
| `make threshold-shift` | Both comparator thresholds moved by +47 mV and by -47 mV, in patched copies of the project |
| `make offset-readback` | The comparator offset search on known offsets of +30 mV and -30 mV placed in series with its input, in patched copies |
| `make wake-code` | adc_core with the logic through 11 us of power-down at tt: the first valid code after it against the last one before it |
| `make plots` | The pictures of the stage and of the core and the datasheet's curves in `doc/`, the curves from the model runs of the last whole signoff run |
| `.ci/run` | What CI runs: installs the pip packages, prints `signoff/pending`, then `make check` |

The tools come with the machine: ngspice 45 with d_cosim and Icarus, Icarus Verilog 13, KLayout
with its Python module (`$PYTHON_EXE`), Magic and Netgen (run by signoff), OpenROAD-flow-scripts in
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and signoff. `.ci/run` installs numpy, scipy,
matplotlib, cocotb and pytest with pip.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One block a file: ota, cmfb, insampler, mdac, comparator, bias, ctrl and adc_core, and the Verilog view adc_core.v |
| `layout/` | The klayout.db scripts of the stage and its blocks, the comparator, the bias, ctrl and the whole core, the finger merge, the LEF script and the picture script |
| `lef/` | The core's abstract, written by `make lef` |
| `rtl/` | The logic: sequencer, word engine, product code and the top gilt_radix_logic |
| `flow/` | The stock OpenROAD flow's configuration, constraints and report script for the logic |
| `benches/` | ngspice testbenches (the model's block runs and the wake bench among them), the convert, model, ota_loop, wake_code, logic_sim and logic_flow commands, the trim procedure, the datasheet curves and the crossing corners |
| `gilt_radix/` | The error model and the filling of its block decks, the bit-true product code, radix iteration, code error, INL, DNL and SNDR, decision records, netlist splitting, loop gain, the noise table by device group and the flow's report reader |
| `signoff/` | The configurations, the locked limits and the pending list |
| `tests/` | pytest tests, the cocotb bench and reset test of the logic in `tests/logic/`, the threshold-shift and offset read-back runs, and the planted faults and test inputs in `tests/cases/` |
| `doc/` | The datasheet, the trim procedure, the design review table, the notes on design failures and the plots |
