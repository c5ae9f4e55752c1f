# Input coupling onto the top plates of the drawn stage

## What failed
The first extracted stage settled to a residue 0.40 mV away from its value at 100 ns in
mdac_settle at tt, where the schematic gave 0.0003 mV (signoff sim, mdac_settle at tt, extracted
with fingers merged). The row allows 0.6 mV, so it still passed, but the residue moved by
0.46 mV differential at 500 ns into the stretched amplify phase, exactly when the bench steps the
input of stage A from -0.433 to +0.433 V.

## Cause
The met5 columns that bring topp and topn from the array down to the OTA cross every met3 track of
the switch row, the aux inputs among them. The extraction gave 0.31 fF from auxn to topp and 0.29 fF
from auxp to topn, so an input step puts about 0.23 fC of differential charge on the summing nodes,
and C_F carries it to the output. In the converter the input moves during every conversion, and the
charge would show as a code error that calibration cannot remove.

## Fix
A met4 sheet on vss lies under each top-plate column across the switch row. The coupling from the
aux inputs to the top plates fell to 0.02 to 0.05 fF and the settling error to 0.053 mV at tt and
0.046 mV at ss (mdac_settle, extracted with fingers merged). The sheets add 8 fF from each top plate
to vss.
After the OTA and the switch row were given explicit routes, CI gave 0.0608 mV at ss and -40 C.
