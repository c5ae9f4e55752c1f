# Power-down

The pd pin (active high, 1.8 V CMOS) is the last port of bias, ctrl and adc_core. While it is high
the analog core carries no bias current and no gate in ctrl switches, although both 4 MHz clocks
keep running. When it falls, the start-up circuit restarts the bias and the next frame starts as
usual.

## Blocks in power-down

- bias: vbp is pulled to vdd and vbn to vss, so the core, its mirrors and the vtop sink carry no
  current. The start-up loses its weak pull-up's supply through a series PMOS (xp_weak_en) and its
  sense node is grounded, so it neither draws current nor fights the core hold. The follower gate
  is grounded, which leaves vtop floating on its 10 pF. The four outputs (iota_a, iota_b, icmp_a,
  icmp_b) are pulled to vdd, which turns the OTA and comparator mirrors off at once.
- ctrl: the two input inverters are now NAND gates of p1 and p2 with the inverse of pd, so p1b
  and p2b stay high. Every phase output rests low, the DAC drivers are off and every latch and the
  db flip-flop are opaque. The latch clocks are taken from ps_a and ps_b instead of the p1 and p2
  pins, so no latch clock toggles while the clocks run.
- mdac: with both phases low every switch is open except the feedback gate, which stays closed.
  The OTA outputs sink to ground through leakage and recover in the first amplify phase.
- comparator: nothing is added. Its ps input rests low, so the latch holds its last decision, and
  its preamplifier has no tail current.

Devices added: 11 in bias (a pd inverter, four core and start-up holds, the pull-up header and
four output pull-ups) and 6 in ctrl (a pd inverter and the second input of each NAND). The holds
in bias are 0.5 um long to keep their leakage off the bias at 125 C.

The NAND's p1 device sits above a static NMOS of twice its width, and the PMOS is 5.2 um wide.
This keeps the phase delays within 10 ps of the old inverter's (scratch runs of adc_core at tt,
schematic, delay from the p1 or p2 pin at half supply):

| Edge | Before (ps) | After (ps) |
|---|---|---|
| ps_a rise / fall | 246 / 298 | 250 / 297 |
| psd_a rise / fall | 532 / 2474 | 539 / 2481 |
| ps_b rise / fall | 251 / 302 | 258 / 304 |
| psd_b rise / fall | 519 / 2328 | 523 / 2319 |
| selin_a rise / fall | 866 / 3005 | 869 / 3004 |

## Wake testbench

benches/wake.sp converts normal frames with vin at +0.2 V, both clocks and every control input
driven through 50 Ohm. pd rises at 4.3 us and falls at 14.8 us, both inside a p1 phase.

- pd_current_ua is the mean vdd current over the last 5 us of power-down, from the transient.
- wake_us is the time from pd falling until the core current of the bias is within 2 % and both
  stages' output common modes are within 5 mV of their steady values. A stage's common
  mode is read at the end of its amplify phase. The steady values are taken before power-down, in
  frame 1, one for each period of the frame, because they differ by up to 2.3 mV between periods.
- No wake_us is printed while a figure is still out in the last frame of the run, so the row fails.

The core current was first probed as the drain current of xn_unit, which the extracted bias does
not have by that name. The bench now reads the voltage across xr_degen (the labelled net degen),
which carries the current of the quad. The resistor is linear, so that voltage is within 2 % of its
steady value exactly when the current is, and nothing is added to the bias for the probe. On the
schematic at tt both probes were in one scratch run: wake_bias_us 0.107 from xn_unit and 0.0996
from degen, with wake_us 0.569 from the common modes either way.

## Results

All on the schematic of bias, ctrl and comparator with the merged extraction of the mdac, from
`signoff sim signoff/gilt_radix.toml wake --corner tt` (and ss, ff):

| Corner | pd_current_ua | wake_us | wake_bias_us | CPU-s |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | 0.0197 | 0.444 | 0.107 | 152 |
| ss, 1.62 V, -40 C | 0.0093 | 0.444 | 0.129 | 179 |
| ff, 1.98 V, 125 C | 11.5 | 0.444 | 0.095 | 133 |

The rows are pd_current at most 1 uA at tt and wake at most 10 us at every corner. At ff and 125 C
the power-down current is almost all leakage of ctrl's 0.15 um gates (10.7 uA of it in a scratch
run with a separate supply for each block), which ctrl draws while converting as well.

The wake-up is short because the stages' capacitors keep their charge through 10.5 us of
power-down. We also woke the core from the operating point with pd high (a scratch run at tt, not
kept), which stands for a long power-down: the common modes were within 2.4 mV of the values at
the end of the run from the third period on.

The first code with the logic, as the plan states the wake-up target, is taken by the wake_code
bench (`make wake-code`, outside CI): adc_core with the logic under d_cosim converts +0.30 V,
pd is high from 15.3 to 26.3 us, and the bench compares the first code that the logic marks valid
after pd falls with the last one before pd rose. The logic sees the same pd as adc_core. On the
tree of the quieter OTA at tt it gave 766 before and 766 after, both of value 766.906 (a step of
0 LSB), the first valid code 4.21 us after pd fell, no code marked valid in power-down, and every
code equal to the product code of its record (`signoff sim signoff/gilt_radix.toml wake_code
--corner tt --samples 0` by hand, 237 CPU-s). The frame that pd cut was dropped. A first run on
the stage before the quieter OTA gave a step of -0.072 LSB. It was not run at ss or ff.

Other runs with the power-down in place:

- convert at tt (`signoff sim signoff/gilt_radix.toml convert --corner tt --samples 0`, 387 CPU-s):
  code_error_lsb 0.0666, power_mw 1.7235, agreement_rms_lsb 0.0325, logic_code_mismatches 0. The
  same command on the previous commit gave 0.1309, 1.7233 and 0.0984. One code moved, 512 to 511
  at 0 V (value 512.019 to 511.984).
- bias_startup with pd held low: start_us 0, 0.0072 and 0.0064 at tt, ss and ff (0, 0.0089 and
  0.0077 before), and iota_ua unchanged at every corner.
- The planted fault without xn_kick, refreshed for the new lines and applied to a copy, fails
  bias_startup: start_us 999 at tt and ss and 21.7 at ff.

## Design failures

### OTA mirrors drifting off

In the first cut only the bias core was held off. The OTA and comparator diode nodes then rose to
vdd on their own subthreshold current, and every PMOS source of the OTA mirrored that decaying
current. At tt the vdd current was 1.48 uA 1 to 2 us after pd rose and 0.31 uA 5 to 6 us after it,
nearly all of it in the two mdacs (scratch run, separate supplies per block), and the wake bench
gave 0.211 uA. The diode node of an OTA holds about 2 pF of gates, so it only approaches vdd as
1/t. The fix is the four output pull-ups in bias, after which the wake bench gives 0.0197 uA.

### Short holds moving the bias at 125 C

The first holds on vbp, vbn and the follower gate were 1 um wide and 0.15 um long. At ff and
125 C their leakage moved the core current in the wake bench from 16.67 to 16.57 uA. At 0.42 um
wide and 0.5 um long the core current is 16.67 uA, and bias_startup gives the same iota_ua at ff
as the block without power-down (33.574 uA).
