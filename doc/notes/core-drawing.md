# Drawing the whole core

## The stage's ports were inside the stage
layout/mdac.py labelled each port where it met the switch row or the OTA, from 83 to 137 um up the
stage and up to 34 um in from its edges, so the core could reach them only through the stage's own
channel. We gave the stage a port band: a row of met4 a port at 0.8 um pitch in channel 1, from
the port's riser to the stage's left edge, and two met4 rows in channel 2 for sp and sn. vss rows
part the outputs, the other stage's inputs, the rest and the controls. The stage grew from
210.72 um to 229.12 um, and its convert run at tt gave 0.0990 LSB and 1.799 mW against 0.0978 LSB
and 1.80 mW before (`signoff sim signoff/gilt_radix.toml convert --corner tt --samples 0`,
extracted stage, schematic leaves). mdac_settle at ss gave 0.1034 mV at -40 C, under the 0.136 mV
of the CI run before.

## A column on a pin of ctrl
The first LVS of the core found db shorted to dacn_b. db comes down beside comparator B on a met3
column 2.5 um from its edge, which fell 0.12 um from ctrl's dacn_b pin, whose riser and via stack
then overlapped it. Every column of the gap is now chosen after all pin risers of ctrl, the bias and
the comparators are known, at least 1 um from each of them and from every other column.

## Magic splits a via3 that a via4 half covers
The decoupling blocks first had via4 on a 4 um grid of their own over the 50 um MIM units. Magic
reported 18,216 'MiM cap contact width < 0.32um' errors: it cuts the unit's via3 (1 um pitch from
0.4 um) where a via4 covers part of one. Each via4 is now centred on a via3.

## Magic writes large sums with a scale suffix
merge_fingers.py stopped on 'ps=1.2385k', the summed perimeter of the bias's dummy fingers, which
all sit on vss. It now reads SPICE numbers with their scale suffixes, with a test.
