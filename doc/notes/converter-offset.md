# Bottom codes lost to the converter's offset

## What failed
On the three tt mismatch samples of the convert bench the converter's offset was +3.3, -8.7 and
+8.2 LSB (schematic, CI run of the first converter). Sample 2 coded the -0.59 V level as 0 with a
code value of -0.04, so the lowest codes were lost at one sigma of mismatch. The code error row did
not show it, because it is taken against a best-fit line.

## Cause
The stage output offsets and the charge injection of the top-plate switches return in every cycle
and add up to an offset of the whole converter. The 40 mV of over-range on each side covers the
window's shift, but the code mapping had no offset term, so the offset moved the codes of the end
levels past 0 or 1023.

## Fix
The two stage-A calibration frames convert the same zero input, so with the measured weights
their totals agree and their mean D_0 is the code of zero input. The product code now subtracts
it: code = clip(floor(512 + 512 (0.64/0.6) (D - D_0) / sum(w)), 0, 1023). D_0 is held in quarter
LSB steps in a 12-bit field, so the weight word has 44 bits (two 16-bit inverse radices and the
offset). The convert post prints offset_lsb before removal and the codes of the lowest and highest
levels. tests/test_measurement.py checks the measured offset against a known input offset of either
sign and shows that a -8.7 LSB offset no longer clips the -0.59 V level.
