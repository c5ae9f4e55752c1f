# gilt-radix datasheet

gilt-radix is a 10-bit, 500 kS/s fully differential algorithmic ADC hard macro for SKY130, made for
the low-IF baseband of a narrowband radio receiver. Two 1-bit MDAC stages with a gain of 1.80 pass
the residue back and forth and make 16 decisions in one 2 us conversion. The logic weights the
decisions with the two stage radices and removes the converter's offset. The converter measures
both radices and its offset in four forced calibration frames, once at 25 C in production, and the
measured weight word is then held on the trim pins at every temperature.

## Block diagram

```
   vinp, vinn                          vrefp, vrefn, vcm (20 pF MIM each inside)
       |                                        |
  +----v-----------+   residue A   +------------v---+
  | mdac A         |-------------->| mdac B         |
  | samples in p1  |<--------------| samples in p2  |
  | amplifies in p2|   residue B   | amplifies in p1|
  +--+----------+--+               +--+----------+--+
     |          ^                     |          ^
  +--v-------+  |                  +--v-------+  |
  |comparator|  |                  |comparator|  |
  |    A     |  |                  |    B     |  |
  +--+-------+  |                  +--+-------+  |
     | da       | stage controls      | db       | stage controls
  +--v----------+---------------------v----------+--+
  | ctrl: phase buffers, control latches, dbq flop   |
  +--+---------------------------------------^-------+
     | da, dbq                               | sel_in zero_a zero_b force_a force_b force_val
  +--v---------------------------------------+-------+
  | logic: sequencer, radix and offset measurement,   |
  | product code, trim and weight registers           |
  +---------------------------------------------------+
   bias: constant-gm core with start-up, OTA and comparator currents, vtop
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vinp, vinn | analog in | 0.60 V common mode, 1.2 Vpp differential full scale |
| vrefp, vrefn, vcm | analog in | 0.72 V, 0.08 V and 0.60 V, each decoupled by 20 pF inside |
| p1, p2 | in | two non-overlapping 4 MHz phases, 115 ns high with 10 ns gaps |
| rst_n | in | asynchronous reset, active low; every reset starts a calibration |
| cal_start | in | a rising edge asks for one more calibration |
| trim[43:0] | in | weight word applied in production |
| use_trim | in | high: the product code uses trim; low: the measured word |
| code[9:0] | out | output code, straight binary, 512 at zero input |
| valid | out | high for one p1 period with each code |
| weight[43:0] | out | the measured weight word |
| cal_done | out | asserted while weight holds a finished measurement |
| record[15:0], record_kind[2:0] | out | decisions d1 to d16 of the frame and its kind, for test |
| pd | in | power-down, active high, asynchronous; to adc_core and the logic alike |

The weight and trim words have the same layout. Until the first measurement the weight register
holds the nominal word 0x8e398e39000 (both radices 1.8, no offset).

| Bits | Field | Format |
|---|---|---|
| 43:28 | inverse radix of stage A | unsigned, 16 fraction bits |
| 27:12 | inverse radix of stage B | unsigned, 16 fraction bits |
| 11:0 | offset, the code of zero input | two's complement, quarter LSB |

## Timing

A conversion (frame) takes 16 half periods of the 4 MHz clock, 2 us, so the macro converts at
500 kS/s. Stage A samples vin in the p1 half period k = 0 and the stages then alternate, one
decision each half period. The logic runs on the rising edge of p1 and presents the code of a
frame with valid at the second p1 rising edge of the next frame, 2.25 us after the edge that started
the frame.

- Every reset and every rising edge of cal_start runs four calibration frames (stage A forced to +1
  and -1, then stage B forced to +1 and -1) before normal frames resume. A request takes effect
  from the frame after next.
- The measurement of the weight word takes 8,923 p1 periods (2.2 ms) after the last calibration
  frame, after which cal_done is asserted. A new word, measured or applied on the pins, is prepared
  in 508 p1 periods (127 us) and goes into use at the next frame start, so no code mixes two words.
  Until then the codes use the word in use before it: after a reset, the nominal word, so a part
  reset with use_trim high codes with the nominal word for its first 64 frames.
- pd acts from the third p1 rising edge after it rises or falls. While it is high no frame starts,
  valid stays low and the weight word, the trim and cal_done are kept. A frame that pd cuts is
  dropped, and a calibration that it cuts starts again from its first frame.
- Controls that act in a p1 half period pass a latch in ctrl that is transparent in p2, and those
  that act in p2 one transparent in p1, so no control changes while its phase is high.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Process | SKY130, tt, ss and ff with high and low passives |
| Input | 0.60 V common mode, plus and minus 0.6 V differential full scale, 100 ohm source a side |
| References | vrefp 0.72 V, vrefn 0.08 V, vcm 0.60 V, each from 25 ohm and 1 nH |
| Clock | p1 and p2 at 4 MHz with 0.5 ns edges from 50 ohm |

## Production trim

At 25 C, reset the logic with use_trim low, wait for cal_done, read weight[43:0], drive that word on
trim[43:0] and hold use_trim high from then on. The INL figures below are taken with exactly this
word (doc/trim.md has the procedure and its run on the RTL).

## Performance

Every figure below is from the CI run of commit a4b3b4e (`.ci/run` on a fresh clone, signoff's own
runs), and `signoff sim signoff/CONFIG.toml BENCH --corner C` makes it again. Every block is drawn
and extracted. "Leaves extracted" means the stages and comparators with their fingers merged and
the bias and ctrl as Magic extracts them, with the wires between the blocks estimated
(signoff/gilt_radix.toml). "Whole core extracted" is the drawn core extracted flat
(signoff/adc_core.toml). "Model" figures come from the error model, whose parameters come from
ngspice runs on the extracted leaves at the same corner, and its noise figures are estimates from
.noise. The corners are tt (1.8 V, 25 C), ss (1.62 V, -40 C, passives high) and ff (1.98 V, 125 C,
passives low). The model's linearity rows run each process corner and supply at -40 and 125 C.

| Figure | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| INL at -40 C, trimmed at 25 C | at most 2 LSB (1 LSB stretch) | 0.132 LSB | 0.155 LSB | 0.147 LSB | model | model |
| INL at 125 C, trimmed at 25 C | at most 2 LSB (1 LSB stretch) | 0.156 LSB | 0.165 LSB | 0.147 LSB | model | model |
| SNDR at 125 C, -0.5 dBFS | at least 58 dB at ss (60 dB stretch) | 60.37 dB | 60.55 dB | 60.12 dB | model | model |
| SNDR at -40 C, -0.5 dBFS | none | 60.81 dB | 60.78 dB | 60.73 dB | model | model |
| thermal noise referred to the input, 125 C | none | 176 uV | 164 uV | 188 uV | model | model |
| code error of nine DC levels after calibration | at most 1 LSB | 0.103 LSB | 0.099 LSB | 0.091 LSB | leaves extracted | convert |
| the same on the whole core | at most 1 LSB | 0.129 LSB | 0.128 LSB | | whole core extracted | convert |
| the same on three mismatch samples | at most 1 LSB | 0.036 to 0.097 LSB | | | leaves extracted | convert |
| model against transistors, RMS | at most 1 LSB | 0.061 LSB | 0.124 LSB | 0.214 LSB | model and leaves extracted | convert |
| power of adc_core | at most 4 mW at tt | 1.80 mW | 1.04 mW | 3.34 mW | leaves extracted | convert |
| the same on the whole core | | 1.80 mW | 1.04 mW | | whole core extracted | convert |
| OTA DC gain over the swing | at least 66 dB | 83.93 dB | 79.92 dB | 78.05 dB | extracted stage, ideal 20 uA bias | ota_gain |
| residue 100 ns into amplify, at -40 / 125 C | at most 0.6 mV at ss | | 0.106 / 0.061 mV | | leaves extracted, ideal 20 uA bias and 0.25 V vtop | mdac_settle |
| comparator offset, mean plus and minus 3 sigma, 30 samples | within 25 mV | -6.28 / +8.03 mV | -3.64 / +5.85 mV | -14.13 / +12.06 mV | extracted comparator, ideal 10 uA bias | comp_offset |
| stage loop phase margin | at least 60 deg | 81.22 deg | 79.78 deg | 75.95 deg | extracted stage, ideal 20 uA bias | ota_loop |
| CM loop phase margin | at least 45 deg | 86.20 deg | 89.65 deg | 82.04 deg | extracted stage, ideal 20 uA bias | ota_loop |
| booster phase margin | at least 45 deg | 62.69 deg | 63.31 deg | 63.49 deg | extracted stage, ideal 20 uA bias | ota_loop |
| bias start-up after the supply ramp | at most 5 us | 0.014 us | 0.049 us | 0.008 us | extracted bias | bias_startup |
| supply current in power-down, clocks running | at most 1 uA at tt | 0.021 uA | 0.015 uA | 10.6 uA | leaves extracted | wake |
| wake-up from pd falling | at most 10 us | 0.57 us | 0.57 us | 0.57 us | leaves extracted | wake |

The ota_gain, ota_loop, mdac_settle and comp_offset benches bias their block from ideal sources at
the typical current at every corner, while the bias block gives each stage 13.35 uA at ss and
33.68 uA at ff (bias_startup on the extracted bias, signoff/bias.toml) and each comparator half of
that, so their ss and ff columns are not those of the assembled core.

The model's noise at ss and 125 C: kT/C of the 0.97 pF array is 106 uV, and the noise that a stage
samples from the other stage's amplify phase is 209 uV. The converter's thermal noise referred to
its input is 164 uV. The OTA's noise by device group is in the note on the OTA noise.

The codes of every transistor run equal the product code of their records under the weight word
on the trim pins (logic_code_mismatches 0 in all runs), and every run codes the -0.59 V level as 8
and the +0.59 V level as 1015. The offsets that calibration measures are 0 LSB at tt and ss,
+0.25 LSB at ff and +2.50, +1.00 and -7.50 LSB on the three samples.

The wake-up figure is the time until the bias current (read as the voltage across its degeneration
resistor) is within 2 % and both stages' output common modes within 5 mV of their values before
power-down. With the logic under d_cosim at tt, the first code that the logic marks valid after
11 us of power-down comes 4.21 us after pd falls, 767 against 766 before it, 0.115 LSB apart in
code value (wake_code bench on the extracted leaves, commit 44d3746, outside CI). At ff
and 125 C the power-down current is almost all leakage of ctrl's short gates, which flows while
converting as well.

### Linearity and spectrum

![INL and DNL](linearity.png)

INL and DNL at tt and 1.8 V from a ramp of 64 hits a code, model with noise, at -40, 25 and
125 C, all with the weight word trimmed at 25 C (CI run above, drawn by `make plots`).

![Spectrum](spectrum.png)

Spectrum of a 4096-point coherent sine at -0.5 dBFS at ss, 1.62 V and 125 C, model with noise,
trimmed at 25 C.

## Power

| Part | tt, 1.8 V, 25 C | Source |
|---|---|---|
| adc_core: both stages, comparators, bias, ctrl and its control gates | 1.80 mW | leaves extracted, and the whole core extracted alike, mean supply power over nine conversions (convert) |
| logic at 4 MHz, normal frames | 0.079 mW | report_power of the routed logic at the typical Liberty, with the switching activity of its netlist simulated over 200 frames of random decisions (logic_flow) |
| total | 1.88 mW | |

The logic runs under d_cosim in the transistor runs and draws no supply current there, so its
share comes from the flow. adc_core draws 1.04 mW at ss (1.62 V, -40 C) in both configurations and
3.34 mW at ff (1.98 V, 125 C) on the leaves.

## Power-down

pd high stops the converter while both 4 MHz clocks keep running: the bias core and its outputs are
held off, ctrl gates p1 and p2 at its input gates and holds every switch, and the logic starts no
frame and keeps its words.

| Part | tt, 1.8 V, 25 C | Source |
|---|---|---|
| adc_core | 0.021 uA (0.038 uW) | leaves extracted, mean supply current over the last 5 us of a 10.5 us power-down (wake) |
| logic, p1 running | 0.0086 mW | report_power with the switching activity of a power-down simulation of the routed netlist (logic_flow) |

In power-down only the logic's pd and cal_start synchronisers, its slot counter and one clock gate
stay on p1, and every other clock of the logic stops. Most of what is left is the slot counter's
logic feeding the stopped blocks.

## Logic

The logic goes through the stock OpenROAD flow on sky130hd (`flow/run.sh`), timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 % derate and p1 at 250 ns. The
logic's figures here and in the power tables are from the CI run of commit 587807d, whose other
figures equal those of 44ba81f.

| Figure | Limit | Value |
|---|---|---|
| routing and antenna violations | 0 | 0 |
| worst setup slack, slow and fast | at least 0 ns | 99.485 ns |
| worst hold slack, slow and fast | at least 0 ns | 0.098 ns |
| standard cells | | 4,617 |
| cell area | 30,000 um2 (a goal of ours, missed) | 45,442 um2 |

The cocotb bench (logic_sim) counts no failure in its checks of the weight word and the codes
against the bit-true product code, and the reset test finds no unknown output. The weights of a
word are prepared once on one shift-and-add engine and held in registers; the flip-flops of the
two weight sets and the engine are 20,278 um2 of the area (see the note on the size of the logic).

## Layout

![Analog core](adc_core_layout.png)

The analog core (adc_core) is a hard macro of 410.00 um by 355.63 um (145,806 um2), drawn by
`layout/adc_core.py` with every block drawn by its own script. Stage A (mirrored) and stage B face
each other across a gap that holds ctrl under their port bands, the bias between the comparators
and each comparator beside its stage. The decoupling of each reference and of vtop sits above the
stages, one block a net, with the reference pins on the top edge over their blocks. The logic's
layout comes from the flow above and is placed beside the bottom edge, which carries the logic's
pins.

| Pin | Edge | Layer | Position (um from the lower left corner) |
|---|---|---|---|
| vrefp | top | met5 | x 0.70 to 103.70 |
| vcm | top | met5 | x 120.14 to 223.14 |
| vrefn | top | met5 | x 307.00 to 410.00 |
| vss | left | met5 | y 1.00 to 5.00 |
| vdd | left | met5 | y 7.00 to 11.00 |
| vinp | left | met4 | y 12.60 |
| vinn | left | met4 | y 14.00 |
| da | bottom | met3 | x 115.04 |
| force_val | bottom | met3 | x 137.94 |
| force_a | bottom | met3 | x 145.23 |
| zero_a | bottom | met3 | x 168.33 |
| sel_in | bottom | met3 | x 175.62 |
| p1 | bottom | met3 | x 201.18 |
| pd | bottom | met3 | x 204.81 |
| p2 | bottom | met3 | x 207.62 |
| zero_b | bottom | met3 | x 230.34 |
| force_b | bottom | met3 | x 246.53 |
| dbq | bottom | met3 | x 286.14 |

The abstract is `lef/adc_core.lef` (CLASS BLOCK, every pin on the boundary, all other metal as
obstruction), and `cells/adc_core.v` is a Verilog view with the same ports for digital simulation,
with ideal stages behind them.

| Block | Size (um) | Area (um2) | Count |
|---|---|---|---|
| MDAC stage | 68.21 x 229.12 | 15,629 | 2 |
| comparator | 50.00 x 89.89 | 4,495 | 2 |
| bias | 70.95 x 45.98 | 3,262 | 1 |
| ctrl | 173.93 x 11.91 | 2,072 | 1 |
| decoupling of vrefp, vcm and vrefn, 20 pF each | 103.70 x 103.00 | 10,681 | 3 |
| decoupling of vtop, 10 pF | 51.70 x 103.00 | 5,325 | 1 |

Every block passes DRC in the kit's KLayout deck and in Magic's rules and matches its schematic in
LVS: the stage, the comparator and the bias in configurations of their own, ctrl inside the whole
core, which passes both as a whole (signoff/adc_core.toml).

![MDAC stage](mdac_layout.png)

One MDAC stage is 68.21 um by 229.12 um, with the OTA at the bottom, the switch row above it and
the capacitor array on top. The 72 signal units and the CMFB's 6 sense units sit in a 9 x 9
common-centroid array with a ring of dummy units. Every port leaves the stage on a met4 row to its
left edge.
