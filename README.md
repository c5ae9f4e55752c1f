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

## Results

RESULTS_TABLE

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
