# gilt-radix

gilt-radix is a 10-bit, 500 kS/s fully differential algorithmic ADC hard macro for SKY130, for the
low-IF baseband of a narrowband receiver. Two 1-bit MDAC stages of gain 1.80 pass the residue back
and forth, one decision every half period of a 4 MHz clock, 16 decisions in a 2 us conversion. The
gain is below 2, so a wrong comparator decision stays inside the conversion window. Finite OTA gain
and capacitor mismatch change only the radix of each stage. In calibration mode the converter
forces each stage's decision with zero input and digitizes the residue, which measures the two
radices, and the output code is the sum of the decisions weighted by products of those radices.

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
             |  sequencer (SystemVerilog): frames, calibration, decision record  |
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

The logic runs on p1 rising. A frame has 16 half periods (k = 0 to 15). Controls that act in a p2
half period are written at the p1 rising edge just before it, and controls that act in p1 are
written one period ahead, so the k = 0 controls of a frame are written at k = 14 of the frame
before. A reset leaves
the sequencer ready for a calibration frame, and every reset calibrates (four forced frames: A +1,
A -1, B +1, B -1) before normal frames start. A rising edge of cal_start asks for one more.

## Results

Every locked row of the specification, with the figure, the run that made it and where it comes
from. The transistor figures are from the schematic, with junction areas and estimated wire loads.
Each was made by `signoff sim signoff/gilt_radix.toml BENCH --corner C` on the committed netlists,
and CI makes the same figures again in `signoff run`. Mismatch rows use signoff's fixed seeds.

| Row | Limit | Figure | Corner | From | Run | State |
|---|---|---|---|---|---|---|
| ota_dc_gain | at least 66 dB | 78.26 / 75.36 / 71.57 dB | tt / ss / ff | schematic | ota_gain | met on the schematic; extracted pending (mdac_layout) |
| mdac_settling | at most 0.6 mV | 0.0003 mV at -40 C, 0.0002 mV at 125 C | ss, 1.62 V | schematic | mdac_settle | met on the schematic; extracted pending (mdac_layout) |
| comparator_offset | within 25 mV at 3 sigma | -4.13 / +4.13, -2.93 / +2.86, -7.74 / +7.96 mV | tt / ss / ff, 30 samples | schematic | comp_offset | met |
| inl_over_temperature | at most 2 LSB | none | -40 and 125 C | model | not built | pending |
| sndr | at least 58 dB | none | ss, 125 C | model | not built | pending |
| power | at most 4 mW | 1.69 mW | tt | schematic | convert | met |
| conversion_typical | at most 1 LSB | 0.0385 LSB (samples 0.0216 to 0.0385) | tt, 3 samples | schematic | convert | met |
| conversion_corners | at most 1 LSB | 0.0210 / 0.0181 / 0.0298 LSB | tt / ss / ff | schematic | convert | met |
| model_agreement | at most 1 LSB RMS | none | every corner | model | not built | pending |
| ota_phase_margin | at least 60 deg | none | every corner | schematic | not built (ota_loop) | pending |
| cmfb_phase_margin | at least 45 deg | none | every corner | schematic | not built (ota_loop) | pending |
| bias_startup | at most 5 us | 0 / 0.0089 / 0.0077 us | tt / ss / ff | schematic | bias_startup | met |
| logic_bench | 0 failures | none | tt | RTL | not built (cocotb) | pending |
| logic_reset | 0 unknown outputs | none | tt | RTL | not built | pending |
| logic_violations | 0 | none | slow and fast | flow | not built | pending |
| logic_setup_slack | at least 0 ns | none | slow and fast | flow | not built | pending |
| logic_hold_slack | at least 0 ns | none | slow and fast | flow | not built | pending |
| sndr_stretch | at least 60 dB (stretch) | none | ss, 125 C | model | not built | printed only |
| inl_stretch | at most 1 LSB (stretch) | none | -40 and 125 C | model | not built | printed only |

The specification's OTA gain and settling rows ask for extracted transistors. Until the MDAC stage
is drawn they are held on the schematic, and the layout stands in `signoff/pending`.

Other figures of the convert runs (schematic): the measured radices are 1.7997 and 1.7994 at tt,
1.7993 and 1.7996 at ss, 1.7997 and 1.7994 at ff. adc_core draws 0.98 mW at ss and 3.10 mW at ff.
The logic's power is not in these figures, because it runs under d_cosim. Its flow is not built.

### Run time

One convert run (26.6 us, 13 frames) took about 13.5 CPU minutes at tt: `/usr/bin/time` gave
3,235 s of user time for `signoff sim signoff/gilt_radix.toml convert --corner tt`, which ran the
nominal case and the three mismatch samples side by side on 8 cores. The ss run took about 19
minutes of wall time beside seven others. Both are over the 8 CPU-minute budget of a run, as the
note on the convert run time explains. A whole `.ci/run` on a fresh clone of commit 8f2c452, with
an empty HOME, took 1,120 s (19 minutes) on 8 cores, against a 30-minute aim. signoff ran the short benches first and
the six convert runs (three mismatch samples and three corners) side by side after them.

The gate_conductance bench has no row, so `signoff run` leaves it out. It is a design review run,
made with `signoff sim signoff/gilt_radix.toml gate_conductance --corner ss`, and its figures are
in the design review notes.

## Use

The sign-off tool `signoff` is needed. It is the project's sign-off, and only a run whose last line
reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` a whole run ends with
SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make convert` | The typical conversion: calibration at transistor level, then the table of levels, codes and errors |
| `make check` | The test command: builds the RTL, runs `signoff run` whole on each configuration in `signoff/`, then the pytest tests |
| `make threshold-shift` | Both comparator thresholds moved by +47 mV and by -47 mV, in patched copies of the project |
| `.ci/run` | What CI runs: installs the pip packages, prints `signoff/pending`, then `make check` |

The tools come with the machine: ngspice 45 with d_cosim and Icarus, Icarus Verilog 13, the SKY130
kit under `$PDK_ROOT` and signoff. `.ci/run` installs numpy and pytest with pip.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One block a file: ota, cmfb, insampler, mdac, comparator, bias, ctrl and adc_core |
| `rtl/` | The sequencer |
| `benches/` | ngspice testbenches, and the post script of the convert bench |
| `gilt_radix/` | Measurement code: radix iteration, product code, code error, decision records |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, and the threshold-shift run |
| `doc/` | The design review table and the notes on design failures |
