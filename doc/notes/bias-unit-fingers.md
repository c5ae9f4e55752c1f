# Bias current of the drawn mirror units

## What failed
The first drawing of the bias split every 6/2 unit of the mirror row into two fingers of 3 um, so
that each unit had its drain in the middle. The extracted bias then gave iota_ua = 21.30 at tt
against 20.44 on the schematic (`signoff sim signoff/bias.toml bias_startup --corner tt`, with and
without `--schematic`), a core current 4 % above the design value.

## Cause
The models are binned by finger width, and a 3 um finger of nfet_01v8 at l = 2 um does not carry
half the current of a 6 um one. The constant-gm core sets its current through the mobility and
threshold of its NMOS, so the whole current moved, while the ratios between units stayed.

## Fix
Each unit is drawn as one 6 um finger, the device of the schematic. The same run then gave
iota_ua = 20.51, 0.3 % above the schematic. The PMOS pair keeps four fingers of 3 um, because its
width does not set the core current.
