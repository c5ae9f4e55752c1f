# Settling after slewing with the quieter OTA

## What was seen
With the quieter OTA, mdac_settle on the extracted stage gives 0.136 mV at ss and -40 C and
0.094 mV at 125 C, where the stage before it gave 0.061 mV (`signoff sim
signoff/gilt_radix.toml mdac_settle --corner ss --at temp=-40,125`). The row allows 0.6 mV. The
schematic gives 0.007 mV and 0.002 mV.

## Cause
A copy of the bench's deck at ss and -40 C with more measurements (run by hand with ngspice in the
run folder) shows two parts.

- Each input device now carries 130 uA and each sink 160 uA, so in a full-scale step one fold node
  takes up to 100 uA more than its sink can carry. It rises to 1.1 V, its cascode turns off and its
  booster output falls to 0 V. On recovery the residue overshoots by 140 mV at 35 ns and is within
  1.0 mV at 75 ns, 0.075 mV at 100 ns and 0.005 mV at 125 ns.
- The other 0.061 mV is not settling. The bench reads the final value after vin steps at 2895 ns,
  and the step couples 0.061 mV into the residue that stage A holds.

## Fix
None yet. The row keeps a factor of 4.4. A clamp on the fold nodes, or sinks that carry the whole
tail current, would remove the overshoot, but the second costs sink noise.
