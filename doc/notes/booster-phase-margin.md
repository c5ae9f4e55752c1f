# Booster loops short of phase margin

## What failed
The first ota_loop runs gave the gain-boosting amplifiers 23 to 48 degrees of margin where the row
asks for 45 (schematic, `signoff sim signoff/gilt_radix.toml ota_loop` at tt, ss and ff). The
replica booster was worst with 24.4, 22.9 and 27.6 degrees, and the two main boosters had 40.1,
34.5 and 47.5 degrees. The differential and common-mode loops of the stage had 74 to 89 degrees.

## Cause
The three boosters are the same amplifier. The main ones cross over at 49 to 81 MHz, right on the
pole-zero doublet of their own NMOS mirror (W/L 4/2 at 2.5 uA, near 40 MHz) and close to the
fold-node pole. The replica booster drives only the 5.5 um gate of XMNRC, so it crosses at 170 to
265 MHz, among the rrep pole and the booster's inner poles. A smaller mirror gave 48.8 degrees on
the main boosters at tt, but cost 2 dB of booster gain and pushed the replica down to 16.8 degrees.

## Fix
Each booster output gets a load of MIM units to vss: two units (54 fF) on gcasp and on gcasn, and
eleven (300 fF) on grep. The least booster margin is now 55.9, 56.0 and 56.6 degrees at tt, ss
and ff, the stage loop keeps 76.0 to 86.7 degrees and the common-mode loop 73.7 to 86.0 degrees
(ota_loop, schematic). The main boosters now cross near the stage loop (33 to 47 MHz against
33 to 47 MHz), which can leave a slow doublet in the settling. The gain over the swing is
unchanged (78.26, 75.36 and 71.57 dB, ota_gain), and mdac_settle at ss shows no slow tail: the
residue is within 0.6 mV after 26 ns at -40 C and 32 ns at 125 C, and 0.0001 and 0.0005 mV from
its final value at 100 ns (schematic). The replica loop is off the signal path, so it
takes the larger load.

## Later change
The main boosters now run at 20 uA with 16/0.5 inputs, 2/2 mirrors and eight units on each
output, to cut their noise (see the notes on OTA noise and on booster margin with a faster booster).
