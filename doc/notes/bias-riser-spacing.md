# Riser spacing in the bias layout

## What failed
After the bias was rearranged into a mirror row, a PMOS row and an NMOS row with two channels,
DRC failed in both decks (`signoff run signoff/bias.toml --only drc,lvs`): two vias overlapping
(via.1a_b, via.2) and met2 closer than 0.14 um (m2.2, met2.2). LVS still passed.

## Cause
layout/bias.py places each met2 riser at the first position that keeps clear of the risers already
drawn, and it let a riser of the same net sit anywhere, on the view that one net cannot short to
itself. Two risers of one net that landed 0.1 to 0.3 um apart then left a met2 notch or two
overlapping vias on their common track. The clearance test also grew the riser by 0.139 um
instead of 0.14 um, so a gap of exactly 0.139 um passed.

## Fix
A riser of the same net may now only share the axis of another one; anywhere else it keeps the
full spacing, and a via that is already drawn is not drawn again. Both decks and LVS pass.
