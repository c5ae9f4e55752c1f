# Comparator layout: DRC hits and blocked risers

## What failed
The first comparator layout to route completely failed DRC
(`signoff run signoff/comparator.toml --only drc,lvs`):
- capm.2b_a (KLayout) and capm.11 (Magic): the tracks just below the coupling capacitors were
  0.3 um from the bottom plates.
- m2.2, m2.7, via2.1a_b and via2.2 (both decks): two risers of one net were 0.1 to 0.4 um
  apart. Their lines left notches and a small hole, and their via2 cuts on the shared track
  partly overlapped.

Before that, several floorplans stopped in the riser search:
- the strobe, track and ps risers could not cross the capacitor row where the capacitors sat;
- in the single-finger latch and switch cells there was no room for the gate, source and drain
  risers together with one from the row above.

## Cause
The capacitor row left only the band margin (0.5 um) above and below the plates, while the kit
asks 1.2 um from a bottom plate and 1.34 um from capm to other met3. The riser check also
ignored risers of the same net, although two of them that nearly meet break the spacing and
cut rules as well.

## Fix
- The capacitor row keeps 1.3 um between plate and tracks. The top-plate drops sit 1.8 um from
  capm, which is 1.3 um from the other bottom plate.
- Two risers of one net must either overlap along their lines or keep the met2 spacing. One
  riser that joins another's line takes no via2 of its own.
- The clocks sit beside the input switches, with the long-L inverters outside the capacitors'
  span. xc1 sits beside the output latch, under the ps pin.
- The latch and output rows get 2 um between cells.
- sp, sn, node_p, node_n, set_b and reset_b each have a track on both sides of a row that uses
  them, joined by one link riser.

The comparator passes DRC in both decks and LVS.
