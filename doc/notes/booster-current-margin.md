# Booster margin lost with a faster booster

## What failed
Raising each main booster from 5 uA to 20 uA, with 32/1 inputs and 4/4 mirrors, cut its noise as
planned but left the booster loops 15.1, 17.1 and 25.1 degrees of margin at tt, ss and ff, where
the row asks for 45 (schematic, `signoff sim signoff/gilt_radix.toml ota_loop --schematic` at tt,
ss and ff). Six load units on each booster output brought it back to 50.6 degrees, but the short
booster inputs that this needed also cost 3 dB of OTA gain at ff. With 16/1 inputs, which keep the
layout's finger pitch, the margin was 43.7 degrees at tt.

## Cause
Four times the current moved the crossing up past the doublet of the booster's own NMOS mirror,
which the larger 4/4 mirror had moved down. The 32/1 inputs also hung about 100 fF more on the fold
node, whose pole is the booster's second pole.

## Fix
The booster inputs are 16/0.5, which halves their gate load on the fold node, and the mirrors are
2/2, which puts their doublet well above the crossing. Each output carries eight MIM units. The
least booster margin is then 59.7 degrees on the schematic and 62.7 degrees on the extracted stage
(ota_loop at tt, ss and ff).
