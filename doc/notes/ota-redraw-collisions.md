# OTA redraw with other finger counts

## What failed
The first redraw of the quieter OTA gave each device the finger count that its new width asked for
(18 tail fingers instead of 12, 9 input fingers instead of 6, 6 source fingers instead of 12). LVS
of the stage then found outp shorted to outn and to ibias (`make layout extracted`). Each of the
input pair, tail, source and booster-input changes alone also broke LVS, with other nets shorted.

## Cause
layout/ota.py packs each row from the axis and centres each met2 riser on its terminal, with hand
offsets where two risers of the old placement met. A cell of another width moves every cell
outside it in the row, so risers that were apart came to overlap.

## Fix
Widths change through the finger width and the finger count stays where it can: the tail, input,
source and cascode devices keep their counts, so only the row heights grow. Where a length changed
(booster inputs, sinks), a one-off check of the drawn risers listed the met2 risers of two nets closer than
0.14 um, and new entries in OFFSETS and OUTER_GATES moved them apart. The stage passes DRC in both
decks and LVS (`signoff run signoff/mdac.toml --only drc,lvs`).
