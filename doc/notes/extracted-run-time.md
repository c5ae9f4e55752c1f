# Convert run time with the extracted stage

## What failed
Magic's extraction of the drawn stage has every finger as its own device: 292 MOSFETs and
601 wire capacitors a stage, against 75 devices in the schematic. The convert run at tt took
761 CPU-s with it (`signoff sim signoff/gilt_radix.toml convert --corner tt --samples 0`, KLU and
xtrtol 7), over the budget of 480 CPU-s a run, and ota_gain took about 6 CPU minutes a corner.

## Cause
The time of a run is spent in device evaluation, and the OTA alone has 197 fingers of 3.4 to 6 um.

## Fix
The stage is signed off on the project's own extraction. `layout/merge_fingers.py` takes Magic's
netlist and merges the fingers that share model, nets, width and length into one device with m
set to their count. Every wire capacitor is kept. The convert run at tt then took 349 CPU-s, and
ota_gain gave 76.693 dB at tt against 76.688 dB on Magic's netlist.

Merging into one wide device instead (w = 60 for twelve 5 um fingers) gave 78.52 dB, because the
model then takes the bin and the narrow-width behaviour of a 60 um device. And m alone gave the
merged device the mismatch of a single finger: a scratch run of one nfet_01v8 of twelve 5/0.5
fingers over 16 seeds gave a drain current spread of 5.3 % with m = 12 and 1.2 % as twelve
devices. The kit's models scale their mismatch by w l mult, so the script sets mult to the same
count, which gave 1.6 % with the same nominal current.
